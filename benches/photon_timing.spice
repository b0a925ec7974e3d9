* Photon placement
* Bench elements only. Each subcircuit arms in the cycle where en is high, takes its time from the
* edges of the run and drives out with one 200 ps pulse of 1 V. The latches set within one time
* step of their crossing and settle in 1 ps, as the SPAD model does. Each delay line is driven by
* a source of its own and ends in its own 50 ohm, because its input would load a latch.

* Pulse of 200 ps at lag after step rises
.subckt photon_pulse step out lag=100p
Bdrive drive 0 V = v(step)
Tlate drive 0 late 0 Z0=50 TD={lag}
Rlate late 0 50
Tpast drive 0 past 0 Z0=50 TD={lag + 200p}
Rpast past 0 50
Bout out 0 V = v(late) * (1 - v(past))
.ends

* Start photon: cath's rise through half, delayed by lag
.subckt photon_start cath en out half=3.3 lag=100p
Bset set 0 V = (v(hold) > 0.5 || (v(en) > 0.5 && v(cath) > {half})) ? 1 : 0
Rset set hold 1k
Chold hold 0 1f
Xpulse hold out photon_pulse lag={lag}
.ends

* Mid-window photon: halfway between cath's rise through half and gn's rise through vt in the armed
* cycle, one period later. The ramp runs at 1 V/ns from each edge, so it passes 2 V per ns at the
* midpoint of the two edges plus that many ns. It fires 100 ps early into a 100 ps delay line,
* because a shorter line would hold the solver to tiny steps.
.subckt photon_mid cath gn vt en out half=3.3 period=12.5n
Bup up_set 0 V = (v(up) > 0.5 || (v(en) > 0.5 && v(cath) > {half})) ? 1 : 0
Rup up_set up 1k
Cup up 0 1f
Bclose close_set 0 V = (v(close) > 0.5 || (v(up) > 0.5 && v(gn) > v(vt))) ? 1 : 0
Rclose close_set close 1k
Cclose close 0 1f
Bramp 0 ramp I = 1m * (v(up) + v(close))
Cramp ramp 0 1p
Rramp ramp 0 1T
Bfire fire 0 V = v(ramp) > {2 * (period - 100p) * 1e9} ? 1 : 0
Rfire fire step 1k
Cstep step 0 1f
Xpulse step out photon_pulse lag=100p
.ends

* End photon: gn's rise through vt in the armed cycle, one period less lead later. Only a rise
* after cath has passed half counts, because gn is still high from the last window when the cycle
* starts and can lift briefly while the window opens.
.subckt photon_end cath gn vt en out half=3.3 period=12.5n lead=100p
Bopen open_set 0 V = (v(open) > 0.5 || (v(en) > 0.5 && v(cath) > {half})) ? 1 : 0
Ropen open_set open 1k
Copen open 0 1f
Bclose close_set 0 V = (v(close) > 0.5 || (v(open) > 0.5 && v(gn) > v(vt))) ? 1 : 0
Rclose close_set close 1k
Cclose close 0 1f
Xpulse close out photon_pulse lag={period - lead}
.ends
