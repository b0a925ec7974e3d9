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
L2   Photons at the window's start or end are  high     Photons at start, middle and end; sense   The photon bench places the three photons
     masked or delayed.                                 orders the falls of cath and nm.          from the run's own edges
                                                                                                  (av_delay_corners, missed_corners, own
                                                                                                  rows at v_bo 0.5 V). On the channel's
                                                                                                  schematic the end photon raises no flag
                                                                                                  at tt and ff_cold at v_bo 1.0 V, listed
                                                                                                  in signoff/pending; at 0.5 V none is
                                                                                                  missed (signoff run at commit ea4fbe1).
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
B2   Thick-oxide logic at 1.62 V, ss_hot,      high     Window gate and latch in D33; one D18     The sense cell's gate and latch are in
     takes 1.5 ns for the flag path.                    stage drives flag; r_av fixed at 1 kohm.  D33 and its flag driver is one D18 stage.
                                                                                                  av_delay_corners at ss_hot: 1.34 ns on
                                                                                                  the channel's schematic (signoff run at
                                                                                                  commit ea4fbe1); the start photon is the
                                                                                                  slowest (Sense path and flag, Delay budget at ss_hot).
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
C2   The chain at ss, -40 C, low supplies,     high     A new ls_6v6 without a latch to win: each ls6_first_edge and ls6_first_edge_cold:
     first cycle: gp rose 5.3 ns late, P0 and           edge is set by its own path against a     v66 - gp is 0 V with the input idle.
     N0 conducted together for 1.9 ns, the              weak keeper, so its state follows the     chain_swing_first_cold 6.022 V,
     swing was 5.94 V and the falling slew              input from the first edge. The chain      chain_slew_rise_first_cold 8.58 V/ns and
     2.14 V/ns.                                         measures its first cycle.                 chain_slew_fall_first_cold 9.22 V/ns at
                                                                                                  ss, -40 C (signoff run of commit
                                                                                                  5976565).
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
C5   The stack's post script has device tables medium   Device tables and post scripts serve the  kick-error and slew-check take the run's
     only for the three corners, so any other           crossing temperatures.                    temperature and supplies and sweep a
     temperature voids the run.                                                                   table at that condition. tests/sizer.test
                                                                                                  runs kick-error on ss at -40 C and
                                                                                                  slew-check on ff at 125 C; the stack's
                                                                                                  crossing rows hold kick_error_pct at -9.4
                                                                                                  and +5.5 % (signoff sim at commit
                                                                                                  5f4785f).
C6   The path to P0 (two shifters) and the     high     The one-shot cancels the skew; window and An interlock in D33 releases gn only
     path to N0 (one) differ by 1.4 to 2.4 ns           charge_gap rows at every corner.          after gp has risen. window_corners 1.53,
     over the corners, so a window just wide                                                      1.73 and 1.45 ns at tt, ss_hot and
     enough at ss_hot is 3.2 ns at ff_cold.                                                       ff_cold on the extracted cells (signoff
                                                                                                  sim at commit 272826c). At ss, -40 C no
                                                                                                  window opens, listed in signoff/pending
                                                                                                  (One-shot and interlock, Open items).
C7   Benches used an ideal v66 while the       high     ls_6v6 without contention; the chain and  The chain draws 146 to 179 uA on a stiff
     channel drew 226 to 303 uA from it. On a           ls_6v6 benches run a second time on one   rail (was 226 to 303). On the rail model:
     rail that drops 0.3 V at 0.7 mA for nine           channel's share of the rail (3.87 kohm, 8 swing 6.08, 5.47 and 6.69 V, least slew
     channels the chain's swing was 5.29 V and          pF). Two-step charge remains the study of 6.78, 4.26 and 10.59 V/ns at tt, ss_hot
     its rising slew 3.97 V/ns at ss_hot.               step 11.                                  and ff_cold (stretch rows
                                                                                                  chain_swing_rail and chain_slew_rail,
                                                                                                  open at ss_hot). ls6_i66 at 35 to 49 uA
                                                                                                  against 30 uA is listed in
                                                                                                  signoff/pending (signoff run of commit
                                                                                                  5976565).
