Clamp and power sequences
=========================

The clamp keeps v66 minus v33 below 5.5 V when v33 collapses while v66 is still held up by its
decoupling. Without it, the cascodes' gates would fall with v33 and P1 would see up to 7.26 V
across its gate oxide (design review L1). Five diode-connected nfets sit in series from v66 to
v33, each in a p-well of its own inside one deep n-well on v66, with its body on its source, so
none of them has body effect and none sees more than a fifth of the voltage.

===== ========= ========================================
port  direction function
===== ========= ========================================
v66   supply    6.6 V rail
v33   supply    3.3 V
vss   supply    ground, the p+ guard ring
===== ========= ========================================

Each nfet is 10 um wide. Five thresholds of 0.77 to 0.87 V keep the clamp off at the largest
normal difference, 3.63 V at ff_cold, and let it conduct about 0.2 mA at 5.5 V.

Benches
-------

The clamp bench reads the leakage from v66 at the corner's rails, and then lets v33 fall from its
corner value to ground in 1 us while 8 pF alone holds v66 (the decoupling budget of the channel,
about 4000 um2 of MIM, taken as sitting on v66). A collapse ten times faster needs a wider clamp:
with 10 um devices v66 minus v33 reaches 5.66 V at tt and 5.73 V at ff_cold for a 100 ns
collapse (``signoff sim signoff/gate_channel.toml clamp --samples 0 --at t_fall=100e-9``,
extracted, commit faac8d4).

The powerup bench runs hv_stack, both shifters of the chain and the clamp through the real
sequences in one 8.4 us transient:

============ ============================================================================
time, us     sequence
============ ============================================================================
0 to 1.5     v33 rises in 1 us, and v66 follows from a pump-like source (twice v33 through
             2 kohm) into 8 pF; vdd stays absent
1.45         vdd absent, rails up: static v66 current and cath are read
1.5 to 1.9   vdd rises last, four clock cycles run, vdd falls first
2 to 3       v33 and the pump fall to ground
3.5 to 4.8   all rise again; the clock stops outside a window (N0 on, P0 off)
4.8 to 5.8   the pump stops and v33 collapses in 1 us under the held v66
6 to 7.2     all rise again; the clock stops inside a window, after the charge
7.2 to 8.2   the pump stops and v33 collapses with cath floating high
============ ============================================================================

The window and charge inputs come from sources that follow vdd, so they are at ground while
vdd is absent, as the one-shot's would be. The stress check runs over the whole transient.

Results
-------

Run: ``signoff run signoff/gate_channel.toml`` in .ci/run on a clean clone of commit 8efcda8,
extracted layouts with capacitance only.

========================================== ========= ========= ========= ==========
figure                                     tt        ss_hot    ff_cold   limit
========================================== ========= ========= ========= ==========
clamp leakage from v66, uA                 0.46      0.81      0.55      2.0
clamp, largest v66 - v33 in collapse, V    4.47      4.24      4.55      5.5
powerup stress margin, V                   0.43      0.84      0.29      0
v66 current with vdd absent, uA            0.46      0.81      0.55      5.0
cath with vdd absent, mV                   0.0       0.0       0.0       100
========================================== ========= ========= ========= ==========

At 3.63 V (ff_cold) the clamp leaks 0.55 uA from v66. The worst stress of all sequences is the
last one: v33 collapses while cath floats high inside a window, and P1's gate oxide reaches
5.21 V at ff_cold with the clamp holding v66 minus v33 below 4.6 V. With vdd absent, ls_3v3
holds N0 on and ls_6v6 holds P0 off, so the only v66 current is the clamp's leakage and cath
stays at ground (second review, case 3).

The clamp's layout is 27.5 um by 18.3 um (513 um2) against its 500 um2 allocation.
