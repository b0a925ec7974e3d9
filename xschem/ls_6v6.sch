v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_6v6: D33 to D66 shifter without contention. The set path pulls q down through sh, the reset path pulls ub down through rx so that pu lifts q, and rx lets ub go once gp has fallen} -200 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=IP L=0.5 W="tcleval([cell_width ls_6v6 ip])" nf="tcleval([cell_fingers ls_6v6 ip])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=inb}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=v33}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=v33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 0 0 0 {name=IN L=0.5 W="tcleval([cell_width ls_6v6 in])" nf="tcleval([cell_fingers ls_6v6 in])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} 240 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 0 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 0 0 0 {name=JP L=0.5 W="tcleval([cell_width ls_6v6 jp])" nf="tcleval([cell_fingers ls_6v6 jp])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 30 0 1 {name=l9 sig_type=std_logic lab=ins}
C {lab_pin.sym} 460 -30 0 1 {name=l10 sig_type=std_logic lab=v33}
C {lab_pin.sym} 420 0 0 0 {name=l11 sig_type=std_logic lab=inb}
C {lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=v33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 0 0 0 {name=JN L=0.5 W="tcleval([cell_width ls_6v6 jn])" nf="tcleval([cell_fingers ls_6v6 jn])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l13 sig_type=std_logic lab=ins}
C {lab_pin.sym} 680 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l15 sig_type=std_logic lab=inb}
C {lab_pin.sym} 680 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 0 0 0 {name=BK L=0.5 W="tcleval([cell_width ls_6v6 bk])" nf="tcleval([cell_fingers ls_6v6 bk])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 30 0 1 {name=l17 sig_type=std_logic lab=bias}
C {lab_pin.sym} 900 -30 0 1 {name=l18 sig_type=std_logic lab=v33}
C {lab_pin.sym} 860 0 0 0 {name=l19 sig_type=std_logic lab=bias}
C {lab_pin.sym} 900 0 0 1 {name=l20 sig_type=std_logic lab=v33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 0 0 0 {name=BS L=8 W="tcleval([cell_width ls_6v6 bs])" nf="tcleval([cell_fingers ls_6v6 bs])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1120 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l23 sig_type=std_logic lab=v33}
C {lab_pin.sym} 1120 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=BC L=2 W="tcleval([cell_width ls_6v6 bc])" nf="tcleval([cell_fingers ls_6v6 bc])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l25 sig_type=std_logic lab=v33}
C {lab_pin.sym} 20 190 0 1 {name=l26 sig_type=std_logic lab=v33}
C {lab_pin.sym} -20 220 0 0 {name=l27 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 220 0 1 {name=l28 sig_type=std_logic lab=v33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 220 0 0 {name=SN L=0.5 W="tcleval([cell_width ls_6v6 sn])" nf="tcleval([cell_fingers ls_6v6 sn])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 190 0 1 {name=l29 sig_type=std_logic lab=s1}
C {lab_pin.sym} 240 250 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 220 0 0 {name=l31 sig_type=std_logic lab=ins}
C {lab_pin.sym} 240 220 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 220 0 0 {name=SC L=0.5 W="tcleval([cell_width ls_6v6 sc])" nf="tcleval([cell_fingers ls_6v6 sc])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 190 0 1 {name=l33 sig_type=std_logic lab=s2}
C {lab_pin.sym} 460 250 0 1 {name=l34 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 220 0 0 {name=l35 sig_type=std_logic lab=v33}
C {lab_pin.sym} 460 220 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 220 0 0 {name=SP L=0.5 W="tcleval([cell_width ls_6v6 sp])" nf="tcleval([cell_fingers ls_6v6 sp])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 250 0 1 {name=l37 sig_type=std_logic lab=s2}
C {lab_pin.sym} 680 190 0 1 {name=l38 sig_type=std_logic lab=s3}
C {lab_pin.sym} 640 220 0 0 {name=l39 sig_type=std_logic lab=bias}
C {lab_pin.sym} 680 220 0 1 {name=l40 sig_type=std_logic lab=s3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 220 0 0 {name=SH L=0.5 W="tcleval([cell_width ls_6v6 sh])" nf="tcleval([cell_fingers ls_6v6 sh])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 190 0 1 {name=l41 sig_type=std_logic lab=q}
C {lab_pin.sym} 900 250 0 1 {name=l42 sig_type=std_logic lab=s3}
C {lab_pin.sym} 860 220 0 0 {name=l43 sig_type=std_logic lab=v66}
C {lab_pin.sym} 900 220 0 1 {name=l44 sig_type=std_logic lab=v33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 220 0 0 {name=SR L=0.5 W="tcleval([cell_width ls_6v6 sr])" nf="tcleval([cell_fingers ls_6v6 sr])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 190 0 1 {name=l45 sig_type=std_logic lab=v33}
C {lab_pin.sym} 1120 250 0 1 {name=l46 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1080 220 0 0 {name=l47 sig_type=std_logic lab=inb}
C {lab_pin.sym} 1120 220 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=RN L=0.5 W="tcleval([cell_width ls_6v6 rn])" nf="tcleval([cell_fingers ls_6v6 rn])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l49 sig_type=std_logic lab=r1}
C {lab_pin.sym} 20 470 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l51 sig_type=std_logic lab=inb}
C {lab_pin.sym} 20 440 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 440 0 0 {name=RC L=0.5 W="tcleval([cell_width ls_6v6 rc])" nf="tcleval([cell_fingers ls_6v6 rc])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 410 0 1 {name=l53 sig_type=std_logic lab=r2}
C {lab_pin.sym} 240 470 0 1 {name=l54 sig_type=std_logic lab=r1}
C {lab_pin.sym} 200 440 0 0 {name=l55 sig_type=std_logic lab=v33}
C {lab_pin.sym} 240 440 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 440 0 0 {name=RP L=0.5 W="tcleval([cell_width ls_6v6 rp])" nf="tcleval([cell_fingers ls_6v6 rp])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 470 0 1 {name=l57 sig_type=std_logic lab=r2}
C {lab_pin.sym} 460 410 0 1 {name=l58 sig_type=std_logic lab=r3}
C {lab_pin.sym} 420 440 0 0 {name=l59 sig_type=std_logic lab=bias}
C {lab_pin.sym} 460 440 0 1 {name=l60 sig_type=std_logic lab=r3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 440 0 0 {name=RX L=0.5 W="tcleval([cell_width ls_6v6 rx])" nf="tcleval([cell_fingers ls_6v6 rx])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 410 0 1 {name=l61 sig_type=std_logic lab=ub}
C {lab_pin.sym} 680 470 0 1 {name=l62 sig_type=std_logic lab=r3}
C {lab_pin.sym} 640 440 0 0 {name=l63 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 440 0 1 {name=l64 sig_type=std_logic lab=v33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 440 0 0 {name=RR L=0.5 W="tcleval([cell_width ls_6v6 rr])" nf="tcleval([cell_fingers ls_6v6 rr])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 410 0 1 {name=l65 sig_type=std_logic lab=v33}
C {lab_pin.sym} 900 470 0 1 {name=l66 sig_type=std_logic lab=r1}
C {lab_pin.sym} 860 440 0 0 {name=l67 sig_type=std_logic lab=ins}
C {lab_pin.sym} 900 440 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 440 0 0 {name=PU L=0.5 W="tcleval([cell_width ls_6v6 pu])" nf="tcleval([cell_fingers ls_6v6 pu])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l69 sig_type=std_logic lab=q}
C {lab_pin.sym} 1120 410 0 1 {name=l70 sig_type=std_logic lab=v66}
C {lab_pin.sym} 1080 440 0 0 {name=l71 sig_type=std_logic lab=ub}
C {lab_pin.sym} 1120 440 0 1 {name=l72 sig_type=std_logic lab=v66}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 660 0 0 {name=KQ L=2 W="tcleval([cell_width ls_6v6 kq])" nf="tcleval([cell_fingers ls_6v6 kq])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 630 0 1 {name=l74 sig_type=std_logic lab=v66}
C {lab_pin.sym} -20 660 0 0 {name=l75 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 660 0 1 {name=l76 sig_type=std_logic lab=v66}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 660 0 0 {name=HU L=0.5 W="tcleval([cell_width ls_6v6 hu])" nf="tcleval([cell_fingers ls_6v6 hu])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 690 0 1 {name=l77 sig_type=std_logic lab=ub}
C {lab_pin.sym} 240 630 0 1 {name=l78 sig_type=std_logic lab=v66}
C {lab_pin.sym} 200 660 0 0 {name=l79 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 660 0 1 {name=l80 sig_type=std_logic lab=v66}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 660 0 0 {name=KU L=4 W="tcleval([cell_width ls_6v6 ku])" nf="tcleval([cell_fingers ls_6v6 ku])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 690 0 1 {name=l81 sig_type=std_logic lab=ub}
C {lab_pin.sym} 460 630 0 1 {name=l82 sig_type=std_logic lab=v66}
C {lab_pin.sym} 420 660 0 0 {name=l83 sig_type=std_logic lab=v33}
C {lab_pin.sym} 460 660 0 1 {name=l84 sig_type=std_logic lab=v66}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 660 0 0 {name=OP L=0.5 W="tcleval([cell_width ls_6v6 op])" nf="tcleval([cell_fingers ls_6v6 op])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 690 0 1 {name=l85 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 630 0 1 {name=l86 sig_type=std_logic lab=v66}
C {lab_pin.sym} 640 660 0 0 {name=l87 sig_type=std_logic lab=q}
C {lab_pin.sym} 680 660 0 1 {name=l88 sig_type=std_logic lab=v66}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 660 0 0 {name=ON L=0.5 W="tcleval([cell_width ls_6v6 on])" nf="tcleval([cell_fingers ls_6v6 on])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 630 0 1 {name=l89 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 690 0 1 {name=l90 sig_type=std_logic lab=v33}
C {lab_pin.sym} 860 660 0 0 {name=l91 sig_type=std_logic lab=q}
C {lab_pin.sym} 900 660 0 1 {name=l92 sig_type=std_logic lab=v33}
C {ipin.sym} -200 -150 0 0 {name=p1 lab=in}
C {opin.sym} -200 -110 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -70 0 0 {name=p3 lab=v33}
C {iopin.sym} -200 -30 0 0 {name=p4 lab=v66}
C {iopin.sym} -200 10 0 0 {name=p5 lab=vss}
