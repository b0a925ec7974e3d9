Sense path and flag
===================

The sense cell raises flag when an avalanche discharges cath while the window is open, and holds
it until the next rising edge of clk. It sees cath through a cascode gated by v33, so every
device but the cascode's drain stays in D33, and it tells an avalanche from the quench by order:
an avalanche pulls cath down while N0 is still off, and the quench starts with N0 turning on. The
window gate is therefore taken from gn, the gate of N0, and never from the one-shot's window
pulse, which ends up to one ls_3v3 delay before N0 turns on (design review R2).

Every device is ``sky130_fd_pr__nfet_g5v0d10v5`` or ``__pfet_g5v0d10v5``. The flag driver is the
only stage on vdd. The widths are kept in data/widths.tcl under ``sense``, and layout/sense.tcl
draws the cell with the two-row generator.

Ports
-----

===== ========= ====== ==============================================================
port  direction domain function
===== ========= ====== ==============================================================
cath  in        D66    SPAD cathode, the drain of the cascode only
gn    in        D33    gate of N0 from the interlock, high while the window is closed
clk   in        D18    80 MHz clock, a rising edge clears the flag
flag  out       D18    avalanche seen in this window, into c_flag (20 fF)
vdd   supply           1.8 V, flag driver and the clock edge inverter
v33   supply           3.3 V, the cascode's gate and all D33 logic
v66   supply           6.6 V rail, the deep n-well under the cascode only
vss   supply           ground
===== ========= ====== ==============================================================

Detector
--------

NC is a cascode from cath to node cs with its gate on v33. It sits in an isolated p-well tied to
cs, as N1 does on nm, so cs follows cath down without body effect once cath falls below about
v33 minus one threshold. PU pulls cs to v33 while gn is low. EN and EP invert cs into dx with a
strong pfet, so dx rises while cs is still about one pfet threshold below v33. In a dc sweep of
the sense schematic with gn low, dx crosses v33/2 at cath = 1.88 V at tt, 1.72 V at ss_hot and
2.08 V at ff_cold. This is the trip level V_t of the delay budget. The pfet's threshold, not the
cascode, sets it. With NC on the substrate instead of its own p-well, the start photon at ss_hot
was missed in the flag bench at an earlier sizing, because cs then rises too late to arm the latch.

Window gate and arm latch
-------------------------

The arm latch (SA, SW, RA, KN, AN, AP) records that cath has been above V_t in this window. HN
and HP turn dx into hi, and SA and SW pull ab low while hi and w are both high, so aq rises. The
flag can only be set while aq is high. Without the arm, cath rising through V_t at the start of
every window would look like a fall, because gn falls before the charge begins.

WN and WP invert gn into w. When gn rises at the end of the window, w falls, RA lifts ab and aq
falls. This is the window gate. It closes one gn-to-aq delay after N0 turns on, which must be
longer than the time an end photon needs to set the flag and shorter than the time the quench
needs to pull cath down to V_t. An end photon 100 ps before gn rises through N0's threshold has
already pulled cath to about 4 V when N0 turns on, and the stack then helps it down, so it
reaches V_t 0.2 to 0.3 ns before the quench alone would. The gate is timed into that gap. A
detector in D33 cannot trip before nm falls for this photon, because cath is still above the
level that any cascode gated by v33 passes.

Flag latch, reset and driver
----------------------------

S1 and S2 pull fb low while dx and aq are both high, and the latch (FN, FP, QN, QP) holds the
state. The flag is driven by ON from fb and by OU, an nfet from vdd with its gate on fq. OU is
used in place of a pfet because a thick-oxide pfet at 1.62 V has less than 0.9 V of overdrive and
was the slowest stage of the path. fq swings to v33, so OU pulls flag fully to vdd at every
corner.

At a rising edge of clk, R1 (gate clk) and R2 (gate ck, clk inverted and delayed by CN and CP)
pull rp low for the delay of CN, and RS lifts fb, which clears the flag. RU restores rp. Only nfet
gates see clk, so no D33 pfet is driven from a 1.8 V level.

Devices
-------

All lengths are 0.5 um unless given.

