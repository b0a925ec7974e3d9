Level shifters
==============

Two level shifters carry the window and charge pulses from the one-shot to the stack. ls_3v3
takes a D18 signal to D33 and drives gn, the gate of N0. ls_6v6 takes a D33 signal to D66 and
drives gp, the gate of P0, so P0's pulse crosses ls_3v3 and then ls_6v6. Both shifters are
non-inverting, and every device is a g5v0d10v5 transistor.

ls_3v3
------

======= ========= ====== ================================================
port    direction domain function
======= ========= ====== ================================================
in      in        D18    input, 0 to vdd
out     out       D33    output, 0 to v33
vdd     supply           1.8 V
v33     supply           3.3 V
vss     supply           ground
======= ========= ====== ================================================

An inverter on vdd (in, ip) makes the complement inb of the input. n1 pulls node a down from
the input and n2 pulls node ab down from inb, against the cross-coupled pfets p1 and p2, and two
inverters on v33 (bn and bp, then on and op) drive the output from ab. Each edge therefore
crosses one stage of the input inverter, one node of the latch and the same two inverters. A
rising input pulls a down through n1 while inb falls and releases n2, so p2 pulls ab up. A
falling input raises inb, so n2 pulls ab down. The two delays differ by at most 0.17 ns at every
corner and crossing, and a pulse of 0.6 to 2.0 ns keeps its width within that (see Results).

The input stage is sized for ss at -40 C, where the thick-oxide thresholds are about 1 V
against a 1.62 V vdd. ip sits in an n-well of its own on vdd, because with its body on v33 the
body effect raises its threshold there to about 1.4 V. n2 (15 um) is nearly four times as wide as p2, so it wins the latch
with about 0.6 V of gate overdrive. p1 is a 1 um keeper, because node a is not on the output
path. The chain bench reads cath at the end of its input window. At ss_hot P0 must be off by
then, with its turn-off charge already on cath, which holds ls_3v3's rising delay there to about
0.7 ns.

When vdd is absent and the rails are up, both inputs of the latch are at ground. The detector
then forces ab and the output to v33, so N0 holds cath at ground:

- md, an nfet with gate and drain on v33, holds node nd one nfet threshold below v33.
- mv (gate on vdd) passes nd to node vlo once vdd is absent, and mw (gate on vdd) holds vlo at
  ground while vdd is present.
- gn and gp invert vlo into node present, which is at v33 while vdd is present. gp is 2 um
  long, so present falls as soon as vlo passes gn's threshold.
- Once present falls, mk pulls vlo to v33, mi pulls inb to ground so that n2 is off, and mh
  pulls ab to v33.

mh fights nothing, because n2 and p2 are both off, so the flip does not depend on a ratio of
devices at low overdrive. The first detector pulled node a down with an nfet whose gate sat one
threshold below v33, against a fully driven latch pfet, and it never flipped at ss and -40 C.

With vdd present, vlo is at ground, present is at v33, and mk and mh are off. mv stays below its
threshold, because its source is an nfet threshold below v33 and that threshold grows with v33
through the body effect. The detector therefore draws only leakage, and with vdd absent it
latches, so it draws no current either (see Results).

ls_6v6
------

======= ========= ====== ================================================
port    direction domain function
======= ========= ====== ================================================
in      in        D33    input, 0 to v33, from ls_3v3
out     out       D66    output gp, v33 to v66
v33     supply           3.3 V, also the low rail of D66
v66     supply           6.6 V rail
vss     supply           ground
======= ========= ====== ================================================

The cell has two pull-down paths from D33 into D66, each a switch, an nfet cascode with its gate
on v33 and a pfet cascode whose gate sits on node bias, one pfet threshold below v33 (the diode
bk against the long nfet bs, with bc as its decoupling). Because bias is below v33, each path
pulls its node to within about 0.3 V of v33, so every D66 gate that it drives is fully off.

- The reset path (rn, rc, rp) runs while the input is low and pulls node q down. q drives the
  inverter mp/mn into node m, and m drives the output inverter op/on into gp, so gp falls.
- The set path (sn, sc, sp) runs while the input is high and pulls node sb down through sx.
  sb is the gate of pu, which lifts q to v66, so m falls and gp rises.
- The fast inverter ep/en turns q into node e, the gate of sx. Once q has risen, e falls, sx lets
  go of sb, and ho pulls sb back to v66 from gp, so pu turns off again. The set path therefore
  drives pu only until the output has flipped.
