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

The cell is non-inverting: a low input puts gp on v33 and turns P0 on, and a high input puts gp
on v66. Two inverters on v33 make inb (ip, in) and ins (jp, jn) from the input. Two pull-down
paths reach from D33 into D66. Each has a switch, an nfet cascode with its gate on v33 and a pfet
cascode whose gate sits on node bias, one pfet threshold below v33 (the diode bk against the
long nfet bs, with bc as decoupling). Because bias is below v33, a path pulls its D66 node to
about 0.4 V below v33 (2.9 V at tt), so every D66 gate that it drives is fully switched.

- The set path (sn, sc, sp, then sh) runs while ins is high and pulls q down. q drives the
  output inverter op/on, so gp rises to v66. sh has its gate on v66, so s3 stays one nfet
  threshold below v66.
- The reset path (rn, rc, rp, then rx) runs while inb is high and pulls ub down. ub is the gate
  of pu, which lifts q to v66, so gp falls to v33. rx has its gate on gp, so the reset path lets
  go of ub as soon as gp has fallen, and hu (gate gp) pulls ub back to v66, which turns pu off.
- sr and rr charge s1 and r1 to one threshold below v33 while their path is off, so those nodes
  are charged from v33 and not from v66.

No device that drives hard ever opposes another. When the set path pulls q down, pu is off
because ub sits at v66, and only the keeper kq (0.42 um, 2 um long, gate gp) holds q until gp
has risen. When the reset path pulls ub down, hu is off because gp is high, and only the keeper
ku (0.42 um, 4 um long, gate on v33) holds ub. When pu lifts q, the set path is off and nothing
opposes it. By the device table, kq carries about 17 uA and ku about 8 uA at full drive at tt,
against paths that sink a few hundred, and only until their node has flipped.

Neither state draws current from v66. With the input high, the set path holds q at the cut-off
of sp and every pull-up of q is off. With the input low, rx is off, hu and ku hold ub at v66, and
kq holds q at v66. The static v66 current is at most 0.08 uA in either state at every corner
(rows ls6_i66_static_high and ls6_i66_static_low).

The cell's state follows its input at every operating point, so the first edge needs no
special case. With the input high, only the set path acts on q. With the input low, the reset
path acts until gp is low and then stops. The bench checks that gp sits at v66 before the first
pulse and that the first edge is timed like the later ones (rows ls6_first_edge).

sp and rp sit in n-wells of their own, tied to their sources s3 and r3, so their gate-to-bulk
voltage is s3 or r3 minus bias and not v66 minus bias. sh and rx keep s3 and r3 one threshold
below v66. If v33 collapses under a held v66 and bias follows it down, the gate of sp therefore
keeps a margin of 0.70 V (row stress_powerup_hot_supplies, ss, 125 C, high supplies). Each own
n-well can rise above v33, so it sits inside its own p+ ring on vss, as does the deep n-well of the
D66 devices.

The set switch sn is driven from the second inverter, so sn and rn see complementary edges from
the two inverters and not the input's own edge. Input edges much slower than the bench's 0.1 ns
were not simulated on this cell. In the channel only the power-up ramps are that slow, and
there ls_3v3 holds the input at v33.

While the rails rise from 0 with vdd absent, ls_3v3's output sits at 0.3 to 0.5 V until its
detector latches at v33 of about 1.8 V, so inb stays at 0.1 to 0.8 V and rn barely conducts. gp
then follows v66 to within 0.33 V (row powerup_up_gp), so P0 stays off. cath still rises to 0.20
to 0.39 V (row powerup_up_cath, open). pm follows v66 at about 80 % through its junctions with
the v66 well, P1 (gate on v33) passes it to cath, and N0 is off until the detector has latched.
An ls_3v3 that held gn on v33 from v33 = 0 would start N0 at v33 of about 0.9 V, when cath is
already at 0.17 V (ss, -40 C, high supplies), so the mend is the rail's start-up, which must hold
v66 until v33 is up.

====== ======== ======== ===== ===========================================
device type     W um     L um  function
====== ======== ======== ===== ===========================================
ip, in pfet,    4.0, 2.0 0.5   inverter, in to inb
       nfet
