v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {window bench: the one-shot drives both shifters, the interlock and the stack into the SPAD model; four dark cycles, then one with a photon at the start of the window and one with a photon mid-window} -400 -700 0 0 0.3 0.3 {}
C {oneshot.sym} 0 0 0 0 {name=xos}
C {lab_pin.sym} -80 -60 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -80 -20 0 0 {name=l2 lab=iwin}
C {lab_pin.sym} -80 20 0 0 {name=l3 lab=vdd_os}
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
C {lab_pin.sym} 820 -140 0 0 {name=l25 lab=v33_il}
C {lab_pin.sym} 980 -260 0 1 {name=l26 lab=gn}
C {lab_pin.sym} 980 -140 0 1 {name=l27 lab=0}
C {hv_stack.sym} 1200 0 0 0 {name=xdut}
C {lab_pin.sym} 1280 -40 0 1 {name=l28 lab=cath}
C {lab_pin.sym} 1120 40 0 0 {name=l29 lab=gn}
C {lab_pin.sym} 1120 -40 0 0 {name=l30 lab=gp}
C {lab_pin.sym} 1120 0 0 0 {name=l31 lab=v33}
C {lab_pin.sym} 1200 -100 0 0 {name=l32 lab=v66}
C {lab_pin.sym} 1200 100 0 0 {name=l33 lab=0}
C {capa.sym} 1400 0 0 0 {name=Cpad m=1 value="\{c_pad\}"}
C {lab_pin.sym} 1400 -30 0 0 {name=l34 lab=cath}
C {lab_pin.sym} 1400 30 0 0 {name=l35 lab=0}
C {vsource.sym} -400 300 0 0 {name=Vvdd value="\{vdd\}"}
C {lab_pin.sym} -400 270 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} -400 330 0 0 {name=l37 lab=0}
C {vsource.sym} -300 300 0 0 {name=Vvos value="\{vdd\}"}
C {lab_pin.sym} -300 270 0 0 {name=l38 lab=vdd_os}
C {lab_pin.sym} -300 330 0 0 {name=l39 lab=0}
C {vsource.sym} -200 300 0 0 {name=Vv33 value="\{v33\}"}
C {lab_pin.sym} -200 270 0 0 {name=l40 lab=v33}
C {lab_pin.sym} -200 330 0 0 {name=l41 lab=0}
C {vsource.sym} -100 300 0 0 {name=Vvil value="\{v33\}"}
C {lab_pin.sym} -100 270 0 0 {name=l42 lab=v33_il}
C {lab_pin.sym} -100 330 0 0 {name=l43 lab=0}
C {vsource.sym} 0 300 0 0 {name=Vv66 value="\{v66\}"}
C {lab_pin.sym} 0 270 0 0 {name=l44 lab=v66}
C {lab_pin.sym} 0 330 0 0 {name=l45 lab=0}
C {vsource.sym} -400 500 0 0 {name=Vclk value="pulse(0 \{vdd\} \{t_first\} \{t_edge\} \{t_edge\} \{0.5/f_clk - t_edge\} \{1/f_clk\})"}
C {lab_pin.sym} -400 470 0 0 {name=l46 lab=clk}
C {lab_pin.sym} -400 530 0 0 {name=l47 lab=0}
C {isource.sym} -300 500 0 0 {name=Iwin value="\{i_win\}"}
C {lab_pin.sym} -300 470 0 0 {name=l48 lab=vdd_os}
C {lab_pin.sym} -300 530 0 0 {name=l49 lab=iwin}
C {sense.sym} 1200 500 0 0 {name=xse}
C {lab_pin.sym} 1120 400 0 0 {name=l50 lab=cath}
C {lab_pin.sym} 1120 440 0 0 {name=l51 lab=gn}
C {lab_pin.sym} 1120 480 0 0 {name=l52 lab=clk}
C {lab_pin.sym} 1120 520 0 0 {name=l53 lab=vdd_se}
C {lab_pin.sym} 1120 560 0 0 {name=l54 lab=v33_se}
C {lab_pin.sym} 1120 600 0 0 {name=l55 lab=0}
C {lab_pin.sym} 1280 400 0 1 {name=l56 lab=flag}
C {capa.sym} 1500 0 0 0 {name=Cflag m=1 value="\{c_flag\}"}
C {lab_pin.sym} 1500 -30 0 0 {name=l57 lab=flag}
C {lab_pin.sym} 1500 30 0 0 {name=l58 lab=0}
C {vsource.sym} 100 300 0 0 {name=Vvse value="\{vdd\}"}
C {lab_pin.sym} 100 270 0 0 {name=l59 lab=vdd_se}
C {lab_pin.sym} 100 330 0 0 {name=l60 lab=0}
C {vsource.sym} 200 300 0 0 {name=Vv3se value="\{v33\}"}
C {lab_pin.sym} 200 270 0 0 {name=l61 lab=v33_se}
C {lab_pin.sym} 200 330 0 0 {name=l62 lab=0}
C {code_shown.sym} -400 -650 0 0 {name=stimulus only_toplevel=true value="* The clock has 0.1 ns edges. i_win is the window pin's current, here its shortest setting.
* Cycles 0 to 3 are dark; cycle 4 has a photon 100 ps after cath rises through half of v66.
* vos feeds the one-shot and the window pin, vil the interlock, and vse and v33_se the sense cell,
* so their currents are their own.
.param t_first=1n t_edge=0.1n i_win=40u n_dark=4
.param t_photon=\{t_first + n_dark/f_clk - 0.5n\}
.include ../../benches/spad.spice
Xspad cath 0 photon spad c_spad=\{c_spad\} v_bo=1.0
* The photon is cath's own half-swing crossing, enabled in the photon cycle only, delayed 100 ps by
* a matched line, so it lands at the same place on cath's edge at every corner.
Ven en 0 pwl(0 0 \{t_photon\} 0 \{t_photon + 1p\} 1 \{t_photon + 8n\} 1 \{t_photon + 8n + 1p\} 0)
Btrig trig 0 V = v(en) / (1 + exp(-(v(cath) - \{v66/2\}) / 0.02))
Tphoton trig 0 p_start 0 Z0=50 TD=100p
Rphoton p_start 0 50
* The mid-window photon comes in cycle 5, halfway between cath's rise through half of v66 and gn's
* rise through N0's threshold, both taken from the last dark cycle two periods earlier.
.include ../../benches/photon_timing.spice
Vmid en_mid 0 pwl(0 0 \{t_first + (n_dark - 1)/f_clk\} 0 \{t_first + (n_dark - 1)/f_clk + 1p\} 1 \{t_first + n_dark/f_clk\} 1 \{t_first + n_dark/f_clk + 1p\} 0)
Xmid cath gn vt_n0 en_mid p_mid photon_mid half=\{v66/2\} period=\{2/f_clk\}
Bphoton photon 0 V = v(p_start) + v(p_mid)
* N0's threshold from a replica of its device at 1 uA, on a source of its own
Vvt vt_src 0 \{v33\}
Ivt vt_src vt_n0 1u
XNT vt_n0 vt_n0 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
* The operating point holds the window latch closed, as after an earlier cycle. With the clock low,
* the latch and its timer also balance at a middle level, which the solver finds at some conditions,
* and from there the first window is short.
.ic v(win)=\{vdd\}
* The operating point holds the flag latch cleared, as after a clock edge; its power-up state is
* undefined until the first edge resets it.
.ic v(xse.fb)=\{v33\}
.tran 20p \{t_first + (n_dark + 2)/f_clk\} 0 20p
.include ../../benches/window_measure.spice
.include ../../benches/stress_save.spice"}
