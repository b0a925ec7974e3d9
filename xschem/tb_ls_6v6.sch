v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_6v6 bench: two input pulses at f_clk into the gate of P0, then the input low for a period and held high} -400 -500 0 0 0.3 0.3 {}
C {ls_6v6.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} 80 -60 0 1 {name=l2 lab=out}
C {lab_pin.sym} -80 -20 0 0 {name=l3 lab=v33}
C {lab_pin.sym} -80 20 0 0 {name=l4 lab=v66}
C {lab_pin.sym} -80 60 0 0 {name=l5 lab=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=XLOAD L=0.5 W=27.0 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=v66}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=v66}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=out}
C {lab_pin.sym} 320 0 0 1 {name=l9 lab=v66}
C {vsource.sym} -400 0 0 0 {name=Vv33 value="\{v33\}"}
C {lab_pin.sym} -400 -30 0 0 {name=l10 lab=v33}
C {lab_pin.sym} -400 30 0 0 {name=l11 lab=0}
C {vsource.sym} -300 0 0 0 {name=Vv66 value="\{v66\}"}
C {lab_pin.sym} -300 -30 0 0 {name=l12 lab=v66}
C {lab_pin.sym} -300 30 0 0 {name=l13 lab=0}
C {vsource.sym} -200 0 0 0 {name=Vin value="pwl(0 0 \{t_start\} 0 \{t_start + t_edge\} \{v33\} \{t_start + t_width\} \{v33\} \{t_start + t_width + t_edge\} 0 \{t_start + 1/f_clk\} 0 \{t_start + 1/f_clk + t_edge\} \{v33\} \{t_start + 1/f_clk + t_width\} \{v33\} \{t_start + 1/f_clk + t_width + t_edge\} 0 \{t_hold\} 0 \{t_hold + t_edge\} \{v33\})"}
C {lab_pin.sym} -200 -30 0 0 {name=l14 lab=in}
C {lab_pin.sym} -200 30 0 0 {name=l15 lab=0}
C {code_shown.sym} -400 -450 0 0 {name=stimulus only_toplevel=true value="* Two pulses, the second measured; the input then stays low for a period and from t_hold high
.param t_start=1n t_edge=0.1n t_width=5n t_hold=\{t_start + 3/f_clk\}
.tran 20p \{t_hold + 10n\} 0 20p
.control
* Steady currents from v66 at the operating point: xdut with its input low, xhigh with it high
op
let i66_static_low_ua = -i(vv66) * 1e6
let i66_static_high_ua = -i(vv66h) * 1e6
print i66_static_low_ua
print i66_static_high_ua
.endc
.include ../../benches/shifter_measure.spice
.control
let t0 = $&m_second
let t1 = t0 + $&m_period
meas tran i_v33 avg i(vv33) from=t0 to=t1
meas tran i_v66 avg i(vv66) from=t0 to=t1
let i_v33_ua = -i_v33 * 1e6
let i_v66_ua = -i_v66 * 1e6
let gp_low_above_v33_v = out_low_v - $&m_v33
let gp_high_drop_v = $&m_v66 - out_high_v
print i_v33_ua
print i_v66_ua
print gp_low_above_v33_v
print gp_high_drop_v
.endc
.csparam m_hold=\{t_hold\}
.csparam m_v33=\{v33\}
.csparam m_v66=\{v66\}
.include ../../benches/stress_save.spice"}
C {ls_6v6.sym} 0 400 0 0 {name=xhigh}
C {lab_pin.sym} -80 340 0 0 {name=l900 lab=v33}
C {lab_pin.sym} 80 340 0 1 {name=l901 lab=outh}
C {lab_pin.sym} -80 380 0 0 {name=l902 lab=v33}
C {lab_pin.sym} -80 420 0 0 {name=l903 lab=v66h}
C {lab_pin.sym} -80 460 0 0 {name=l904 lab=0}
C {vsource.sym} -300 400 0 0 {name=Vv66h value="\{v66\}"}
C {lab_pin.sym} -300 370 0 0 {name=l905 lab=v66h}
C {lab_pin.sym} -300 430 0 0 {name=l906 lab=0}
C {capa.sym} 200 400 0 0 {name=Couth m=1 value=40f}
C {lab_pin.sym} 200 370 0 0 {name=l907 lab=outh}
C {lab_pin.sym} 200 430 0 0 {name=l908 lab=v66h}