======== ========== ====== ====================================================
device   W um       L um   function
======== ========== ====== ====================================================
NC       8.0               cascode from cath to cs, own p-well on cs
PU       0.42              pull-up of cs while gn is low
EN, EP   2.1, 10.0  1, -   detector inverter, cs to dx
HN, HP   1.0, 2.0          dx to hi
WN, WP   1.0, 2.0          gn to w, the window gate
RA       3.0               disarms while w is low
SA, SW   2.0, 2.0          arm while hi and w are high
KN       0.42       1      keeper of ab
AN, AP   2.0, 2.0          ab to aq
S1, S2   8.0, 8.0          set: fb low while dx and aq are high
FN, FP   0.42, 0.42 1      latch feedback onto fb
QN, QP   2.0, 5.0          fb to fq
RS       6.0               clears the flag, fb high while rp is low
RU       0.42              restores rp
R1, R2   3.0, 3.0          rp low while clk and ck are both high
CN, CP   0.42, 0.42 2, 1   clk to ck on vdd, sets the reset pulse
ON, OU   2.0, 8.0          flag driver on vdd
======== ========== ====== ====================================================

The cell has 28 devices with 85 um of gate width.

Layout
------

layout/sense.tcl places the arm and flag latches with the driver in the bottom row and the
cascode, detector, window gate and reset in the top row. The cascode's p-well sits in a deep
n-well on v66 inside an n+ ring on v66 and a p+ ring on vss, as in the stack. ``signoff run
signoff/gate_channel.toml --only drc,lvs,pex`` passes DRC, LVS and extraction, and gives
sense.area_um2 = 2520 um2 against the 2000 um2 of the area budget.

The generator routes every net on its own track across the cell, so most inner nets carry 10 to
22 fF of wiring (fb 22 fF, dx 19 fF, w 18 fF, hi 17 fF). The first sizing, made on the
schematic, missed every photon on the extracted cell, and the arm path, window gate, reset and
flag path were widened to carry that wiring. A layout with shorter inner nets would recover
both area and delay.

Flag bench
----------

xschem/tb_flag.sch wires the one-shot, both ls_3v3, ls_6v6, the interlock, hv_stack, sense and
the clamp exactly as gate_channel does, so that signoff uses the extracted cells where they are
laid out. A bench clock (0.1 ns edges) and the iwin source (40 uA, the shortest window) drive it
into the SPAD model and c_pad, with c_flag on flag. A first dark run of three cycles finds three
photon times in its last cycle: 100 ps after cath rises through v66/2 (start), the middle of the
window at cath's own midpoint (middle), and 100 ps before gn rises through N0's threshold from
the device tables (end). The second run places these photons in cycles 3, 5 and 7 and leaves
cycles 1, 2, 4, 6 and 8 dark.

=================== ===============================================================
figure              definition
=================== ===============================================================
av_delay_ns         photon pulse edge to flag rising through vdd/2, worst of the three
missed              photons whose flag never rises, or falls before the next clock edge
dark_flags          dark cycles with flag above vdd/2 from 1 ns after the edge
quench_margin_ns    aq falling through 1.5 V to dx rising through 1.5 V in the quench,
                    least of the dark cycles
hold_margin_ns      fb falling through 1.5 V to aq falling through 1.5 V, least of the
                    photon cycles
flag_end_ns         the end photon's flag from its own clock edge
=================== ===============================================================

The bench is a design deck with no row of its own. The photon and gate benches that carry the
locked rows are written against gate_channel's symbol.

Results
-------

The figures come from ``signoff sim signoff/gate_channel.toml flag --corner C --samples 0``, with
``--at v_bo=0.5`` for the second column of each pair, at commit 17400c5: extracted sense,
shifters, stack and clamp, schematic one-shot and interlock, no mismatch.

Delay from photon to flag, ns:

========= ====== ====== ====== ====== ====== ======
corner    start  start  middle middle end    end
v_bo      1.0    0.5    1.0    0.5    1.0    0.5
========= ====== ====== ====== ====== ====== ======
tt        1.08   0.98   0.71   0.68   0.68   0.65
ss_hot    1.63   1.52   1.02   0.95   0.93   0.86
ff_cold   0.77   0.73   0.54   0.52   0.54   0.52
========= ====== ====== ====== ====== ====== ======

