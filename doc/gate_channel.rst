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
clk   in        vdd        80 MHz clock, a rising edge opens the window; the figures
                           hold for a 50 % duty cycle (clk high for 6.25 ns)
iwin  in        vdd        window bias current, 6 to 40 uA, a larger current gives a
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

The gate and photon benches run at iwin = 10 uA, inside the one-shot's range of 6 to 40 uA.
With the extracted one-shot this gives a window of 4.53 to 4.85 ns over the corners (One-shot
and interlock, Window pin). At 40 uA the window is set by the charge and the interlock alone.
On the schematic, which these benches run, the window at 10 uA is shorter, and an end photon's
flag rises 6.2 to 7.2 ns before the next clock edge (photon runs of the sign-off run at commit
f636e14). The window pin takes 18 uW of the power.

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

The figures come from the whole sign-off run ``signoff run signoff/gate_channel.toml`` at commit
f636e14, on the schematic of gate_channel. Its gate runs at tt, ss_hot and ff_cold also cover
the rows at -40 C with the corner's and with the low supplies, at the high supplies (-40 and
125 C) and on the rail model. Low and high name the supplies of a crossing, and ss at -40 C with
the corner's supplies is the low-supply run.

=================== ====== ====== ====== ===== ====== ====== ======
condition           swing  rise   fall   dark  power  i66    stress
                    V      V/ns   V/ns   flags mW     uA     V
=================== ====== ====== ====== ===== ====== ====== ======
tt                  6.294  9.97   9.36   0     1.62   141.3  1.60
ss_hot              5.596  6.38   5.81   0     1.29   125.2  2.04
ff_cold             6.949  15.00  13.23  0     2.02   157.4  0.82
tt, -40 C           6.416  11.46  10.93  0     1.64   142.4  1.25
tt, -40 C, low      5.942  8.97   9.13   0     1.33   129.8  1.68
ss, -40 C, low      5.975  8.27   8.68   0     1.32   129.5  1.69
ff, -40 C, low      5.921  9.72   9.58   0     1.34   130.4  1.68
tt, -40 C, high     6.865  14.06  12.73  0     1.98   154.8  0.83
tt, 125 C, high     6.692  10.27  8.69   0     1.98   153.7  1.25
ss, -40 C, high     6.857  13.14  12.23  0     1.95   153.5  0.85
ss, 125 C, high     6.592  9.59   8.27   0     1.93   150.7  1.25
ff, 125 C, high     6.849  10.98  9.13   0     2.04   157.8  1.28
limit               6.0    5.0    5.0    0     5.0    77.8   0
=================== ====== ====== ====== ===== ====== ====== ======

Rise and fall are slew_rise_vns and slew_fall_vns, dark is dark_flags, power power_mw, i66
i66_ua and stress stress_margin_v. The i66 limit is the stretch row rail_current.

No dark cycle raises a flag at any condition. The swing misses at ss_hot and at -40 C with the
low supplies, where the rail is 5.94 V and cath exceeds 6.0 V only through P0's turn-off
coupling (One-shot and interlock, Charge pulse and tail). On the schematic the charge pulse is
about 0.2 ns shorter than with the extracted one-shot, and the window bench, which runs the
extracted cells, reaches 6.006 to 6.016 V at -40 C with the low supplies. The v66 current is
125 to 158 uA against the stretch row's 77.8 uA, as expected while cath is charged directly
from v66 (vinstack sizer architecture, Channel). The two-step charge is the study that aims at
that row. Power is 2.04 mW at most. The least stress margin, 0.82 V at ff_cold, is LS in the
interlock (gate to drain 4.68 V), as in the window bench.

On the rail model (r_rail = 3.87 kohm, c_rail = 8 pF, measured after 15 cycles) the same runs give:

=================== ====== ====== ====== ===== ====== ======
condition           swing  rise   fall   dark  power  i66
                    V      V/ns   V/ns   flags mW     uA
