v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interlock: gn follows win, but rises only once gp has risen after each charge, so N0 turns on after P0 is off; LB and LS sit in isolated p-wells on their sources} -200 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=LA L=0.5 W="tcleval([cell_width interlock la])" nf="tcleval([cell_fingers interlock la])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=v33}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=gp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 0 0 0 {name=LB L=0.5 W="tcleval([cell_width interlock lb])" nf="tcleval([cell_fingers interlock lb])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 240 30 0 1 {name=l6 sig_type=std_logic lab=y}
C {lab_pin.sym} 200 0 0 0 {name=l7 sig_type=std_logic lab=v33}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=y}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 0 0 0 {name=LS L=0.5 W="tcleval([cell_width interlock ls])" nf="tcleval([cell_fingers interlock ls])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} 460 30 0 1 {name=l10 sig_type=std_logic lab=s}
C {lab_pin.sym} 420 0 0 0 {name=l11 sig_type=std_logic lab=c2}
C {lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 0 0 0 {name=LD L=0.5 W="tcleval([cell_width interlock ld])" nf="tcleval([cell_fingers interlock ld])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l13 sig_type=std_logic lab=s}
C {lab_pin.sym} 680 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l15 sig_type=std_logic lab=c3}
C {lab_pin.sym} 680 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 0 0 0 {name=I1N L=1 W="tcleval([cell_width interlock i1n])" nf="tcleval([cell_fingers interlock i1n])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l17 sig_type=std_logic lab=c1}
C {lab_pin.sym} 900 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l19 sig_type=std_logic lab=chg}
C {lab_pin.sym} 900 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 0 0 0 {name=I1P L=1 W="tcleval([cell_width interlock i1p])" nf="tcleval([cell_fingers interlock i1p])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 sig_type=std_logic lab=v33}
C {lab_pin.sym} 1120 30 0 1 {name=l22 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1080 0 0 0 {name=l23 sig_type=std_logic lab=chg}
C {lab_pin.sym} 1120 0 0 1 {name=l24 sig_type=std_logic lab=v33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 0 0 0 {name=I2N L=0.5 W="tcleval([cell_width interlock i2n])" nf="tcleval([cell_fingers interlock i2n])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l25 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1340 30 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l27 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1340 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 0 0 0 {name=I2P L=0.5 W="tcleval([cell_width interlock i2p])" nf="tcleval([cell_fingers interlock i2p])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l29 sig_type=std_logic lab=v33}
C {lab_pin.sym} 1560 30 0 1 {name=l30 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1520 0 0 0 {name=l31 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1560 0 0 1 {name=l32 sig_type=std_logic lab=v33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 0 0 0 {name=I3N L=1 W="tcleval([cell_width interlock i3n])" nf="tcleval([cell_fingers interlock i3n])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l33 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1780 30 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 0 0 0 {name=l35 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1780 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=I3P L=1 W="tcleval([cell_width interlock i3p])" nf="tcleval([cell_fingers interlock i3p])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l37 sig_type=std_logic lab=v33}
C {lab_pin.sym} 20 250 0 1 {name=l38 sig_type=std_logic lab=c3}
C {lab_pin.sym} -20 220 0 0 {name=l39 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 220 0 1 {name=l40 sig_type=std_logic lab=v33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 220 0 0 {name=KP L=0.5 W="tcleval([cell_width interlock kp])" nf="tcleval([cell_fingers interlock kp])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 190 0 1 {name=l41 sig_type=std_logic lab=v33}
C {lab_pin.sym} 240 250 0 1 {name=l42 sig_type=std_logic lab=s}
C {lab_pin.sym} 200 220 0 0 {name=l43 sig_type=std_logic lab=nb}
C {lab_pin.sym} 240 220 0 1 {name=l44 sig_type=std_logic lab=v33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 220 0 0 {name=NA L=0.5 W="tcleval([cell_width interlock na])" nf="tcleval([cell_fingers interlock na])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 190 0 1 {name=l45 sig_type=std_logic lab=nb}
C {lab_pin.sym} 460 250 0 1 {name=l46 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 220 0 0 {name=l47 sig_type=std_logic lab=win}
C {lab_pin.sym} 460 220 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 220 0 0 {name=NB L=0.5 W="tcleval([cell_width interlock nb])" nf="tcleval([cell_fingers interlock nb])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 190 0 1 {name=l49 sig_type=std_logic lab=n1}
C {lab_pin.sym} 680 250 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 220 0 0 {name=l51 sig_type=std_logic lab=s}
C {lab_pin.sym} 680 220 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 220 0 0 {name=PA L=0.5 W="tcleval([cell_width interlock pa])" nf="tcleval([cell_fingers interlock pa])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 190 0 1 {name=l53 sig_type=std_logic lab=v33}
C {lab_pin.sym} 900 250 0 1 {name=l54 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 220 0 0 {name=l55 sig_type=std_logic lab=win}
C {lab_pin.sym} 900 220 0 1 {name=l56 sig_type=std_logic lab=v33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 220 0 0 {name=KB L=1 W="tcleval([cell_width interlock kb])" nf="tcleval([cell_fingers interlock kb])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 190 0 1 {name=l57 sig_type=std_logic lab=v33}
C {lab_pin.sym} 1120 250 0 1 {name=l58 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1080 220 0 0 {name=l59 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1120 220 0 1 {name=l60 sig_type=std_logic lab=v33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 220 0 0 {name=ON L=0.5 W="tcleval([cell_width interlock on])" nf="tcleval([cell_fingers interlock on])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 190 0 1 {name=l61 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1340 250 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 220 0 0 {name=l63 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1340 220 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 220 0 0 {name=OP L=0.5 W="tcleval([cell_width interlock op])" nf="tcleval([cell_fingers interlock op])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 190 0 1 {name=l65 sig_type=std_logic lab=v33}
C {lab_pin.sym} 1560 250 0 1 {name=l66 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 220 0 0 {name=l67 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1560 220 0 1 {name=l68 sig_type=std_logic lab=v33}
C {ipin.sym} -300 -150 0 0 {name=p1 lab=win}
C {ipin.sym} -300 -110 0 0 {name=p2 lab=chg}
C {ipin.sym} -300 -70 0 0 {name=p3 lab=gp}
C {opin.sym} -300 -30 0 0 {name=p4 lab=gn}
C {iopin.sym} -300 10 0 0 {name=p5 lab=v33}
C {iopin.sym} -300 50 0 0 {name=p6 lab=vss}
