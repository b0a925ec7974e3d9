hv_stack
========

hv_stack is the cathode switch of the channel. Four thick-oxide devices sit in series between
the 6.6 V rail and ground, and the SPAD cathode (cath) is taken from the middle. N0 and P0 are
the switches, driven by gn in the 3.3 V domain and gp in the 6.6 V domain. N1 and P1 are
cascodes with their gates on v33, so that no device ever sees more than about v33 across its
gate oxide while cath swings over the full 6.6 V.

In each 12.5 ns cycle N0 turns off, P0 pulls cath up to v66 to arm the SPAD, P0 turns off so
that cath floats for the window, and N0 pulls cath back to ground to quench.

Ports
-----

===== ========= ============ ==========================================================
port  direction domain       function
===== ========= ============ ==========================================================
cath  inout     v33 to v66   SPAD cathode, through its bond pad
gn    in        vss to v33   N0 gate, high holds cath at ground
gp    in        v33 to v66   P0 gate, low charges cath to v66
v33   supply                 3.3 V, gates of both cascodes
v66   supply                 6.6 V rail, sources and bodies of P0 and P1, deep n-well
vss   supply                 ground, N0 source and body, p+ guard ring
===== ========= ============ ==========================================================

Two inner nets are labelled in the layout so that benches can probe them: nm (N0 drain, N1
source and body) and pm (P0 drain, P1 source).

Devices
-------

Every device is ``sky130_fd_pr__nfet_g5v0d10v5`` or ``sky130_fd_pr__pfet_g5v0d10v5`` at
L = 0.5 um. The widths are kept in data/widths.tcl, which both the schematic and the layout
generator read, so the two views can't disagree. Fingers are at most 5 um wide.

====== ====== ========= ======= ==================
device kind   width um  fingers body
====== ====== ========= ======= ==================
N0     nfet   9         2       vss (own p-well)
N1     nfet   9         2       nm, its source (own p-well)
P1     pfet   27        6       v66
P0     pfet   27        6       v66
====== ====== ========= ======= ==================

Width calculation
-----------------

The widths are set by the slew rows at ss_hot, where v33 is 2.97 V and the rail 5.94 V. Each
edge must pass from 20 to 80 % of the swing at 5 V/ns or more.

Each edge is estimated from the current of the pair that conducts and the charge it must move.
On a fall, N1 over N0 discharges cath with gn at v33. On a rise, P0 over P1 charges it with gp at
v33. The bench's gate edges end before cath reaches its first threshold at every corner, so both
gates are taken as fully on. The sizer runs each pair alone in a dc operating point, with the
drawn widths and fingers, at the 20, 50 and 80 % levels of the bench's own swing, and integrates
C dV / I over the span by Simpson's rule::

    t = C (V80 - V20) / 6 x (1 / I20 + 4 / I50 + 1 / I80)
    slew = 0.6 (Vhigh - Vlow) / t

The slew is defined exactly as the bench defines it. Three points stay within 2 % of a 25-point
integral of the same currents at every corner (the slew-simpson tests).

C on cath is c_spad plus c_pad (175 fF), the drain junctions of N1 and P1 and their overlaps, all
from the device tables. The junctions are taken at v33 of reverse bias, which is near the middle
of either edge. Each edge also drags one inner node along while the cascode in front of it
conducts, and that charge passes through the same pair:

- On a fall, pm follows cath down through P1 until it is one threshold above v33. Its
  capacitance (P0's drain junction and overlap, P1's source junction, overlap and channel) is
  counted from the 80 % level down to v33 plus P1's threshold from the table. At ss_hot that is
  44 fF over 1.09 V. In the waveforms of the run below, pm falls by 1.01 V over the same span.
- On a rise, nm follows cath up through N1 until it is one threshold below v33. Its capacitance
  (N0's drain junction and overlap, N1's source overlap and channel) is counted from the 20 %
  level up to v33 minus N1's threshold, 14 fF over 0.99 V at ss_hot. N1's body is nm, so that
  threshold carries no body effect.

