Clamp and power sequences
=========================

The clamp keeps v66 minus v33 below 5.5 V when v33 collapses in 1 us or slower while v66 is
still held up by its decoupling. Without it, the cascodes' gates would fall with v33 and P1 would see up to 7.26 V
across its gate oxide (design review L1). In normal operation the doubler makes v66 exactly twice
v33, so the clamp compares the upper half of the rail (v66 - v33) with the lower half (v33) and
switches v66 into v33 once v33 falls below about 43 % of v66. A trip set by the strength ratio of
two devices moves little with process and temperature. A stack of thresholds cannot do the same,
because it must hold off 3.63 V at ff and 125 C, where a threshold is about 0.6 V, and still
conduct below about 4.8 V at ss and -40 C, where a threshold is about 1 V (design review C3 and
C4).

===== ========= ========================================
port  direction function
===== ========= ========================================
v66   supply    6.6 V rail
v33   supply    3.3 V
vss   supply    ground, the p+ guard rings
===== ========= ========================================

Circuit
-------

The detector is a divider of four long devices from v66 to vss. PR and PS pull the node sense up
from v66, and NS and NR pull it down to vss. The gates of PS and NS both sit on v33, so the
overdrive of PS follows v66 - v33 and that of NS follows v33. With equal geometry the nfet side
is about 3.5 times stronger, so sense sits near 1 V while the two halves are equal and rises to
v66 once PS outpulls NS. PR and NR are diode-connected and take about half of each side's
voltage. This cuts the static current about four times. The threshold term it adds makes high
thresholds (ss, cold) trip a little earlier and low thresholds (ff, hot) a little later, which
keeps the clamp off where leakage is highest.

Sense swings from about 1 V to v66, so it must not drive a gate whose device has a terminal on
v66. PP (gate on v33) passes sense to the node trip once sense rises a threshold above v33, and
PL (gate on sense) holds trip at v33 while sense is low. NC, an nfet from v66 to v33 with its
gate on trip, then discharges the decoupling into v33. Every gate sits within v33 or v66 - v33
of the other terminals of its device, so each device stays inside its 5.5 V rating as long as
the clamp holds v66 - v33 there.

====== ====== =========== ========================== =====================================
device type   W / L, um   d, g, s, b                 well
====== ====== =========== ========================== =====================================
PR     pfet   0.42 / 6    upper, upper, v66, v66     deep n-well on v66
PS     pfet   0.42 / 6    sense, v33, upper, v66     deep n-well on v66
NS     nfet   0.42 / 6    sense, v33, lower, vss     substrate
NR     nfet   0.42 / 6    lower, lower, vss, vss     substrate
PP     pfet   0.42 / 0.5  sense, v33, trip, trip     own n-well on trip, p+ ring on vss
PL     pfet   0.42 / 0.5  v33, sense, trip, trip     own n-well on trip, p+ ring on vss
NC     nfet   2 / 0.5     v66, trip, v33, v33        p-well on v33 in the deep n-well
====== ====== =========== ========================== =====================================

The widths are in data/widths.tcl and the lengths in the schematic and the layout generator.
The nets that can rise above v33 are v66, upper, sense and trip, and the guard ring check counts
the deep n-well and the n-wells on trip.

A DC sweep of v33 with v66 held at twice the corner's v33, on the schematic netlist of commit
d2c95e3 (ngspice alone, not a project bench), finds the clamp drawing 10 uA from v66 when v33
has fallen to these fractions of v66:

============================================ =======
corner                                       v33/v66
============================================ =======
tt                                           0.431
ss_hot                                       0.437
ff_cold                                      0.422
ss, -40 C, low supplies                      0.443
ss, -40 C, high supplies                     0.431
ff, 125 C, low supplies                      0.431
ff, 125 C, high supplies                     0.421
============================================ =======

In normal operation the fraction is 0.5, so with v66 held, v33 must fall by at least 11 % of its
value before the clamp conducts.

