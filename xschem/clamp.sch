v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clamp: ratio detector from v66 to vss, pass pair and switch from v66 to v33} -200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=PR L=6 W="tcleval([cell_width clamp pr])" nf="tcleval([cell_fingers clamp pr])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=v66}
C {lab_pin.sym} 20 -270 0 1 {name=l2 sig_type=std_logic lab=upper}
C {lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=upper}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=v66}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=PS L=6 W="tcleval([cell_width clamp ps])" nf="tcleval([cell_fingers clamp ps])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=upper}
C {lab_pin.sym} 20 -70 0 1 {name=l6 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 -100 0 0 {name=l7 sig_type=std_logic lab=v33}
C {lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=v66}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=NS L=6 W="tcleval([cell_width clamp ns])" nf="tcleval([cell_fingers clamp ns])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 130 0 1 {name=l10 sig_type=std_logic lab=lower}
C {lab_pin.sym} -20 100 0 0 {name=l11 sig_type=std_logic lab=v33}
C {lab_pin.sym} 20 100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=NR L=6 W="tcleval([cell_width clamp nr])" nf="tcleval([cell_fingers clamp nr])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=lower}
C {lab_pin.sym} 20 330 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l15 sig_type=std_logic lab=lower}
C {lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 0 {name=PP L=0.5 W="tcleval([cell_width clamp pp])" nf="tcleval([cell_fingers clamp pp])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l17 sig_type=std_logic lab=trip}
C {lab_pin.sym} 320 -70 0 1 {name=l18 sig_type=std_logic lab=sense}
C {lab_pin.sym} 280 -100 0 0 {name=l19 sig_type=std_logic lab=v33}
C {lab_pin.sym} 320 -100 0 1 {name=l20 sig_type=std_logic lab=trip}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 100 0 0 {name=PL L=0.5 W="tcleval([cell_width clamp pl])" nf="tcleval([cell_fingers clamp pl])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l21 sig_type=std_logic lab=trip}
C {lab_pin.sym} 320 130 0 1 {name=l22 sig_type=std_logic lab=v33}
C {lab_pin.sym} 280 100 0 0 {name=l23 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 100 0 1 {name=l24 sig_type=std_logic lab=trip}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=NC L=0.5 W="tcleval([cell_width clamp nc])" nf="tcleval([cell_fingers clamp nc])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 sig_type=std_logic lab=v66}
C {lab_pin.sym} 620 30 0 1 {name=l26 sig_type=std_logic lab=v33}
C {lab_pin.sym} 580 0 0 0 {name=l27 sig_type=std_logic lab=trip}
C {lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=v33}
C {iopin.sym} -200 -460 0 0 {name=p1 lab=v66}
C {iopin.sym} -200 -420 0 0 {name=p2 lab=v33}
C {iopin.sym} -200 -380 0 0 {name=p3 lab=vss}