C8   ls_6v6's rising delay was 2.42 ns with an medium   The ls_6v6 bench drives the cell from     ls6_delay_rise 1.58 ns and ls6_delay_fall
     ideal input edge and 2.59 ns driven by             ls_3v3 into P0's gate and the stack.      1.56 ns at ss_hot, ls6_delay_rise_cold
     ls_3v3 (budget 2.5 ns).                                                                      1.17 ns at ss, -40 C, all behind ls_3v3
                                                                                                  (signoff run of commit 5976565).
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
C13  tt at -40 C: the D18 charge pulse         high     Pulse timed by an inverter chain from a   Rows swing_cold, swing_cold_low,
     collapsed, cath swung 3.5 V.                       buffered clock edge.                      dark_cold, dark_cold_low,
                                                                                                  window_swing_cold, window_swing_cold_low.
==== ========================================= ======== ========================================= =========================================

Review of the plan changes
--------------------------

A second reader worked the plan's changes after the built cells by hand from the recorded runs,
and two of its cases were then measured. Each finding is kept here with the row or run that
covers it.

==== ========================================= ======== ========================================= =========================================
id   failing case                              severity fix                                       covered by
==== ========================================= ======== ========================================= =========================================
D1   With fixed pulse spacing set for ss_hot   high     The one-shot times its edges from the     charge_gap 0.71, 0.60 and 0.81 ns at tt,
     the shortest window is about 1.4 ns                real ones; charge_gap at every corner and ss_hot and ff_cold, 0.38 ns least at the
     there, 2.1 ns at tt and 2.6 ns at                  crossing.                                 crossings, and rows at -40 C, 125 C low
     ff_cold, against 2.0 ns.                                                                     and the high supplies, all met (signoff
                                                                                                  run at commit f636e14).
D2   A photon 100 ps after cath rises through  high     The charge ends within about 0.2 ns of    charge_tail 0.15, 0.18 and 0.10 ns at tt,
     half swing meets P0 still on, which holds          full at every corner; the photon bench    ss_hot and ff_cold against 0.25 ns
     the avalanche until the charge ends.               measures the wait.                        (signoff run at commit f636e14). Step 5:
                                                                                                  photon.av_delay_ns.
D3   With v_bo at 1.0 V and a D33 detector     high     The fall is budgeted by its formula (0.3  Sense path and flag, Delay budget at ss_hot, gives the hand sum per
     behind a v33 cascode (trip at most 2.2             ns, taken from wiring), with a detector   photon time at ss_hot for v_bo 0.5 and
     V), the cathode fall takes at least 0.29           on pm as the alternative.                 1.0 V beside the simulation; the detector
     ns, against its 0.2 ns share.                                                                behind its cascode trips at 1.72 V at
                                                                                                  ss_hot. The detector on pm was not tried.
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
D5   The v66 budget cannot close: cathode and  medium   The v66 charge is counted node by node    Level shifters, v66 charge: the count
     pad 58 uA with two-step charge, pm 6 uA,  (stretch and set against the simulated current;    gives 41.0 uA against 41.4 uA simulated
     P0's gate 8 to 13 uA and ls_6v6's nodes   row)     the channel runs on a rail model from the for the ls_6v6 bench and 154.6 against
     10 to 15 uA give 82 to 92 uA a channel             ls_6v6 redesign on.                       162.1 uA for the chain at tt, with cath
     against 77.8 uA.                                                                             106 uA, pm 7 uA, P0's gate 13 uA and
                                                                                                  ls_6v6's nodes 28 uA.
                                                                                                  stretch:rail_current stays in
                                                                                                  signoff/pending (signoff run of commit
                                                                                                  5976565).
==== ========================================= ======== ========================================= =========================================

Measured after the plan changes
-------------------------------

Two cases of the plan changes were then measured on the extracted cells. Each is kept here with
the row or run that covers it.

