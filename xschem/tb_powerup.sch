v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {powerup bench: the rails up and down in their real order, and v33 collapsing under a held v66} -400 -500 0 0 0.3 0.3 {}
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
C {clamp.sym} 600 300 0 0 {name=xclamp}
C {lab_pin.sym} 680 280 0 1 {name=l22 lab=v66}
C {lab_pin.sym} 680 320 0 1 {name=l23 lab=v33}
C {lab_pin.sym} 520 280 0 0 {name=l24 lab=0}
C {capa.sym} 800 0 0 0 {name=Cspad m=1 value="\{c_spad\}"}
C {lab_pin.sym} 800 -30 0 0 {name=l25 lab=cath}
C {lab_pin.sym} 800 30 0 0 {name=l26 lab=0}
C {capa.sym} 900 0 0 0 {name=Cpad m=1 value="\{c_pad\}"}
C {lab_pin.sym} 900 -30 0 0 {name=l27 lab=cath}
C {lab_pin.sym} 900 30 0 0 {name=l28 lab=0}
C {capa.sym} 1000 0 0 0 {name=Cdec m=1 value="\{c_dec\}"}
C {lab_pin.sym} 1000 -30 0 0 {name=l29 lab=v66}
C {lab_pin.sym} 1000 30 0 0 {name=l30 lab=0}
C {vsource.sym} -400 0 0 0 {name=Vv33 value="pwl(0 0 1u \{v33\} 2u \{v33\} 3u 0 3.5u 0 4.5u \{v33\} 4.8u \{v33\} 5.8u 0 6u 0 7u \{v33\} 7.2u \{v33\} 8.2u 0)"}
C {lab_pin.sym} -400 -30 0 0 {name=l31 lab=v33}
C {lab_pin.sym} -400 30 0 0 {name=l32 lab=0}
C {bsource.sym} -300 0 0 0 {name=Bvdd VAR=V FUNC="\{vdd\} * v(vup)" m=1}
C {lab_pin.sym} -300 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -300 30 0 0 {name=l34 lab=0}
C {bsource.sym} -200 0 0 0 {name=Bwinb VAR=V FUNC="v(vdd) * (1 - v(wclk))" m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l35 lab=winb}
C {lab_pin.sym} -200 30 0 0 {name=l36 lab=0}
C {bsource.sym} -100 0 0 0 {name=Bchgb VAR=V FUNC="v(vdd) * (1 - v(cclk))" m=1}
C {lab_pin.sym} -100 -30 0 0 {name=l37 lab=chgb}
C {lab_pin.sym} -100 30 0 0 {name=l38 lab=0}
C {switch_ngspice.sym} 1100 0 0 0 {name=S1 model=pumpswitch device_model=""}
C {lab_pin.sym} 1100 -30 0 0 {name=l39 lab=pump}
C {lab_pin.sym} 1100 30 0 0 {name=l40 lab=v66}
C {lab_pin.sym} 1060 0 0 0 {name=l41 lab=pon}
C {lab_pin.sym} 1060 20 0 0 {name=l42 lab=0}
C {bsource.sym} 1200 0 0 0 {name=Bpump VAR=V FUNC="v(v33) * \{v66 / v33\}" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l43 lab=pumpsource}
C {lab_pin.sym} 1200 30 0 0 {name=l44 lab=0}
C {vsource.sym} 1300 0 0 0 {name=Vsense value="0"}
C {lab_pin.sym} 1300 -30 0 0 {name=l45 lab=pumpsource}
C {lab_pin.sym} 1300 30 0 0 {name=l46 lab=pump}
C {code_shown.sym} -400 -450 0 0 {name=sources only_toplevel=true value="* Phases, in us: 0 to 1 the rails rise with the pump; vdd rises at 1.5; a clock burst at 1.7;
* vdd falls at 1.8, then v33 and the pump from 2 to 3; up again from 3.5, clock at 4.7 stopping
* outside a window; the pump stops at 4.8 and v33 collapses by 5.8 under the held v66; up again
* from 6, clock at 7.1 stopping inside a window after the charge; v33 collapses from 7.2 to 8.2.
* vdd follows vup; the window and charge inputs follow vdd, so they are 0 while vdd is absent.
* The pump follows v33 up to v66 through its output resistance while pon is high and is open otherwise.
Vup vup 0 pwl(0 0 1.5u 0 1.6u 1 1.8u 1 1.9u 0 4.5u 0 4.6u 1)
Vwclk wclk 0 pwl(0.0000u 0 1.7000u 0 1.7001u 1 1.7045u 1 1.7046u 0 1.7125u 0 1.7126u 1 1.7170u 1
+ 1.7171u 0 1.7250u 0 1.7251u 1 1.7295u 1 1.7296u 0 1.7375u 0 1.7376u 1 1.7420u 1
+ 1.7421u 0 4.7000u 0 4.7001u 1 4.7045u 1 4.7046u 0 4.7125u 0 4.7126u 1 4.7170u 1
+ 4.7171u 0 4.7250u 0 4.7251u 1 4.7295u 1 4.7296u 0 4.7375u 0 4.7376u 1 4.7420u 1
+ 4.7421u 0 7.1000u 0 7.1001u 1 7.1045u 1 7.1046u 0 7.1125u 0 7.1126u 1 7.1170u 1
+ 7.1171u 0 7.1250u 0 7.1251u 1 7.1295u 1 7.1296u 0 7.1375u 0 7.1376u 1 7.1420u 1
+ 7.1421u 0 7.1500u 0 7.1501u 1)
Vcclk cclk 0 pwl(0.0000u 0 1.7000u 0 1.7001u 1 1.7030u 1 1.7031u 0 1.7125u 0 1.7126u 1 1.7155u 1
+ 1.7156u 0 1.7250u 0 1.7251u 1 1.7280u 1 1.7281u 0 1.7375u 0 1.7376u 1 1.7405u 1
+ 1.7406u 0 4.7000u 0 4.7001u 1 4.7030u 1 4.7031u 0 4.7125u 0 4.7126u 1 4.7155u 1
+ 4.7156u 0 4.7250u 0 4.7251u 1 4.7280u 1 4.7281u 0 4.7375u 0 4.7376u 1 4.7405u 1
+ 4.7406u 0 7.1000u 0 7.1001u 1 7.1030u 1 7.1031u 0 7.1125u 0 7.1126u 1 7.1155u 1
+ 7.1156u 0 7.1250u 0 7.1251u 1 7.1280u 1 7.1281u 0 7.1375u 0 7.1376u 1 7.1405u 1
+ 7.1406u 0 7.1500u 0 7.1501u 1 7.1530u 1 7.1531u 0)
.model pumpswitch sw vt=0.5 vh=0.1 ron=\{r_pump\} roff=1e12
.param c_dec=8p r_pump=2k
.tran 1n 8.4u 0 1n
.control
run
meas tran i66_off find i(vsense) at=1.45u
meas tran cath_off find v(cath) at=1.45u
let i66_vdd_off_ua = i66_off * 1e6
let cath_vdd_off_v = cath_off
print i66_vdd_off_ua
print cath_vdd_off_v
meas tran cath_up max v(cath) from=0 to=1.5u
let gp_drive = v(v66) - v(gp)
meas tran gp_up max gp_drive from=0 to=1.5u
let cath_up_max_v = cath_up
let gp_drive_up_max_v = gp_up
print cath_up_max_v
print gp_drive_up_max_v
.endc
.include ../../benches/stress_save.spice"}
C {vsource.sym} 1100 300 0 0 {name=Vpon value="pwl(0 1 4.8u 1 4.801u 0 6u 0 6.001u 1 7.2u 1 7.201u 0)"}
C {lab_pin.sym} 1100 270 0 0 {name=l990 lab=pon}
C {lab_pin.sym} 1100 330 0 0 {name=l991 lab=0}
