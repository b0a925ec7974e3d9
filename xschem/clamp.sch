v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clamp: five diode-connected nfets, each on its own source, from v66 to v33} -200 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=D1 L=0.5 W="tcleval([cell_width clamp d1])" nf="tcleval([cell_fingers clamp d1])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=v66}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=k1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=v66}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=k1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 0 0 0 {name=D2 L=0.5 W="tcleval([cell_width clamp d2])" nf="tcleval([cell_fingers clamp d2])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 sig_type=std_logic lab=k1}
C {lab_pin.sym} 240 30 0 1 {name=l6 sig_type=std_logic lab=k2}
C {lab_pin.sym} 200 0 0 0 {name=l7 sig_type=std_logic lab=k1}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=k2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 0 0 0 {name=D3 L=0.5 W="tcleval([cell_width clamp d3])" nf="tcleval([cell_fingers clamp d3])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l9 sig_type=std_logic lab=k2}
C {lab_pin.sym} 460 30 0 1 {name=l10 sig_type=std_logic lab=k3}
C {lab_pin.sym} 420 0 0 0 {name=l11 sig_type=std_logic lab=k2}
C {lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=k3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 0 0 0 {name=D4 L=0.5 W="tcleval([cell_width clamp d4])" nf="tcleval([cell_fingers clamp d4])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l13 sig_type=std_logic lab=k3}
C {lab_pin.sym} 680 30 0 1 {name=l14 sig_type=std_logic lab=k4}
C {lab_pin.sym} 640 0 0 0 {name=l15 sig_type=std_logic lab=k3}
C {lab_pin.sym} 680 0 0 1 {name=l16 sig_type=std_logic lab=k4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 0 0 0 {name=D5 L=0.5 W="tcleval([cell_width clamp d5])" nf="tcleval([cell_fingers clamp d5])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l17 sig_type=std_logic lab=k4}
C {lab_pin.sym} 900 30 0 1 {name=l18 sig_type=std_logic lab=v33}
C {lab_pin.sym} 860 0 0 0 {name=l19 sig_type=std_logic lab=k4}
C {lab_pin.sym} 900 0 0 1 {name=l20 sig_type=std_logic lab=v33}
C {iopin.sym} -200 -150 0 0 {name=p1 lab=v66}
C {iopin.sym} -200 -110 0 0 {name=p2 lab=v33}
C {iopin.sym} -200 -70 0 0 {name=p3 lab=vss}