Over the inner node's part of the span the current is interpolated between the points and
integrated by the trapezoid rule. The dc currents replace an estimate from Ron x W, which matched
the bench only because two errors cancelled (design review C12).

The figures below come from the stack bench's post script in the sign-off run of commit 86b0271
(Results, below). The inner node is pm on a fall and nm on a rise, and t is the load's share plus
the inner node's.

======== ===== =================== ======== ======== ========= ======== ======== ========
corner   edge  I at 20, 50, 80 %   C cath   inner    t         hand     bench    error
               mA                  fF       fF       ps        V/ns     V/ns
======== ===== =================== ======== ======== ========= ======== ======== ========
tt       fall  1.828, 2.096, 2.174 188.5    45.1     394.4     10.25    9.99     +2.6 %
tt       rise  2.409, 2.189, 1.657 188.5    13.2     367.6     10.99    10.52    +4.5 %
ss_hot   fall  1.086, 1.305, 1.357 189.4    44.1     578.1     6.29     6.17     +2.0 %
ss_hot   rise  1.481, 1.390, 1.041 189.4    14.2     527.7     6.89     6.63     +3.9 %
ff_cold  fall  2.692, 2.962, 3.110 188.1    42.7     302.1     14.69    14.20    +3.5 %
ff_cold  rise  4.180, 3.342, 2.544 188.1    12.8     258.8     17.15    16.24    +5.6 %
======== ===== =================== ======== ======== ========= ======== ======== ========

The estimate runs 2 to 6 % fast. It leaves out the wiring on cath, about 8 fF in the extracted
netlist of the same run, and on a rise the charge that P0 spends lifting pm (0.21 V at ss_hot),
which never reaches cath. The rows stack_slew_model (fall) and stack_slew_rise_model hold the error
within 25 % at every corner. With the dc currents halved or doubled the fall error at ss_hot
becomes -49 % or +104 % (tests slew-currents-halved and slew-currents-doubled), so the check
catches a factor of 2 in either direction on its own.

At ss_hot the estimate reaches 5 V/ns with N0 and N1 at 7.2 um, and with P0 and P1 at 19.3 um,
each pair with the other devices as drawn (tests slew-least-width-fall and slew-least-width-rise).
The drawn widths, whole 4.5 um fingers, are 1.25 times these for the nfets (9 um) and 1.4 times
for the pfets (27 um). The margin covers the few percent by which the estimate runs fast, the
real gate drivers and mismatch, so the drawn widths stand.

Swing at ss_hot
---------------

At ss_hot the rail is 5.94 V, below the 6.0 V swing row. When P0 turns off, gp rises by
v66 - v33 and couples charge through P0's gate-drain capacitance into pm and, through P1, into
cath. benches/hand/p0_overlap.spice measures P0 (27 um, ss, 125 C) on its own: 9.4 fF of
gate-drain overlap, and 49 fC in all over a full turn-off, of which the rest is channel charge.
With about 225 fF on cath and pm together, the overlap alone gives a kick of
2.97 V x 9.4 fF / 225 fF = 0.12 V, so cath should settle near 6.06 V. The extracted bench gives
6.060 V, so the channel charge mostly leaves through P0's source during the 0.2 ns gp edge, and
the row holds at ss_hot with 60 mV to spare. The margin depends on P0's width and on the gp edge
reaching v66, so it must be checked again with the real ls_6v6.

