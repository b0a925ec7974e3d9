* shifter measure case: output high 3.25 V and low 0.04 V
* expect delay_rise_ns=0.5 delay_fall_ns=0.5 out_high_v=3.25 out_low_v=0.04
Vin in 0 pwl(0.0000n 0 1.0000n 0 1.1000n 1.8 6.0000n 1.8 6.1000n 0 13.5000n 0 13.6000n 1.8 18.5000n 1.8 18.6000n 0 26.0000n 0)
Vout out 0 pwl(0.0000n 0.04 1.4500n 0.04 1.6500n 3.25 6.4500n 3.25 6.6500n 0.04 13.9500n 0.04 14.1500n 3.25 18.9500n 3.25 19.1500n 0.04 26.0000n 0.04)
Rload out 0 1k
Rin in 0 1k
