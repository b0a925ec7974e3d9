v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_6v6 bench: charge pulses through ls_3v3 and ls_6v6 into hv_stack, then a width sweep} -400 -700 0 0 0.3 0.3 {}
C {ls_3v3.sym} 0 0 0 0 {name=xchg}
C {lab_pin.sym} -80 -60 0 0 {name=l1 lab=d18}
C {lab_pin.sym} 80 -60 0 1 {name=l2 lab=in}
C {lab_pin.sym} -80 -20 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -80 20 0 0 {name=l4 lab=v33}
C {lab_pin.sym} -80 60 0 0 {name=l5 lab=0}
C {ls_6v6.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 220 -60 0 0 {name=l6 lab=in}
C {lab_pin.sym} 380 -60 0 1 {name=l7 lab=out}
C {lab_pin.sym} 220 -20 0 0 {name=l8 lab=v33}
C {lab_pin.sym} 220 20 0 0 {name=l9 lab=v66}
C {lab_pin.sym} 220 60 0 0 {name=l10 lab=0}
C {ls_3v3.sym} 0 300 0 0 {name=xwin}
C {lab_pin.sym} -80 240 0 0 {name=l11 lab=winb}
C {lab_pin.sym} 80 240 0 1 {name=l12 lab=gn}
C {lab_pin.sym} -80 280 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -80 320 0 0 {name=l14 lab=v33}
C {lab_pin.sym} -80 360 0 0 {name=l15 lab=0}
C {hv_stack.sym} 600 300 0 0 {name=xstack}
C {lab_pin.sym} 680 260 0 1 {name=l16 lab=cath}
C {lab_pin.sym} 520 340 0 0 {name=l17 lab=gn}
C {lab_pin.sym} 520 260 0 0 {name=l18 lab=out}
C {lab_pin.sym} 520 300 0 0 {name=l19 lab=v33}
C {lab_pin.sym} 600 200 0 0 {name=l20 lab=v66s}
C {lab_pin.sym} 600 400 0 0 {name=l21 lab=0}
C {capa.sym} 800 300 0 0 {name=Cspad m=1 value="\{c_spad\}"}
C {lab_pin.sym} 800 270 0 0 {name=l22 lab=cath}
C {lab_pin.sym} 800 330 0 0 {name=l23 lab=0}
C {capa.sym} 900 300 0 0 {name=Cpad m=1 value="\{c_pad\}"}
C {lab_pin.sym} 900 270 0 0 {name=l24 lab=cath}
C {lab_pin.sym} 900 330 0 0 {name=l25 lab=0}
C {vsource.sym} -400 0 0 0 {name=Vvdd value="\{vdd\}"}
C {lab_pin.sym} -400 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} -400 30 0 0 {name=l27 lab=0}
C {vsource.sym} -300 0 0 0 {name=Vv33 value="\{v33\}"}
C {lab_pin.sym} -300 -30 0 0 {name=l28 lab=v33}
C {lab_pin.sym} -300 30 0 0 {name=l29 lab=0}
C {vsource.sym} -200 0 0 0 {name=Vv66 value=0}
C {lab_pin.sym} -200 -30 0 0 {name=l30 lab=v66}
C {lab_pin.sym} -200 30 0 0 {name=l31 lab=v66r}
C {vsource.sym} -100 0 0 0 {name=Vv66s value=0}
C {lab_pin.sym} -100 -30 0 0 {name=l32 lab=v66s}
C {lab_pin.sym} -100 30 0 0 {name=l33 lab=v66r}
C {vsource.sym} 0 -200 0 0 {name=Vrail value="\{v66\}"}
C {lab_pin.sym} 0 -230 0 0 {name=l904 lab=rail}
C {lab_pin.sym} 0 -170 0 0 {name=l905 lab=0}
C {res.sym} -200 -200 0 0 {name=Rrail value="\{r_rail\}" m=1}
C {lab_pin.sym} -200 -230 0 0 {name=l906 lab=v66r}
C {lab_pin.sym} -200 -170 0 0 {name=l907 lab=rail}
C {capa.sym} -100 -200 0 0 {name=Crail m=1 value="\{c_rail\}"}
C {lab_pin.sym} -100 -230 0 0 {name=l908 lab=v66r}
C {lab_pin.sym} -100 -170 0 0 {name=l909 lab=0}
C {vsource.sym} -400 300 0 0 {name=Vwinb value="pulse(\{vdd\} 0 \{t_first\} \{t_edge\} \{t_edge\} \{t_window - t_edge\} \{1/f_clk\})"}
C {lab_pin.sym} -400 270 0 0 {name=l34 lab=winb}
C {lab_pin.sym} -400 330 0 0 {name=l35 lab=0}
C {vsource.sym} -300 300 0 0 {name=Vd18 value="pwl(0 \{vdd\} \{t_start + 0/f_clk\} \{vdd\} \{t_start + 0/f_clk + t_edge\} 0 \{t_start + 0/f_clk + t_charge\} 0
+ \{t_start + 0/f_clk + t_charge + t_edge\} \{vdd\} \{t_start + 1/f_clk\} \{vdd\} \{t_start + 1/f_clk + t_edge\} 0 \{t_start + 1/f_clk + t_charge\} 0
+ \{t_start + 1/f_clk + t_charge + t_edge\} \{vdd\} \{t_start + 2/f_clk\} \{vdd\} \{t_start + 2/f_clk + t_edge\} 0 \{t_start + 2/f_clk + t_charge\} 0
+ \{t_start + 2/f_clk + t_charge + t_edge\} \{vdd\} \{t_start + 3/f_clk\} \{vdd\} \{t_start + 3/f_clk + t_edge\} 0 \{t_start + 3/f_clk + t_charge\} 0
+ \{t_start + 3/f_clk + t_charge + t_edge\} \{vdd\} \{t_start + 4/f_clk\} \{vdd\} \{t_start + 4/f_clk + t_edge\} 0 \{t_start + 4/f_clk + 0.6n\} 0
+ \{t_start + 4/f_clk + 0.6n + t_edge\} \{vdd\} \{t_start + 5/f_clk\} \{vdd\} \{t_start + 5/f_clk + t_edge\} 0 \{t_start + 5/f_clk + 0.7n\} 0
+ \{t_start + 5/f_clk + 0.7n + t_edge\} \{vdd\} \{t_start + 6/f_clk\} \{vdd\} \{t_start + 6/f_clk + t_edge\} 0 \{t_start + 6/f_clk + 0.8n\} 0
+ \{t_start + 6/f_clk + 0.8n + t_edge\} \{vdd\} \{t_start + 7/f_clk\} \{vdd\} \{t_start + 7/f_clk + t_edge\} 0 \{t_start + 7/f_clk + 0.9n\} 0
+ \{t_start + 7/f_clk + 0.9n + t_edge\} \{vdd\} \{t_start + 8/f_clk\} \{vdd\} \{t_start + 8/f_clk + t_edge\} 0 \{t_start + 8/f_clk + 1.0n\} 0
+ \{t_start + 8/f_clk + 1.0n + t_edge\} \{vdd\} \{t_start + 9/f_clk\} \{vdd\} \{t_start + 9/f_clk + t_edge\} 0 \{t_start + 9/f_clk + 1.1n\} 0
+ \{t_start + 9/f_clk + 1.1n + t_edge\} \{vdd\} \{t_start + 10/f_clk\} \{vdd\} \{t_start + 10/f_clk + t_edge\} 0 \{t_start + 10/f_clk + 1.2n\} 0
+ \{t_start + 10/f_clk + 1.2n + t_edge\} \{vdd\} \{t_start + 11/f_clk\} \{vdd\} \{t_start + 11/f_clk + t_edge\} 0 \{t_start + 11/f_clk + 1.3n\} 0
+ \{t_start + 11/f_clk + 1.3n + t_edge\} \{vdd\} \{t_start + 12/f_clk\} \{vdd\} \{t_start + 12/f_clk + t_edge\} 0 \{t_start + 12/f_clk + 1.4n\} 0
+ \{t_start + 12/f_clk + 1.4n + t_edge\} \{vdd\} \{t_start + 13/f_clk\} \{vdd\} \{t_start + 13/f_clk + t_edge\} 0 \{t_start + 13/f_clk + 1.5n\} 0
+ \{t_start + 13/f_clk + 1.5n + t_edge\} \{vdd\} \{t_start + 14/f_clk\} \{vdd\} \{t_start + 14/f_clk + t_edge\} 0 \{t_start + 14/f_clk + 1.6n\} 0
+ \{t_start + 14/f_clk + 1.6n + t_edge\} \{vdd\} \{t_start + 15/f_clk\} \{vdd\} \{t_start + 15/f_clk + t_edge\} 0 \{t_start + 15/f_clk + 1.7n\} 0
+ \{t_start + 15/f_clk + 1.7n + t_edge\} \{vdd\} \{t_start + 16/f_clk\} \{vdd\} \{t_start + 16/f_clk + t_edge\} 0 \{t_start + 16/f_clk + 1.8n\} 0
+ \{t_start + 16/f_clk + 1.8n + t_edge\} \{vdd\} \{t_start + 17/f_clk\} \{vdd\} \{t_start + 17/f_clk + t_edge\} 0 \{t_start + 17/f_clk + 1.9n\} 0
+ \{t_start + 17/f_clk + 1.9n + t_edge\} \{vdd\} \{t_start + 18/f_clk\} \{vdd\} \{t_start + 18/f_clk + t_edge\} 0 \{t_start + 18/f_clk + 2.0n\} 0
+ \{t_start + 18/f_clk + 2.0n + t_edge\} \{vdd\})"}
C {lab_pin.sym} -300 270 0 0 {name=l900 lab=d18}
C {lab_pin.sym} -300 330 0 0 {name=l901 lab=s18}
C {vsource.sym} 100 -200 0 0 {name=Vsettle value="pulse(0 \{-vdd * (n_settle > 0)\} \{t_first\} \{t_edge\} \{t_edge\} \{t_charge - t_edge\} \{1/f_clk\} \{max(n_settle, 1)\})"}
C {lab_pin.sym} 100 -230 0 0 {name=l910 lab=s18}
C {lab_pin.sym} 100 -170 0 0 {name=l911 lab=hold}
C {vsource.sym} -200 300 0 0 {name=Vhold value=0}
C {lab_pin.sym} -200 270 0 0 {name=l902 lab=hold}
C {lab_pin.sym} -200 330 0 0 {name=l903 lab=0}
C {code_shown.sym} -400 -650 0 0 {name=stimulus only_toplevel=true value="* Four charge pulses of t_charge, then one a cycle from 0.6 to 2.0 ns wide in 0.1 ns steps, each
* width at the midpoint of d18's own edges; the window pulse opens N0 for t_window from the same edges.
* vv66 feeds ls_6v6 alone, so its current is the cell's; vv66s feeds the stack. vhold takes
* d18 low for the last operating point.
.param t_first=1n t_edge=0.1n t_charge=3n t_window=6.5n n_sweep=4
* Both draw from one channel's share of the rail (3.87 kohm, 8 pF) in the rail rows, which also set
* t_start 15 cycles after the first edge. vsettle sends t_charge pulses until then, so that the rail
* has settled; the other rows keep v66 stiff and start at the first edge.
.param t_start=\{t_first\} r_rail=1m c_rail=8p
.param n_settle=\{floor((t_start - t_first) * f_clk + 0.5)\}
.tran 20p \{t_start + 19/f_clk + 1n\} 0 20p
.include ../../benches/pair_measure.spice
.include ../../benches/stress_save.spice
.control
* Steady currents from v66 at the operating point, with the D18 input high and then held low
op
let i66_static_high_ua = -i(vv66) * 1e6
print i66_static_high_ua
alter vhold dc = -$&m_vdd
op
let i66_static_low_ua = -i(vv66) * 1e6
print i66_static_low_ua
.endc"}