jp, jn pfet,    2.0, 1.5 0.5   inverter, inb to ins
       nfet
bk     pfet     4.0      0.5   bias diode from v33
bs     nfet     0.42     8     bias sink
bc     pfet     4.0      2     bias decoupling to v33
sn     nfet     1.5      0.5   set switch, gate ins
sc     nfet     1.45     0.5   set nfet cascode, gate v33
sp     pfet     2.5      0.5   set pfet cascode, gate bias, own n-well on s3
sh     nfet     2.5      0.5   set top cascode, gate v66, q to s3
sr     nfet     0.6      0.5   charges s1 while the set path is off
rn     nfet     1.0      0.5   reset switch, gate inb
rc     nfet     1.5      0.5   reset nfet cascode, gate v33
rp     pfet     1.5      0.5   reset pfet cascode, gate bias, own n-well on r3
rx     nfet     1.7      0.5   reset cut-off, gate gp, ub to r3
rr     nfet     0.6      0.5   charges r1 while the reset path is off
pu     pfet     3.0      0.5   lifts q, gate ub
hu     pfet     4.0      0.5   restores ub once gp is low
ku     pfet     0.42     4     keeper of ub, gate v33
kq     pfet     0.42     2     keeper of q, gate gp
op, on pfet,    2.8, 2.0 0.5   output inverter, q to gp
       nfet
====== ======== ======== ===== ===========================================

The cell has 23 devices with 45.4 um of gate width. Every device is a g5v0d10v5 transistor. The
D66 nfets (sh, rx, on) sit in a p-well on v33 inside the deep n-well, whose n-well is on v66.

Layout
~~~~~~

The layout generator (layout/ls_6v6.tcl, on the two-row generator layout/tworow.tcl) places the
D33 devices in a bottom row and the D66 devices, the own n-wells of sp and rp and the nfet
cascodes in a top row. Every device is a Magic generator cell with its own guard ring, and each
terminal rises on metal3 to metal2 tracks between the rows. The cell is 68.1 um wide and
34.4 um high, 2344 um2 against its 2500 um2 allocation (row ls6_area). DRC, LVS and extraction
are clean (``signoff run signoff/gate_channel.toml --only drc,lvs,pex`` at commit 5976565). The
guard ring check counts the deep n-well and the n-wells on s3 and r3, each inside a p+ ring on
vss.

Extracted figures
~~~~~~~~~~~~~~~~~

These come from ``signoff sim signoff/gate_channel.toml ls_6v6 --corner C --samples 0`` for C in
tt, ss_hot and ff_cold at commit 5976565, on the extracted cells (capacitance only), with the
ls_3v3 of the same commit as driver and hv_stack as load. Each run covers the rows at -40 C, at
125 C with the low supplies and at the high supplies, so ss at -40 C is ss_hot's -40 C run and ff
at 125 C is ff_cold's. Delays run from ls_3v3's output to gp, the pair delays from the D18 input.
The offset is gp's low time minus the D18 width at 1.5 ns, and the error is the largest
departure from it over 0.6 to 2.0 ns.

=================== ====== ====== ====== ========= ====== ====== ====== ======
condition           fall   rise   spread pair      i66    offset error  stress
                    ns     ns     ns     ns        uA     ns     ns     V
=================== ====== ====== ====== ========= ====== ====== ====== ======
tt                  1.10   1.07   -0.03  1.58/1.58 41.4   -0.02  0.086  1.54
ss_hot              1.56   1.58   +0.02  2.27/2.30 37.0   -0.06  0.100  2.00
ff_cold             0.81   0.82   +0.01  1.15/1.19 46.4   +0.04  0.048  1.17
ss, -40 C           1.18   1.17   -0.01  1.90/1.74 34.9   -0.21  0.118  1.86
ff, 125 C, low      1.30   1.34   +0.03  1.85/1.94 38.6   +0.04  0.095
ss, -40 C, high     0.94   0.89   -0.05  1.36/1.33 45.0   -0.04  0.056  1.14
ff, 125 C, high     1.09   1.11   +0.01  1.50/1.60 49.4   +0.07  0.092  1.31
tt, -40 C           0.96   0.93   -0.03  1.41/1.38 40.6   -0.04  0.072  1.51
tt, 125 C, high     1.19   1.15   -0.03  1.63/1.68 48.9   +0.02  0.093  1.31
limit               2.5    2.5    0.5              30            0.15   0
=================== ====== ====== ====== ========= ====== ====== ====== ======

