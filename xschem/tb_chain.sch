v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chain bench: the window and charge pulses through ls_3v3 and ls_6v6 into hv_stack} -400 -500 0 0 0.3 0.3 {}
C {ls_3v3.sym} 0 0 0 0 {name=xwin}
C {lab_pin.sym} -80 -60 0 0 {name=l1 lab=winb}
C {lab_pin.sym} 80 -60 0 1 {name=l2 lab=gn}
C {lab_pin.sym} -80 -20 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -80 20 0 0 {name=l4 lab=v33}
C {lab_pin.sym} -80 60 0 0 {name=l5 lab=0}
C {ls_3v3.sym} 0 300 0 0 {name=xchg}
C {lab_pin.sym} -80 240 0 0 {name=l6 lab=chgb}
C {lab_pin.sym} 80 240 0 1 {name=l7 lab=c33}
C {lab_pin.sym} -80 280 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -80 320 0 0 {name=l9 lab=v33}
C {lab_pin.sym} -80 360 0 0 {name=l10 lab=0}
C {ls_6v6.sym} 300 300 0 0 {name=xgp}
C {lab_pin.sym} 220 240 0 0 {name=l11 lab=c33}
C {lab_pin.sym} 380 240 0 1 {name=l12 lab=gp}
C {lab_pin.sym} 220 280 0 0 {name=l13 lab=v33}
C {lab_pin.sym} 220 320 0 0 {name=l14 lab=v66}
C {lab_pin.sym} 220 360 0 0 {name=l15 lab=0}
C {hv_stack.sym} 600 0 0 0 {name=xdut}
C {lab_pin.sym} 680 -40 0 1 {name=l16 lab=cath}
C {lab_pin.sym} 520 40 0 0 {name=l17 lab=gn}
C {lab_pin.sym} 520 -40 0 0 {name=l18 lab=gp}
C {lab_pin.sym} 520 0 0 0 {name=l19 lab=v33}
C {lab_pin.sym} 600 -100 0 0 {name=l20 lab=v66}
C {lab_pin.sym} 600 100 0 0 {name=l21 lab=0}
C {capa.sym} 800 0 0 0 {name=Cspad m=1 value="\{c_spad\}"}
C {lab_pin.sym} 800 -30 0 0 {name=l22 lab=cath}
C {lab_pin.sym} 800 30 0 0 {name=l23 lab=0}
C {capa.sym} 900 0 0 0 {name=Cpad m=1 value="\{c_pad\}"}
C {lab_pin.sym} 900 -30 0 0 {name=l24 lab=cath}
C {lab_pin.sym} 900 30 0 0 {name=l25 lab=0}
C {vsource.sym} -400 0 0 0 {name=Vvdd value="\{vdd\}"}
C {lab_pin.sym} -400 -30 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} -400 30 0 0 {name=l27 lab=0}
C {vsource.sym} -300 0 0 0 {name=Vv33 value="\{v33\}"}
C {lab_pin.sym} -300 -30 0 0 {name=l28 lab=v33}
C {lab_pin.sym} -300 30 0 0 {name=l29 lab=0}
C {vsource.sym} -200 0 0 0 {name=Vv66 value="\{v66\}"}
C {lab_pin.sym} -200 -30 0 0 {name=l30 lab=rail}
C {lab_pin.sym} -200 30 0 0 {name=l31 lab=0}
C {res.sym} -200 -150 0 0 {name=Rrail value="\{r_rail\}" m=1}
C {lab_pin.sym} -200 -180 0 0 {name=l300 lab=v66}
C {lab_pin.sym} -200 -120 0 0 {name=l301 lab=rail}
C {capa.sym} -100 -150 0 0 {name=Crail m=1 value="\{c_rail\}"}
C {lab_pin.sym} -100 -180 0 0 {name=l302 lab=v66}
C {lab_pin.sym} -100 -120 0 0 {name=l303 lab=0}
C {vsource.sym} -400 300 0 0 {name=Vwinb value="pulse(\{vdd\} 0 \{t_first\} \{t_edge\} \{t_edge\} \{t_window - t_edge\} \{1/f_clk\})"}
C {lab_pin.sym} -400 270 0 0 {name=l32 lab=winb}
C {lab_pin.sym} -400 330 0 0 {name=l33 lab=0}
C {vsource.sym} -300 300 0 0 {name=Vchgb value="pulse(\{vdd\} 0 \{t_first\} \{t_edge\} \{t_edge\} \{t_charge\} \{1/f_clk\})"}
C {lab_pin.sym} -300 270 0 0 {name=l34 lab=chgb}
C {lab_pin.sym} -300 330 0 0 {name=l35 lab=0}
C {code_shown.sym} -400 -450 0 0 {name=stimulus only_toplevel=true value="* The window pulse opens N0 for t_window; the charge pulse, driven from the same edge, holds P0 on
.param t_first=1n t_edge=0.1n t_charge=3n t_window=6.5n
* The four measured cycles start at t_start, a whole number of cycles after the first edge.
.param t_start=\{t_first\}
* The rail model is one channel's share of a rail that drops 0.3 V at 0.7 mA for nine channels
* (3.87 kohm), with the channel's 8 pF of decoupling. The rail rows set r_rail to 3870 and start
* measuring after 15 cycles, six time constants of the rail; the other rows keep v66 stiff.
.param r_rail=1m c_rail=8p
.tran 20p \{t_start + 4/f_clk + 0.1n\} 0 20p
.include ../../benches/stack_measure.spice
.control
let t0 = $&m_start
let t1 = t0 + 4 * $&m_period
meas tran i_v66 avg i(vv66) from=t0 to=t1
let i66_ua = -i_v66 * 1e6
print i66_ua

* least slew of both edges, for the rail rows
if slew_rise_vns < slew_fall_vns
  let slew_least_vns = slew_rise_vns
else
  let slew_least_vns = slew_fall_vns
end
print slew_least_vns

* first cycle after the operating point, with the inputs idle as after the powerup sequences
let t_lo = $&m_first - 1p
let t_hi = $&m_first + $&m_window - 1p
let t_next = $&m_first + $&m_period - 1p
let first_lo = -1e30
let first_hi = -1e30
let first_next = -1e30
meas tran first_lo find v(cath) at=t_lo
meas tran first_hi find v(cath) at=t_hi
meas tran first_next find v(cath) at=t_next
if first_lo < -1e29 | first_hi < -1e29 | first_next < -1e29
  echo Error: chain measures: the levels of the first cycle could not be read
else
  let swing_first_v = first_hi - first_next
  let t20r = -1
  let t80r = -1
  let t80f = -1
  let t20f = -1
  let v_20 = first_lo + 0.2 * (first_hi - first_lo)
  let v_80 = first_lo + 0.8 * (first_hi - first_lo)
  meas tran t20r when v(cath)=v_20 rise=1 td=t_lo
  meas tran t80r when v(cath)=v_80 rise=1 td=t_lo
  let v_80 = first_next + 0.8 * (first_hi - first_next)
  let v_20 = first_next + 0.2 * (first_hi - first_next)
  meas tran t80f when v(cath)=v_80 fall=1 td=t_hi
  meas tran t20f when v(cath)=v_20 fall=1 td=t_hi
  let slew_rise_first_vns = 0
  let slew_fall_first_vns = 0
  if t20r > 0 & t80r > t20r
    let slew_rise_first_vns = 0.6 * (first_hi - first_lo) / (t80r - t20r) / 1e9
  end
  if t80f > 0 & t20f > t80f
    let slew_fall_first_vns = 0.6 * (first_hi - first_next) / (t20f - t80f) / 1e9
  end
  print swing_first_v
  print slew_rise_first_vns
  print slew_fall_first_vns
end
.endc
.csparam m_first=\{t_first\}
.include ../../benches/stress_save.spice"}
