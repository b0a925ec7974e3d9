Gating channel
==============

gate_channel is one whole SPAD gating channel. Each rising edge of clk opens a gating window. The
one-shot turns the edge into the window and charge pulses, ls_3v3 and ls_6v6 carry them to the
gates of N0 and P0, and the interlock releases N0 only once P0 is off. The stack pulls cath up to
the 6.6 V rail, leaves it floating while the window is open and pulls it to ground when the window
ends. The sense cell watches cath and gn, and raises flag when an avalanche pulls cath down inside
the window. The flag stays high until the next clock edge resets it.

The top cell contains the one-shot, two ls_3v3 (window and charge), ls_6v6, the interlock,
hv_stack, sense and the clamp. It has no decoupling and no layout yet, so every figure on this
page comes from the schematic of the channel, and the rows that hold the channel are signed off
on its schematic items until the top layout exists.

Ports
-----

===== ========= ========== ===========================================================
port  direction domain     function
===== ========= ========== ===========================================================
clk   in        vdd        80 MHz clock, a rising edge opens the window
iwin  in        vdd        window bias current, 4 to 40 uA, a larger current gives a
                           shorter window
cath  out       v33 to v66 SPAD cathode through its bond pad
flag  out       vdd        avalanche seen in this window, high until the next clock edge
vdd   supply               1.8 V
v33   supply               3.3 V
v66   supply               6.6 V rail
vss   supply               ground
===== ========= ========== ===========================================================

Nominal window
--------------

The gate and photon benches run at iwin = 10 uA. This gives a window of 3.2 to 3.6 ns over the
corners (One-shot and interlock, Window pin), well inside the one-shot's range of 4 to 40 uA and
close to the middle of that range on a logarithmic scale (12.6 uA). At 40 uA the window is set by
the charge and the interlock alone, and at 4 uA it is 6.9 ns at ss_hot, where an end photon's
flag just fits before the next clock edge. At 10 uA an end photon's flag rises more than 6 ns
before that edge at every corner, and the window pin takes 18 uW of the power.

Benches
-------

Both benches are xschem testbenches around the gate_channel symbol. A bench clock (0.1 ns edges)
and a current source for iwin drive the channel. cath carries the SPAD model (benches/spad.spice,
c_spad) and c_pad, and flag carries c_flag. vdd, v33 and v66 each have their own source, and the
window pin's current source is fed from a fourth source at vdd, so that its power is counted
apart from the channel's vdd.

The gate bench (xschem/tb_gate.sch) runs 32 dark cycles. The SPAD model sees no photon. For the
rail rows, v66 is fed through one channel's share of the rail (r_rail = 3.87 kohm, c_rail = 8 pF)
and the 32 cycles are measured after 15 cycles, six time constants of the rail.

The photon bench (xschem/tb_photon.sch) runs four cycles with v_bo = 1.0 V. Cycle 0 is dark.
Cycle 1 holds a photon 100 ps after cath rises through half of v66, cycle 2 one halfway between
that crossing and gn rising through N0's threshold, and cycle 3 one 100 ps before gn reaches that
threshold. Each photon is placed from the edges of the run (benches/photon_timing.spice). The
start photon follows cath's own crossing through a 100 ps delay line. The middle and end photons
take their edges from the cycle before and are delayed by one period, because the cycles repeat.
N0's threshold is the gate voltage of a replica of N0's device (W = 1 um, L = 0.5 um) that
carries 1 uA, fed by a bench source of its own. It tracks the model's threshold within 30 mV
from -40 to 125 C at ss, tt and ff.

Measures
--------

The gate measures (benches/gate_measure.spice) split the run at the clock edges.

================ ===================================================================
figure           definition
================ ===================================================================
swing_v          cath's peak in a cycle minus cath just before the next clock edge,
                 least of the cycles
slew_rise_vns    20 to 80 % of the cycle's own levels, rising, least of the cycles
slew_fall_vns    80 to 20 % from the peak down to the next cycle's start, least of the
                 cycles
dark_flags       cycles with the flag above vdd/2 at any time, so a flag still high at
                 the start of a cycle counts
power_mw         mean power of vdd, v33, v66 and the window pin over the cycles
i66_ua           mean current from the v66 source over the cycles
stress_margin_v  least margin of any device to its ratings (post script)
================ ===================================================================

An edge that never reaches 20 or 80 % gives a slew of 0. A missing cath, flag or supply
source stops every figure with an error.

The photon measures (benches/photon_measure.spice) read the three photon cycles.

=================== ================================================================
figure              definition
=================== ================================================================
av_delay_ns         photon rising through 0.5 V to flag rising through vdd/2, worst
                    of the three, 1000 ns for a missed photon
missed              photons whose flag does not rise before the next clock edge,
                    including a flag that is already high at the photon
power_mw            mean power of vdd, v33, v66 and the window pin over the three
                    photon cycles
start_after_half_ns start photon minus cath's rise through half of v66
mid_fraction        position of the middle photon between that crossing and gn at
                    N0's threshold
end_before_gn_ns    gn at N0's threshold minus the end photon
stress_margin_v     least margin of any device to its ratings (post script)
=================== ================================================================

