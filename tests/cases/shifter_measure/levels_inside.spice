* shifter measure case: input high and output low each 0.3 V inside the rails
* The midpoints are 0.75 V and 1.8 V; at vdd/2 and v33/2 the delays would read 0.43 and 0.47 ns.
* expect delay_rise_ns=0.45 delay_fall_ns=0.45 out_high_v=3.3 out_low_v=0.3
Vin in 0 pwl(0.0000n 0 1.0000n 0 1.1000n 1.5 6.0000n 1.5 6.1000n 0 13.5000n 0 13.6000n 1.5 18.5000n 1.5 18.6000n 0 26.0000n 0)
Vout out 0 pwl(0.0000n 0.3 1.4000n 0.3 1.6000n 3.3 6.4000n 3.3 6.6000n 0.3 13.9000n 0.3 14.1000n 3.3 18.9000n 3.3 19.1000n 0.3 26.0000n 0.3)
Rload out 0 1k
Rin in 0 1k
