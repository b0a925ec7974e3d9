* stack measure case: swing and slews just above the rows' limits
* expect swing_v=6.01 slew_rise_vns=5.01 slew_fall_vns=5.01
Vcath cath 0 pwl(0.0000n 0 1.4000n 0 2.5996n 6.01 4.1000n 6.01 5.2996n 0 13.9000n 0 15.0996n 6.01 16.6000n 6.01 17.7996n 0 26.4000n 0 27.5996n 6.01 29.1000n 6.01 30.2996n 0 38.9000n 0 40.0996n 6.01 41.6000n 6.01 42.7996n 0 51.1000n 0)
Rload cath 0 1k
