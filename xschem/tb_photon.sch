v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {photon bench: the whole channel from a bench clock and the window current into the SPAD model, with photons at the start, middle and end of three windows} -400 -550 0 0 0.3 0.3 {}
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
C {lab_pin.sym} -200 270 0 0 {name=l17 lab=v66}
C {lab_pin.sym} -200 330 0 0 {name=l18 lab=0}
C {vsource.sym} -100 300 0 0 {name=Vviwin value="\{vdd\}"}
C {lab_pin.sym} -100 270 0 0 {name=l23 lab=vwin}
C {lab_pin.sym} -100 330 0 0 {name=l24 lab=0}
C {vsource.sym} -400 500 0 0 {name=Vclk value="pulse(0 \{vdd\} \{t_first\} \{t_edge\} \{t_edge\} \{0.5/f_clk - t_edge\} \{1/f_clk\})"}
C {lab_pin.sym} -400 470 0 0 {name=l25 lab=clk}
C {lab_pin.sym} -400 530 0 0 {name=l26 lab=0}
C {isource.sym} -300 500 0 0 {name=Iwin value="\{i_win\}"}
C {lab_pin.sym} -300 470 0 0 {name=l27 lab=vwin}
C {lab_pin.sym} -300 530 0 0 {name=l28 lab=iwin}
C {code_shown.sym} -400 -500 0 0 {name=stimulus only_toplevel=true value="* The clock has 0.1 ns edges. i_win is the nominal window setting. The window pin has its own
* source at vdd, so its power is counted apart from the channel's vdd.
.param t_first=1n t_edge=0.1n i_win=10u v_bo=1.0
.include ../../benches/spad.spice
Xspad cath 0 photon spad c_spad=\{c_spad\} v_bo=\{v_bo\}
* Cycle 0 is dark. Cycle 1 has a photon 100 ps after cath rises through half of v66, cycle 2 one
* halfway between that crossing and gn reaching N0's threshold, and cycle 3 one 100 ps before gn
* reaches it. The last two take their times from the cycle before, because the cycles repeat.
.include ../../benches/photon_timing.spice
Ven1 en1 0 pwl(0 0 \{t_first + 1/f_clk\} 0 \{t_first + 1/f_clk + 1p\} 1 \{t_first + 2/f_clk\} 1 \{t_first + 2/f_clk + 1p\} 0)
Ven2 en2 0 pwl(0 0 \{t_first + 2/f_clk\} 0 \{t_first + 2/f_clk + 1p\} 1 \{t_first + 3/f_clk\} 1 \{t_first + 3/f_clk + 1p\} 0)
Xstart cath en1 p_start photon_start half=\{v66/2\} lag=100p
Xmid cath gn vt_n0 en1 p_mid photon_mid half=\{v66/2\} period=\{1/f_clk\}
Xend cath gn vt_n0 en2 p_end photon_end half=\{v66/2\} period=\{1/f_clk\} lead=100p
Bphoton photon 0 V = v(p_start) + v(p_mid) + v(p_end)
* N0's gate, and N0's threshold from a replica of its device at 1 uA, fed by a source of its own
* so that no supply figure carries it
Bgn gn 0 V = v(xch.gn)
Vvt vt_src 0 \{v33\}
Ivt vt_src vt_n0 1u
XNT vt_n0 vt_n0 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
* Start with the window latch closed, as the window bench does.
.ic v(xch.win)=\{vdd\}
* The operating point holds the flag latch cleared, as after a clock edge; its power-up state is
* undefined until the first edge resets it.
.ic v(xch.xse.fb)=\{v33\}
.tran 20p \{t_first + 4/f_clk + 0.1n\} 0 20p
.control
run
.endc
.include ../../benches/photon_measure.spice
.include ../../benches/stress_save.spice"}