- At the next reset, e rises early and reconnects sb to the set path's discharged cascode. The
  window pair wq/wm (gates q and m) holds sb at v66 from the moment q falls until m rises, so
  pu stays off while the reset path pulls q down.
- sr and rr charge the source of each nfet cascode to one threshold below v33 while its path
  is off, so those nodes are charged from v33 and not from v66.

No device that drives hard ever opposes another. When the reset path pulls q down, pu is off
and only the keeper kq (0.42 um, 2 um long) holds q. When the set path pulls sb down, only the
keeper ks (0.42 um, 4 um long, gate on v33) holds sb. When pu lifts q, the reset path is off and
nothing opposes it. At full gate drive ks carries 5 to 14 uA and kq 10 to 30 uA (ss_hot to
ff_cold), against paths that sink a few hundred microamperes, and only until their node has
flipped.

The state of the cell follows its input at every operating point, so there is no first edge to
win. With the input high, nothing pulls q down while pu, or kq once m is low, pulls it up, so q
can only settle at v66 and gp at v66. With the input low, the reset path holds q at its low
level. The only memory is sb, which is at v66 whenever its path is idle. With vdd absent, ls_3v3
holds the input at v33, so gp sits at v66 and P0 is off from the first moment the rails are up.

Neither state draws current from v66. In each state the active path has pulled its node to the
cut-off of its pfet cascode and stops conducting, and every keeper and restore device sits
between two nodes at the same voltage. The bias branch draws 12 uA from v33 at tt and 24 uA at
ff_cold in both states (dc runs of bs at its bias level).

Every device is sized for the least charge from v66 that still meets the pulse row at ss_hot.
The pfet cascodes and pu sit in the v66 n-well, and the D66 nfets (sx, en, mn, on) in a p-well
on v33, so no device has a well of its own. The gate of sp and rp sees v66 minus bias. That is the
cell's least stress margin, 0.27 V (5.23 V gate to bulk on sp at ss, -40 C and the high
supplies). If v33 collapsed while the input was low, bias would follow v33 down and the margin
would shrink further, and no powerup sequence does that.

====== ======== ========= ============ ========================================
device type     W um      L um         function
====== ======== ========= ============ ========================================
ip, in pfet,    1.5, 1.5  0.5          input inverter, in to inb
       nfet
bk     pfet     4.0       0.5          bias diode from v33
bs     nfet     0.42      8            bias sink
bc     pfet     4.0       2            bias decoupling to v33
sn     nfet     1.5       0.5          set switch, gate in
sc     nfet     1.5       0.5          set nfet cascode, gate v33
sp     pfet     1.5       0.5          set pfet cascode, gate bias
sx     nfet     1.7       0.5          set cut-off, gate e, in the D66 p-well
sr     nfet     1.0       0.5          charges node s1 while the set path is off
rn     nfet     1.0       0.5          reset switch, gate inb
rc     nfet     1.45      0.5          reset nfet cascode, gate v33
rp     pfet     2.5       0.5          reset pfet cascode, gate bias
rr     nfet     0.6       0.5          charges node r1 while the reset path is off
pu     pfet     3.0       0.5          lifts q, gate sb
wq, wm pfet     1.0, 1.0  0.5          hold sb at v66 while q falls and m has not risen
ho     pfet     0.6       0.5          pulls sb to gp while m is low
ks     pfet     0.42      4            keeper of sb
kq     pfet     0.42      2            keeper of q, gate m
ep, en pfet,    1.0, 0.42 0.5          fast inverter q to e
       nfet
mp, mn pfet,    1.0, 0.5  0.5          inverter q to m
       nfet
op, on pfet,    2.8, 2.0  0.5          output inverter m to gp
       nfet
====== ======== ========= ============ ========================================

The cell has 26 devices with 42.6 um of gate width. Its layout is not drawn yet. In the present
one-row generator, with every device in its own guard ring, it would take about 130 um by 24 um,
about 3100 um2, against its 2500 um2 allocation, so the layout needs two rows (D33 devices
under the D66 domain) or fewer devices.

Schematic figures of ls_6v6
~~~~~~~~~~~~~~~~~~~~~~~~~~~