Layout
------

layout/clamp.tcl draws the clamp as one row: the deep n-well on v66 with PR, PS and NC, then the
own n-wells of PP and PL inside their p+ ring, then NS and NR in the substrate. The pass pair sits
between the detector's halves to keep sense and trip short, because their wiring capacitance
slows the response to a fast collapse. The cell is 932.94 um2 (sign-off run below) against its
500 um2 allocation. The four 6 um devices and the pass pair's own ring take most of it. Shorter
devices would raise the static current, which is already 0.73 uA at ff, 125 C and high supplies.

Benches
-------

The clamp bench reads the leakage from v66 at the corner's rails from the operating point. It
then lets v33 fall from its corner value to ground in 1 us (t_fall) while 8 pF alone holds v66
(the decoupling budget of the channel, about 4000 um2 of MIM, taken as sitting on v66). The
collapse starts from the operating point with v66 set to its corner value, and the stress check
runs over it.

The powerup bench runs hv_stack, both shifters of the chain and the clamp through the real
sequences in one 8.4 us transient. The pump follows v33 up to v66 through 2 kohm into 8 pF, so
you can set v66 with the other supplies.

============ ======== ============================================================================
time, us     window   sequence
============ ======== ============================================================================
0 to 1.5     up       v33 rises in 1 us and v66 follows from the pump, vdd stays absent, and the
                      static v66 current and cath are read at 1.45 us
1.5 to 2     vdd      vdd rises last, four clock cycles run, vdd falls first
2 to 3.5     down     v33 and the pump fall to ground
3.5 to 6     outside  all rise again, the clock stops outside a window (N0 on, P0 off), the pump
                      stops at 4.8 and v33 collapses in 1 us under the held v66
6 to 8.4     inside   all rise again, the clock stops inside a window after the charge, the pump
                      stops at 7.2 and v33 collapses with cath floating high
============ ======== ============================================================================

The window and charge inputs come from sources that follow vdd, so they are at ground while
vdd is absent, as the one-shot's would be. The stress check runs over the whole transient for
stress_margin_v, and benches/stress_windows.tcl prints the margin of each window as
stress_NAME_v.

Results
-------

Run: ``signoff run signoff/gate_channel.toml`` in .ci/run on a clean clone of commit f8d7aca
(taskset -c 0,1), extracted layouts with capacitance only, with the present ls_3v3. The high
supplies are vdd 1.98 V, v33 3.63 V and v66 7.26 V.

=============================================== ======= ======= ======= ====== ======
figure                                          tt      ss_hot  ff_cold limit  row
=============================================== ======= ======= ======= ====== ======
clamp leakage from v66, uA                      0.36    0.21    0.69    2.0    clamp_leak
same at 125 C, uA                               0.43    0.21    0.73    2.0    clamp_leak_hot
largest v66 - v33 in a 1 us collapse, V         4.07    3.74    4.43    5.5    clamp_hold
clamp stress margin, V                          1.43    1.76    1.07    0      clamp_stress
same, high supplies, -40 C, V                   1.07    1.06    1.07    0      (1)
same, high supplies, 125 C, V                   1.01    0.99    1.01    0      (1)
powerup stress margin, V                        1.11    1.54    0.80    0      stress_powerup
same, high supplies, -40 C, V                   0.79    0.74    0.80    0      (2)
same, high supplies, 125 C, V                   0.73    0.73    0.72    0      (2)
v66 current with vdd absent, uA                 0.37    0.22    0.70    5.0    (3)
same at 125 C, uA                               0.44    0.22    0.74    5.0    (4)
cath with vdd absent, mV                        0.0     0.0     0.0     100    (5)
=============================================== ======= ======= ======= ====== ======

