Design review table
===================

The plan was reviewed before design work started. Each finding below is kept with the test or
run that covers it, or with the step of the order of work that will build that cover. Steps are
numbered as in the plan's order of work: 1 hv_stack, 2 ngspice driver, device data and stress
check, 3 level shifters and clamp, 4 one-shot and SPAD model, 5 sense and flag, 6 gate_channel
top, 7 CACE datasheet, 8 sizer, 9 trust requests, 10 rail.

==== ========================================= ======== ========================================= =========================================
id   failing case                              severity fix                                       covered by
==== ========================================= ======== ========================================= =========================================
O1   The nominal request at ss_hot (v66 =      high     Rows are classified per corner as met,    Step 8: sizer test on the nominal
     5.94 V) is infeasible for any width, so            missed or out of reach at any area;       request. The exit status is reopened by
     ``make size`` exits 3.                             rows out of reach leave the search.       the second review (case 5 below).
O2   A cascoded ls_6v6 leaves gp one pfet      high     ls_6v6 ends in a D66 inverter; the sizer  ls6_gp_low: gp low within 1 uV of v33
     threshold above v33, so P0 needs five              takes P0's drive at the real gp level.    at every corner (commit 8efcda8). The
     times the width.                                                                             cascode gates are switched one pfet
                                                                                                  threshold lower while their side pulls
                                                                                                  down (doc/shifters.rst). Step 8: the
                                                                                                  sizer's drive model.
O3   CI runs three signoff runs and CACE,      high     See B3 and B4.                            .ci/run time on 2 cores, doc/timing.rst
     about 140 minutes on 2 cores.                                                                (99 s at step 2).
O4   The trust check reads figures that the    high     Trust requests are signoff                Step 9: signoff runs of
     locked load never produces.                        configurations with locked limits.        gate_channel_halfload and _fastslew.
O5   Nine channels draw 0.83 to 0.91 mA        high,    The stretch row stays; two-step charge    Step 6: gate.i66_ua at ff_cold. Listed
     from a 0.7 mA rail.                       stretch  is the study that aims at it.             in signoff/pending (stretch:rail_current).
L1   v33 collapsing with v66 held puts 6.6     high     Powerup bench with the real sequences;    stress_powerup: least margin 0.29 V at
     to 7.26 V on P1's gate oxide.                      clamp keeps v66 - v33 below 5.5 V.        ff_cold, v33 collapsing inside a window;
                                                                                                  clamp_hold: 4.55 V at most (commit
                                                                                                  8efcda8, doc/clamp.rst).
L2   Photons at the window's start or end      high     Photons at start, middle and end; sense   Step 5: photon.missed and
     are masked or delayed.                             orders the falls of cath and nm.          photon.av_delay_ns at three times.
L3   The ss_hot swing row was called out of    high     Decided by the extracted simulation;      stack_swing_corners in signoff: 6.060 V
     reach, but cath settles above v66 after            the model includes P0's turn-off          at ss_hot after extraction (commit
     P0 turns off.                                      coupling, checked once by hand.           943803e). Hand check in doc/hv_stack.rst.
                                                                                                  The sizer's model predicts the high
                                                                                                  level per corner; stack_kick_model
                                                                                                  holds its error within 25 % (-1.9 to
                                                                                                  +11.5 %). Step 6: the gate bench row.
L4   MOS capacitors on the rail see 7.26 V;    high     Capacitor choice drops options beyond     Step 10: pump.stress_margin_v and the
     the stress table fails MIM capacitors.             their rating; the table judges MOS only.  sizer test on the capacitor choice.
L5   See B4.                                   high     See B4.                                   .ci/run time on 2 cores.
B1   ls_6v6 with a contending latch draws      high,    ls_6v6 draws no static current from v66.  ls6_i66_static_high and _low: 1.03 nA
     about 90 uA from v66.                     stretch                                            at most (commit dc1d31e). Its mean v66
                                                                                                  current while switching is 112 to 139
                                                                                                  uA (commit 8efcda8), far over the
                                                                                                  10 uA allocation; chain_i66 (stretch)
                                                                                                  shows 226 to 276 uA for the channel.
                                                                                                  Listed in signoff/pending.
B2   Thick-oxide logic at 1.62 V, ss_hot,      high     Window gate and latch in D33; one D18     Step 5: photon.av_delay_ns at ss_hot.
     takes 1.5 ns for the flag path.                    stage drives flag; r_av fixed at 1 kohm.
B3   A whole gate_channel sign-off run takes   high     Per-run CPU targets, 20 ps maximum step,  The stack bench uses a 20 ps maximum step
     about 75 minutes on 2 cores.                       capacitance-only extraction.              and capacitance-only extraction; 0.4 s
                                                                                                  CPU per run and 0.6 s for its post
                                                                                                  script (doc/timing.rst). Gate, window,
                                                                                                  photon and powerup: steps 3 to 6.
B4   CI with CACE and trust runs reaches       high     CI budget of 50 minutes on 2 cores;       .ci/run under taskset -c 0,1: 99 s at
     about 275 minutes on 2 cores.                      ``make accept`` runs outside CI.          step 2 (doc/timing.rst).
