* stack measure case: the last cycle has the slowest edges and its own levels
* expect swing_v=6.0 slew_rise_vns=3.2 slew_fall_vns=4.133333 rise_low_v=0 rise_high_v=6.4 fall_high_v=6.4 fall_low_v=0.2 cath_high_v=6.4
Vcath cath 0 pwl(0.0000n 0 1.4000n 0 2.4000n 6 4.1000n 6 4.6000n 0 13.9000n 0 14.9000n 6 16.6000n 6 17.1000n 0 26.4000n 0 27.4000n 6 29.1000n 6 29.6000n 0 38.9000n 0 40.9000n 6.4 41.6000n 6.4 43.1000n 0.2 51.1000n 0.2)
Rload cath 0 1k
