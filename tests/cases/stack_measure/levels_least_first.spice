* stack measure case: the first cycle has the slowest edges and its own levels
* expect swing_v=6.0 slew_rise_vns=3.2 slew_fall_vns=4.133333 rise_low_v=0 rise_high_v=6.4 fall_high_v=6.4 fall_low_v=0.2 cath_high_v=6.0
Vcath cath 0 pwl(0.0000n 0 1.4000n 0 3.4000n 6.4 4.1000n 6.4 5.6000n 0.2 13.9000n 0.2 14.9000n 6 16.6000n 6 17.1000n 0 26.4000n 0 27.4000n 6 29.1000n 6 29.6000n 0 38.9000n 0 39.9000n 6 41.6000n 6 42.1000n 0 51.1000n 0)
Rload cath 0 1k
