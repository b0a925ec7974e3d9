v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_3v3: D18 to D33 level shifter; with vdd absent, the detector forces out high} -200 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=IN L=0.5 W="tcleval([cell_width ls_3v3 in])" nf="tcleval([cell_fingers ls_3v3 in])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=inb}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 0 0 0 {name=N1 L=0.5 W="tcleval([cell_width ls_3v3 n1])" nf="tcleval([cell_fingers ls_3v3 n1])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 240 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 0 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 0 0 0 {name=N2 L=0.5 W="tcleval([cell_width ls_3v3 n2])" nf="tcleval([cell_fingers ls_3v3 n2])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l9 sig_type=std_logic lab=ab}
C {lab_pin.sym} 460 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l11 sig_type=std_logic lab=inb}
C {lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 0 0 0 {name=BN L=0.5 W="tcleval([cell_width ls_3v3 bn])" nf="tcleval([cell_fingers ls_3v3 bn])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l13 sig_type=std_logic lab=outb}
C {lab_pin.sym} 680 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l15 sig_type=std_logic lab=ab}
C {lab_pin.sym} 680 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 0 0 0 {name=ON L=0.5 W="tcleval([cell_width ls_3v3 on])" nf="tcleval([cell_fingers ls_3v3 on])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l19 sig_type=std_logic lab=outb}
C {lab_pin.sym} 900 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 0 0 0 {name=MW L=0.5 W="tcleval([cell_width ls_3v3 mw])" nf="tcleval([cell_fingers ls_3v3 mw])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1120 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 0 0 0 {name=MD L=0.5 W="tcleval([cell_width ls_3v3 md])" nf="tcleval([cell_fingers ls_3v3 md])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l25 sig_type=std_logic lab=v33}
C {lab_pin.sym} 1340 30 0 1 {name=l26 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1300 0 0 0 {name=l27 sig_type=std_logic lab=v33}
C {lab_pin.sym} 1340 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 0 0 0 {name=GN L=0.5 W="tcleval([cell_width ls_3v3 gn])" nf="tcleval([cell_fingers ls_3v3 gn])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l29 sig_type=std_logic lab=present}
C {lab_pin.sym} 1560 30 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l31 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1560 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 0 0 0 {name=MI L=0.5 W="tcleval([cell_width ls_3v3 mi])" nf="tcleval([cell_fingers ls_3v3 mi])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l33 sig_type=std_logic lab=inb}
C {lab_pin.sym} 1780 30 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 0 0 0 {name=l35 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1780 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=IP L=0.5 W="tcleval([cell_width ls_3v3 ip])" nf="tcleval([cell_fingers ls_3v3 ip])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l38 sig_type=std_logic lab=inb}
C {lab_pin.sym} -20 220 0 0 {name=l39 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 220 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 220 0 0 {name=P1 L=0.5 W="tcleval([cell_width ls_3v3 p1])" nf="tcleval([cell_fingers ls_3v3 p1])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 190 0 1 {name=l41 sig_type=std_logic lab=v33}
C {lab_pin.sym} 240 250 0 1 {name=l42 sig_type=std_logic lab=a}
C {lab_pin.sym} 200 220 0 0 {name=l43 sig_type=std_logic lab=ab}
C {lab_pin.sym} 240 220 0 1 {name=l44 sig_type=std_logic lab=v33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 220 0 0 {name=P2 L=0.5 W="tcleval([cell_width ls_3v3 p2])" nf="tcleval([cell_fingers ls_3v3 p2])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 190 0 1 {name=l45 sig_type=std_logic lab=v33}
C {lab_pin.sym} 460 250 0 1 {name=l46 sig_type=std_logic lab=ab}
C {lab_pin.sym} 420 220 0 0 {name=l47 sig_type=std_logic lab=a}
C {lab_pin.sym} 460 220 0 1 {name=l48 sig_type=std_logic lab=v33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 220 0 0 {name=BP L=0.5 W="tcleval([cell_width ls_3v3 bp])" nf="tcleval([cell_fingers ls_3v3 bp])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 190 0 1 {name=l49 sig_type=std_logic lab=v33}
C {lab_pin.sym} 680 250 0 1 {name=l50 sig_type=std_logic lab=outb}
C {lab_pin.sym} 640 220 0 0 {name=l51 sig_type=std_logic lab=ab}
C {lab_pin.sym} 680 220 0 1 {name=l52 sig_type=std_logic lab=v33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 220 0 0 {name=OP L=0.5 W="tcleval([cell_width ls_3v3 op])" nf="tcleval([cell_fingers ls_3v3 op])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 190 0 1 {name=l53 sig_type=std_logic lab=v33}
C {lab_pin.sym} 900 250 0 1 {name=l54 sig_type=std_logic lab=out}
C {lab_pin.sym} 860 220 0 0 {name=l55 sig_type=std_logic lab=outb}
C {lab_pin.sym} 900 220 0 1 {name=l56 sig_type=std_logic lab=v33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 220 0 0 {name=MV L=0.5 W="tcleval([cell_width ls_3v3 mv])" nf="tcleval([cell_fingers ls_3v3 mv])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 190 0 1 {name=l57 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1120 250 0 1 {name=l58 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1080 220 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 220 0 1 {name=l60 sig_type=std_logic lab=v33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 220 0 0 {name=GP L=2 W="tcleval([cell_width ls_3v3 gp])" nf="tcleval([cell_fingers ls_3v3 gp])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 190 0 1 {name=l61 sig_type=std_logic lab=v33}
C {lab_pin.sym} 1340 250 0 1 {name=l62 sig_type=std_logic lab=present}
C {lab_pin.sym} 1300 220 0 0 {name=l63 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1340 220 0 1 {name=l64 sig_type=std_logic lab=v33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 220 0 0 {name=MK L=0.5 W="tcleval([cell_width ls_3v3 mk])" nf="tcleval([cell_fingers ls_3v3 mk])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 190 0 1 {name=l65 sig_type=std_logic lab=v33}
C {lab_pin.sym} 1560 250 0 1 {name=l66 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1520 220 0 0 {name=l67 sig_type=std_logic lab=present}
C {lab_pin.sym} 1560 220 0 1 {name=l68 sig_type=std_logic lab=v33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 220 0 0 {name=MH L=0.5 W="tcleval([cell_width ls_3v3 mh])" nf="tcleval([cell_fingers ls_3v3 mh])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 190 0 1 {name=l69 sig_type=std_logic lab=v33}
C {lab_pin.sym} 1780 250 0 1 {name=l70 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1740 220 0 0 {name=l71 sig_type=std_logic lab=present}
C {lab_pin.sym} 1780 220 0 1 {name=l72 sig_type=std_logic lab=v33}
C {ipin.sym} -200 -150 0 0 {name=p1 lab=in}
C {opin.sym} -200 -110 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -70 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -30 0 0 {name=p4 lab=v33}
C {iopin.sym} -200 10 0 0 {name=p5 lab=vss}