A flag that the sense raises at the quench would rise shortly after gn in every cycle. If the
flag rises inside the dark cycle 0, a photon's flag that comes after gn's rise cannot be told from
the quench's, and the photon counts as missed. A flag that is only still high from the operating
point and falls at the first clock edge does not count for this. A cycle without a photon, a
photon outside its window, or a missing flag, cath or gn stops every figure with an error.

tests/gate_measure.test and tests/photon_measure.test run the measures on piecewise-linear
waveforms: exact values, a case just inside and just past every limit, the least or worst cycle
first and last, a flag stuck high, flags from the operating point and from the quench, and each
missing or misplaced input.

The window bench (One-shot and interlock, Window bench) now contains the sense cell on supplies
of its own and a sixth cycle with a photon mid-window, placed as in the photon bench from the
last dark cycle, so its window and swing still come from the dark cycles only. It prints
window_missed for that photon and dark_flags for the dark cycles.

Dark cycles
-----------

The figures come from ``signoff sim signoff/gate_channel.toml gate --corner C --schematic
--samples 0`` for C in tt, ss_hot and ff_cold, on the schematic of gate_channel at commit 4ffd328
(sense cell of commit ad5c79e). Each run also covers the rows at the high supplies (-40 and
125 C) and on the rail model. The low-supply crossings come from the same command with ``--at
temp=-40`` at ss_hot and ``--at temp=125 --at vdd=1.62 --at v33=2.97 --at v66=5.94`` at ff_cold.
Low and high name the supplies of a crossing.

=================== ====== ====== ====== ===== ====== ====== ======
condition           swing  rise   fall   dark  power  i66    stress
                    V      V/ns   V/ns   flags mW     uA     V
=================== ====== ====== ====== ===== ====== ====== ======
tt                  6.565  9.97   9.63   1     1.58   146.6  1.61
ss_hot              5.947  6.37   6.00   1     1.27   132.4  2.05
ff_cold             7.151  15.06  13.59  1     1.95   161.1  0.82
tt, -40 C, high     7.066  14.14  13.08  0     1.91   158.4  0.83
tt, 125 C, high     7.199  10.35  8.98   0     1.96   163.9  1.30
ss, -40 C, low      5.963  8.34   8.92   1     1.26   129.4  1.69
ss, -40 C, high     6.977  13.26  12.57  1     1.87   155.5  0.85
ss, 125 C, high     7.163  9.71   8.55   1     1.92   162.0  1.29
ff, 125 C, low      5.965  7.44   6.75   0     1.31   134.9  2.06
ff, 125 C, high     7.240  11.03  9.43   0     2.00   165.9  1.29
limit               6.0    5.0    5.0    0     5.0    77.8   0
=================== ====== ====== ====== ===== ====== ====== ======

Rise and fall are slew_rise_vns and slew_fall_vns, dark is dark_flags, power power_mw, i66
i66_ua and stress stress_margin_v. The i66 limit is the stretch row rail_current.

Every dark flag in the table is the same event. The flag latch comes up set at the operating
point, and the first clock edge resets it about 0.3 ns later, so cycle 0 starts with the flag
high (1.82 V at 1.27 ns at tt). No flag rises in any later cycle at any corner. The rows count a
flag that is high at the start of a dark cycle, so dark misses wherever the latch comes up set,
which depends on the corner. The fix belongs in the sense cell: a flag latch that comes up
cleared, or a reset from the channel's power-up.

The swing misses at ss_hot and at both low-supply crossings (5.947 to 5.965 V), for the reason
given for window_swing (One-shot and interlock, Charge pulse and tail): with the rail at 5.94 V,
cath exceeds 6.0 V only through P0's turn-off coupling. The v66 current is 132 to 166 uA against
the stretch row's 77.8 uA, as expected while cath is charged directly from v66 (vinstack sizer
architecture, Channel). The two-step charge is the study that aims at that row. Power is below 2.0 mW everywhere. The least
stress margin, 0.82 V at ff_cold, is LS in the interlock (gate to drain 4.68 V), as in the window
bench.

On the rail model (r_rail = 3.87 kohm, c_rail = 8 pF, measured after 15 cycles) the same runs give:

=================== ====== ====== ====== ===== ====== ======
condition           swing  rise   fall   dark  power  i66
                    V      V/ns   V/ns   flags mW     uA
=================== ====== ====== ====== ===== ====== ======
tt                  5.571  7.11   9.52   0     1.43   122.3
ss_hot              5.130  4.49   5.93   0     1.16   112.2
ff_cold             6.043  10.96  13.47  0     1.77   133.9
ss, -40 C, low      5.072  5.60   8.82   0     1.14   107.9
ff, 125 C, low      5.228  5.31   6.67   0     1.20   116.2
=================== ====== ====== ====== ===== ====== ======

The rail drops by the channel's mean current times 3.87 kohm (0.41 to 0.52 V), so the swing
meets the stretch row only at ff_cold and the rising slew misses at ss_hot. These rows are
stretch rows and gate nothing. The dark cycles on the rail model start after the first edge, so
the flag from the operating point is not among them.

