* shifter measure case: delays just past the 1.5 ns budget
* expect delay_rise_ns=1.51 delay_fall_ns=1.51 out_high_v=3.3 out_low_v=0
Vin in 0 pwl(0.0000n 0 1.0000n 0 1.1000n 1.8 6.0000n 1.8 6.1000n 0 13.5000n 0 13.6000n 1.8 18.5000n 1.8 18.6000n 0 26.0000n 0)
Vout out 0 pwl(0.0000n 0 2.4600n 0 2.6600n 3.3 7.4600n 3.3 7.6600n 0 14.9600n 0 15.1600n 3.3 19.9600n 3.3 20.1600n 0 26.0000n 0)
Rload out 0 1k
Rin in 0 1k