B5   MOS flying capacitors lose 13.5 mW in     medium   Bottom-plate loss in the efficiency       Step 10: pump.efficiency_pct and
     their bottom plates.                               model; smallest option that meets every   pump.area_um2.
                                                        rail row.
==== ========================================= ======== ========================================= =========================================

Second review
-------------

A second reading of the plan and the specification found five more cases. Case 3 is fixed and
kept as rows of the project's configuration. The parts the other cases concern don't exist yet,
so each rule is held in signoff/pending (key ``review:...``) until its part is built, and is
written down here. Where hv_stack could show a case on its own, the run is named.

==== ===================================== ========================================== ======================================
case what goes wrong                       rule for the part                          shown by, and where it will be covered
==== ===================================== ========================================== ======================================
1    The window row bounds only the        At the shortest iwin setting the window    hv_stack at ss_hot with a 0.8 ns
     width above half swing, so a runt     bench also measures swing, dark flags and  window and 0.3 ns charge: cath peaks
     window at the shortest iwin setting   photons, and window_min_ns fails unless    at 2.84 V, while both slew rows still
     passes while cath never nears 6 V.    cath reaches the nominal swing and every   pass (``signoff sim signoff/
                                           photon raises a flag.                      gate_channel.toml stack --corner
                                                                                      ss_hot --at t_window=0.8e-9 --at
                                                                                      t_charge=0.3e-9``, hv_stack of commit 798cd3d).
                                                                                      Step 4: review:window_runt.
2    v_bo has no value, and it decides     v_bo has a stated range whose lowest       Not simulated: needs the SPAD model
     whether cath falls to the detector's  value is above 0 V. The photon bench runs  and the detector. Steps 4 and 5:
     trip point at ss_hot.                 at the highest value, the detector is      review:v_bo_range.
                                           designed for it, and the datasheet prints
                                           the range.
3    With vdd off and the rails up, the    With vdd absent, gn and gp are both high   Fixed in ls_3v3: a vdd detector pulls
     shifters' inputs are both 0 V, so N0  (N0 on, P0 off). The powerup bench fails   its latch so the output holds N0 on.
     and P0 can both be on and short the   on static v66 current or a raised cath in  Before the fix, hv_stack at tt with gn
     rail through the stack.               that state.                                and gp at v33 drew 2.12 mA from v66
                                                                                      (benches/hand/both_on.spice). Rows
                                                                                      powerup_vdd_off_i66 (0.46 to 0.81 uA)
                                                                                      and powerup_vdd_off_cath (0 V), commit
                                                                                      8efcda8.
4    oneshot gives one pulse, so P0 stays  oneshot gets a second output for ls_6v6:   Not simulated: needs oneshot and the
     on for the whole window and feeds     a charge pulse that lasts until cath is    SPAD model. Step 4:
     an avalanche instead of letting cath  full at every corner and turns P0 off      review:charge_pulse.
     float.                                before N0 turns on at the shortest window.
5    A request no width can meet (swing    ``vinstack size`` exits 0 only when every  Step 8: review:sizer_exit.
     8 V) exits 0, while a merely too      requested row is met at every corner. Out
     large one exits 3.                    of reach rows get their own non-zero
                                           status, which ``make size`` accepts only
                                           for rows already in signoff/pending.
==== ===================================== ========================================== ======================================

Case 1 also shows that the stack bench's slews, which are measured between each cycle's own
levels, pass for a runt edge. The swing rows catch it, and the window bench must not rely on
the slews alone.

Review of the built cells
-------------------------

The cells of steps 1 to 3 were run at the corner crossings, read by a designer who had no part
in them, and scored against a random draw of eight design mutants. Each finding is kept here
with the test or run that covers it.

==== ========================================= ======== ========================================= =========================================
id   failing case                              severity fix                                       covered by
==== ========================================= ======== ========================================= =========================================
C1   ls_3v3 at ss, -40 C, low supplies: its    high     Mend ls_3v3; keep both as rows at -40 C.  ls_3v3's input pfet has an n-well of its
     falling delay is 2.36 ns against 1.5 ns,                                                     own on vdd, and a latching detector
     and its vdd-off detector never flips the                                                     forces the output to v33 without vdd.
     latch (output 2.97 V below v33).                                                             ls3_delay_fall_cold: 0.72 ns,
                                                                                                  ls3_vdd_off_cold: 0.1 mV at ss, -40 C
                                                                                                  (signoff run of commit 493aea1).
C3   The clamp leaks 3.65 and 20.4 uA at ff    high     Mend the clamp; keep the hot crossing as  The clamp compares v66 - v33 with v33
     and 125 C (limit 2 uA), and the vdd-off            rows.                                     and trips at about 43 % of v66, so no
     v66 current reaches 18.7 uA (limit                                                           threshold stack has to hold off 3.63 V.
     5 uA).                                                                                       clamp_leak_hot: 0.73 uA and
                                                                                                  powerup_vdd_off_i66_hot: 0.74 uA at ff,
                                                                                                  125 C (signoff run of commit d2c95e3).
