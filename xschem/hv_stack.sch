v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -270 0 0 {name=P0 L=0.5 W="tcleval([cell_width hv_stack p0])" nf="tcleval([cell_fingers hv_stack p0])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 -300 20 -330 {lab=v66}
N 20 -240 20 -210 {lab=pm}
N -20 -270 -60 -270 {lab=gp}
N 20 -270 60 -270 {lab=v66}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=v66}
C {lab_pin.sym} 20 -210 0 1 {name=l2 sig_type=std_logic lab=pm}
C {lab_pin.sym} -60 -270 0 0 {name=l3 sig_type=std_logic lab=gp}
C {lab_pin.sym} 60 -270 0 1 {name=l4 sig_type=std_logic lab=v66}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -90 0 0 {name=P1 L=0.5 W="tcleval([cell_width hv_stack p1])" nf="tcleval([cell_fingers hv_stack p1])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 -120 20 -150 {lab=pm}
N 20 -60 20 -30 {lab=cath}
N -20 -90 -60 -90 {lab=v33}
N 20 -90 60 -90 {lab=v66}
C {lab_pin.sym} 20 -150 0 1 {name=l5 sig_type=std_logic lab=pm}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=cath}
C {lab_pin.sym} -60 -90 0 0 {name=l7 sig_type=std_logic lab=v33}
C {lab_pin.sym} 60 -90 0 1 {name=l8 sig_type=std_logic lab=v66}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 90 0 0 {name=N1 L=0.5 W="tcleval([cell_width hv_stack n1])" nf="tcleval([cell_fingers hv_stack n1])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 60 20 30 {lab=cath}
N 20 120 20 150 {lab=nm}
N -20 90 -60 90 {lab=v33}
N 20 90 60 90 {lab=nm}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=cath}
C {lab_pin.sym} 20 150 0 1 {name=l10 sig_type=std_logic lab=nm}
C {lab_pin.sym} -60 90 0 0 {name=l11 sig_type=std_logic lab=v33}
C {lab_pin.sym} 60 90 0 1 {name=l12 sig_type=std_logic lab=nm}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 270 0 0 {name=N0 L=0.5 W="tcleval([cell_width hv_stack n0])" nf="tcleval([cell_fingers hv_stack n0])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 20 240 20 210 {lab=nm}
N 20 300 20 330 {lab=vss}
N -20 270 -60 270 {lab=gn}
N 20 270 60 270 {lab=vss}
C {lab_pin.sym} 20 210 0 1 {name=l13 sig_type=std_logic lab=nm}
C {lab_pin.sym} 20 330 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 270 0 0 {name=l15 sig_type=std_logic lab=gn}
C {lab_pin.sym} 60 270 0 1 {name=l16 sig_type=std_logic lab=vss}
C {iopin.sym} -300 -150 0 0 {name=p1 lab=cath}
C {ipin.sym} -300 -110 0 0 {name=p2 lab=gn}
C {ipin.sym} -300 -70 0 0 {name=p3 lab=gp}
C {iopin.sym} -300 -30 0 0 {name=p4 lab=v33}
C {iopin.sym} -300 10 0 0 {name=p5 lab=v66}
C {iopin.sym} -300 50 0 0 {name=p6 lab=vss}