Photons
-------

The figures come from ``signoff sim signoff/gate_channel.toml photon --corner C --schematic
--samples 0`` on the schematic of gate_channel at commit 84f9a08 (sense cell of commit ad5c79e),
with the crossings as for the gate bench. Start, middle and end are the delays of the three
photons, from the photon through 0.5 V to flag through vdd/2, and av_delay_ns is the worst of
them.

=================== ====== ====== ====== ====== ====== ====== ======
condition           start  middle end    missed power  delay  stress
                    ns     ns     ns            mW     0.5 V  V
=================== ====== ====== ====== ====== ====== ====== ======
tt                  1.029  0.774  0.541  0      1.69   0.890  1.61
ss_hot              1.434  0.943  0.712  0      1.37   1.219  2.05
ff_cold             0.791  0.656  0.435  0      2.07   0.692  0.82
tt, -40 C, high     0.791                0      2.01          0.83
tt, 125 C, high     0.991                0      2.09          1.30
ss, -40 C, low      1.249  0.921  0.582  0      1.36   1.035  1.69
ss, -40 C, high     0.802                0      1.95          0.85
ss, 125 C, high     1.029                0      2.04          1.29
ff, 125 C, low      1.319  0.852  0.636  0      1.42   1.127  2.06
ff, 125 C, high     0.983                0      2.15          1.29
limit               1.5    1.5    1.5    0      5.0    1.5    0
=================== ====== ====== ====== ====== ====== ====== ======

The high-supply rows give the worst delay only, in the start column. Delay 0.5 V is
av_delay_ns at v_bo = 0.5 V, where the avalanche has more overdrive, and no photon is missed
there either. Every photon raises its flag, and the start photon is the slowest at every corner,
because it waits for the end of the charge (One-shot and interlock, Start photon). Its 1.434 ns
at ss_hot leaves 66 ps to the 1.5 ns limit. The photons land 0.088 to 0.109 ns after cath's
half swing and before gn's threshold, and at 0.500 to 0.504 of the window for the middle one.

Sense cell of commit c1e4a3c
----------------------------

The sense cell moved on while the runs above were made. After its merge (commit 73e25aa) the
same commands at tt, ss_hot and ff_cold, without the low-supply crossings, give the following.

========= ====== ====== ====== ===== ====== ====== ====== ======
corner    swing  rise   fall   dark  power  start  missed delay
          V      V/ns   V/ns   flags mW     ns            0.5 V
========= ====== ====== ====== ===== ====== ====== ====== ======
tt        6.563  9.88   9.37   1     1.62   1.028  1      0.879
ss_hot    5.948  6.31   5.83   1     1.31   1.441  0      1.195
ff_cold   7.142  14.93  13.22  0     2.00   0.792  1      1000
========= ====== ====== ====== ===== ====== ====== ====== ======

Start is the start photon's delay, missed counts at v_bo = 1.0 V, and delay 0.5 V is
av_delay_ns at v_bo = 0.5 V. With this sense cell the end photon raises no flag at tt and
ff_cold. It lands 92 and 88 ps before gn reaches N0's threshold, and the flag stays low until the
next clock edge, so av_delay_ns reads 1000 ns at both corners. At ff_cold the end photon is
also missed at v_bo = 0.5 V. At ss_hot every photon is seen, with the start photon 59 ps inside
its limit. The mismatch samples below were run with the earlier sense cell only.

Mismatch
--------

The rows with 30 mismatch samples run at tt with fixed seeds (``signoff sim
signoff/gate_channel.toml BENCH --corner tt --schematic --samples 30`` for both benches at commit
84f9a08, with the sense cell of commit ad5c79e).

================= ==================== ==================== ======
figure            least                greatest             limit
================= ==================== ==================== ======
photon.av_delay   1.004 ns             1.064 ns (sample 24) 1.5 ns
photon.missed     0                    0                    0
photon.power      1.674 mW             1.704 mW             5.0 mW
photon.stress     1.603 V (sample 4)   1.610 V              0 V
gate.swing        6.526 V (sample 30)  6.597 V              6.0 V
gate.slew_rise    9.936 V/ns           10.00 V/ns           5.0 V/ns
gate.slew_fall    9.611 V/ns           9.658 V/ns           5.0 V/ns
gate.dark         0                    1 (28 samples)       0
gate.power        1.576 mW             1.586 mW (sample 24) 5.0 mW
gate.stress       1.603 V (sample 4)   1.610 V              0 V
================= ==================== ==================== ======

In 28 of the 30 samples the flag latch comes up set, so dark misses there for the reason given
under Dark cycles. Every other row holds with wide margin in every sample.

Run time
--------

One run of the gate bench takes 17.5 s of ngspice CPU at tt, of which writing the 236 MB of node
voltages for the stress check is part, and the stress check then takes 37.6 s on that file. One
photon run takes 3.3 s and its stress check 6.5 s. Measured with ``/usr/bin/time`` on the decks of
the sample runs above, one thread each. The gate bench therefore meets its 20 s in simulation
but not with its post script, and each gate run leaves 236 MB in its run folder, about 7 GB for
the 30 samples.
