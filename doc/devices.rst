Device data
===========

The sizer works from its own device tables, one per corner, measured with ngspice on the
SKY130 models. Both switch devices, ``sky130_fd_pr__nfet_g5v0d10v5`` and
``sky130_fd_pr__pfet_g5v0d10v5``, are swept at L = 0.5 um and four widths (1 um, 4.5 um, 9 um in
two fingers, 27 um in six fingers), with the drain and source areas that the schematics give.
Each corner runs at its own temperature and v33, as in the locked limits file.

To rebuild the tables::

    tclsh sizer/vinstack devices -workers 2

This writes data/devices/tt.tsv, ss_hot.tsv and ff_cold.tsv, whose first line names the
command. CI rebuilds them into build/devices and signoff's rebuilt check compares them with the
committed ones, so a table can't go stale.

Columns
-------

Every figure is per um of gate width. For the pfet the voltages are the same magnitudes with
the opposite sign.

============== ========== ========================================================================
column         unit       bias
============== ========== ========================================================================
ron_w_kohm_um  kohm um    Vgs = v33, Vds = 50 mV, Ron times width
idsat_ua_um    uA/um      Vgs = Vds = v33
cgg0_ff_um     fF/um      total gate capacitance at Vgs = 0, Vds = 0 (1 MHz AC)
cggon_ff_um    fF/um      total gate capacitance at Vgs = v33, Vds = 0
cgd_ff_um      fF/um      gate to drain at Vgs = 0, Vds = 0, the overlap and fringe
cdb0_ff_um     fF/um      drain to body at 0 V
cdbr_ff_um     fF/um      drain to body at v33 of reverse bias
vth_v          V          threshold magnitude at the Ron bias
============== ========== ========================================================================

The capacitances come from the AC current in the source that holds each terminal, not from the
model's operating-point ``cgg``. That figure leaves out the overlap capacitance and reads about
40 % low on these devices.

Values
------

Rows of the 27 um device, from the committed tables:

======== ====== ============= =========== =========== ========== ========== =========
corner   device Ron x W       Idsat/W     Cgg/W at 0  Cgg/W on   Cgd/W      Vth
                kohm um       uA/um       fF/um       fF/um      fF/um      V
======== ====== ============= =========== =========== ========== ========== =========
tt       nfet   2.18          341         1.10        1.71       0.325      0.84
tt       pfet   7.07          163         0.91        1.60       0.218      0.93
ss_hot   nfet   3.36          228         1.09        1.67       0.340      0.77
ss_hot   pfet   10.19         107         0.85        1.57       0.224      0.79
ff_cold  nfet   1.60          455         1.12        1.74       0.332      0.87
ff_cold  pfet   5.12          238         0.97        1.62       0.224      1.02
======== ====== ============= =========== =========== ========== ========== =========

The stack's slew hand check does not use Ron x W, because each cascoded pair carries a nearly
constant current over most of an edge instead of acting as a resistor. It takes the currents
from dc runs (Slew hand check, below).

Hand checks
-----------

tests/devices.test checks one point of each kind of figure against a second source, tightly
enough to catch a factor of 2 or a swapped device. It runs in ``make check``.

=============================================== ================================ ==========
check                                           second source                    tolerance
=============================================== ================================ ==========
nfet and pfet Ron x W, 4.5 um at tt             RC discharge of 1 pF from 50 mV  5 %
                                                through the device
nfet Cgg/W on, 4.5 um at tt                     Cox W L plus cgdo and cgso, from 25 %
                                                the model's toxe and epsrox
nfet Cdb/W at 0 V, 4.5 um at tt                 cjd times area plus cjswd and    20 %
                                                cjswgd times perimeter
pfet Ron x W above the nfet's                   at every corner                  none
=============================================== ================================ ==========

Cox W L uses the drawn length, so the hand value of Cgg reads about 16 % above the table, which
has the shorter effective length.

Stack model
-----------

The first model figure is cath's high level after P0 turns off, which decides the swing row at
ss_hot (design review L3). The sizer predicts it from the tables and the widths:

- The node is cath and pm together: c_spad and c_pad, the junctions of N1, P1 and P0 on them,
  the cascodes' overlaps and P1's channel to its gate, and P0's overlap.
- While gp rises over its edge, P0 still conducts until its overdrive is gone. The node takes
  charge through P0's overlap and half of its channel capacitance, and gives charge back to v66
  through P0's channel, whose resistance rises as the overdrive falls. After that only the
  overlap couples. This is the lumped charge-injection model of a MOS switch, integrated over
  the edge in 2000 steps.

The stack bench prints cath's last high level and its gate edge. Its post script runs
``vinstack kick-error``, which prints the predicted high level and the error of the predicted
rise above v66 (the kick). The project row stack_kick_model holds that error within 25 % at
every corner, and tests/sizer.test checks that the model's kick grows with P0's width and with
a faster edge.

Figures from the sign-off run of commit 943803e (extracted stack, 0.2 ns gate edges):

======== ======== ============== ================ ===========
corner   v66      cath, bench    cath, predicted  kick error
======== ======== ============== ================ ===========
tt       6.60 V   6.7347 V       6.7320 V         -1.9 %
ss_hot   5.94 V   6.0604 V       6.0743 V         +11.5 %
ff_cold  7.26 V   7.3982 V       7.3939 V         -3.1 %
======== ======== ============== ================ ===========

Overlap coupling alone (the first estimate in the hv_stack datasheet) predicts kicks 26 to 33 %
below the bench, so the channel charge that reaches the drain during a 0.2 ns edge can't be
left out.

Other temperatures and supplies
-------------------------------

A row at a corner crossing runs its bench at the corner's process with another temperature or
supply, for example ss at -40 C. The stack bench's post script passes that condition on::

    tclsh sizer/vinstack kick-error -corner ss_hot -temp -40 -vdd 1.98 -v33 3.63 -v66 7.26 -log LOG

Where the condition differs from the corner, the sizer sweeps both devices at the condition
(the same decks as the corner tables) into a folder of the run's own under
build/vinstack/tables, and both models read that table. These tables are never committed. A
value that is not a number, a temperature outside -55 to 150 C, or a parameter the corner does
not have stops the command before it prints a figure. tests/sizer.test runs kick-error on ss at
-40 C and slew-check on ff at 125 C, and checks that the nfet threshold of ss at -40 C lies
above that of ss_hot (0.96 V against 0.77 V).

Slew hand check
---------------

The second model figure is the slew of each edge of cath. The stack bench's post script runs::

    tclsh sizer/vinstack slew-check -corner C -log LOG

which reads the bench's slews and the levels of the cycles that gave them, runs the pair that
conducts on each edge (N1 over N0, P0 over P1) in a dc operating point at the 20, 50 and 80 %
levels, and integrates C dV / I with C from the tables. The method and its figures are in the
hv_stack datasheet (Width calculation). The command prints slew_fall_hand_vns and
slew_rise_hand_vns, and the errors against the bench, slew_fall_hand_error_pct and
slew_rise_hand_error_pct, which the project rows stack_slew_model and stack_slew_rise_model hold
within 25 % at every corner. The dc decks run in their own folder under build/vinstack/slew, one
for each log. A missing log, a figure that is missing or not a number, a bench slew of 0 or a
failed ngspice run stops the command with exit status 1 before it prints any figure.