C4   powerup at ss, -40 C, high supplies: P1   high     Mend the clamp or the collapse path;      The ratio clamp trips at 7.44 us with v33
     sees 5.78 V gate to source while v33               keep the crossing as a row.               at 2.76 V, so v66 follows v33 down and
     collapses with cath above v66 (margin                                                        cath stays within 5.5 V of v33.
     -0.284 V, a locked row).                                                                     stress_powerup_hot_supplies: 0.77 V at
                                                                                                  ss, -40 C (signoff run of commit
                                                                                                  d2c95e3).
C5   The stack's post script has device       medium   Device tables and post scripts serve the  kick-error and slew-check take the run's
     tables only for the three corners, so              crossing temperatures.                    temperature and supplies and sweep a
     any other temperature voids the run.                                                         table at that condition. tests/sizer.test
                                                                                                  runs kick-error on ss at -40 C and
                                                                                                  slew-check on ff at 125 C; the stack's
                                                                                                  crossing rows hold kick_error_pct at
                                                                                                  -9.4 and +5.5 % (signoff sim at commit
                                                                                                  5f4785f).
C9   The stress check passed MOS varactors     high     Every MOS device is judged against the    tests/stress.test: a cap_var_lvt across
     and rf MOS devices as passives: a                  limits table, and one the table does not  7.26 V fails, an rf nfet with its gate at
     cap_var_lvt at 7.26 V gave a margin of             rate fails with its instance and model    5.51 V fails, a kit and a made-up MOS
     4.5 V.                                             named. Only resistors, MIM and VPP        model missing from the table fail, a MIM
                                                        capacitors, diodes and inductors are      capacitor and resistors at 7.26 V are
                                                        left unjudged, each by its own list.      not judged (commit 9cf3f91). The cells'
                                                                                                  stress rows are unchanged in the signoff
                                                                                                  run of commit bc3d438.
C10  The guard ring check counted only wells   medium   Every n-well on a net of the 6.6 V        tests/guard_ring.test: a q1 n-well
     on v66, while ls_6v6's d1 and d2 n-wells           domain counts; data/domains.tsv lists     outside the ring gives 1 and inside it 0;
     reach 7.26 V outside the p+ ring.                  those nets once per cell. ls_6v6's d1     an n-well on an unlabelled net fails.
                                                        and d2 get a vss p+ ring of their own.    guard_ring_ls_6v6: 2 gaps on the layout
                                                                                                  of commit 4a73657, 0 after the mend
                                                                                                  (signoff run of commit bc3d438). Fault
                                                                                                  own_guard_removed is caught.
C11  The ls_3v3 bench's midpoint moved from    medium   Each delay runs between the midpoints of  tests/shifter_measure.test:
     v33/2 to v33/4 hid a slower ls_3v3                 the input's and the output's own levels   quarter_threshold reads 1.531 ns (a miss
     (1.531 ns, a miss, read 1.384 ns).                 in that run; one level only is an error.  against 1.5 ns) with the stale v33/4
                                                                                                  parameter in the deck; levels_inside
                                                                                                  reads 0.45 ns at the measured midpoints;
                                                                                                  stuck_low, input_flat and small_step
                                                                                                  fail (commit b6e8753).
C12  The stack's slew hand check agreed with   medium   The hand slew comes from the dc current   stack_slew_model and
     the bench only because two errors                  of the conducting pair at the 20, 50 and  stack_slew_rise_model: hand against
     cancelled (square law 1.65 times high,             80 % levels and C dV / I integrated over  bench within 2.0 to 5.6 % at every
     twice Ron about 2 times pessimistic).              the span (``vinstack slew-check``).       corner (signoff run of commit 86b0271).
                                                                                                  tests/sizer.test: halved currents give
                                                                                                  -49 % and doubled ones +104 % at ss_hot,
                                                                                                  so a factor of 2 fails the row.
==== ========================================= ======== ========================================= =========================================

Review of the plan changes
--------------------------

A second reader worked the plan's changes after the built cells by hand from the recorded runs,
and two of its cases were then measured. Each finding is kept here with the row or run that
covers it.

==== ========================================= ======== ========================================= =========================================
id   failing case                              severity fix                                       covered by
==== ========================================= ======== ========================================= =========================================
D4   The crossing list had no ss at -40 C      high     Both high-supply crossings are on the     Rows at temp -40 and 125 C with vdd
     with high supplies, where stress_powerup           list, and every bench that prints         1.98, v33 3.63 and v66 7.26 V (each
     already failed (C4). N1 and any sense              stress_margin_v keeps a row at each.      supply the deck uses):
     cascode gated by v33 see the same                                                            stack_stress_hot_supplies,
     stress.                                                                                      ls3_stress_hot_supplies,
                                                                                                  ls6_stress_hot_supplies,
                                                                                                  chain_stress_hot_supplies,
                                                                                                  clamp_stress_hot_supplies and
                                                                                                  stress_powerup_hot_supplies. doc/corners.rst
                                                                                                  gives every bench at every crossing.
==== ========================================= ======== ========================================= =========================================