No photon is missed, and no dark cycle raises the flag, in any of the six runs. The quench never
sets the flag. The start photon at ss_hot misses the 1.5 ns limit of av_delay at both ends of the
v_bo range.

========= ====== ============== ============= ==========
corner    window quench margin  hold margin   cath high
          ns     ns             ns            V
========= ====== ============== ============= ==========
tt        1.17   0.16           0.16          6.33
ss_hot    1.84   0.30           0.24          5.83
ff_cold   0.85   0.09           0.12          6.83
========= ====== ============== ============= ==========

The hold margins are those at v_bo = 1.0 V, the smaller of the two. Both margins are least at
ff_cold, where the window gate closes 0.09 ns before the quench would trip the detector.

Delay budget at ss_hot
----------------------

The hand sum takes V_high = 5.83 V from the dark cycles of the ss_hot run and V_t = 1.72 V from
the dc sweep. The fall from the high level is 0.2 ns x ln((V_high - v_bo) / (V_t - v_bo)). For
the start photon, the wait and the fall from the stall to 2.0 V are start_trip, 0.64 ns at ss_hot
in the window bench with v_bo = 1.0 V (schematic one-shot and interlock, extracted shifters and
stack, commit 9bbd8be), and the fall from 2.0 V to V_t is added. That bench has no run at
v_bo = 0.5 V, so the start photon's 0.5 V column reuses 0.64 ns, which errs long because the
fall from a lower stall is faster. The budget after the trip is 0.5 ns for detector, gate and
latch, 0.2 ns for the driver and 0.1 ns for wiring.

================= ====== ====== ====== ====== ====== ======
part, ns          start  start  middle middle end    end
v_bo              1.0    0.5    1.0    0.5    1.0    0.5
================= ====== ====== ====== ====== ====== ======
wait and stall    0.64   0.64
fall to V_t       0.07   0.04   0.38   0.30   0.38   0.30
after the trip    0.80   0.80   0.80   0.80   0.80   0.80
hand sum          1.51   1.48   1.18   1.10   1.18   1.10
simulated         1.63   1.52   1.02   0.95   0.93   0.86
================= ====== ====== ====== ====== ====== ======

The middle and end photons come in under the hand sum because, at the shortest window, both lie
within 0.3 ns of N0 turning on, and the stack then helps the avalanche pull cath down. Their
photon-to-dx times (0.61 and 0.52 ns at v_bo = 1.0 V) hold the fall and the detector, and dx to
flag takes 0.41 ns. The start photon runs 0.12 ns over the hand sum at v_bo = 1.0 V: at ss_hot
the stall lies close to V_t, so cath lingers near the trip level until P0 is fully off, and the
detector takes 1.07 ns from the photon to dx. A detector on pm, the plan's alternative, would
see P0's turn-off directly, but it was not tried.

Longest window
--------------

The same command with ``--at i_win=I`` lengthens the window. The end photon's flag must rise
before the next clock edge, 12.5 ns after its own.

========= ========== ========= ============ ================================
corner    iwin       window ns flag_end ns  next step
========= ========== ========= ============ ================================
tt        3.0 uA     9.40      12.26        2.8 uA: 9.41 ns, missed
ss_hot    3.0 uA     8.13      12.48        2.9 uA: 8.13 ns, missed
ff_cold   3.0 uA     10.05     12.05        2.7 uA: the window no longer ends
========= ========== ========= ============ ================================

These runs had the schematic one-shot of commit 17400c5. With it, the longest usable window was
about 9.4 ns at tt, 8.1 ns at ss_hot and 10.0 ns at ff_cold. With the extracted one-shot the
longest setting is 6 uA (One-shot and interlock, Window pin), and a lower current makes the
window run past the next clock edge.

Open items
----------

- av_delay at ss_hot: the start photon takes 1.63 ns at v_bo = 1.0 V and 1.52 ns at 0.5 V,
  against 1.5 ns.
- Area: 2520 um2 against the 2000 um2 budget.
- The window gate is a timing race, not an order: it holds 0.09 to 0.30 ns each side over the
  corners, without mismatch and without the layouts of the one-shot and interlock, which set
  gn's edge.
- The flag bench runs no stress check and no power figure, and none of the corner crossings.
