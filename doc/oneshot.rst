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
clk       in        D18    80 MHz clock, a rising edge starts the cycle; the figures hold
                           for edges of 0.1 to 0.5 ns (0 to 100 %) and a 50 % duty cycle
                           (clk high for 6.25 ns)
iwin      in        D18    window bias current into the mirror diode, 6 to 40 uA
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

CN and CP invert clk into ckb, AN and AP turn ckb into d1, and DN, 1 um long, discharges node cd
and the MOS capacitor CC once d1 has risen. The NAND EA, EB, EC, ED pulls node p low while clk
is high and cd has not yet fallen, so p carries one low pulse per rising edge. B1 and B2 buffer
p into pb and chg. The pulse lasts as long as the chain takes to pass the edge on to cd, and ED
and B1N to end it, so every edge that times it is an internal one and the clk edge only sets
when it starts.

Each inverter is strong for the edge that times the pulse and weak for the edge that restores
its node while clk is low: CN pulls ckb down, AP pulls d1 up, DN pulls cd down and ED pulls p up
again, while CP, AN and DP only reset. Since ckb, d1 and cd are restored only then, each pulse
starts from the level cd reached in the low part of the period before it: a clock high for
longer than half the period shortens the next charge pulse, and with clk high for 70 % of the
period no charge starts at ss_hot, nor at tt and ss at -40 C with the low supplies. The benches
run clk at 50 % only, so the project has no figures of its own at other duty cycles. Most of the
pulse is DN's discharge of cd. CC makes most of that load a device, so the wiring lengthens the
pulse less, and DN's length makes the discharge follow the nfet's mobility, so the pulse grows
at 125 C, where the stack also charges cath more slowly. The D18 gates slow down on the low
supplies, where the stack needs the longer charge as well. P0's on-time is the charge pulse plus
the offset of the two shifters (Level shifters, Schematic figures of ls_6v6).

The wiring still counts. At tt, P0 is on for 0.80 ns on the schematic and 0.99 ns with the
extracted one-shot (gate and window benches of the sign-off run at commit f636e14), so the
schematic's swing is the lower one wherever the rail limits it.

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
the one-shot sends is 0.66 ns at ff_cold, where ls_6v6 falls in 0.47 ns.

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
CN, CP   5.0, 2.0          clk to ckb
AN, AP   2.0, 7.0          ckb to d1
DN       10.0       1      d1 to cd, times the charge pulse
DP       3.0               resets cd while clk is low
CC       5.0        4      timing capacitor on cd (nfet gate)
EA, EB   5.0, 5.0          NAND of clk and cd into p, nfets
EC, ED   4.0, 10.0         NAND pfets, ED ends the pulse
B1N, B1P 5.0, 15.0         p to pb
B2N, B2P 5.0, 10.0         pb to chg, drives ls_3v3
SN       5.0               sets win low while pb is high
RP       5.0               resets win once t has fallen
FN, FP   1.0, 3.0          win to w
KN, KP   0.42       2      keeper of win from w
TP       3.0               charges t while the window is closed
TS       2.0               connects t to the mirror while it is open
MO, MD   4.0, 4.0   1      window mirror, output and diode
CT       4.0        1      timing capacitor on t (nfet gate)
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

The one-shot has 26 devices with 124.8 um of gate width, the interlock 17 with 39.9 um.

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
window of the extracted cells runs past the next clock edge, the one-shot skips that edge, and
cath is charged only in every other cycle.

========= ======== ======== ========
iwin      tt       ss_hot   ff_cold
========= ======== ======== ========
6 uA      7.41 ns  6.91 ns  7.56 ns
10 uA     4.78 ns  4.53 ns  4.85 ns
40 uA     1.63 ns  1.90 ns  1.50 ns
========= ======== ======== ========

Windows from ``signoff sim signoff/gate_channel.toml window --corner C --samples 0`` on the
extracted cells at commit f636e14, the 10 uA column from the same command with ``--at
i_win=1e-5``.

Charge pulse and tail
---------------------

The charge pulse (p below vdd/2) and P0's on-time (gp below its midpoint) grow where the stack
needs a longer charge: at ss_hot, on the low supplies and at 125 C. The swing is the window
bench's swing_v.

=================== ======== ======== ======
condition           pulse    P0 on    swing
                    ns       ns       V
=================== ======== ======== ======
tt                  0.99     0.99     6.517
ss_hot              1.40     1.38     5.798
ff_cold             0.66     0.68     7.184
tt, -40 C           0.94     0.94     6.615
tt, -40 C, low      1.31     1.35     6.011
ss, -40 C, low      1.51     1.53     6.016
ff, -40 C, low      1.12     1.19     6.006
ss, -40 C, high     0.83     0.80     7.157
tt, 125 C, high     0.85     0.84     6.733
ff, 125 C, low      1.11     1.16     5.829
ff, 125 C, high     0.77     0.80     6.937
=================== ======== ======== ======

