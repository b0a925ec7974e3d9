* shifter measure case: output never leaves ground
* expect delay_rise_ns=1000 delay_fall_ns=1000 out_high_v=0 out_low_v=0
Vin in 0 pwl(0.0000n 0 1.0000n 0 1.1000n 1.8 6.0000n 1.8 6.1000n 0 13.5000n 0 13.6000n 1.8 18.5000n 1.8 18.6000n 0 26.0000n 0)
Vout out 0 pwl(0.0000n 0 26.0000n 0)
Rload out 0 1k
Rin in 0 1k
