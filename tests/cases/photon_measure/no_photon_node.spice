* photon measure case: the deck has no node photon
* expect error
Vcath cath 0 pwl(0.00000n 0.0000 2.00000n 0.0000 3.00000n 6.6000 5.00000n 6.6000 6.00000n 0.0000 14.50000n 0.0000 15.50000n 6.6000 17.50000n 6.6000 18.50000n 0.0000 27.00000n 0.0000 28.00000n 6.6000 30.00000n 6.6000 31.00000n 0.0000 39.50000n 0.0000 40.50000n 6.6000 42.50000n 6.6000 43.50000n 0.0000 52.00000n 0.0000 53.00000n 6.6000 55.00000n 6.6000 56.00000n 0.0000)
Rcath cath 0 1meg
Vgn gn 0 pwl(0.00000n 3.3000 1.50000n 3.3000 1.60000n 0.0000 5.00000n 0.0000 5.10000n 3.3000 14.00000n 3.3000 14.10000n 0.0000 17.50000n 0.0000 17.60000n 3.3000 26.50000n 3.3000 26.60000n 0.0000 30.00000n 0.0000 30.10000n 3.3000 39.00000n 3.3000 39.10000n 0.0000 42.50000n 0.0000 42.60000n 3.3000 51.50000n 3.3000 51.60000n 0.0000 55.00000n 0.0000 55.10000n 3.3000)
Rgn gn 0 1meg
Vvt_n0 vt_n0 0 0.8
Rvt_n0 vt_n0 0 1meg
Vflag flag 0 pwl(0.00000n 0.0000 16.07500n 0.0000 16.12500n 1.8000 26.30000n 1.8000 26.35000n 0.0000 29.93712n 0.0000 29.98712n 1.8000 38.80000n 1.8000 38.85000n 0.0000 43.49924n 0.0000 43.54924n 1.8000 51.30000n 1.8000 51.35000n 0.0000 65.00000n 0.0000)
Rflag flag 0 1meg
Vvdd vdd 0 1.8
Rvdd vdd 0 1.8k
Vviwin viwin 0 1.8
Rviwin viwin 0 180k
Vv33 v33 0 3.3
Rv33 v33 0 33k
Vv66 v66 0 6.6
Rv66 v66 0 66k
