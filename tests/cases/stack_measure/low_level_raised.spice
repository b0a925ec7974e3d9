* stack measure case: cath is left at 0.3 V after the second quench
* expect swing_v=6.0 slew_rise_vns=6.0 slew_fall_vns=12.0
Vcath cath 0 pwl(0.0000n 0 1.4000n 0 2.4000n 6.3 4.1000n 6.3 4.6000n 0 13.9000n 0 14.9000n 6.3 16.6000n 6.3 17.1000n 0.3 26.4000n 0.3 27.4000n 6.3 29.1000n 6.3 29.6000n 0 38.9000n 0 39.9000n 6.3 41.6000n 6.3 42.1000n 0 51.1000n 0)
Rload cath 0 1k