==== ========================================= ======== ========================================= =========================================
id   failing case                              severity fix                                       covered by
==== ========================================= ======== ========================================= =========================================
M1   ls_6v6 swallowed short charge pulses (1.0 high     ls_6v6's successor passes every pulse     ls6_pulse: the largest departure of gp's
     ns at tt, 1.4 ns at ss_hot), and at                from 0.6 ns up, with gp's low time        low time from the input's width over 0.6
     ss_hot gp's low time jumped from 1.10 to           following the input's width.              to 2.0 ns is 0.100 ns at ss_hot,
     2.31 ns when the input grew from 1.6 to                                                      ls6_pulse_cold 0.118 ns at ss, -40 C and
     1.8 ns.                                                                                      ls6_pulse_hot_low 0.100 ns (limit 0.15
                                                                                                  ns) (signoff run of commit 5976565).
                                                                                                  tests/pair_measure.test covers the
                                                                                                  measure.
M2   A photon 100 ps after cath rises through  high     charge_tail row; the sense path budgeted  start_trip 0.67, 0.67 and 0.63 ns at tt,
     half swing reaches a 2.2 V trip 1.15,              0.8 ns from the trip; the pull-up widened ss_hot and ff_cold beside a hand estimate
     1.66 and 0.90 ns after it arrives with             where the start photon needs it.          within 0.13 ns (signoff run at commit
     the shortest charge that the first                                                           f636e14; One-shot and interlock, Start
     shifters pass; 0.82 ns at ss_hot with an                                                     photon). Wider pull-up devices made it
     ideal gp edge and 27 um pull-up devices.                                                     worse (0.86 ns at 36 um), so P0 and P1
                                                                                                  stay at 27 um. Step 5: the photon bench's
                                                                                                  start photon.
==== ========================================= ======== ========================================= =========================================

Review of the plan changes after the measurements
-------------------------------------------------

A reader worked the measurements and the drafts of the next steps by hand. Each finding is kept
here with the row or run that covers it.

==== ========================================= ======== ========================================= =========================================
id   failing case                              severity fix                                       covered by
==== ========================================= ======== ========================================= =========================================
R1   charge_tail at 0.35 ns let the start      high     Own row start_trip (photon to 2.0 V) at   Rows start_trip and charge_tail on the
     photon wait 0.89 ns at ss_hot; nothing             most 0.7 ns; charge_tail at most 0.25 ns. window bench, met at every corner
     limited its trip time, and a 2.2 V trip                                                      (signoff run at commit f636e14).
     sat on the ss_hot stall.                                                                     tests/window_measure.test covers both
                                                                                                  measures.
R2   The end photon placed 100 ps before the   high     The end photon sits 100 ps before gn      The photon bench places the end photon
     one-shot ends lands up to one ls_3v3               rises through N0's threshold; the window  from gn's crossing of a replica N0
     delay before N0 turns on, and a window             gate is taken from gn.                    threshold, and the sense cell's window
     gate timed from the one-shot masks the                                                       gate is taken from gn. missed_corners
     real end of every window, yet missed                                                         reads 0 at every corner on the schematic
     reads 0.                                                                                     (signoff run at commit f636e14).
R3   A photon in one of the window bench's     high     window_min_ns and swing_v from the dark   The window bench measures four dark
     four cycles makes window_min_ns read W/2           cycles only; missed from a separate       cycles and puts the start photon in a
     + 0.19 ns and swing_v about 1 V.                   photon cycle.                             fifth (benches/window_measure.spice);
                                                                                                  window_missed comes with the sense path
                                                                                                  (step 5).
R4   An interlock in the D18 one-shot adds a   medium   An interlock acts on N0's gate in D33     The interlock cell sits between the
     D66 to D18 return and ls_3v3's delay to            after ls_3v3.                             window path's ls_3v3 and gn (One-shot and
     every window.                                                                                interlock, Interlock); window_corners at
                                                                                                  most 1.73 ns on the extracted cells
                                                                                                  (signoff sim at commit 272826c).
