v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate bench: the whole channel from a bench clock and the window current into the SPAD model, 32 dark cycles at the nominal window} -400 -450 0 0 0.3 0.3 {}
C {gate_channel.sym} 0 0 0 0 {name=xch}
C {lab_pin.sym} -80 -120 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -80 -80 0 0 {name=l2 lab=iwin}
C {lab_pin.sym} -80 0 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -80 40 0 0 {name=l4 lab=v33}
C {lab_pin.sym} -80 80 0 0 {name=l5 lab=v66}
C {lab_pin.sym} -80 120 0 0 {name=l6 lab=0}
C {lab_pin.sym} 80 -120 0 1 {name=l7 lab=cath}
C {lab_pin.sym} 80 -80 0 1 {name=l8 lab=flag}
C {capa.sym} 300 0 0 0 {name=Cpad m=1 value="\{c_pad\}"}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=cath}
C {lab_pin.sym} 300 30 0 0 {name=l10 lab=0}
C {capa.sym} 400 0 0 0 {name=Cflag m=1 value="\{c_flag\}"}
C {lab_pin.sym} 400 -30 0 0 {name=l11 lab=flag}
C {lab_pin.sym} 400 30 0 0 {name=l12 lab=0}
C {vsource.sym} -400 300 0 0 {name=Vvdd value="\{vdd\}"}
C {lab_pin.sym} -400 270 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -400 330 0 0 {name=l14 lab=0}
C {vsource.sym} -300 300 0 0 {name=Vv33 value="\{v33\}"}
C {lab_pin.sym} -300 270 0 0 {name=l15 lab=v33}
C {lab_pin.sym} -300 330 0 0 {name=l16 lab=0}
C {vsource.sym} -200 300 0 0 {name=Vv66 value="\{v66\}"}
C {lab_pin.sym} -200 270 0 0 {name=l17 lab=rail}
C {lab_pin.sym} -200 330 0 0 {name=l18 lab=0}
C {res.sym} -200 150 0 0 {name=Rrail value="\{r_rail\}" m=1}
C {lab_pin.sym} -200 120 0 0 {name=l19 lab=v66}
C {lab_pin.sym} -200 180 0 0 {name=l20 lab=rail}
C {capa.sym} -100 150 0 0 {name=Crail m=1 value="\{c_rail\}"}
C {lab_pin.sym} -100 120 0 0 {name=l21 lab=v66}
C {lab_pin.sym} -100 180 0 0 {name=l22 lab=0}
C {vsource.sym} -100 300 0 0 {name=Vviwin value="\{vdd\}"}
C {lab_pin.sym} -100 270 0 0 {name=l23 lab=vwin}
C {lab_pin.sym} -100 330 0 0 {name=l24 lab=0}
C {vsource.sym} -400 500 0 0 {name=Vclk value="pulse(0 \{vdd\} \{t_first\} \{t_edge\} \{t_edge\} \{0.5/f_clk - t_edge\} \{1/f_clk\})"}
C {lab_pin.sym} -400 470 0 0 {name=l25 lab=clk}
C {lab_pin.sym} -400 530 0 0 {name=l26 lab=0}
C {isource.sym} -300 500 0 0 {name=Iwin value="\{i_win\}"}
C {lab_pin.sym} -300 470 0 0 {name=l27 lab=vwin}
C {lab_pin.sym} -300 530 0 0 {name=l28 lab=iwin}
C {code_shown.sym} -400 -400 0 0 {name=stimulus only_toplevel=true value="* The clock has 0.1 ns edges. i_win is the nominal window setting. The window pin has its own
* source at vdd, so its power is counted apart from the channel's vdd.
.param t_first=1n t_edge=0.1n i_win=10u n_cycles=32
* The measured cycles start at t_start, a whole number of cycles after the first edge.
.param t_start=\{t_first\}
* The rail model is one channel's share of a rail that drops 0.3 V at 0.7 mA for nine channels
* (3.87 kohm) with the channel's 8 pF. The rail rows set r_rail to 3870 and start measuring after
* 15 cycles, six time constants of the rail; the other rows keep v66 stiff.
.param r_rail=1m c_rail=8p
* The SPAD sees no photon in this bench.
.include ../../benches/spad.spice
Xspad cath 0 0 spad c_spad=\{c_spad\} v_bo=1.0
* Start with the window latch closed, as the window bench does.
.ic v(xch.win)=\{vdd\}
* The operating point holds the flag latch cleared, as after a clock edge; its power-up state is
* undefined until the first edge resets it.
.ic v(xch.xse.fb)=\{v33\}
.tran 20p \{t_start + n_cycles/f_clk + 0.1n\} 0 20p
.control
run
.endc
.include ../../benches/gate_measure.spice
.include ../../benches/stress_save.spice"}