Low and high name the supplies (1.62, 2.97 and 5.94 V or 1.98, 3.63 and 7.26 V); the runs are
those of Results. The longest pulse, 1.51 ns at ss, -40 C, stays 0.5 ns inside the widths that
ls6_pulse_cold sweeps (0.6 to 2.0 ns).

Where the rail is 5.94 V (ss_hot and every low-supply condition), cath exceeds 6.0 V only
through the charge that P0's turn-off couples into it after cath has settled. At -40 C the
longer pulse keeps P0 on long enough for that, at ss_hot and at 125 C it does not, and a pulse
that did would break charge_tail and start_trip. Three attempts on the window bench at ss_hot
with the earlier one-shot (scratch copies of the decks of commit 9bbd8be, only the widths
changed) show that no pulse or pull-up width reaches 6.0 V there within those rows:

=============================== ======== ======== ======== ========
attempt                         swing V  tail ns  trip ns  window ns
=============================== ======== ======== ======== ========
longest charge                  5.993    1.05     1000     2.66
P0 and P1 36 um                 5.937    0.39     0.86     1.83
P0 and P1 55 um                 5.868    0.41     0.79     1.62
=============================== ======== ======== ======== ========

Wider pull-up devices load gp, so ls_6v6 turns P0 off later and the tail grows, and at 55 um
charge_gap falls below zero at ff, 125 C with the high supplies. In the first row the start
trip comes after the end of the transient.

Clock edge
----------

The benches drive clk from a source with 0.1 ns edges. With 0.5 ns edges (``--at
t_edge=5e-10``, commit f636e14) the charge pulse changes by 0.02 ns at most, and every row of
the window bench that holds at 0.1 ns still holds (start_trip 0.678, 0.697 and 0.623 ns at tt,
ss_hot and ff_cold). With clk from a sky130_fd_sc_hd__clkbuf_8 on vdd, at tt, -40 C and the
low supplies, cath swings 6.011 V and the pulse is 1.33 ns, as with the bench source (a copy of
that run's deck with the clock source feeding the buffer).

Results
-------

The figures come from the whole sign-off run ``signoff run signoff/gate_channel.toml`` at commit
f636e14, extracted cells. Its window runs at tt, ss_hot and ff_cold also cover the rows at -40 C
with the corner's and with the low supplies, at 125 C with the low supplies, at the high
supplies and at 6 uA, so ss at -40 C is ss_hot's -40 C run and ff at 125 C with the low
supplies is ff_cold's.

=================== ====== ====== ====== ====== ====== ====== ======
condition           window swing  gap    tail   rise   trip   stress
                    ns     V      ns     ns     ns     ns     V
=================== ====== ====== ====== ====== ====== ====== ======
tt                  1.63   6.517  0.71   0.15   0.41   0.67   1.58
ss_hot              1.90   5.798  0.60   0.18   0.59   0.67   2.02
ff_cold             1.50   7.184  0.81   0.10   0.30   0.63   1.18
tt, -40 C           1.76   6.615  0.88   0.21   0.35   0.68   1.54
tt, -40 C, low      2.26   6.011  1.02   0.48   0.41   0.89   1.79
ss, -40 C, low      2.71   6.016  1.25   0.59   0.45   0.97   1.75
ff, -40 C, low      1.94   6.006  0.84   0.40   0.38   0.82   1.83
ff, 125 C, low      1.52   5.829  0.38   0.15   0.51   0.69   2.04
ss, -40 C, high     1.69   7.157  0.92   0.12   0.34   0.62   1.16
tt, 125 C, high     1.37   6.733  0.49   0.04   0.43   0.62   1.34
ff, 125 C, high     1.30   6.937  0.43   0.05   0.42   0.65   1.35
limit               2.0    6.0    0      0.25          0.7    0
=================== ====== ====== ====== ====== ====== ====== ======

Window is window_min_ns at 40 uA, gap charge_gap_ns, tail charge_tail_ns, rise rise_95_ns and
trip start_trip_ns. The window, gap, tail and trip rows are met at the three corners, and
window_swing at tt and ff_cold. window_swing misses at ss_hot, where the rail is 5.94 V (Charge
pulse and tail). The rows at -40 C (window_swing_cold, window_swing_cold_low, charge_gap_cold)
are met at every corner. Tail and trip have rows at the corners only. At -40 C with the low
supplies the longer pulse puts them at 0.40 to 0.59 ns and 0.82 to 0.97 ns, and the window at
ss, -40 C is 2.71 ns.

The window row with 30 mismatch samples at tt is met in the same run (1.57 to 1.70 ns). No
device of the one-shot comes near its ratings. The least stress margin of the bench, 1.16 V at
ss, -40 C with the high supplies, is ls_6v6's sh.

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
tt        0.41   0.15   2.62   0.56     0.67     -0.11
ss_hot    0.59   0.18   1.95   0.67     0.67     -0.01
ff_cold   0.30   0.10   3.60   0.50     0.63     -0.13
========= ====== ====== ====== ======== ======== ========

The runs are those of Results. At ss_hot the stall at gp's midpoint is already below 2.0 V, so
the last term is taken as zero. Elsewhere the estimate runs 0.11 to 0.13 ns short, because P0
does not stop at gp's midpoint but still feeds cath while gp finishes its slow rise.

Supply currents
---------------

Means over the three dark cycles after the first, at the shortest setting, runs of Results.

========= ======== ========= ======== ======== ========
corner    one-shot interlock ls_3v3   v33      v66
          vdd, uA  v33, uA   vdd, uA  uA       uA
========= ======== ========= ======== ======== ========
tt        126.7    35.7      18.1     193.3    165.7
ss_hot    117.1    30.6      16.2     170.7    147.8
ff_cold   136.4    39.7      20.0     222.0    183.5
========= ======== ========= ======== ======== ========

The one-shot's own current is its figure less the 40 uA of the window pin, 0.16 mW at tt against
its 0.3 mW share of the power budget. The interlock takes 3.1 to 4.5 uA from gp, that is from
v66 through ls_6v6's output (tt 3.3, ss_hot 3.1, ff_cold 4.5 uA, read with a 0 V source in
series with LA in scratch copies of the decks of commit 7d1ea84, before the merge of the new
ls_6v6), mostly to charge x from ground to v66 in each cycle. That current lies outside the v66
budget of the plan.

