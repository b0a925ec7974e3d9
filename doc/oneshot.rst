One-shot and interlock
======================

The one-shot turns each rising edge of clk into the two pulses that run one gating cycle. The
window pulse (win, low while the window is open) turns N0 off through ls_3v3, and the charge
pulse (chg, low while cath is charged) turns P0 on through ls_3v3 and ls_6v6. The width of the
window is set by the current into iwin: a mirror discharges a timing node, and a larger current
ends the window sooner. The interlock sits in D33 between the window path's ls_3v3 and the gate
of N0. It lets gn rise only once gp has risen after the charge, so N0 can never turn on while P0
is still on, and at the shortest setting the window closes as soon as the charge has ended at
every corner.

Both cells use only thick-oxide devices (``sky130_fd_pr__nfet_g5v0d10v5`` and
``__pfet_g5v0d10v5``). The one-shot is placed in D18 and the interlock in D33. Their widths are
kept in data/widths.tcl under ``oneshot`` and ``interlock``. Both are laid out by the row
generator (Layout and area). The figures on this page come from the schematics unless a section
says otherwise.

Ports
-----

========= ========= ====== ============================================================
port      direction domain function
========= ========= ====== ============================================================
clk       in        D18    80 MHz clock, a rising edge starts the cycle
iwin      in        D18    window bias current into the mirror diode, 4 to 40 uA
win       out       D18    window pulse, low while the window is open, to ls_3v3
chg       out       D18    charge pulse, low while P0 is to be on, to ls_3v3
vdd       supply           1.8 V
vss       supply           ground
========= ========= ====== ============================================================

Interlock:

========= ========= ====== ============================================================
port      direction domain function
========= ========= ====== ============================================================
win       in        D33    window pulse from its ls_3v3
chg       in        D33    charge pulse from its ls_3v3, which also drives ls_6v6
gp        in        D66    gate of P0, v33 to v66
gn        out       D33    gate of N0, high holds cath at ground
v33       supply           3.3 V
vss       supply           ground
========= ========= ====== ============================================================

Charge pulse
------------

DN, a 1.96 um long nfet, and DP invert clk into node cd. The NAND EA, EB, EC, ED pulls node p
low while clk is already high and cd has not yet fallen, so p carries one low pulse per rising
edge. B1 and B2 buffer p into pb and chg. The width of the pulse is the time that DN takes to pull
cd below the threshold of EB, so it follows the speed of a D18 nfet. P0's on-time is the
charge pulse plus the offset of the two shifters (Level shifters, Schematic figures of ls_6v6).

Window
------

SN pulls win low while pb is high, and the weak inverter KN, KP with FN, FP holds it there. While
the window is open, w is high, TP is off and TS connects the timing node t to MO, which mirrors the
current of the diode MD, so t falls at the iwin current over its capacitance (CT and the
junctions). Once t is a pfet threshold below vdd, RP pulls win high and closes the window. w then
falls, TS opens and TP charges t back to vdd for the next cycle. The timing node is charged
whenever the window is closed, so the window's length does not depend on the charge pulse.

Interlock
---------

gn is the AND of win and node s, a NAND (NA, NB, with PA and the keeper KB) and the output
inverter ON, OP, which drives N0. s is the interlock's record that P0 is off.

- LA, a pfet with its gate on v33 and its source and well on gp, conducts once gp rises a
  threshold above v33. LB, an nfet cascode with its gate on v33, passes that to node y, and LS
  passes y to s. LB and LS sit in isolated p-wells on their own sources, so y and s rise to one
  unbiased threshold below v33 (about 2.2 V at ss_hot) and not one raised by the body effect.
- The inverters I1 to I3 turn the charge pulse into c2 (in phase) and c3 (inverted). At the end
  of each charge, c2 rises before c3 falls, so LS and LD are both on for one inverter delay and
  clear y and s together. Then gp rises, LA charges y and s, and gn follows win.
- While c3 is high (the charge pulse is on), LD holds s low and LS keeps y apart from it, so the
  path from gp never conducts into LD. The only current from gp is the charge of x, y and s.
- Once nb has fallen, KP lifts s to v33, so the NAND draws no current through a half-on input.

At the start of the window, win falls first, because the charge path crosses one shifter more,
and gn falls with it. During the charge, s is low, so gn stays low even when win has risen. The
charge pulse must be longer than the falling delay of ls_6v6 (0.47 to 0.93 ns over the corners):
a shorter one would clear s and release it before gp had fallen. The shortest charge pulse that
the one-shot sends is 0.52 ns at ff_cold, where ls_6v6 falls in 0.47 ns.

