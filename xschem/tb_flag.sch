v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flag bench: the gating path and sense, wired as in gate_channel, from a bench clock and the window current into the SPAD model; photons at the start, middle and end of three windows, each followed by a dark cycle} -400 -400 0 0 0.3 0.3 {}
C {oneshot.sym} 0 0 0 0 {name=xos}
C {lab_pin.sym} -80 -60 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -80 -20 0 0 {name=l2 lab=iwin}
C {lab_pin.sym} -80 20 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=0}
C {lab_pin.sym} 80 -60 0 1 {name=l5 lab=win}
C {lab_pin.sym} 80 -20 0 1 {name=l6 lab=chg}
C {ls_3v3.sym} 300 -200 0 0 {name=xw}
C {lab_pin.sym} 220 -260 0 0 {name=l7 lab=win}
C {lab_pin.sym} 220 -220 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 220 -180 0 0 {name=l9 lab=v33}
C {lab_pin.sym} 220 -140 0 0 {name=l10 lab=0}
C {lab_pin.sym} 380 -260 0 1 {name=l11 lab=w33}
C {ls_3v3.sym} 300 200 0 0 {name=xc}
C {lab_pin.sym} 220 140 0 0 {name=l12 lab=chg}
C {lab_pin.sym} 220 180 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 220 220 0 0 {name=l14 lab=v33}
C {lab_pin.sym} 220 260 0 0 {name=l15 lab=0}
C {lab_pin.sym} 380 140 0 1 {name=l16 lab=c33}
C {ls_6v6.sym} 600 200 0 0 {name=xgp}
C {lab_pin.sym} 520 140 0 0 {name=l17 lab=c33}
C {lab_pin.sym} 520 180 0 0 {name=l18 lab=v33}
C {lab_pin.sym} 520 220 0 0 {name=l19 lab=v66}
C {lab_pin.sym} 520 260 0 0 {name=l20 lab=0}
C {lab_pin.sym} 680 140 0 1 {name=l21 lab=gp}
C {interlock.sym} 900 -200 0 0 {name=xil}
C {lab_pin.sym} 820 -260 0 0 {name=l22 lab=w33}
C {lab_pin.sym} 820 -220 0 0 {name=l23 lab=c33}
C {lab_pin.sym} 820 -180 0 0 {name=l24 lab=gp}
C {lab_pin.sym} 820 -140 0 0 {name=l25 lab=v33}
C {lab_pin.sym} 980 -260 0 1 {name=l26 lab=gn}
C {lab_pin.sym} 980 -140 0 1 {name=l27 lab=0}
C {hv_stack.sym} 1200 0 0 0 {name=xst}
C {lab_pin.sym} 1280 -40 0 1 {name=l28 lab=cath}
C {lab_pin.sym} 1120 40 0 0 {name=l29 lab=gn}
C {lab_pin.sym} 1120 -40 0 0 {name=l30 lab=gp}
C {lab_pin.sym} 1120 0 0 0 {name=l31 lab=v33}
C {lab_pin.sym} 1200 -100 0 0 {name=l32 lab=v66}
C {lab_pin.sym} 1200 100 0 0 {name=l33 lab=0}
C {sense.sym} 1200 400 0 0 {name=xse}
C {lab_pin.sym} 1120 300 0 0 {name=l34 lab=cath}
C {lab_pin.sym} 1120 340 0 0 {name=l35 lab=gn}
C {lab_pin.sym} 1120 380 0 0 {name=l36 lab=clk}
C {lab_pin.sym} 1120 420 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1120 460 0 0 {name=l38 lab=v33}
C {lab_pin.sym} 1120 500 0 0 {name=l39 lab=v66}
C {lab_pin.sym} 1120 540 0 0 {name=l40 lab=0}
C {lab_pin.sym} 1280 300 0 1 {name=l41 lab=flag}
C {clamp.sym} 900 400 0 0 {name=xcl}
C {lab_pin.sym} 980 380 0 1 {name=l42 lab=v66}
C {lab_pin.sym} 980 420 0 1 {name=l43 lab=v33}
C {lab_pin.sym} 820 380 0 0 {name=l44 lab=0}
C {capa.sym} 300 0 0 0 {name=Cpad m=1 value="\{c_pad\}"}
C {lab_pin.sym} 300 -30 0 0 {name=l45 lab=cath}
C {lab_pin.sym} 300 30 0 0 {name=l46 lab=0}
C {capa.sym} 400 0 0 0 {name=Cflag m=1 value="\{c_flag\}"}
C {lab_pin.sym} 400 -30 0 0 {name=l47 lab=flag}
C {lab_pin.sym} 400 30 0 0 {name=l48 lab=0}
C {vsource.sym} -400 300 0 0 {name=Vvdd value="\{vdd\}"}
C {lab_pin.sym} -400 270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -400 330 0 0 {name=l50 lab=0}
C {vsource.sym} -300 300 0 0 {name=Vv33 value="\{v33\}"}
C {lab_pin.sym} -300 270 0 0 {name=l51 lab=v33}
C {lab_pin.sym} -300 330 0 0 {name=l52 lab=0}
C {vsource.sym} -200 300 0 0 {name=Vv66 value="\{v66\}"}
C {lab_pin.sym} -200 270 0 0 {name=l53 lab=v66}
C {lab_pin.sym} -200 330 0 0 {name=l54 lab=0}
C {vsource.sym} -400 500 0 0 {name=Vclk value="pulse(0 \{vdd\} \{t_first\} \{t_edge\} \{t_edge\} \{0.5/f_clk - t_edge\} \{1/f_clk\})"}
C {lab_pin.sym} -400 470 0 0 {name=l55 lab=clk}
C {lab_pin.sym} -400 530 0 0 {name=l56 lab=0}
C {isource.sym} -300 500 0 0 {name=Iwin value="\{i_win\}"}
C {lab_pin.sym} -300 470 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -300 530 0 0 {name=l58 lab=iwin}
C {code_shown.sym} -400 -350 0 0 {name=stimulus only_toplevel=true value="* The clock has 0.1 ns edges; i_win is the window pin's current, its shortest setting unless set.
* A dark run of three cycles finds the photon times in the last of them; the second run then places
* photons in cycles 3, 5 and 7 at those offsets from the clock edge, and leaves 4, 6 and 8 dark.
.param t_first=1n t_edge=0.1n i_win=40u v_bo=1.0
.param vt_n0=\{v33 < 3.1 ? 0.772 : v33 > 3.5 ? 0.866 : 0.837\}
.param t_start=0 t_mid=0 t_end=0
.include ../../benches/spad.spice
Xspad cath 0 photon spad c_spad=\{c_spad\} v_bo=\{v_bo\}
Vphoton photon 0 pwl(0 0
+ \{t_first + 3/f_clk + t_start\} 0 \{t_first + 3/f_clk + t_start + 1p\} 1 \{t_first + 3/f_clk + t_start + 50p\} 1 \{t_first + 3/f_clk + t_start + 51p\} 0
+ \{t_first + 5/f_clk + t_mid\} 0 \{t_first + 5/f_clk + t_mid + 1p\} 1 \{t_first + 5/f_clk + t_mid + 50p\} 1 \{t_first + 5/f_clk + t_mid + 51p\} 0
+ \{t_first + 7/f_clk + t_end\} 0 \{t_first + 7/f_clk + t_end + 1p\} 1 \{t_first + 7/f_clk + t_end + 50p\} 1 \{t_first + 7/f_clk + t_end + 51p\} 0)
.ic v(win)=\{vdd\}
* The operating point holds the flag latch cleared, as after a clock edge; its power-up state is
* undefined until the first edge resets it.
.ic v(xse.fb)=\{v33\}
.include ../../benches/flag_measure.spice"}