With the new ls_6v6 driving gp, the margin is gone. Its output takes about 0.8 ns at ss_hot to
lift gp from v33 to P0's cut-off, and gp then creeps up over the last 0.15 V, so P0 still
conducts while most of the coupled charge arrives and returns it to the rail. In the window bench
on the schematic at commit 7d1ea84, cath settled at 6.003 V at most at ss_hot for the longest
charge pulse tried (6.016 V with 36 um or 45 um pull-up devices). With the ls_6v6 merged at commit
fd1871a it reaches 5.971 V at most (One-shot and interlock, Charge pulse and tail). With gp driven
instead by an ideal 0.1 ns edge, 1.05 ns after ls_3v3's output (a scratch copy of the deck of
commit 652b0d2), it settles at 6.040 V. The swing at ss_hot
therefore rests on ls_6v6's rising edge, not on the stack's widths.

Pull-up width and the start photon
----------------------------------

A photon at the start of the window waits for P0 to turn off, so the start photon's trip time
(row start_trip, at most 0.7 ns) is roughly cath's rise from half swing to 95 %, plus the charge
tail, less the photon's 0.1 ns, plus the fall from the stall to 2.0 V (One-shot and interlock,
Start photon). A wider pull-up shortens the first term. The runs below widen P0 and P1 together
in scratch copies of commit 652b0d2 (``signoff sim`` of the ls_6v6, stack, chain and window
benches, ``--schematic --samples 0``, at the three corners and at each row's own crossings). The
one-shot's charge pulse is the same in all three, so the window rows show the stack alone. The
box is the bounding box that the layout generator reports for the same widths (sign-off gives
465 um2 for the drawn 27 um cell).

=================================== ========= ========= =========
figure                              27 um     36 um     45 um
=================================== ========= ========= =========
hv_stack box, um2                   459       512       554
ls6_i66 at tt, uA                   25.1      28.6      32.1
ls6_i66 at ff_cold, uA              27.7      31.7      35.6
ls6_i66, high supplies, most, uA    29.3      33.2      37.3
ls6_delay_rise at ss_hot, ns        1.18      1.26      1.34
ls6_delay_fall at ss_hot, ns        0.93      0.98      1.02
ls6_pulse at ss_hot, ns             0.099     0.166     0.263
chain_slew_fall_corners, ss_hot     6.27      6.06      5.85
cath half swing to 95 %, ss_hot, ns 0.60      0.49      0.41
cath half swing to 95 %, tt, ns     0.42      0.34      0.29
=================================== ========= ========= =========

Each um of P0 adds about 0.4 uA of gate charge to ls_6v6's v66 current (10.5 to 12 uA at
27 um), and its delays grow by 5 to 9 ps per um at ss_hot. At 36 um ls6_i66 exceeds 30 uA at
ff_cold and at the high supplies, and ls6_pulse exceeds 0.15 ns at ss_hot. The start photon would
have needed about 45 um at ss_hot with the tail of those runs (0.41 + 0.35 - 0.1 + 0.02 ns),
which exceeds both rows by far. P1 alone at 40 um (P0 at 27 um) shortens the rise at ss_hot from 0.59 to
0.54 ns only, because P0 sets most of the resistance late in the edge, and P0 narrower than P1
(22 um and 36 um) lowers the swing at ss_hot to 5.96 V. The pull-up therefore stays at 27 um,
and start_trip at ss_hot stays on its limit (One-shot and interlock, Start photon) until ls_6v6
can drive a wider P0 within its current row, or the sense path moves its detector to pm.

Layout
------

The generator (layout/hv_stack.tcl, called as ``hv_stack::draw n0 n1 p1 p0`` with the widths
in um) places the four devices in a row, each drawn by Magic's own device generator with its
guard ring.

- N0 and N1 sit in isolated p-wells, one each, separated by an n-well strip. Their guard rings
  tie N0's well to vss and N1's well to nm.
- P1 and P0 share one guard ring side and sit in the n-well on v66.
- One deep n-well covers all four devices. Its n-well ring carries an n+ ring on v66.
- A p+ ring on vss encloses the deep n-well and every n-well on v66, 0.5 um outside the n-well.
- Metal2 straps join the sources and drains. gn, v33 and gp leave on metal2 pads above the
  rings, cath on a pad below them. v66 and vss are labelled on their rings.