These come from ``signoff sim signoff/gate_channel.toml ls_6v6 --corner C --schematic --samples 0``
for C in tt, ss_hot and ff_cold, on the schematic of this cell with the ls_3v3 of commit 493aea1,
before layout. Each run also covers the rows at -40 C, at 125 C with the low supplies and at the
high supplies, so ss at -40 C is ss_hot's -40 C run and ff at 125 C with the low supplies is
ff_cold's. Delays run from ls_3v3's output to gp, the pair delays from the D18 input. The offset
is gp's low time minus the D18 width at 1.5 ns, and the error is the largest departure from it
over 0.6 to 2.0 ns. Extraction will add wiring capacitance, so the v66 current in particular
will rise.

=================== ====== ====== ====== ========= ====== ====== ====== ======
condition           fall   rise   spread pair      i66    offset error  stress
                    ns     ns     ns     ns        uA     ns     ns     V
=================== ====== ====== ====== ========= ====== ====== ====== ======
tt                  0.64   0.81   +0.17  0.97/1.14 25.1   0.15   0.047  0.81
ss_hot              0.93   1.18   +0.25  1.41/1.64 22.2   0.19   0.099  1.32
ff_cold             0.47   0.59   +0.13  0.71/0.84 27.7   0.13   0.026  0.35
ss, -40 C           0.70   0.90   +0.20  1.19/1.26 21.1   0.04   0.088  1.03
ff, 125 C, low      0.76   0.95   +0.19  1.13/1.35 22.9   0.19   0.062  1.40
ss, -40 C, high     0.55   0.70   +0.14  0.84/0.98 27.7   0.12   0.038  0.27
ff, 125 C, high     0.64   0.79   +0.15  0.92/1.11 29.2   0.18   0.048  0.64
tt, -40 C           0.56   0.71   +0.15  0.87/1.00 24.7   0.12   0.040  0.69
tt, 125 C, high     0.69   0.86   +0.16  1.00/1.20 29.3   0.18   0.053  0.60
limit               2.5    2.5    0.5             30            0.15   0
=================== ====== ====== ====== ========= ====== ====== ====== ======

gp sits at v66 at the operating point in every run (gp_idle_drop_v below 1 mV), its first edge
is within 10 ps of the timed one, and gp reaches v33 and v66 within 0.01 V. The static v66
currents with the input high and low are below 3 nA. Every 0.6 ns pulse reaches gp at every
corner. The least stress margin, 0.27 V, is the gate of sp at ss, -40 C and the high supplies.

The chain bench in the same runs (``signoff sim signoff/gate_channel.toml chain --corner C
--schematic --samples 0``) gives, for its first cycle after the operating point and for the
least of its four cycles alike: swing 6.70 V, slews 10.4 and 10.1 V/ns at tt; 6.03 V, 6.63 and
6.27 V/ns at ss_hot; 6.03 V, 8.63 and 9.30 V/ns at ss, -40 C; 7.37 V, 15.7 and 14.3 V/ns at
ff_cold. The first cycle starts from the operating point with the inputs idle, because the
powerup sequences bring the rails up with vdd absent and vdd up with the inputs idle, and both
shifters follow their inputs at every operating point. The chain's v66 current, stack
included, is 127 uA at ss_hot and 156 uA at ff_cold (stretch row, still open).

The powerup bench (``signoff sim signoff/gate_channel.toml powerup --corner tt --schematic
--samples 0``) meets its rows at tt, but at -40 C and the high supplies its margin is 5 mV: while
v33 collapses under the held v66, bias follows v33 down and the gate of sp reaches 5.495 V to
its v66 bulk. The ss and ff runs of that row were not made. This is the open case of the cell;
an n-well of its own for sp and rp, tied to their sources, or a bias that stays above v66 minus
5.5 V, would mend it.

Delay budget
------------

The path from the one-shot to P0 crosses ls_3v3 and ls_6v6, and the path to N0 crosses ls_3v3.
Both paths must fit in a third of the 12.5 ns cycle (4.0 ns), so that the window opens, holds
its nominal width and is quenched inside one cycle. That gives each edge of ls_3v3 1.5 ns and
each edge of ls_6v6 2.5 ns, held as project rows at every corner.

ls_3v3's two edges are balanced, so it passes the one-shot's pulses with their widths. The
first ls_3v3 had a falling edge up to 1.9 ns slower than its rising one, which shortened a
low-going pulse by 0.9 ns at ss_hot.

Benches
-------

