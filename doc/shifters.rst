Level shifters
==============

Two level shifters carry the window and charge pulses from the one-shot to the stack. ls_3v3
takes a D18 signal to D33 and drives gn, the gate of N0. ls_6v6 takes a D33 signal to D66 and
drives gp, the gate of P0, so P0's pulse crosses ls_3v3 and then ls_6v6. Both shifters are
non-inverting, and every device is a g5v0d10v5 transistor.

ls_3v3
------

======= ========= ====== ================================================
port    direction domain function
======= ========= ====== ================================================
in      in        D18    input, 0 to vdd
out     out       D33    output, 0 to v33
vdd     supply           1.8 V
v33     supply           3.3 V
vss     supply           ground
======= ========= ====== ================================================

An inverter on vdd makes the complement of the input. Two nfets pull one side of a
cross-coupled pfet pair down each, and an inverter on v33 drives the output from node a. The
input inverter's pfet sits in the v33 n-well with its body on v33, so it is drawn 8 um wide to
make up for the body effect.

When vdd is absent and the rails are up, both inputs of the latch are at ground and its state
would be arbitrary. The detector mw, md and mv then raises node vlo to about one pfet threshold
below v33, and mf pulls node a low, so the output is high and N0 holds cath at ground. With vdd
present mv is off, because its source sits one threshold below v33 (md), so the detector draws
no static current.

ls_6v6
------

======= ========= ====== ================================================
port    direction domain function
======= ========= ====== ================================================
in      in        D33    input, 0 to v33
out     out       D66    output, v33 to v66
v33     supply           3.3 V, also the low rail of D66
v66     supply           6.6 V rail
vss     supply           ground
======= ========= ====== ================================================

Two inverters on v33 give the input and its complement with sharp edges, whatever edge the
driving ls_3v3 delivers. Each side pulls its node (q1, q2) down through an nfet, an nfet cascode
with its gate on v33 (c1, c2) and a pfet cascode (d1, d2), against a cross-coupled pfet pair on
v66. A D66 buffer (ap/an, then op/on, with the nfets in a p-well on v33) drives gp from q2.

A cascode with its gate on v33 would stop q one pfet threshold above v33, where the buffer's
nfet still conducts. The gates of d1 and d2 (g1, g2) are therefore switched: at v33 while their
side is idle, and one pfet threshold lower (the diode k1 or k2 against the long nfet s1 or s2)
while their side pulls down. q then comes within about 0.25 V of v33, the buffer's nfet is off
and gp swings fully to v33 (design review O2). d1 and d2 sit in n-wells of their own, on q1 and
q2, so that their gate oxide sees q minus g, which stays below 5.5 V even while v33 collapses
under a held v66.

Neither shifter draws static current from v66 (design review B1). Its mean current from v66 is
high, because the pull-down of each side fights the latch pfet of the other while it switches.

Delay budget
------------

The path from the one-shot to P0 crosses ls_3v3 and ls_6v6, and the path to N0 crosses ls_3v3.
Both paths must fit in a third of the 12.5 ns cycle (4.0 ns), so that the window opens, holds
its nominal width and is quenched inside one cycle. That gives each edge of ls_3v3 1.5 ns and
each edge of ls_6v6 2.5 ns, held as project rows at every corner.

Note that ls_3v3's falling edge is slower than its rising one. At ss_hot it shortens a
low-going pulse by 0.9 ns, which the one-shot must allow for in its charge pulse.

Benches
-------

The ls_3v3 bench drives two pulses at f_clk into the gate of a 9 um N0, then lets vdd fall with
the input low and the rails up. The ls_6v6 bench drives two pulses into the gate of a 27 um P0,
then holds the input low for a period and high. The steady v66 currents come from the operating
point, of the main instance with its input low and of a second instance with its input tied
high.
Delays are taken on the second pulse. Each one runs from the input's midpoint to the output's
midpoint, and each midpoint lies halfway between that signal's own levels across the edge, read
in the same run just before the pulse, before its falling edge and before the next pulse. No
threshold is a fixed fraction of a supply, so a shifter whose levels sit inside its rails is
timed at its real midpoint. A signal whose levels lie less than 1 V apart has no second level,
and the bench then prints an error and no delay. Both benches run the stress check as their
post script.

