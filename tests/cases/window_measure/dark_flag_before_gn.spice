* window measure case: the flag rises in a dark cycle, but before gn in the mid-window photon cycle
* expect dark_flags=1 window_missed=0
Vcath cath 0 pwl(0.0000n 0.0000 2.0000n 0.0000 2.4000n 6.6000 3.5000n 6.6000 3.9000n 0.0000 14.5000n 0.0000 14.9000n 6.6000 16.0000n 6.6000 16.4000n 0.0000 27.0000n 0.0000 27.4000n 6.6000 28.5000n 6.6000 28.9000n 0.0000 39.5000n 0.0000 39.9000n 6.6000 41.0000n 6.6000 41.4000n 0.0000 52.0000n 0.0000 52.4000n 6.6000 52.5000n 6.6000 53.0000n 1.0000 70.0000n 1.0000)
Vgp gp 0 pwl(0.0000n 6.6000 1.5000n 6.6000 1.6000n 3.3000 2.6000n 3.3000 2.7000n 6.6000 14.0000n 6.6000 14.1000n 3.3000 15.1000n 3.3000 15.2000n 6.6000 26.5000n 6.6000 26.6000n 3.3000 27.6000n 3.3000 27.7000n 6.6000 39.0000n 6.6000 39.1000n 3.3000 40.1000n 3.3000 40.2000n 6.6000 51.5000n 6.6000 51.6000n 3.3000 70.0000n 3.3000)
Vgn gn 0 pwl(0.0000n 3.3000 1.1000n 3.3000 1.2000n 0.0000 2.9000n 0.0000 3.0000n 3.3000 13.6000n 3.3000 13.7000n 0.0000 15.4000n 0.0000 15.5000n 3.3000 26.1000n 3.3000 26.2000n 0.0000 27.9000n 0.0000 28.0000n 3.3000 38.6000n 3.3000 38.7000n 0.0000 40.4000n 0.0000 40.5000n 3.3000 51.1000n 3.3000 51.2000n 0.0000 63.6000n 0.0000 63.7000n 3.3000 63.8000n 3.3000 63.9000n 0.0000 67.0000n 0.0000 67.1000n 3.3000 78.0000n 3.3000)
Vphoton photon 0 pwl(0.0000n 0.0000 52.3000n 0.0000 52.3100n 1.0000 52.6000n 1.0000 52.6100n 0.0000 66.3000n 0.0000 66.3100n 1.0000 66.5000n 1.0000 66.5100n 0.0000)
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
Vflag flag 0 pwl(0.0000n 0.0000 17.0000n 0.0000 17.0500n 1.8000 25.0000n 1.8000 25.0500n 0.0000 66.8000n 0.0000 66.8500n 1.8000 78.0000n 1.8000)
Rflag flag 0 1meg