Every delay, spread, pulse and stress row is met, and gp reaches v33 and v66 within 0.05 V.
The v66 current is over its 30 uA limit at every corner, and the row stays open (see v66
charge below). ff at 125 C with the low supplies has no stress row.

On the rail model the bench runs a second time with v66 fed through 3.87 kohm with 8 pF, one
channel's share of the rail, and times its pulses after 15 charges, once the rail has settled.

=================== ====== ====== ====== ====== ====== ======
condition           v66    fall   rise   spread i66    error
                    drop V ns     ns     ns     uA     ns
=================== ====== ====== ====== ====== ====== ======
tt                  0.49   1.21   1.22   +0.01  33.4   0.119
ss_hot              0.45   1.70   1.84   +0.14  29.6   0.356
ff_cold             0.53   0.88   0.91   +0.04  37.6   0.070
limit                                    0.5           0.15
=================== ====== ====== ====== ====== ====== ======

The spread is a gated row (ls6_delay_spread_rail) and is met. The pulse error on the rail is a
stretch row (ls6_pulse_rail) and is missed at ss_hot. There the settled rail leaves about 2.5 V
across D66, a 0.6 ns pulse comes out 0.39 ns longer than its input, the error falls to -0.11 ns
at 1.1 ns, and pulses of 1.4 ns and more stay within 0.1 ns of their width. The cause within the
cell was not isolated. The width trial in the next section shows the trade: narrower D66
devices raise the error on the rail at tt from 0.12 to 0.28 ns, so the short pulses need wider
devices, and with them more v66 charge than the i66 row allows.

v66 charge
~~~~~~~~~~

Every node of D66 is charged from v66 once per cycle and discharged to v33 or ground. The
table counts the charge at tt, 80 MHz, node by node, as C times the node's swing times f. The
wiring is every capacitance of the node in the extracted netlist of commit 5976565. The gate and
junction figures come from the device table for tt (data/devices, Devices): gates as W times the
on-state gate capacitance per um, scaled by L / 0.5 um; drains and sources as W times the mean of
the junction capacitance at 0 V and at reverse bias, plus the gate-drain overlap. A coupling
capacitance between two D66 nodes is counted in both, because those nodes swing in opposite
directions. The swings are read from the tt run above over the three cycles of the i66 window.

============ ======= ====== ======== ====== ====== ====== =======
node         wiring  gates  junction C      swing  charge current
             fF      fF     fF       fF     V      fC     uA
============ ======= ====== ======== ====== ====== ====== =======
gp (out)     11.6    12.0   3.1      26.7   3.41   91     7.3
q            11.2    7.9    3.9      22.9   3.65   84     6.7
ub           8.6     4.8    4.0      17.4   2.90   50     4.0
s3           8.2            3.3      11.5   2.58   30     2.4
r3           7.5            2.1      9.6    2.64   26     2.0
s2           4.3            2.6      6.9    5.49   38     3.0
r2           3.7            2.0      5.7    5.66   32     2.6
P0's gate    4.5     43.1            47.6   3.41   162    13.0
total                                                     41.0
============ ======= ====== ======== ====== ====== ====== =======

The count gives 41.0 uA against 41.4 uA simulated (ls_6v6 bench, tt). P0's gate takes 13 uA and
the cell's own nodes 28 uA, of which 55 fF of wiring carry about 14 uA. s3 and r3 include the
own n-wells of sp and rp, and s2 and r2 swing from ground to 5.5 V because the pfet cascodes pass
s3 and r3 fully. To meet 30 uA at ff_cold (46.4 uA), the cell's own nodes would have to carry
about half their present charge. Narrower D66 devices do not get there: with hu, pu, sh, sp,
rx and rp cut by 25 to 60 % (a trial of widths, not committed), i66 at tt fell only from 41.4 to
39.9 uA, while the pulse error at 125 C with the low supplies rose to 0.37 ns and on the rail to
0.28 ns. The row needs a layout with about half of the D66 wiring and cascode drains that stay
near v33, and it stays open (signoff/pending).

