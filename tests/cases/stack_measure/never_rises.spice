* stack measure case: the third cycle never leaves ground
* expect swing_v=0 slew_rise_vns=0 slew_fall_vns=0
Vcath cath 0 pwl(0.0000n 0 1.4000n 0 2.4000n 6.2 4.1000n 6.2 4.6000n 0 13.9000n 0 14.9000n 6.2 16.6000n 6.2 17.1000n 0 26.4000n 0 29.6000n 0 38.9000n 0 39.9000n 6.2 41.6000n 6.2 42.1000n 0 51.1000n 0)
Rload cath 0 1k
