v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_3v3 bench: two input pulses at f_clk into the gate of N0, then vdd falls with the rails up} -400 -500 0 0 0.3 0.3 {}
C {ls_3v3.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -80 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} 80 -60 0 1 {name=l2 lab=out}
C {lab_pin.sym} -80 -20 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -80 20 0 0 {name=l4 lab=v33}
C {lab_pin.sym} -80 60 0 0 {name=l5 lab=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=XLOAD L=0.5 W=9.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=0}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=0}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=out}
C {lab_pin.sym} 320 0 0 1 {name=l9 lab=0}
C {vsource.sym} -400 0 0 0 {name=Vvdd value="pwl(0 \{vdd\} \{t_off\} \{vdd\} \{t_off + 1n\} 0)"}
C {lab_pin.sym} -400 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -400 30 0 0 {name=l11 lab=0}
C {vsource.sym} -300 0 0 0 {name=Vv33 value="\{v33\}"}
C {lab_pin.sym} -300 -30 0 0 {name=l12 lab=v33}
C {lab_pin.sym} -300 30 0 0 {name=l13 lab=0}
C {vsource.sym} -200 0 0 0 {name=Vin value="pulse(0 \{vdd\} \{t_start\} \{t_edge\} \{t_edge\} \{t_width\} \{1/f_clk\} 2)"}
C {lab_pin.sym} -200 -30 0 0 {name=l14 lab=in}
C {lab_pin.sym} -200 30 0 0 {name=l15 lab=0}
C {code_shown.sym} -400 -450 0 0 {name=stimulus only_toplevel=true value="* Two pulses, then vdd falls at t_off with the input low and the rails up
.param t_start=1n t_edge=0.1n t_width=5n t_off=\{t_start + 2/f_clk\}
.tran 20p \{t_off + 6n\} 0 20p
.include ../../benches/shifter_measure.spice
.control
let t0 = $&m_second
let t1 = t0 + $&m_period
meas tran i_vdd avg i(vvdd) from=t0 to=t1
meas tran i_v33 avg i(vv33) from=t0 to=t1
let i_vdd_ua = -i_vdd * 1e6
let i_v33_ua = -i_v33 * 1e6
let t_end = $&m_off + 5.5n
meas tran out_off find v(out) at=t_end
let vdd_off_drop_v = $&m_v33 - out_off
let high_drop_v = $&m_v33 - out_high_v
print high_drop_v
print i_vdd_ua
print i_v33_ua
print vdd_off_drop_v
.endc
.csparam m_off=\{t_off\}
.csparam m_v33=\{v33\}
.include ../../benches/stress_save.spice"}
