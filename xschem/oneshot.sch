v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {oneshot: from each rising edge of clk, chg low for the charge and win low for the window; the charge ends once DN has discharged cd and CC; a larger iwin current ends the window sooner} -200 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=DN L=1 W="tcleval([cell_width oneshot dn])" nf="tcleval([cell_fingers oneshot dn])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=cd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 0 0 0 {name=DP L=0.5 W="tcleval([cell_width oneshot dp])" nf="tcleval([cell_fingers oneshot dp])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 30 0 1 {name=l6 sig_type=std_logic lab=cd}
C {lab_pin.sym} 200 0 0 0 {name=l7 sig_type=std_logic lab=d1}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 0 0 0 {name=EA L=0.5 W="tcleval([cell_width oneshot ea])" nf="tcleval([cell_fingers oneshot ea])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l9 sig_type=std_logic lab=p}
C {lab_pin.sym} 460 30 0 1 {name=l10 sig_type=std_logic lab=e1}
C {lab_pin.sym} 420 0 0 0 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 0 0 0 {name=EB L=0.5 W="tcleval([cell_width oneshot eb])" nf="tcleval([cell_fingers oneshot eb])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l13 sig_type=std_logic lab=e1}
C {lab_pin.sym} 680 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l15 sig_type=std_logic lab=cd}
C {lab_pin.sym} 680 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 0 0 0 {name=EC L=0.5 W="tcleval([cell_width oneshot ec])" nf="tcleval([cell_fingers oneshot ec])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 30 0 1 {name=l18 sig_type=std_logic lab=p}
C {lab_pin.sym} 860 0 0 0 {name=l19 sig_type=std_logic lab=clk}
C {lab_pin.sym} 900 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 0 0 0 {name=ED L=0.5 W="tcleval([cell_width oneshot ed])" nf="tcleval([cell_fingers oneshot ed])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 30 0 1 {name=l22 sig_type=std_logic lab=p}
C {lab_pin.sym} 1080 0 0 0 {name=l23 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1120 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 0 0 0 {name=B1N L=0.5 W="tcleval([cell_width oneshot b1n])" nf="tcleval([cell_fingers oneshot b1n])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1340 30 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l27 sig_type=std_logic lab=p}
C {lab_pin.sym} 1340 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 0 0 0 {name=B1P L=0.5 W="tcleval([cell_width oneshot b1p])" nf="tcleval([cell_fingers oneshot b1p])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 30 0 1 {name=l30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1520 0 0 0 {name=l31 sig_type=std_logic lab=p}
C {lab_pin.sym} 1560 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 0 0 0 {name=B2N L=0.5 W="tcleval([cell_width oneshot b2n])" nf="tcleval([cell_fingers oneshot b2n])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l33 sig_type=std_logic lab=chg}
C {lab_pin.sym} 1780 30 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 0 0 0 {name=l35 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1780 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=B2P L=0.5 W="tcleval([cell_width oneshot b2p])" nf="tcleval([cell_fingers oneshot b2p])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l38 sig_type=std_logic lab=chg}
C {lab_pin.sym} -20 220 0 0 {name=l39 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 220 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 220 0 0 {name=SN L=0.5 W="tcleval([cell_width oneshot sn])" nf="tcleval([cell_fingers oneshot sn])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 190 0 1 {name=l41 sig_type=std_logic lab=win}
C {lab_pin.sym} 240 250 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 220 0 0 {name=l43 sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 220 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 220 0 0 {name=RP L=0.5 W="tcleval([cell_width oneshot rp])" nf="tcleval([cell_fingers oneshot rp])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 190 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 250 0 1 {name=l46 sig_type=std_logic lab=win}
C {lab_pin.sym} 420 220 0 0 {name=l47 sig_type=std_logic lab=t}
C {lab_pin.sym} 460 220 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 220 0 0 {name=FN L=0.5 W="tcleval([cell_width oneshot fn])" nf="tcleval([cell_fingers oneshot fn])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 190 0 1 {name=l49 sig_type=std_logic lab=w}
C {lab_pin.sym} 680 250 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 220 0 0 {name=l51 sig_type=std_logic lab=win}
C {lab_pin.sym} 680 220 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 220 0 0 {name=FP L=0.5 W="tcleval([cell_width oneshot fp])" nf="tcleval([cell_fingers oneshot fp])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 190 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 250 0 1 {name=l54 sig_type=std_logic lab=w}
C {lab_pin.sym} 860 220 0 0 {name=l55 sig_type=std_logic lab=win}
C {lab_pin.sym} 900 220 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 220 0 0 {name=KN L=2 W="tcleval([cell_width oneshot kn])" nf="tcleval([cell_fingers oneshot kn])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 190 0 1 {name=l57 sig_type=std_logic lab=win}
C {lab_pin.sym} 1120 250 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 220 0 0 {name=l59 sig_type=std_logic lab=w}
C {lab_pin.sym} 1120 220 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 220 0 0 {name=KP L=2 W="tcleval([cell_width oneshot kp])" nf="tcleval([cell_fingers oneshot kp])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 190 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 250 0 1 {name=l62 sig_type=std_logic lab=win}
C {lab_pin.sym} 1300 220 0 0 {name=l63 sig_type=std_logic lab=w}
C {lab_pin.sym} 1340 220 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 220 0 0 {name=TP L=0.5 W="tcleval([cell_width oneshot tp])" nf="tcleval([cell_fingers oneshot tp])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 190 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 250 0 1 {name=l66 sig_type=std_logic lab=t}
C {lab_pin.sym} 1520 220 0 0 {name=l67 sig_type=std_logic lab=w}
C {lab_pin.sym} 1560 220 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 220 0 0 {name=TS L=0.5 W="tcleval([cell_width oneshot ts])" nf="tcleval([cell_fingers oneshot ts])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 190 0 1 {name=l69 sig_type=std_logic lab=t}
C {lab_pin.sym} 1780 250 0 1 {name=l70 sig_type=std_logic lab=m}
C {lab_pin.sym} 1740 220 0 0 {name=l71 sig_type=std_logic lab=w}
C {lab_pin.sym} 1780 220 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MO L=1 W="tcleval([cell_width oneshot mo])" nf="tcleval([cell_fingers oneshot mo])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l73 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 470 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l75 sig_type=std_logic lab=iwin}
C {lab_pin.sym} 20 440 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 440 0 0 {name=MD L=1 W="tcleval([cell_width oneshot md])" nf="tcleval([cell_fingers oneshot md])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 410 0 1 {name=l77 sig_type=std_logic lab=iwin}
C {lab_pin.sym} 240 470 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 440 0 0 {name=l79 sig_type=std_logic lab=iwin}
C {lab_pin.sym} 240 440 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 440 0 0 {name=CT L=1 W="tcleval([cell_width oneshot ct])" nf="tcleval([cell_fingers oneshot ct])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 410 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 470 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 440 0 0 {name=l83 sig_type=std_logic lab=t}
C {lab_pin.sym} 460 440 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 660 0 0 {name=CN L=0.5 W="tcleval([cell_width oneshot cn])" nf="tcleval([cell_fingers oneshot cn])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l85 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 690 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 660 0 0 {name=l87 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 660 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 660 0 0 {name=CP L=0.5 W="tcleval([cell_width oneshot cp])" nf="tcleval([cell_fingers oneshot cp])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 630 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 690 0 1 {name=l90 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 200 660 0 0 {name=l91 sig_type=std_logic lab=clk}
C {lab_pin.sym} 240 660 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 660 0 0 {name=AN L=0.5 W="tcleval([cell_width oneshot an])" nf="tcleval([cell_fingers oneshot an])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 630 0 1 {name=l93 sig_type=std_logic lab=d1}
C {lab_pin.sym} 460 690 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 660 0 0 {name=l95 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 460 660 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 660 0 0 {name=AP L=0.5 W="tcleval([cell_width oneshot ap])" nf="tcleval([cell_fingers oneshot ap])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 630 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 690 0 1 {name=l98 sig_type=std_logic lab=d1}
C {lab_pin.sym} 640 660 0 0 {name=l99 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 680 660 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 660 0 0 {name=CC L=4 W="tcleval([cell_width oneshot cc])" nf="tcleval([cell_fingers oneshot cc])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 630 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 690 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 660 0 0 {name=l103 sig_type=std_logic lab=cd}
C {lab_pin.sym} 900 660 0 1 {name=l104 sig_type=std_logic lab=vss}
C {ipin.sym} -300 -150 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -110 0 0 {name=p2 lab=iwin}
C {opin.sym} -300 -70 0 0 {name=p3 lab=win}
C {opin.sym} -300 -30 0 0 {name=p4 lab=chg}
C {iopin.sym} -300 10 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 50 0 0 {name=p6 lab=vss}
