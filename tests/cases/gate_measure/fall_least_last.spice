* gate measure case: the last cycle falls slowest
* expect slew_rise_vns=6.6 slew_fall_vns=3.3
Vcath cath 0 pwl(0.0000n 0.0000 2.0000n 0.0000 3.0000n 6.6000 6.0000n 6.6000 7.0000n 0.0000 14.5000n 0.0000 15.5000n 6.6000 18.5000n 6.6000 20.0000n 0.0000 27.0000n 0.0000 28.0000n 6.6000 31.0000n 6.6000 32.0000n 0.0000 39.5000n 0.0000 40.5000n 6.6000 43.5000n 6.6000 45.5000n 0.0000 60.0000n 0.0000)
Rcath cath 0 1meg
Vflag flag 0 pwl(0.0000n 0.0000 60.0000n 0.0000)
Rflag flag 0 1meg
Vvdd vdd 0 1.8
Rvdd vdd 0 1.8k
Vviwin viwin 0 1.8
Rviwin viwin 0 180k
Vv33 v33 0 3.3
Rv33 v33 0 33k
Vv66 v66 0 6.6
Rv66 v66 0 66k