(1) clamp_stress_hot_supplies, (2) stress_powerup_hot_supplies, (3) powerup_vdd_off_i66,
(4) powerup_vdd_off_i66_hot, (5) powerup_vdd_off_cath. At ss with high supplies the clamp leaks
0.41 uA at -40 C and 0.48 uA at 125 C, and holds 4.44 and 4.51 V. At ff, 125 C and high supplies
it leaks 0.73 uA and holds 4.49 V (commit d2c95e3; the clamp has not changed since). The
crossings of every bench are in doc/corners.rst.

The least margin of each powerup sequence, in volts, same run:

=========================== ====== ====== ====== ======= ======
corner                      up     vdd    down   outside inside
=========================== ====== ====== ====== ======= ======
tt                          1.75   1.47   1.79   1.20    1.11
ss_hot                      2.04   1.79   2.10   1.54    1.55
ff_cold                     1.42   1.17   1.45   0.83    0.80
ss, -40 C, high supplies    1.46   1.16   1.49   0.85    0.74
ff, 125 C, high supplies    1.30   1.09   1.34   0.72    0.73
=========================== ====== ====== ====== ======= ======

In every sequence, at every corner and at both low-supply crossings the worst device is XP2 of
ls_6v6 (gate on q1, source and body on v66), on \|Vgs\|. It reaches 4.78 V at most, at ff,
125 C and high supplies during the collapse outside a window. The stack is no longer the worst.
Judged alone (the stress check's reader on the voltage files of the same run), its least margin
in the two collapses is 1.03 V, at ff, 125 C and high supplies, on P1's \|Vgb\| of 4.47 V, which
is v66 - v33. Cath still discharges one junction above v66, but v66 no longer stays high. At ss,
-40 C and high supplies the clamp trips at 7.44 us with v33 at 2.76 V and v66 at 7.17 V, and
0.16 us later v66 is 1.8 V above v33 and cath 2.5 V above it.

With vdd absent, ls_3v3 holds N0 on and ls_6v6 holds P0 off, so the only v66 current is the
clamp's detector current and cath stays at ground (second review, case 3).

Crossings
---------

The high-supply crossings are rows of the run above. The two low-supply crossings were run once
at commit d2c95e3 with ``signoff sim signoff/gate_channel.toml BENCH --samples 0`` on the
extracted layouts, from ss_hot with ``--at temp=-40`` and from ff_cold with ``--at temp=125
--at vdd=1.62 --at v33=2.97 --at v66=5.94``:

=============================================== ============= =============
figure                                          ss, -40 C,    ff, 125 C,
                                                low supplies  low supplies
=============================================== ============= =============
clamp leakage from v66, uA                      0.090         0.33
largest v66 - v33 in a 1 us collapse, V         3.71          3.69
clamp stress margin, V                          1.79          1.81
powerup stress margin, V                        1.43          1.55
v66 current with vdd absent, uA                 0.094         0.34
=============================================== ============= =============

Fast collapse
-------------

The detector runs on a fraction of a microamp, so a fast collapse outruns it and the hold rises.
With ``--at t_fall=100e-9`` (signoff sim of the clamp bench, extracted, commit d2c95e3) v66 - v33
reaches these peaks:

=============================================== ======
condition                                       V
=============================================== ======
tt                                              5.02
ss_hot                                          4.91
ff_cold                                         5.16
ss, -40 C, low supplies                         4.77
ss, -40 C, high supplies                        5.35
ff, 125 C, low supplies                         4.66
ff, 125 C, high supplies                        5.41
=============================================== ======

The clamp protects the channel for a collapse of v33 in 1 us or slower (rows clamp_hold and
stress_powerup). A collapse of 100 ns is too fast at 125 C with the high supplies. There v66 -
v33 reaches 5.50 and 5.62 V at tt and ss, and with the clock stopped inside a window cath floats
high and discharges only one junction above the falling v66, so P1's gate oxide exceeds its
5.5 V rating at tt, ss and ff. Every combination keeps v66 - v33 within 5.46 V at 120 ns.
The five-diode clamp it replaces reached 5.66 V at tt for 100 ns.
