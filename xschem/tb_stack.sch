v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hv_stack bench: charge, float with P0 off, quench, four cycles at f_clk} -320 -330 0 0 0.3 0.3 {}
C {hv_stack.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 80 -40 0 1 {name=l1 lab=cath}
C {lab_pin.sym} -80 40 0 0 {name=l2 lab=gn}
C {lab_pin.sym} -80 -40 0 0 {name=l3 lab=gp}
C {lab_pin.sym} -80 0 0 0 {name=l4 lab=v33}
C {lab_pin.sym} 0 -100 0 0 {name=l5 lab=v66}
C {lab_pin.sym} 0 100 0 0 {name=l6 lab=0}
C {vsource.sym} -420 0 0 0 {name=Vv33 value=\{v33\}}
C {lab_pin.sym} -420 -30 0 0 {name=l7 lab=v33}
C {lab_pin.sym} -420 30 0 0 {name=l8 lab=0}
C {vsource.sym} -320 0 0 0 {name=Vv66 value=\{v66\}}
C {lab_pin.sym} -320 -30 0 0 {name=l9 lab=v66}
C {lab_pin.sym} -320 30 0 0 {name=l10 lab=0}
C {vsource.sym} -420 160 0 0 {name=Vgn value="pulse(\{v33\} 0 \{t_start\} \{t_edge\} \{t_edge\} \{t_window - t_edge\} \{1/f_clk\})"}
C {lab_pin.sym} -420 130 0 0 {name=l11 lab=gn}
C {lab_pin.sym} -420 190 0 0 {name=l12 lab=0}
C {vsource.sym} -320 160 0 0 {name=Vgp value="pulse(\{v66 - v33\} 0 \{t_start + t_edge\} \{t_edge\} \{t_edge\} \{t_charge\} \{1/f_clk\})"}
C {lab_pin.sym} -320 130 0 0 {name=l13 lab=gp}
C {lab_pin.sym} -320 190 0 0 {name=l14 lab=v33}
C {capa.sym} 200 0 0 0 {name=Cspad m=1 value=\{c_spad\}}
C {lab_pin.sym} 200 -30 0 0 {name=l15 lab=cath}
C {lab_pin.sym} 200 30 0 0 {name=l16 lab=0}
C {capa.sym} 280 0 0 0 {name=Cpad m=1 value=\{c_pad\}}
C {lab_pin.sym} 280 -30 0 0 {name=l17 lab=cath}
C {lab_pin.sym} 280 30 0 0 {name=l18 lab=0}
C {code_shown.sym} -320 -300 0 0 {name=stimulus only_toplevel=true value="* Cycle timing: gn falls at t_start, P0 charges for t_charge, gn rises at t_start + t_window
.param t_start=1n t_edge=0.2n t_charge=1.5n t_window=3n
.tran 20p \{t_start + 4/f_clk + 0.1n\} 0 20p
.include ../../benches/stack_measure.spice
.csparam m_edge=\{t_edge\}
.control
let gate_edge_ns = $&m_edge * 1e9
print gate_edge_ns
.endc
.include ../../benches/stress_save.spice"}