The ls_3v3 bench drives two pulses at f_clk into the gate of a 9 um N0, then lets vdd fall with
the input low and the rails up. The ls_6v6 bench drives low-going charge pulses at the D18
input of an ls_3v3, whose output drives ls_6v6 into P0 of hv_stack with c_spad plus c_pad on
cath, while a second ls_3v3 opens N0 for 6.5 ns from the same edges. Four 3.0 ns pulses come
first, then one pulse a cycle from 0.6 to 2.0 ns in 0.1 ns steps. ls_6v6 has its own v66 source,
so i66_ua is its mean current over three cycles. The steady v66 currents come from the operating
point with the D18 input high and then held low.
Delays are taken on the second pulse (benches/pair_measure.spice for ls_6v6). Each one runs from the input's midpoint to the output's
midpoint, and each midpoint lies halfway between that signal's own levels across the edge, read
in the same run just before the pulse, before its falling edge and before the next pulse. No
threshold is a fixed fraction of a supply, so a shifter whose levels sit inside its rails is
timed at its real midpoint. A signal whose levels lie less than 1 V apart has no second level,
and the bench then prints an error and no delay. Both benches run the stress check as their
post script.

The chain bench drives the window pulse through ls_3v3 into gn, and the charge pulse, from the
same clock edge, through ls_3v3 and ls_6v6 into gp, with hv_stack and c_spad plus c_pad as
load. The charge pulse is 3.0 ns and the window pulse 6.5 ns wide, so that P0 is off before N0
turns on at ss_hot.

Results
-------

The ls_3v3 rows come from ``signoff run signoff/gate_channel.toml`` on commit 493aea1, run in a
working copy (not in CI), extracted layouts with capacitance only. The ss, -40 C column is
ss_hot's run of the rows with ``at = {temp = -40}``.

============================== ========= ========= ========= ========= ============
figure                         tt        ss_hot    ff_cold   ss, -40 C limit
============================== ========= ========= ========= ========= ============
ls_3v3 delay, rising, ns       0.50      0.72      0.37      0.56      1.5
ls_3v3 delay, falling, ns      0.48      0.71      0.34      0.72      1.5
ls_3v3 high level, V           3.300     2.970     3.630               v33 - 0.05
ls_3v3 low level, mV           0.0       0.0       0.0                 50
ls_3v3 output without vdd, V   3.300     2.970     3.630     2.970     v33 - 0.1
ls_3v3 vdd current, uA         9.9       9.1       10.8      8.8
ls_3v3 v33 current, uA         86.8      78.8      94.7      83.0
ls_3v3 stress margin, V        1.54      2.00      1.17                0
============================== ========= ========= ========= ========= ============

At the high-supply crossings (vdd 1.98 V, v33 3.63 V) the least stress margin is 1.14 V, at ss and
-40 C, and 1.31 V at ff and 125 C (row ls3_stress_hot_supplies, same run). The crossing of ff at
125 C with low supplies has no row. ``signoff sim signoff/gate_channel.toml ls_3v3 --corner
ff_cold --at temp=125 --at vdd=1.62 --at v33=2.97`` on the same sources gives 0.60 ns rising,
0.55 ns falling and an output without vdd within 10 uV of v33. The first ls_3v3 (commit bc3d438) fell
in 2.36 ns at ss and -40 C, and without vdd its output stayed 2.97 V below v33 there.

The figures below come from hand runs on the extracted cell of commit 493aea1, with scratch decks
that are not committed. Low and high name the supplies of a crossing (vdd 1.62 V and v33 2.97 V,
or 1.98 V and 3.63 V). Each pulse of the first table is driven with 0.1 ns edges into N0's
gate, and its width is taken at half of each signal's supply. The width change is the output's
width minus the input's.

=================== ========= ========= ========= ========= ==========================
width change, ns    0.6 ns    0.8 ns    1.4 ns    2.0 ns    first ls_3v3, 0.8 / 1.4 ns
=================== ========= ========= ========= ========= ==========================
tt                  -0.026    -0.018    -0.017    -0.017    +0.609 / +0.610
ss_hot              -0.052    -0.018    -0.002    -0.001    +0.872 / +0.898
ff_cold             -0.030    -0.030    -0.029    -0.029    +0.384 / +0.384
ss, -40 C           +0.135    +0.158    +0.163    +0.163    +1.941 / +1.944
ff, 125 C, low      -0.074    -0.056    -0.051    -0.051
ss, -40 C, high     -0.011    -0.009    -0.009    -0.009
ff, 125 C, high     -0.088    -0.082    -0.081    -0.081
=================== ========= ========= ========= ========= ==========================

