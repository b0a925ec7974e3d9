* P0 gate-drain charge at ss_hot, 27 um
* Run from the project root: ngspice -b benches/hand/p0_overlap.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.param v33=2.97 v66=5.94

* P0 with drain and source held at v66
vs s 0 {v66}
vd d 0 {v66}
xp0 d g s s sky130_fd_pr__pfet_g5v0d10v5 w=27 l=0.5 nf=6
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

* Gate: full turn-off from v33 to v66, then a step inside the off region
vg g 0 pwl(0 {v33} 1n {v33} 1.2n {v66} 3n {v66} 3.2n {v66 - 1} 5n {v66 - 1} 5.2n {v66} 7n {v66})
.tran 1p 7.1n

.control
run
let q = integ(-i(vd))
meas tran q_on find q at=1n
meas tran q_off find q at=3n
meas tran q_low find q at=5n
meas tran q_end find q at=7n
let q_turnoff_fc = (q_on - q_off) * 1e15
let c_overlap_ff = (q_low - q_end) * 1e15
print q_turnoff_fc
print c_overlap_ff
.endc
.end
