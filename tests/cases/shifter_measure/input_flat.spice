* shifter measure case: the input never pulses, so it has no second level
* expect error
Vin in 0 pwl(0.0000n 0 26.0000n 0)
Vout out 0 pwl(0.0000n 0 1.6500n 0 1.8500n 3.3 7.1500n 3.3 7.3500n 0 14.1500n 0 14.3500n 3.3 19.6500n 3.3 19.8500n 0 26.0000n 0)
Rload out 0 1k
Rin in 0 1k