=================== ====== ====== ====== ===== ====== ======
tt                  5.094  7.18   8.96   0     1.44   112.1
ss_hot              4.482  4.56   5.48   0     1.14   98.5
ff_cold             5.711  10.98  12.83  0     1.81   126.9
=================== ====== ====== ====== ===== ====== ======

The rail drops by the channel's mean current times 3.87 kohm (0.38 to 0.49 V), so the swing
misses the stretch row at every corner and the rising slew misses at ss_hot. These rows are
stretch rows and gate nothing.

Photons
-------

The figures come from the photon runs of the same sign-off run. Start, middle and end are the
delays of the three photons, from the photon through 0.5 V to flag through vdd/2, and
av_delay_ns is the worst of them.

=================== ====== ====== ====== ====== ====== ======
condition           start  middle end    missed power  stress
                    ns     ns     ns            mW     V
=================== ====== ====== ====== ====== ====== ======
tt                  0.903  0.761  0.588  0      1.72   1.60
ss_hot              1.137  0.919  0.692  0      1.36   2.04
ff_cold             0.730  0.649  0.705  0      2.16   0.82
tt, -40 C, high     0.754  0.669  0.474  0      2.10   0.83
tt, 125 C, high     0.804  0.691  0.524  0      2.08   1.25
ss, -40 C, high     0.779  0.692  0.476  0      2.06   0.85
ss, 125 C, high     0.826  0.715  0.542  0      2.03   1.25
ff, 125 C, high     0.793  0.670  0.505  0      2.16   1.28
tt, v_bo 0.5 V      0.760  0.634  0.483  0      1.71   1.60
ss_hot, v_bo 0.5 V  0.919  0.747  0.612  0      1.36   2.04
ff_cold, v_bo 0.5 V 0.626  0.553  0.402  0      2.14   0.82
limit               1.5    1.5    1.5    0      5.0    0
=================== ====== ====== ====== ====== ====== ======

Every photon raises its flag, at v_bo = 1.0 V and at 0.5 V, where the avalanche has more
overdrive. The start photon is the slowest everywhere, because it waits for the end of the
charge (One-shot and interlock, Start photon). Its 1.137 ns at ss_hot leaves 0.36 ns to the
1.5 ns limit.

Mismatch
--------

The rows with 30 mismatch samples run at tt with fixed seeds in the same sign-off run.

================= ==================== ==================== ======
figure            least                greatest             limit
================= ==================== ==================== ======
photon.av_delay   0.874 ns             0.922 ns (sample 3)  1.5 ns
photon.missed     0                    0                    0
photon.power      1.707 mW             1.735 mW (sample 3)  5.0 mW
photon.stress     1.599 V (sample 22)  1.608 V              0 V
gate.swing        6.213 V (sample 7)   6.369 V              6.0 V
gate.slew_rise    9.945 V/ns (s. 25)   10.01 V/ns           5.0 V/ns
gate.slew_fall    9.323 V/ns (s. 8)    9.396 V/ns           5.0 V/ns
gate.dark         0                    0                    0
gate.power        1.615 mW             1.633 mW (sample 16) 5.0 mW
gate.stress       1.599 V (sample 22)  1.608 V              0 V
================= ==================== ==================== ======

Every row holds in every sample.

Run time
--------

One run of the gate bench at tt takes 17.0 s, and the stress check then takes 11.5 s on its 37
MB of node voltages and source currents. One photon run takes 4.5 s and its stress check 2.2 s.
Measured with ``/usr/bin/time`` on the decks of the run above, with OMP_NUM_THREADS=1. ngspice
reported 32.3 s and 7.9 s of CPU for the two runs, more than their wall time, so it used more
than one thread even then; the cause was not looked into. The gate bench meets its 20 s in
simulation but not with its post script. The whole sign-off run at commit f636e14 took 12.2
minutes on 8 cores and 62 minutes of CPU.
