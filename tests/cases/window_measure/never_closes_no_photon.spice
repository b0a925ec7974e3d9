* window measure case: the timer stopped, so the window never closes and no photon is ever fired
* expect window_min_ns=1000 charge_gap_ns=1000 start_trip_ns=1000 window_missed=1
* note cycle 0: gn never rose through its midpoint
* note a dark window never closed
Vcath cath 0 pwl(0.0000n 0.0000 2.0000n 0.0000 2.4000n 6.6000 13.4900n 6.6000 25.9900n 6.6000 38.4900n 6.6000 50.9900n 6.6000 52.5000n 6.6000 53.0000n 1.0000 70.0000n 1.0000)
Vgp gp 0 pwl(0.0000n 6.6000 1.5000n 6.6000 1.6000n 3.3000 2.6000n 3.3000 2.7000n 6.6000 14.0000n 6.6000 14.1000n 3.3000 15.1000n 3.3000 15.2000n 6.6000 26.5000n 6.6000 26.6000n 3.3000 27.6000n 3.3000 27.7000n 6.6000 39.0000n 6.6000 39.1000n 3.3000 40.1000n 3.3000 40.2000n 6.6000 51.5000n 6.6000 51.6000n 3.3000 70.0000n 3.3000)
Vgn gn 0 pwl(0.0000n 3.3000 1.1000n 3.3000 1.2000n 0.0000 13.6000n 0.0000 13.7000n 0.0000 26.1000n 0.0000 26.2000n 0.0000 38.6000n 0.0000 38.7000n 0.0000 51.1000n 0.0000 51.2000n 0.0000 70.0000n 0.0000)
Vphoton photon 0 0
Vvos vos 0 1.8
Ros vos 0 18k
Vvil vil 0 3.3
Ril vil 0 165k
Vvdd vdd 0 1.8
Rdd vdd 0 180k
Vv33 v33 0 3.3
Rv33 v33 0 33k
Vv66 v66 0 6.6
Rv66 v66 0 44k
Rcath cath 0 1meg
Rgp gp 0 1meg
Rgn gn 0 1meg
Rphoton photon 0 1meg
Vflag flag 0 pwl(0.0000n 0.0000 67.3000n 0.0000 67.3500n 1.8000 78.0000n 1.8000)
Rflag flag 0 1meg
