v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {oneshot.sym} 0 0 0 0 {name=xos}
C {lab_pin.sym} -80 -60 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -80 -20 0 0 {name=l2 lab=iwin}
C {lab_pin.sym} -80 20 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 80 -60 0 1 {name=l5 lab=win}
C {lab_pin.sym} 80 -20 0 1 {name=l6 lab=chg}
C {ls_3v3.sym} 300 -200 0 0 {name=xw}
C {lab_pin.sym} 220 -260 0 0 {name=l7 lab=win}
C {lab_pin.sym} 220 -220 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 220 -180 0 0 {name=l9 lab=v33}
C {lab_pin.sym} 220 -140 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 380 -260 0 1 {name=l11 lab=w33}
C {ls_3v3.sym} 300 200 0 0 {name=xc}
C {lab_pin.sym} 220 140 0 0 {name=l12 lab=chg}
C {lab_pin.sym} 220 180 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 220 220 0 0 {name=l14 lab=v33}
C {lab_pin.sym} 220 260 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 380 140 0 1 {name=l16 lab=c33}
C {ls_6v6.sym} 600 200 0 0 {name=xgp}
C {lab_pin.sym} 520 140 0 0 {name=l17 lab=c33}
C {lab_pin.sym} 520 180 0 0 {name=l18 lab=v33}
C {lab_pin.sym} 520 220 0 0 {name=l19 lab=v66}
C {lab_pin.sym} 520 260 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 680 140 0 1 {name=l21 lab=gp}
C {interlock.sym} 900 -200 0 0 {name=xil}
C {lab_pin.sym} 820 -260 0 0 {name=l22 lab=w33}
C {lab_pin.sym} 820 -220 0 0 {name=l23 lab=c33}
C {lab_pin.sym} 820 -180 0 0 {name=l24 lab=gp}
C {lab_pin.sym} 820 -140 0 0 {name=l25 lab=v33}
C {lab_pin.sym} 980 -260 0 1 {name=l26 lab=gn}
C {lab_pin.sym} 980 -140 0 1 {name=l27 lab=vss}
C {hv_stack.sym} 1200 0 0 0 {name=xst}
C {lab_pin.sym} 1280 -40 0 1 {name=l28 lab=cath}
C {lab_pin.sym} 1120 40 0 0 {name=l29 lab=gn}
C {lab_pin.sym} 1120 -40 0 0 {name=l30 lab=gp}
C {lab_pin.sym} 1120 0 0 0 {name=l31 lab=v33}
C {lab_pin.sym} 1200 -100 0 0 {name=l32 lab=v66}
C {lab_pin.sym} 1200 100 0 0 {name=l33 lab=vss}
C {sense.sym} 1200 400 0 0 {name=xse}
C {lab_pin.sym} 1120 300 0 0 {name=l34 lab=cath}
C {lab_pin.sym} 1120 340 0 0 {name=l35 lab=gn}
C {lab_pin.sym} 1120 380 0 0 {name=l36 lab=clk}
C {lab_pin.sym} 1120 420 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1120 460 0 0 {name=l38 lab=v33}
C {lab_pin.sym} 1120 500 0 0 {name=l39 lab=v66}
C {lab_pin.sym} 1120 540 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1280 300 0 1 {name=l40 lab=flag}
C {clamp.sym} 900 400 0 0 {name=xcl}
C {lab_pin.sym} 980 380 0 1 {name=l41 lab=v66}
C {lab_pin.sym} 980 420 0 1 {name=l42 lab=v33}
C {lab_pin.sym} 820 380 0 0 {name=l43 lab=vss}
C {ipin.sym} -300 -150 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -110 0 0 {name=p2 lab=iwin}
C {iopin.sym} -300 -70 0 0 {name=p3 lab=cath}
C {opin.sym} -300 -30 0 0 {name=p4 lab=flag}
C {iopin.sym} -300 10 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 50 0 0 {name=p6 lab=v33}
C {iopin.sym} -300 90 0 0 {name=p7 lab=v66}
C {iopin.sym} -300 130 0 0 {name=p8 lab=vss}