The same count for the chain bench at tt, where one v66 source feeds ls_6v6 and hv_stack, adds
cath and pm. cath carries c_spad and c_pad (175 fF), 8.0 fF of wiring and the junctions of P1
and N1 (15.8 fF) over a 6.69 V swing, which gives 106.4 uA. pm carries 11.5 fF of wiring and the
junctions of P0 and P1 (23.0 fF) over 2.60 V, 7.2 uA. With P0's gate and the cell that makes
154.6 uA against 162.1 uA simulated (chain bench, tt).

Channel v66 current
~~~~~~~~~~~~~~~~~~~

The chain bench (``signoff sim signoff/gate_channel.toml chain --corner tt,ss_hot,ff_cold
--samples 0`` at commit 5976565, extracted) gives the channel's v66 current, ls_6v6 and hv_stack
with cath, and its output on a stiff rail and on the rail model. The first column of the rail
model is the swing of the first timed cycle.

=============== ====== ====== ====== ====== ====== ====== ====== ======
condition       i66    swing  slew   stress i66    swing  first  slew
                stiff  stiff  stiff  stiff  rail   rail   rail   rail
                uA     V      V/ns   V      uA     V      V      V/ns
=============== ====== ====== ====== ====== ====== ====== ====== ======
tt              162.1  6.692  9.98   1.54   141.8  6.082  6.488  6.78
ss_hot          146.0  6.022  6.16   2.00   127.4  5.467  5.838  4.26
ff_cold         179.2  7.358  14.20  1.17   156.8  6.689  7.134  10.59
ss, -40 C       142.2  6.022  8.57   1.86
ss, -40 C, high 177.2  7.358  13.03  1.14
ff, 125 C, high 183.9  7.355  9.80   1.31
limit           77.8   6.0    5.0    0      77.8   6.0           5.0
=============== ====== ====== ====== ====== ====== ====== ====== ======

The slew is the lesser of the two edges, and the first cycle after the operating point gives
the same swing and slews on the stiff rail. cath alone takes about 106 uA at tt, so even a cell
that met its own 30 uA row would leave the chain above 77.8 uA; the stretch rows chain_i66 and
chain_i66_rail stay open. On the rail model at ss_hot the swing (5.47 V) and the rising slew
(4.26 V/ns) also miss their stretch rows, because the rail settles 0.45 V low and P0 charges cath
from it through 3.87 kohm.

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
point with the D18 input high and then held low. A second run feeds ls_6v6 and the stack from the rail
model (r_rail 3.87 kohm, c_rail 8 pF): charge pulses of t_charge run from the first cycle, and
the sequence above starts at t_start, 15 cycles later, once the rail has settled.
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
turns on at ss_hot. Its rail-model run has the same r_rail, c_rail and t_start.

The powerup bench ramps v33 and v66 from 0 with vdd absent, then collapses v33 under the held
v66, and runs the clock in bursts. It reads the peaks of cath and of v66 - gp over the ramp (rows
powerup_up_cath and powerup_up_gp).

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

The figures of ls_6v6 and of the chain with it are in the ls_6v6 section above.

The layouts of ls_3v3 and hv_stack are drawn by the row generator (layout/rowcell.tcl): every
device is a Magic generator cell with its own guard ring, placed in a row by well, and each
terminal rises on metal3 to one metal2 track per net above the row. ls_6v6 uses the two-row
generator built on it. DRC, LVS and extraction are clean at commit 5976565.

====== ========== ========== ========= =========
cell   width um   height um  area um2  allocated
====== ========== ========== ========= =========
ls_3v3 71.8       16.5       1185      1200
ls_6v6 68.1       34.4       2344      2500
====== ========== ========== ========= =========
