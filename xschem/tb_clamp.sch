v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clamp bench: leakage at the corner rails, and v33 collapsing under a v66 held by its decoupling} -400 -500 0 0 0.3 0.3 {}
C {clamp.sym} 0 0 0 0 {name=xleak}
C {lab_pin.sym} 80 -20 0 1 {name=l1 lab=v66a}
C {lab_pin.sym} 80 20 0 1 {name=l2 lab=v33a}
C {lab_pin.sym} -80 -20 0 0 {name=l3 lab=0}
C {vsource.sym} 200 0 0 0 {name=Vv66a value="\{v66\}"}
C {lab_pin.sym} 200 -30 0 0 {name=l4 lab=v66a}
C {lab_pin.sym} 200 30 0 0 {name=l5 lab=0}
C {vsource.sym} 300 0 0 0 {name=Vv33a value="\{v33\}"}
C {lab_pin.sym} 300 -30 0 0 {name=l6 lab=v33a}
C {lab_pin.sym} 300 30 0 0 {name=l7 lab=0}
C {clamp.sym} 0 300 0 0 {name=xdut}
C {lab_pin.sym} 80 280 0 1 {name=l8 lab=v66}
C {lab_pin.sym} 80 320 0 1 {name=l9 lab=v33}
C {lab_pin.sym} -80 280 0 0 {name=l10 lab=0}
C {capa.sym} 200 300 0 0 {name=Cdec m=1 value="\{c_dec\}"}
C {lab_pin.sym} 200 270 0 0 {name=l11 lab=v66}
C {lab_pin.sym} 200 330 0 0 {name=l12 lab=0}
C {vsource.sym} 300 300 0 0 {name=Vv33 value="pwl(0 \{v33\} \{t_start\} \{v33\} \{t_start + t_fall\} 0)"}
C {lab_pin.sym} 300 270 0 0 {name=l13 lab=v33}
C {lab_pin.sym} 300 330 0 0 {name=l14 lab=0}
C {code_shown.sym} -400 -450 0 0 {name=stimulus only_toplevel=true value="* v66 starts at its corner value on c_dec alone, every other node at its operating point;
* v33 falls to 0 in t_fall
.param t_start=10n t_fall=1u c_dec=8p
.ic v(v66)=\{v66\}
.tran 1n \{t_start + t_fall + 200n\}
.csparam m_start=\{t_start\}
.control
op
let clamp_leak_ua = -i(vv66a) * 1e6
print clamp_leak_ua
run
let across = v(v66) - v(v33)
meas tran hold_max_v max across from=$&m_start
.endc
.include ../../benches/stress_save.spice"}
