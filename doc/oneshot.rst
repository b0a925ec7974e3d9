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
generator (Layout and area). Every figure on this page comes from the extracted cells unless a
section says otherwise.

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

DN, a 1.86 um long nfet, and DP invert clk into node cd. The NAND EA, EB, EC, ED pulls node p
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
DN       5.0        1.86   clk to cd, sets the charge pulse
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
6 uA.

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

The window pin takes 6 to 40 uA. A larger current discharges t sooner and ends the window
sooner, until the window is set by the charge and the interlock alone. At 40 uA the timer ends
before P0 is off at every corner, so the shortest window is the charge, the charge gap and the
fall of cath. At 6 uA, the longest setting, the window is at least 6 ns at every corner and
closes within its clock cycle (row window_long). Do not set the pin below 6 uA: at 4 uA the
window of the extracted cells runs past the next clock edge (10.6 ns at tt), so the window
never closes in time and the next cycle starts short.

========= ======== ======== ========
iwin      tt       ss_hot   ff_cold
========= ======== ======== ========
6 uA      7.46 ns  6.86 ns  7.66 ns
10 uA     4.77 ns  4.44 ns  4.89 ns
40 uA     1.53 ns  1.73 ns  1.45 ns
========= ======== ======== ========

Windows from ``signoff sim signoff/gate_channel.toml window --corner C --samples 0`` on the
extracted cells at commit 272826c, the 10 uA column from the same command with ``--at
i_win=1e-5``.

Charge pulse and tail
---------------------

DN is drawn at 5.0 um and 1.86 um long, one finger, so that the one-shot stays inside its
allocation. The wiring of the extracted cells (cd 9 fF, p 17 fF and pb 21 fF) lengthens the
charge pulse against the schematic, and at 5.0 um with 1.96 um length charge_tail read 0.279 ns
and start_trip 0.774 ns at tt. A width of 5.25 um fixed tt but needed a second finger, 1505 um2.
The shorter length gives the same pulse in one finger.

The charge pulse still does not follow the corner as the stack does. It is set by a D18 nfet and
D18 gates on 1.62 V, and at ss_hot it ends about 0.1 ns too late for charge_tail and start_trip
while tt holds both. At ss and -40 C the one-shot fails outright: p falls for about 0.5 ns, but
B1's pfet, with about 0.5 V of drive there, lifts pb only to 0.9 V before p rises again, so chg
never falls, win never falls and no window opens (tt at -40 C still passes, with a swing of
3.36 V). A wider B1 pfet (25 and 30 um, scratch runs at commit 272826c) loads p further and
makes it worse, so that tt at -40 C fails too. The pulse generator must be redesigned, for
example with the pulse timed in D33, where a gate is about 2.5 times faster.

At ss_hot the rail is 5.94 V, and cath exceeds 6.0 V only through the charge that P0's turn-off
couples into it after cath has settled. That takes P0 on well past 95 %, which charge_tail and
start_trip forbid. Three attempts on the window bench at ss_hot, each a scratch copy of the
decks of commit 9bbd8be with only the widths changed, show it:

=============================== ======== ======== ======== ========
attempt                         swing V  tail ns  trip ns  window ns
=============================== ======== ======== ======== ========
DN 2.0 um (longest charge)      5.993    1.05     1000     2.66
P0 and P1 36 um, DN 5.0 um      5.937    0.39     0.86     1.83
P0 and P1 55 um, DN 7.0 um      5.868    0.41     0.79     1.62
=============================== ======== ======== ======== ========

Wider pull-up devices load gp, so ls_6v6 turns P0 off later and the tail grows, and at 55 um
charge_gap falls below zero at ff, 125 C with the high supplies. In the first row the start
trip comes after the end of the transient.

Results
-------

The figures come from ``signoff sim signoff/gate_channel.toml window --corner C --samples 0``
for C in tt, ss_hot and ff_cold on the extracted cells at commit 272826c. Each run also covers
the rows at -40 C, at 125 C with the low supplies, at the high supplies and at 6 uA, so ss at
-40 C is ss_hot's -40 C run and ff at 125 C with the low supplies is ff_cold's.

=================== ====== ====== ====== ====== ====== ====== ======
condition           window swing  gap    tail   rise   trip   stress
                    ns     V      ns     ns     ns     ns     V
=================== ====== ====== ====== ====== ====== ====== ======
tt                  1.53   6.553  0.60   0.17   0.41   0.67   1.58
ss_hot              1.73   5.916  0.30   0.37   0.58   0.84   2.03
ff_cold             1.45   7.075  0.80   0.08   0.29   0.53   1.18
ss, -40 C           none   none   none   none   none   none   none
ff, 125 C, low      1.47   5.935  0.007  0.49
ss, -40 C, high     none   none   none   none   none   none   none
ff, 125 C, high     1.27   7.253  0.20   0.24
limit               2.0    6.0    0      0.25          0.7    0
=================== ====== ====== ====== ====== ====== ====== ======

Window is window_min_ns at 40 uA, gap charge_gap_ns, tail charge_tail_ns, rise rise_95_ns and
trip start_trip_ns. Every row is met at tt and ff_cold. At ss_hot window_swing, charge_tail and
start_trip miss. At ss, -40 C, with either set of supplies, no window opens (Charge pulse and
tail), so the measures stop with an error and the rows at -40 C have no value at ss_hot.
charge_gap is 0.007 ns at ff, 125 C with the low supplies, met without margin. The crossings
without a row of their own are listed as they are.