Layout and area
---------------

Both cells are drawn by layout/oneshot.tcl and layout/interlock.tcl on the row generator, as
ls_3v3 is: one row of devices, each in its own guard ring, and a metal2 track per net above the
row. The tracks of the nets that set the timing are placed nearest the row (t, w and cd in the
one-shot, c1 to c3 and the path from x to gn in the interlock).

The one-shot's tracks are packed. Nets whose track segments stand at least 1.0 um apart share
a track height, so its 15 nets take 9 tracks. The nearest nets are placed first, in their order,
and the others follow by left edge, each on the lowest track with room. The interlock keeps a
track per net.

The one-shot has an n-well on vdd at each end. The charge devices sit at the left boundary
between n-well and substrate, the chain's pfets on one side and CC, DN, AN and CN on the other, and the timer and the window latch at the right one, so that t, w
and win stay short. The interlock starts with LA in an n-well of its own on gp, inside a p+ ring
on vss, because that well rises to v66. LB and LS follow in p-well islands on y and s, in a deep
n-well on v33 with an n+ ring on v33 and a p+ ring on vss around it. The inverters I1 to I3 sit
beside each other, then the NAND and the output inverter.

========= ======= ================= ======= ==========
cell      devices outline, um       um2     allocation
========= ======= ================= ======= ==========
oneshot   26      102.92 x 14.42    1484    1500 um2
interlock 17      80.05 x 20.17     1633    none
========= ======= ================= ======= ==========

Both areas are from the sign-off run at commit f636e14, which also passes DRC, LVS and
extraction for both cells. The interlock takes more than the 1100 um2 scaled from ls_3v3, for
LA's ring and the deep n-well. The one-shot holds its 1500 um2 (row oneshot_area) with EA and EB
at 5 um, B2P at 10 um and RP at 5 um, each a finger narrower than in the one-shot without the
chain.

Note that the guard ring check cannot judge the interlock, because it requires a v66 port, which
the interlock does not have. The check was run once on a copy of the GDS with a v66 label added
on gp, and it found both the deep n-well and LA's n-well inside closed p+ rings on vss.

The wiring adds 5 to 24 fF to every inner net of the one-shot (t 8 fF, ckb 13 fF, d1 14 fF,
cd 16 fF, w and win 15 fF, p 19 fF and pb 24 fF, extraction of the run at commit f636e14) and 7
to 13 fF in the interlock (c1 7 fF, c2 13 fF). It lengthens the window at a low iwin current by
about 3 ns, which is why the pin's range starts at 6 uA, and P0's on-time at tt by 0.19 ns
against the schematic (Charge pulse).

Open items
----------

- window_swing at ss_hot (5.798 V): the rail is 5.94 V there, and the attempts of Charge pulse
  and tail show no charge pulse or pull-up width that reaches 6.0 V within charge_tail and
  start_trip. The low-supply conditions at -40 C reach 6.006 to 6.016 V only through P0's
  turn-off coupling, and at 125 C with the low supplies cath stops at 5.83 V.
- On the schematic the charge pulse is shorter than with the extracted cells, so the gate bench's
  swing_cold at ss (5.975 V) and swing_cold_low (5.92 to 5.98 V) miss there, while the window
  bench meets both on the extracted cells (Gating channel).
- At ss, -40 C with the low supplies the charge pulse is longest (1.51 ns), so the window at
  40 uA is 2.71 ns against the 2.0 ns of the corners' row, with charge_tail 0.59 ns and
  start_trip 0.97 ns. At ff, 125 C with the high supplies window_long is 5.90 ns. No row holds
  these crossings (Corner crossings).
- The interlock takes charge from gp (v66) outside the plan's v66 budget, and 1633 um2 that the
  area budget does not allocate. The guard ring check cannot judge it (Layout and area).
