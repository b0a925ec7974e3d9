* gate measure case: cath rises in the first cycle and is never quenched
* expect slew_rise_vns=0 slew_fall_vns=0 swing_v=0
Vcath cath 0 pwl(0.0000n 0.0000 2.0000n 0.0000 3.0000n 6.6000 60.0000n 6.6000)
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
