* gate measure case: swing, slews, flag, power and v66 current each just inside its limit
* expect swing_v=6.01 slew_rise_vns=5.01 slew_fall_vns=5.01 dark_flags=0 power_mw=4.99 i66_ua=77.7
Vcath cath 0 pwl(0.0000n 0.0000 2.0000n 0.0000 3.0000n 6.6000 6.0000n 6.6000 7.0000n 0.0000 14.5000n 0.0000 15.6996n 6.0100 18.5000n 6.0100 19.6996n 0.0000 27.0000n 0.0000 28.0000n 6.6000 31.0000n 6.6000 32.0000n 0.0000 39.5000n 0.0000 40.5000n 6.6000 43.5000n 6.6000 44.5000n 0.0000 60.0000n 0.0000)
Rcath cath 0 1meg
Vflag flag 0 pwl(0.0000n 0.0000 30.0000n 0.0000 30.0500n 0.8900 31.0000n 0.8900 31.0500n 0.0000)
Rflag flag 0 1meg
Vvdd vdd 0 1.8
Rvdd vdd 0 0.784659k
Vviwin viwin 0 1.8
Rviwin viwin 0 180k
Vv33 v33 0 3.3
Rv33 v33 0 33k
Vv66 v66 0 6.6
Rv66 v66 0 84942.1
