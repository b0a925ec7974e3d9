* shifter measure case: output 0.7 ns behind on the rise and 1.2 ns on the fall
* expect delay_rise_ns=0.7 delay_fall_ns=1.2 out_high_v=3.3 out_low_v=0
Vin in 0 pwl(0.0000n 0 1.0000n 0 1.1000n 1.8 6.0000n 1.8 6.1000n 0 13.5000n 0 13.6000n 1.8 18.5000n 1.8 18.6000n 0 26.0000n 0)
Vout out 0 pwl(0.0000n 0 1.6500n 0 1.8500n 3.3 7.1500n 3.3 7.3500n 0 14.1500n 0 14.3500n 3.3 19.6500n 3.3 19.8500n 0 26.0000n 0)
Rload out 0 1k
Rin in 0 1k
