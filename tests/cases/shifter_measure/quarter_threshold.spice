* shifter measure case: a slow rising output, 1.531 ns behind at its midpoint
* A threshold at v33/4 would read 1.384 ns and hide the miss; the measure takes its own
* midpoint, so the stale parameters below have no say.
* expect delay_rise_ns=1.531 delay_fall_ns=0.45 out_high_v=3.3 out_low_v=0
.param in_mid=0.9 out_mid=0.825
Vin in 0 pwl(0.0000n 0 1.0000n 0 1.1000n 1.8 6.0000n 1.8 6.1000n 0 13.5000n 0 13.6000n 1.8 18.5000n 1.8 18.6000n 0 26.0000n 0)
Vout out 0 pwl(0.0000n 0 2.2870n 0 2.8750n 3.3 6.4000n 3.3 6.6000n 0 14.7870n 0 15.3750n 3.3 18.9000n 3.3 19.1000n 0 26.0000n 0)
Rload out 0 1k
Rin in 0 1k