=================== ============================ ============================= ===============
condition           static v33 current with vdd  static v33 current, first     output within
                    present, both input states,  ls_3v3, nA                    0.1 V of v33
                    nA                                                         after vdd, ns
=================== ============================ ============================= ===============
tt                  0.8                          15.0                          1.06
ss_hot              11.7                         57.2                          1.75
ff_cold             0.2                          13.5                          0.60
ss, -40 C           0.1                          0.1                           2.78
ff, 125 C, low      86.8                         466.7                         1.17
ss, -40 C, high     0.1                          0.3                           0.89
ff, 125 C, high     456.9                        2566                          0.73
=================== ============================ ============================= ===============

The static current is the sum of the operating points of two instances, one with its input low
and one with it high. The last column is the time from vdd reaching 0 V to the output coming
within 0.1 V of v33. The ls_3v3 bench reads the output 4.5 ns after vdd reaches 0 V.

The ls_6v6 rows and the chain come from ``signoff run signoff/gate_channel.toml`` in .ci/run on a
clean clone of commit f8d7aca, extracted layouts with capacitance only, with the present ls_3v3
and clamp.

============================== ========= ========= ========= ============
figure                         tt        ss_hot    ff_cold   limit
============================== ========= ========= ========= ============
ls_6v6 delay, rising, ns       1.68      2.43      1.23      2.5
ls_6v6 delay, falling, ns      1.02      1.48      0.74      2.5
ls_6v6 gp low level, V         3.300     2.970     3.630     v33 + 0.05
ls_6v6 gp high level, V        6.600     5.940     7.260     v66 - 0.05
ls_6v6 v33 current, uA         22.2      14.9      34.9
ls_6v6 v66 current, uA         125       113       140
ls_6v6 static v66 current, nA  0.05      1.03      0.05      1000
ls_6v6 stress margin, V        0.45      1.51      0.30      0
============================== ========= ========= ========= ============

Supply currents are means over one cycle, with the load's gate charge included. The static v66
current is the larger of the operating points with the input low and high, from a second
instance whose input is tied to v33. The v33 currents of the first datasheet (16.0, 12.0 and
22.6 uA) were not those of the bench. At the high-supply crossings the least ls_6v6 margin is
0.24 V, at ss and -40 C (doc/corners.rst).

Chain, same run:

===================== ========= ========= ========= ====================== =========
figure                tt        ss_hot    ff_cold   tt, 30 samples (least)  limit
===================== ========= ========= ========= ====================== =========
swing_v               6.723     6.031     7.395     6.7231                  >= 6.0
slew_rise_vns         10.45     6.61      16.06     10.43                   >= 5.0
slew_fall_vns         9.97      6.16      14.18     9.94                    >= 5.0
stress_margin_v       0.28      1.35      0.14      0.276                   >= 0
i66_ua                252       227       277                               <= 77.8
===================== ========= ========= ========= ====================== =========

The v66 current is the stretch row's figure. The cathode alone takes about 92 uA at tt; the rest
is ls_6v6, so the stretch row stays open (signoff/pending). The least stress margin of the chain
is the gate oxide of ls_6v6's latch pfet, 0.14 V at ff_cold and 0.03 V at ss, -40 C with the
high supplies (row chain_stress_hot_supplies).

The layouts are drawn by the row generator (layout/rowcell.tcl): every device is a Magic
generator cell with its own guard ring, placed in a row by well, and each terminal rises on
metal3 to one metal2 track per net above the row. DRC and LVS are clean in both runs, and the
ls_3v3 row below comes from the run of commit 493aea1 (1200 um2 allocated).

====== ========== ========== =========
cell   width um   height um  area um2
====== ========== ========== =========
ls_3v3 71.8       16.5       1185
ls_6v6 135.2      23.9       3264
====== ========== ========== =========

The n-wells of d1 and d2 sit on q1 and q2, which rise to v66, so they have a p+ ring on vss of
their own beside the deep n-well's ring. That ring adds 2.2 um to the width of ls_6v6 (signoff
run of commit bc3d438; before it the cell was 133.0 um wide and 3211 um2). ls_6v6 is
over its 2500 um2 allocation in the area budget, mostly because of the two 16 um long nfets that
set the cascode gates' low level and the separate n-wells of d1 and d2.
