* hv_stack with N0 and P0 both on, tt
* Run from the project root after signoff extract signoff/gate_channel.toml hv_stack:
* ngspice -b benches/hand/both_on.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/hv_stack.spice
.temp 27

* Both gates at v33: N0 on, P0 on
vv33 v33 0 3.3
vv66 v66 0 6.6
vgn gn 0 3.3
vgp gp 0 3.3
xdut cath gn gp v33 v66 0 hv_stack

.control
op
let i66_ma = -i(vv66) * 1e3
let cath_v = v(cath)
print i66_ma
print cath_v
.endc
.end
