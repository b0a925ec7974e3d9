* stack measure case: swing and slews just below the rows' limits
* expect swing_v=5.99 slew_rise_vns=4.99 slew_fall_vns=4.99
Vcath cath 0 pwl(0.0000n 0 1.4000n 0 2.6004n 5.99 4.1000n 5.99 5.3004n 0 13.9000n 0 15.1004n 5.99 16.6000n 5.99 17.8004n 0 26.4000n 0 27.6004n 5.99 29.1000n 5.99 30.3004n 0 38.9000n 0 40.1004n 5.99 41.6000n 5.99 42.8004n 0 51.1000n 0)
Rload cath 0 1k