R5   ls6_pulse tested only 0.6, 1.0 and 1.5    medium   The pulse is swept in 0.1 ns steps from   ls6_pulse over 15 widths;
     ns, so a successor could pass it and               0.6 to 2.0 ns, and the rising minus       ls6_delay_spread -0.026 to +0.022 ns
     still jump where P0's on-time needs 1.67           falling delay is bounded.                 (limit 0.5 ns) and ls6_delay_spread_rail
     ns at ss_hot.                                                                                0.143 ns at ss_hot on the rail model
                                                                                                  (signoff run of commit 5976565). The
                                                                                                  offset per corner is in Level shifters,
                                                                                                  ls_6v6. The charge_tail bound comes with
                                                                                                  the one-shot (step 4).
==== ========================================= ======== ========================================= =========================================

Review of the ls_6v6 successor
------------------------------

The new ls_6v6 was reviewed at schematic level before its layout, by a reader given only the
requirements and the plan, at the corners, the crossings, power-up and the first edge. The
findings and their covers follow, each with ls_6v6's row or the run that shows it.

====== ========================================= ======== ========================================= =========================================
id     failing case                              severity fix                                       covered by
====== ========================================= ======== ========================================= =========================================
R10-1  v33 collapsing under a held v66 with vdd  high     sp and rp sit in n-wells of their own on  stress_powerup_hot_supplies 0.705 V (was
       absent at ss, -40 C and high supplies put          their sources, each inside a p+ ring on   -0.026 V on the schematic) and
       5.526 V on the gate to bulk of ls_6v6's            vss; two pfets keep those nodes one       ls6_stress_hot_supplies 1.138 V (signoff
       set cascode sp.                                    threshold below v66.                      run of commit 5976565).
R10-2  On one channel's share of the rail v66    high     The ls_6v6 bench runs a second time on    ls6_delay_spread_rail 0.143 ns at ss_hot,
       settles 0.38 to 0.45 V low and ls_6v6's            the rail model, with own rows on the      gated. ls6_pulse_rail is a stretch row:
       pulse error reached 0.168 ns at ss_hot             spread and the pulse error there.         0.119, 0.356 and 0.070 ns at tt, ss_hot
       and 0.187 ns at ss, -40 C (limit 0.15                                                        and ff_cold, because at ss_hot a 0.6 ns
       ns).                                                                                         pulse comes out 0.39 ns long (signoff run
                                                                                                    of commit 5976565).
R10-3  With the rails ramping from 0 and vdd     medium   The reset switch rn barely conducts until powerup_up_gp 0.24 to 0.33 V (limit 0.5
       absent, ls_6v6's reset path acted before           ls_3v3's detector latches (inb stays at   V), so P0 stays off. powerup_up_cath 0.20
       ls_3v3's detector latched, so P0 turned            0.1 to 0.8 V), so gp follows v66. Two     to 0.39 V against 0.1 V, through pm's
       on with N0 off and cath charged to 2.8 to          rows watch the up phase: the peak of v66  junction coupling while N0 is off, is
       3.5 V.                                             - gp and the peak of cath.                listed in signoff/pending for the rail's
                                                                                                    start-up (step 10) (signoff run of commit
                                                                                                    5976565).
R10-4  ls6_i66 at tt, 125 C and high supplies    medium   The extracted layout decides, with the    Extracted ls6_i66 is 35 to 49 uA; at tt
       was 29.25 uA on the schematic and 32.05            charge counted node by node.              P0's gate takes 13 uA and the cell's D66
       uA with 10 fF on gp (limit 30 uA).                                                           wiring and devices the rest. Narrower D66
                                                                                                    devices gave 39.9 uA and broke ls6_pulse.
                                                                                                    Listed in signoff/pending (signoff run of
                                                                                                    commit 5976565).
R10-5  A slow input edge (10 to 20 ns) made both low      The set switch is driven from a second    Not simulated again after the change;
       paths conduct and gave a second gp edge.           inverter after inb.                       Level shifters, ls_6v6 states the
                                                                                                    slow-edge case as a limit of the cell.
====== ========================================= ======== ========================================= =========================================