The window row with 30 mismatch samples at tt is met in the sign-off run (Run times). No device
of the one-shot comes near its ratings. The least stress margin of the bench, 1.18 V at
ff_cold, is ls_6v6's sh.

The fault iwin_mirror_shorted (tests/faults/iwin_mirror_shorted.patch) ties the gate of MO to
vss in the schematic and in the layout's device table. The timing node then never discharges,
the window never closes, and window_corners reads 1000 ns at tt, so the fault is caught.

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
tt        0.41   0.17   2.62   0.58     0.67     -0.09
ss_hot    0.58   0.37   1.93   0.85     0.84     +0.01
ff_cold   0.29   0.08   3.75   0.48     0.53     -0.05
========= ====== ====== ====== ======== ======== ========

The runs are those of Results. At ss_hot the stall at gp's midpoint is already below 2.0 V, so
the last term is taken as zero. Elsewhere the estimate runs 0.05 to 0.09 ns short, because P0
does not stop at gp's midpoint but still feeds cath while gp finishes its slow rise. At ss_hot
the trip misses by 0.14 ns, nearly all of it the charge tail.

Supply currents
---------------

Means over the three dark cycles after the first, at the shortest setting, runs of Results.

========= ======== ========= ======== ======== ========
corner    one-shot interlock ls_3v3   v33      v66
          vdd, uA  v33, uA   vdd, uA  uA       uA
========= ======== ========= ======== ======== ========
tt        102.2    31.5      18.1     192.5    160.9
ss_hot    95.8     28.0      16.3     170.4    145.8
ff_cold   108.7    34.0      20.0     220.5    175.4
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

The one-shot's tracks are packed. Nets whose track segments stand at least 1.0 um apart share
a track height, and its 13 nets take 8 tracks instead of 13. The nearest nets are placed first,
in their order, and the others follow by left edge, each on the lowest track with room. The
interlock keeps a track per net.

The one-shot has an n-well on vdd at each end. The charge devices sit at the left boundary
between n-well and substrate, and the timer and the window latch at the right one, so that t, w
and win stay short. The interlock starts with LA in an n-well of its own on gp, inside a p+ ring
on vss, because that well rises to v66. LB and LS follow in p-well islands on y and s, in a deep
n-well on v33 with an n+ ring on v33 and a p+ ring on vss around it. The inverters I1 to I3 sit
beside each other, then the NAND and the output inverter.

========= ======= ================= ======= ==========
cell      devices outline, um       um2     allocation
========= ======= ================= ======= ==========
oneshot   21      85.07 x 13.72     1167    1500 um2
interlock 17      80.05 x 20.17     1633    none
========= ======= ================= ======= ==========

The interlock's area is from ``make views`` at commit 272826c, the one-shot's at commit da90280.
Both cells pass DRC and LVS in ``signoff run signoff/gate_channel.toml --only drc,lvs,pex`` at
commit c652677, with DN then at 5.25 um in two fingers (1505 um2), and again at commit da90280
with the one-shot's tracks packed. The interlock takes more than the 1100 um2 scaled from
ls_3v3, for LA's ring and the deep n-well.

Note that the guard ring check cannot judge the interlock, because it requires a v66 port, which
the interlock does not have. The check was run once on a copy of the GDS with a v66 label added
on gp, and it found both the deep n-well and LA's n-well inside closed p+ rings on vss.

The wiring adds 5 to 21 fF to every inner net of both cells (t 9 fF, cd 9 fF, w and win 14 fF,
p 17 fF and pb 21 fF in the one-shot, c1 7 fF and c2 13 fF in the interlock). It lengthens the
window at a low iwin current by about 3 ns and the charge pulse by about 10 %, which is why the
pin's range starts at 6 uA and DN is 1.86 um long (Charge pulse and tail). With DN at 1.86 um
and a track per net the one-shot measured 85.07 x 17.22 um, 1465 um2 (``make views`` at commit
272826c). With packed tracks it measures 85.07 x 13.72 um, 1167 um2, and the row oneshot_area
holds it to 1500 um2.

Packing lowers the wiring of most one-shot nets by up to 3 fF (p 14 fF, clk 11 fF, iwin 5 fF)
and raises it on w by 0.8 fF and on win by 0.3 fF (extraction at commit da90280). The bench
figures of this datasheet were taken with a track per net and have not been repeated on the
packed layout.

Open items
----------

- At ss and -40 C no window opens, with low or high supplies, because the charge pulse dies in
  B1 (Charge pulse and tail). The rows at -40 C have no value at ss_hot. The pulse generator
  must be redesigned.
- charge_tail (0.37 ns) and start_trip (0.84 ns) miss at ss_hot, because the D18 pulse does not
  follow the corner as the stack's charge does.
- window_swing at ss_hot (5.916 V): the rail is 5.94 V there, and the three attempts of Charge
  pulse and tail show no charge pulse or pull-up width that reaches 6.0 V within charge_tail and
  start_trip.
- charge_gap at ff, 125 C with the low supplies is 0.007 ns, met without margin.
- The interlock takes charge from gp (v66) outside the plan's v66 budget, and 1633 um2 that the
  area budget does not allocate. The guard ring check cannot judge it (Layout and area).