An interlock placed in the one-shot would have added a return from D66 to D18 and ls_3v3's delay
to every window (design review R4). This one acts on N0's gate after ls_3v3, so the window ends
one interlock delay (charge_gap) after P0 is off.

Devices
-------

All lengths are 0.5 um unless given.

One-shot:

======== ========== ====== ================================================
device   W um       L um   function
======== ========== ====== ================================================
DN       6.0        1.96   clk to cd, sets the charge pulse
DP       2.0               clk to cd, pull-up
EA, EB   7.0, 7.0          NAND of clk and cd into p, nfets
EC, ED   4.0, 4.0          NAND pfets
B1N, B1P 3.0, 15.0         p to pb
B2N, B2P 5.0, 15.0         pb to chg, drives ls_3v3
SN       5.0               sets win low while pb is high
RP       6.0               resets win once t has fallen
FN, FP   1.0, 3.0          win to w
KN, KP   0.42       2      keeper of win from w
TP       3.0               charges t while the window is closed
TS       2.0               connects t to the mirror while it is open
MO, MD   4.0, 4.0   1      window mirror, output and diode
CT       2.0        2      timing capacitor on t (nfet gate)
======== ========== ====== ================================================

Interlock:

======== ========== ====== ================================================
device   W um       L um   function
======== ========== ====== ================================================
LA       2.0               senses gp, n-well on gp
LB       2.0               cascode from gp's domain into D33, own p-well
LS       2.0               passes y to s while the charge is off, own p-well
LD       2.0               clears s while the charge is on
I1N, I1P 0.42, 0.42 1      charge pulse to c1
I2N, I2P 0.42, 1.0         c1 to c2
I3N, I3P 0.42, 1.0  1      c2 to c3
KP       0.42              lifts s to v33 once nb has fallen
NA, NB   6.0, 6.0          NAND of win and s
PA       3.0               NAND pull-up from win
KB       0.42       1      keeper of nb from gn
ON, OP   4.0, 8.0          output inverter, drives N0
======== ========== ====== ================================================

The one-shot has 21 devices with 98.8 um of gate width, the interlock 17 with 39.9 um.

Window bench
------------

xschem/tb_window.sch runs the whole gating path: a bench clock (vdd domain, 80 MHz, 0.1 ns
edges) and the iwin current source drive the one-shot, whose win and chg each drive an ls_3v3. The
charge path's ls_3v3 drives ls_6v6 into gp, the window path's drives the interlock into gn, and
hv_stack drives cath, loaded with the SPAD model (benches/spad.spice, c_spad with v_bo = 1.0 V)
and c_pad. The one-shot with the window pin's source, the interlock, the two ls_3v3 (vdd) and
the v33 and v66 rails each have their own supply source, so the bench reports each current
apart. The deck runs at i_win = 40 uA, the shortest setting, and the row window_long reruns it at
4 uA.

Four dark cycles come first. The measures (benches/window_measure.spice) read each dark cycle at
cath's own levels: low just before the cycle and high at its peak before gn rises. The window is
the time between cath's crossings of their midpoint, and gp and gn are timed at their own
midpoints. A fifth cycle holds the start photon: cath's rise through v66/2, delayed 100 ps by a
matched line, fires the SPAD model once. No photon enters a dark cycle.

==================== ================================================================
figure               definition
==================== ================================================================
window_min_ns        cath above its midpoint, least of the dark cycles
swing_v              cath's peak before gn rises minus cath at the next cycle's start,
                     least of the dark cycles
charge_gap_ns        gp through its midpoint rising (P0 off) to gn through its midpoint
                     rising (N0 on), least of the dark cycles
charge_tail_ns       gp through its midpoint rising minus cath reaching 95 % of its high
                     level, greatest of the dark cycles
rise_95_ns           cath from its midpoint to 95 %, greatest of the dark cycles
start_trip_ns        photon to cath falling through 2.0 V, in the photon cycle
photon_after_half_ns photon minus cath's rise through its midpoint in the photon cycle
i_oneshot_ua         mean current of the one-shot from vdd, the window pin's current included
i_interlock_ua       mean current of the interlock from v33
i_vdd_ua             mean current of the two ls_3v3 from vdd
i_v33_ua             mean current from v33 of the shifters and the stack's cascode gates
i_v66_ua             mean current from v66 of ls_6v6 and the stack, with the charge that
                     the interlock takes from gp
stress_margin_v      least margin of any device to its ratings (post script)
==================== ================================================================