The chain bench drives the window pulse through ls_3v3 into gn, and the charge pulse, from the
same clock edge, through ls_3v3 and ls_6v6 into gp, with hv_stack and c_spad plus c_pad as
load. The charge pulse is 3.0 ns and the window pulse 6.5 ns wide, so that P0 is off before N0
turns on at ss_hot.

Results
-------

Run: ``signoff run signoff/gate_channel.toml`` in .ci/run on a clean clone of commit 8efcda8,
extracted layouts with capacitance only.

============================== ========= ========= ========= ============
figure                         tt        ss_hot    ff_cold   limit
============================== ========= ========= ========= ============
ls_3v3 delay, rising, ns       0.34      0.51      0.25      1.5
ls_3v3 delay, falling, ns      0.95      1.40      0.64      1.5
ls_3v3 high level, V           3.300     2.970     3.630     v33 - 0.05
ls_3v3 low level, mV           0.0       0.0       0.0       50
ls_3v3 output without vdd, V   3.301     2.966     3.630     v33 - 0.1
ls_3v3 vdd current, uA         5.4       4.8       5.9
ls_3v3 v33 current, uA         39.8      37.0      43.0
ls_3v3 stress margin, V        1.76      2.13      1.41      0
ls_6v6 delay, rising, ns       1.67      2.42      1.22      2.5
ls_6v6 delay, falling, ns      1.02      1.47      0.74      2.5
ls_6v6 gp low level, V         3.300     2.970     3.630     v33 + 0.05
ls_6v6 gp high level, V        6.600     5.940     7.260     v66 - 0.05
ls_6v6 v33 current, uA         16.0      12.0      22.6
ls_6v6 v66 current, uA         124       112       139
ls_6v6 static v66 current, nA  0.05      1.03      0.04      1000
ls_6v6 stress margin, V        0.45      1.52      0.30      0
============================== ========= ========= ========= ============

Supply currents are means over one cycle, with the load's gate charge included. The static v66
current is the larger of the operating points with the input low and high, from a second
instance whose input is tied to v33 (commit dc1d31e; the other figures are unchanged there).

Chain, same run:

===================== ========= ========= ========= ====================== =========
figure                tt        ss_hot    ff_cold   tt, 30 samples (least)  limit
===================== ========= ========= ========= ====================== =========
swing_v               6.723     6.045     7.395     6.7232                  >= 6.0
slew_rise_vns         10.46     6.60      16.06     10.42                   >= 5.0
slew_fall_vns         9.82      6.06      13.99     9.78                    >= 5.0
stress_margin_v       0.28      1.36      0.14      0.279                   >= 0
i66_ua                251       226       276                               <= 77.8
===================== ========= ========= ========= ====================== =========

The v66 current is the stretch row's figure. The cathode alone takes about 92 uA at tt; the rest
is ls_6v6, so the stretch row stays open (signoff/pending). The least stress margin of the chain
is the gate oxide of ls_6v6's latch pfet at ff_cold (5.36 V against 5.5 V).

The layouts are drawn by the row generator (layout/rowcell.tcl): every device is a Magic
generator cell with its own guard ring, placed in a row by well, and each terminal rises on
metal3 to one metal2 track per net above the row. DRC and LVS are clean in the same run.

====== ========== ========== =========
cell   width um   height um  area um2
====== ========== ========== =========
ls_3v3 43.7       14.1       618
ls_6v6 135.2      23.9       3264
====== ========== ========== =========

The n-wells of d1 and d2 sit on q1 and q2, which rise to v66, so they have a p+ ring on vss of
their own beside the deep n-well's ring. That ring adds 2.2 um to the width of ls_6v6 (signoff
run of commit bc3d438; before it the cell was 133.0 um wide and 3211 um2). ls_6v6 is
over its 2500 um2 allocation in the area budget, mostly because of the two 16 um long nfets that
set the cascode gates' low level and the separate n-wells of d1 and d2.
