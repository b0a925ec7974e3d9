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

The widths are set by the slew rows at ss_hot, where v33 is 2.97 V and the rail 5.94 V. The
20 to 80 % span is then 3.56 V, which must pass in 0.713 ns at 5 V/ns.

The load is c_spad plus c_pad (175 fF) and an estimated 25 fF of drain junction and wiring on
cath, so C = 200 fF.

Ron x W was measured at \|Vgs\| = 3.3 V and small Vds:

====== ============== ================
device tt, 27 C       ss, 125 C
====== ============== ================
nfet   2.2 kohm um    3.0 kohm um
pfet   6.9 kohm um    9.1 kohm um
====== ============== ================

At ss_hot every device is driven with \|Vgs\| = v33 = 2.97 V, not 3.3 V. With a threshold of
about 0.8 V the overdrive drops from 2.5 V to 2.17 V, so Ron x W rises by 1.15 to 3.45 kohm um
(nfet) and 10.5 kohm um (pfet).

The switch does not discharge like a resistor. Above Vds = Vov it is saturated and carries
Vov / (2 Ron), the square-law current that goes with the small-signal Ron. Integrating
C dV / I from 80 % to 20 % of 5.94 V with Vov = 2.17 V gives::

    t(20-80) = C Ron [ 2 (4.75 - 2.17) / 2.17 + ln 2 - ln(1.19 / (2.17 - 0.59)) ]
             = 3.36 C Ron

against ln 4 = 1.39 C Ron for a resistor. Two equal devices in series are treated as one with
twice the Ron, which ignores the cascode's loss of overdrive to the drop across N0 or P0::

    R(stack) <= 0.713 ns / (3.36 x 200 fF) = 1.06 kohm
    W(nfet)  >= 2 x 3.45 kohm um / 1.06 kohm = 6.5 um
    W(pfet)  >= 2 x 10.5 kohm um / 1.06 kohm = 19.7 um

The drawn widths are about 1.4 times these minimums, rounded to whole 4.5 um fingers: 9 um for
the nfets and 27 um for the pfets. The margin covers the wiring that extraction adds, the real
gate drivers and mismatch.

The same estimate, checked against the extracted stack bench at ss_hot, gives 6.9 V/ns for both
edges, and the bench gives 6.63 V/ns rising and 6.17 V/ns falling (sign-off run below). At tt the
estimate (Vov 2.6 V, k = 3.14) gives about 12.5 V/ns against 10.5 and 10.0 V/ns simulated, so
the hand calculation runs 4 to 30 % optimistic.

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
gate_edge_ns   edge time of the bench's gate drive, for the stack model
============== =====================================================================

An edge that never reaches a threshold gives a slew of 0. A level that can't be read prints an
error and no figures.

The bench writes every node voltage to stress.raw, and its post script prints two more figures:
stress_margin_v from the stress check (doc/stress.rst) and kick_error_pct, the error of the
sizer's predicted rise of cath above v66 (doc/devices.rst).

Results
-------

Run: ``signoff run signoff/gate_channel.toml`` on a clean clone of commit 943803e, under
``taskset -c 0,1``, on the extracted layout with capacitance only. Rows with 30 samples run with
mismatch at tt; the corner rows run each corner once.

================= ======== ======== ======== ======================= ============
figure            tt       ss_hot   ff_cold  tt, 30 samples (least)   limit
================= ======== ======== ======== ======================= ============
swing_v           6.735    6.060    7.398    6.7345                   >= 6.0
slew_rise_vns     10.52    6.63     16.24    10.49                    >= 5.0
slew_fall_vns     9.99     6.17     14.20    9.95                     >= 5.0
stress_margin_v   2.05     2.38     1.72     2.045                    >= 0
kick_error_pct    -1.9     +11.5    -3.1                              within 25
================= ======== ======== ======== ======================= ============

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
===================== =================================================== ========================

All four were caught in the run above.