A window that never closes, a gap whose gn never rises and a trip that never comes each count
as 1000 ns. Levels that can't be read, a gp without a second level or a gn that never falls stop
the dark-cycle figures with an error, and a photon cycle without a photon stops start_trip. The
currents are means over the dark cycles after the first. tests/window_measure.test runs the
measures on piecewise-linear waveforms: exact values, a case just inside and just past every
limit (the longest setting's included), the least or greatest cycle first and last, a gap below
zero, and each missing or broken input.

Window pin
----------

The window pin takes 4 to 40 uA. A larger current discharges t sooner and ends the window
sooner, until the window is set by the charge and the interlock alone. At 40 uA the timer ends
before P0 is off at every corner, so the shortest window is the charge, the charge gap and the
fall of cath. At 4 uA, the longest setting, the window is at least 6 ns at every corner (row
window_long). A current below 4 uA lengthens it further, but it is not a setting you should use,
because at ss_hot a window much longer than 6.9 ns puts an end photon's flag after the next clock
edge (design review, note after R5).

========= ======== ======== ========
iwin      tt       ss_hot   ff_cold
========= ======== ======== ========
4 uA      7.55 ns  6.93 ns  7.90 ns
10 uA     3.43 ns  3.24 ns  3.55 ns
40 uA     1.20 ns  1.78 ns  0.84 ns
========= ======== ======== ========

Windows from the runs of Results, the 10 uA column from the same command with ``--at
i_win=1e-5``.

Charge pulse and tail
---------------------

At tt and ff_cold the swing has margin, so the charge can end shortly after cath reaches 95 %
of its level. At ss_hot the rail is 5.94 V, and cath exceeds 6.0 V only through the charge that
P0's turn-off couples into it. ls_6v6 lifts gp slowly at ss_hot (hv_stack, Swing at ss_hot), so
most of that charge flows back through P0 before it is off, and the swing stays below 6.0 V for
every charge pulse (5.97 V at most, for the longest pulse tried). The width of DN was therefore
chosen for the rows that a pulse can meet: charge_tail and start_trip at every corner, within
the resolution of a width step, and the window at every corner. The table shows the
trade. It comes from scratch copies of the decks of the Results run with only DN's width changed.

====== ============ ============ ============ ============ ============
DN     swing ss_hot tail ss_hot  trip ss_hot  tail tt      trip tt
um     V            ns           ns           ns           ns
====== ============ ============ ============ ============ ============
4.5    5.971        0.36         0.87         0.28         0.67
5.0    5.953        0.30         0.81         0.25         0.64
6.0    5.898        0.21         0.70         0.11         0.56
6.5    5.882        0.17         0.66         0.09         0.54
7.0    5.824        0.14         0.62         0.07         0.52
====== ============ ============ ============ ============ ============

DN is drawn at 6.0 um. At 6.5 um every row would hold but window_swing at ss_hot, yet at ss,
-40 C the swing would fall to 4.89 V, because the charge pulse there is already the shortest
that the new ls_6v6 passes whole.

The charge pulse at the D18 input is 0.52 ns at ff_cold, 0.84 ns at tt and 1.31 ns at ss_hot.
P0's on-time (gp low, midpoint to midpoint) is 0.04, 0.01 and -0.00 ns longer, the offset of the
two shifters in this bench (Level shifters gives the offset of ls_6v6's own bench). Note that 0.52 ns lies below the
0.6 ns at which the ls6_pulse sweep starts. The pulse reaches gp in every run, with the offset
above.

Results
-------

The figures come from ``signoff sim signoff/gate_channel.toml window --corner C --schematic
--samples 0`` for C in tt, ss_hot and ff_cold, on the schematics at commit fd1871a (after the merge
of ls6-successor). Each run also covers the rows at -40 C, at 125 C with the low supplies, at the
high supplies and at 4 uA, so ss at -40 C is ss_hot's -40 C run and ff at 125 C with the low
supplies is ff_cold's. Low and high name the supplies of a crossing.

=================== ====== ====== ====== ====== ====== ====== ======
condition           window swing  gap    tail   rise   trip   stress
                    ns     V      ns     ns     ns     ns     V
=================== ====== ====== ====== ====== ====== ====== ======
tt                  1.20   6.486  0.36   0.11   0.38   0.56   1.61
ss_hot              1.78   5.898  0.49   0.21   0.55   0.700  2.05
ff_cold             0.84   7.020  0.25   0.05   0.27   0.48   0.82
ss, -40 C           1.51   5.588  0.73   0.10   0.36   0.44   1.69
ff, 125 C, low      1.55   5.927  0.40   0.20   0.48   0.71   2.06
ss, -40 C, high     1.19   6.584  0.61   0.03   0.27   0.42   0.85
ff, 125 C, high     1.17   7.174  0.29   0.08   0.39   0.65   1.35
limit               2.0    6.0    0      0.25          0.7    0
=================== ====== ====== ====== ====== ====== ====== ======

Window is window_min_ns at 40 uA, gap charge_gap_ns, tail charge_tail_ns, rise rise_95_ns and
trip start_trip_ns. Every row is met at tt and ff_cold. At ss_hot window_swing misses (5.898 V)
and start_trip misses by 0.3 ps (0.70025 ns). charge_gap is positive at every corner and
crossing. The rows for the swing, tail and trip hold at the three corners only, so the crossings
without a row are listed as they are: the swing is 5.59 V at ss, -40 C, where the new ls_6v6
shortens P0's on-time by 0.15 ns against the charge pulse, and the trip is 0.71 ns at ff, 125 C
with the low supplies.

The window row with 30 mismatch samples at tt (``signoff sim signoff/gate_channel.toml window
--corner tt --schematic --samples 30``) gives a window of 1.15 to 1.23 ns (least margin at sample 11), and stress_window 1.60 to 1.61 V. The least stress margin of the bench,
0.82 V at ff_cold (0.85 V at ss, -40 C with the high supplies), is LS in the interlock, whose
gate sees 4.68 V to its drain while y is pulled below ground at the start of the charge. No
device of the one-shot comes near its ratings.

The fault iwin_mirror_shorted (tests/faults/iwin_mirror_shorted.patch) ties the gate of MO to
vss. The timing node then never discharges, the window never closes, and window_corners reads
1000 ns at tt on the schematic. The fault can only count once the window row passes on the clean
design in sign-off, which needs both layouts (signoff/pending).

Start photon
------------

A photon 100 ps after cath rises through half swing meets P0 still on. cath then stalls where P0
and P1 balance the avalanche, and falls once P0 is off with the avalanche's time constant, r_av
times the load (1 kohm and about 200 fF with the stack's junctions, 0.2 ns). The trip time is
therefore about the rise from half swing to 95 %, plus the charge tail, less the photon's 0.1 ns,
plus 0.2 ns x ln((V_stall - v_bo) / (2.0 V - v_bo)) with v_bo = 1.0 V. The stall is read from the
waveforms of the same runs, at gp's rising midpoint in the photon cycle.

========= ====== ====== ====== ======== ======== ========
corner    rise   tail   stall  estimate measured error
          ns     ns     V      ns       ns       ns
========= ====== ====== ====== ======== ======== ========
tt        0.38   0.11   2.78   0.51     0.56     -0.05
ss_hot    0.55   0.21   2.03   0.67     0.70     -0.03
ff_cold   0.27   0.05   3.87   0.43     0.48     -0.05
========= ====== ====== ====== ======== ======== ========

The estimate runs 0.03 to 0.05 ns short, because P0 does not stop at gp's midpoint but still
feeds cath while gp finishes its slow rise. At ss_hot the trip sits on its 0.7 ns limit. The
rise alone there is 0.55 ns, so margin needs a faster pull-up, and wider pull-up devices need
more gate charge than ls_6v6 may take (hv_stack, Pull-up width and the start photon).

Supply currents
---------------

Means over the three dark cycles after the first, at the shortest setting, same runs.

========= ======== ========= ======== ======== ========
corner    one-shot interlock ls_3v3   v33      v66
          vdd, uA  v33, uA   vdd, uA  uA       uA
========= ======== ========= ======== ======== ========
tt        84.0     21.0      13.6     105.9    139.6
ss_hot    79.4     19.0      12.2     91.1     126.7
ff_cold   88.5     23.1      15.0     127.3    152.6
========= ======== ========= ======== ======== ========

The one-shot's own current is its figure less the 40 uA of the window pin. The interlock takes
3.1 to 4.5 uA from gp, that is from v66 through ls_6v6's output (tt 3.3, ss_hot 3.1, ff_cold
4.5 uA, read with a 0 V source in series with LA in scratch copies of the decks of commit 7d1ea84,
before the merge of the new ls_6v6), mostly to charge x from ground to v66 in each cycle. That current lies outside the v66 budget of the plan.

Layout and area
---------------

Both cells are drawn by layout/oneshot.tcl and layout/interlock.tcl on the row generator, as
ls_3v3 is: one row of devices, each in its own guard ring, and a metal2 track per net above the
row. The tracks of the nets that set the timing are placed nearest the row (t, w and cd in the
one-shot, c1 to c3 and the path from x to gn in the interlock).

The one-shot has an n-well on vdd at each end. The charge devices sit at the left boundary
between n-well and substrate, and the timer and the window latch at the right one, so that t, w
and win stay short. The interlock starts with LA in an n-well of its own on gp, inside a p+ ring
on vss, because that well rises to v66. LB and LS follow in p-well islands on y and s, in a deep
n-well on v33 with an n+ ring on v33 and a p+ ring on vss around it. The inverters I1 to I3 sit
beside each other, then the NAND and the output inverter.

========= ======= ================= ======= ==========
cell      devices outline, um       um2     allocation
========= ======= ================= ======= ==========
oneshot   21      87.42 x 17.22     1505    1500 um2
interlock 17      80.05 x 20.17     1633    none
========= ======= ================= ======= ==========

Areas from ``signoff run signoff/gate_channel.toml --only drc,lvs,pex`` at commit c652677, where
both cells pass DRC and LVS. With DN at 5.25 um the one-shot exceeds its allocation by 5 um2,
because DN then needs two fingers of its 1.96 um length. The interlock takes more than the
1100 um2 scaled from ls_3v3, for LA's ring and the deep n-well.

Note that the guard ring check cannot judge the interlock, because it requires a v66 port, which
the interlock does not have. The check was run once on a copy of the GDS with a v66 label added
on gp, and it found both the deep n-well and LA's n-well inside closed p+ rings on vss.

The wiring adds 5 to 21 fF to every inner net of both cells (t 9 fF, cd 9 fF, w and win 14 fF,
p 17 fF and pb 21 fF in the one-shot, c1 7 fF and c2 13 fF in the interlock). On the extracted
cells (``signoff sim signoff/gate_channel.toml window --corner C --samples 0`` at commit
c652677), the rows read:

=================== ======== ======== ========
row                 tt       ss_hot   ff_cold
=================== ======== ======== ========
window_min_ns       1.527    1.738    1.443
window at 4 uA, ns  10.6     9.7      10.9
swing_v             6.570    5.934    7.013
charge_gap_ns       0.583    0.233    0.807
charge_tail_ns      0.187    0.449    0.076
start_trip_ns       0.680    0.922    0.524
stress_margin_v     1.582    2.026    1.183
=================== ======== ======== ========

DN was widened from 5.0 to 5.25 um for this, because the wiring of cd lengthens the charge pulse
(charge_tail 0.279 ns and start_trip 0.774 ns at tt with 5.0 um). At ss_hot start_trip comes
after the end of the bench's transient, so the row reads 1000 ns. The 0.922 ns above is from a
scratch copy of the deck with a transient 4 ns longer. The window at 4 uA is read from the
waveforms: the wiring of t, w and win lengthens it by 3.2 to 3.4 ns, past the next clock edge, so
the window_long row reads 1000 ns and the next window is cut short. At ss, -40 C the charge pulse
dies in B1 and B2 for every DN from 4.0 to 6.0 um, because of the wiring of p and pb, and
charge_gap_cold cannot be measured there. Of the widths tried, only 3.5 um passes it, and there
charge_tail and start_trip fail at every corner. charge_gap at ff, 125 C with the low supplies is
0.0003 ns.

Open items
----------

- window_swing at ss_hot (5.898 V): with the present ls_6v6 no charge pulse lifts cath above
  6.0 V at ss_hot. The fix is a faster rising edge of gp.
- start_trip at ss_hot (0.70025 ns): on its limit. Margin needs a wider pull-up, which ls_6v6
  cannot drive within its 30 uA row, or a detector on pm in the sense path.
- Crossings without a row: the swing is 5.59 V at ss, -40 C and 5.93 V at ff, 125 C with the
  low supplies, and start_trip is 0.71 ns at ff, 125 C with the low supplies.
- The charge pulse does not follow the corner as the stack does: a D18 delay grows about 1.5
  times from tt to ss_hot, where the on-time would have to grow 1.7 times, and the new ls_6v6
  shortens the on-time by 0.15 ns at ss, -40 C.
- The shortest charge pulse (0.52 ns at ff_cold) lies below the ls6_pulse sweep.
- With the extracted ls_3v3, ls_6v6 and hv_stack around the two schematics (the schematic items
  of the CI run of commit 8f5926a), P0's on-time is shorter than in the runs above, because DN
  was sized on the shifters' schematics. cath then reaches 5.71 V at tt, 5.39 V at ss_hot and
  3.06 V at ss, -40 C, and charge_tail reads 1000 ns at ff_cold. The charge pulse must be sized
  again against the extracted ls_6v6 before the layouts of the two cells are drawn.
- On the extracted cells (Layout and area): the window at 4 uA overruns the clock period, the
  charge pulse dies at ss, -40 C, and charge_tail and start_trip miss at ss_hot. All three come
  from the wiring of the small nets of the one-shot and need its devices resized.