The drawn area is 465 um2 (27.45 um x 16.72 um), against 3500 um2 in the area budget.

Bench
-----

xschem/tb_stack.sch drives gn and gp from sources in their own domains (gp is referred to v33)
with 0.2 ns edges, and loads cath with c_spad and c_pad. Each cycle of 1/f_clk runs:

========================= ====================================
time from cycle start      event
========================= ====================================
0                          gn falls, N0 off
0.2 ns                     gp falls, P0 charges cath
1.9 ns                     gp rises, P0 off, cath floats
3.0 ns                     gn rises, quench
========================= ====================================

The bench runs four cycles with a 20 ps maximum step and prints:

============== =====================================================================
figure         definition
============== =====================================================================
swing_v        cath just before the quench minus cath just before the next cycle,
               least of the four cycles
slew_rise_vns  20 to 80 % of that cycle's levels, rising, least of the four cycles
slew_fall_vns  80 to 20 %, falling, least of the four cycles
cath_high_v    cath just before the last quench, for the stack model
rise_low_v     low level of the cycle that gave slew_rise_vns, for the slew hand check
rise_high_v    high level of that cycle
fall_high_v    high level of the cycle that gave slew_fall_vns, for the slew hand check
fall_low_v     low level of that cycle
gate_edge_ns   edge time of the bench's gate drive, for the stack model
============== =====================================================================

An edge that never reaches a threshold gives a slew of 0. A level that can't be read prints an
error and no figures.

The bench writes every node voltage to stress.raw, and its post script prints more figures:
stress_margin_v from the stress check (doc/stress.rst), kick_error_pct, the error of the sizer's
predicted rise of cath above v66 (doc/devices.rst), and slew_fall_hand_error_pct and
slew_rise_hand_error_pct, the errors of the slew hand check above.

Results
-------

Run: ``signoff run signoff/gate_channel.toml`` in an unmodified working tree of commit 86b0271,
under ``taskset -c 0,1,2``, on the extracted layout with capacitance only. Rows with 30 samples
run with mismatch at tt; the corner rows run each corner once.

======================== ======== ======== ======== ======================= ============
figure                   tt       ss_hot   ff_cold  tt, 30 samples (least)  limit
======================== ======== ======== ======== ======================= ============
swing_v                  6.735    6.060    7.398    6.7345                  >= 6.0
slew_rise_vns            10.52    6.63     16.24    10.49                   >= 5.0
slew_fall_vns            9.99     6.17     14.20    9.95                    >= 5.0
stress_margin_v          2.05     2.38     1.72     2.045                   >= 0
kick_error_pct           -1.9     +11.5    -3.1                             within 25
slew_fall_hand_error_pct +2.6     +2.0     +3.5                             within 25
slew_rise_hand_error_pct +4.5     +3.9     +5.6                             within 25
======================== ======== ======== ======== ======================= ============

The least stress margin is P1's gate oxide at ff_cold: with cath lifted to 7.40 V by the kick,
\|Vgs\| of P1 reaches 3.78 V against 5.5 V.

DRC (KLayout deck and Magic full rules) and LVS are clean in the same run.

Planted faults
--------------

Each fault is a patch in tests/faults/ that signoff plants in a copy of the project.

===================== =================================================== ========================
fault                 change                                              caught by
===================== =================================================== ========================
n0_quarter_width      N0 at 2.25 um in the widths file, both views        spec:stack_slew_fall
n1_gate_open_lvs      N1's gate strap not joined to v33 in the layout     lvs
n1_gate_open_swing    the same patch                                      spec:stack_swing_corners
dnw_ring_spacing      p+ ring 0.05 um from the deep n-well's n-well ring  drc
guard_ring_removed    the 6.6 V domain's p+ ring drawn in metal1 only     spec:guard_ring_hv_stack
===================== =================================================== ========================

All five were caught in the run above.
