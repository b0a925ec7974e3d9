v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=NC L=0.5 W="tcleval([cell_width sense nc])" nf="tcleval([cell_fingers sense nc])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=cath}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=cs}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=v33}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=cs}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 0 0 0 {name=PU L=0.5 W="tcleval([cell_width sense pu])" nf="tcleval([cell_fingers sense pu])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 sig_type=std_logic lab=v33}
C {lab_pin.sym} 240 30 0 1 {name=l6 sig_type=std_logic lab=cs}
C {lab_pin.sym} 200 0 0 0 {name=l7 sig_type=std_logic lab=gn}
C {lab_pin.sym} 240 0 0 1 {name=l8 sig_type=std_logic lab=v33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 0 0 0 {name=EN L=1 W="tcleval([cell_width sense en])" nf="tcleval([cell_fingers sense en])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l9 sig_type=std_logic lab=dx}
C {lab_pin.sym} 460 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l11 sig_type=std_logic lab=cs}
C {lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 0 0 0 {name=EP L=0.5 W="tcleval([cell_width sense ep])" nf="tcleval([cell_fingers sense ep])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l13 sig_type=std_logic lab=v33}
C {lab_pin.sym} 680 30 0 1 {name=l14 sig_type=std_logic lab=dx}
C {lab_pin.sym} 640 0 0 0 {name=l15 sig_type=std_logic lab=cs}
C {lab_pin.sym} 680 0 0 1 {name=l16 sig_type=std_logic lab=v33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 0 0 0 {name=HN L=0.5 W="tcleval([cell_width sense hn])" nf="tcleval([cell_fingers sense hn])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l17 sig_type=std_logic lab=hi}
C {lab_pin.sym} 900 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l19 sig_type=std_logic lab=dx}
C {lab_pin.sym} 900 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 0 0 0 {name=HP L=0.5 W="tcleval([cell_width sense hp])" nf="tcleval([cell_fingers sense hp])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 sig_type=std_logic lab=v33}
C {lab_pin.sym} 1120 30 0 1 {name=l22 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1080 0 0 0 {name=l23 sig_type=std_logic lab=dx}
C {lab_pin.sym} 1120 0 0 1 {name=l24 sig_type=std_logic lab=v33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 0 0 0 {name=WN L=0.5 W="tcleval([cell_width sense wn])" nf="tcleval([cell_fingers sense wn])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l25 sig_type=std_logic lab=w}
C {lab_pin.sym} 1340 30 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l27 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1340 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 0 0 0 {name=WP L=0.5 W="tcleval([cell_width sense wp])" nf="tcleval([cell_fingers sense wp])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l29 sig_type=std_logic lab=v33}
C {lab_pin.sym} 1560 30 0 1 {name=l30 sig_type=std_logic lab=w}
C {lab_pin.sym} 1520 0 0 0 {name=l31 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1560 0 0 1 {name=l32 sig_type=std_logic lab=v33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 0 0 0 {name=RA L=0.5 W="tcleval([cell_width sense ra])" nf="tcleval([cell_fingers sense ra])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l33 sig_type=std_logic lab=v33}
C {lab_pin.sym} 1780 30 0 1 {name=l34 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1740 0 0 0 {name=l35 sig_type=std_logic lab=w}
C {lab_pin.sym} 1780 0 0 1 {name=l36 sig_type=std_logic lab=v33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=SA L=0.5 W="tcleval([cell_width sense sa])" nf="tcleval([cell_fingers sense sa])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l37 sig_type=std_logic lab=ab}
C {lab_pin.sym} 20 250 0 1 {name=l38 sig_type=std_logic lab=ax}
C {lab_pin.sym} -20 220 0 0 {name=l39 sig_type=std_logic lab=hi}
C {lab_pin.sym} 20 220 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 220 0 0 {name=SW L=0.5 W="tcleval([cell_width sense sw])" nf="tcleval([cell_fingers sense sw])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 190 0 1 {name=l41 sig_type=std_logic lab=ax}
C {lab_pin.sym} 240 250 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 220 0 0 {name=l43 sig_type=std_logic lab=w}
C {lab_pin.sym} 240 220 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 220 0 0 {name=KN L=1 W="tcleval([cell_width sense kn])" nf="tcleval([cell_fingers sense kn])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 190 0 1 {name=l45 sig_type=std_logic lab=ab}
C {lab_pin.sym} 460 250 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 220 0 0 {name=l47 sig_type=std_logic lab=aq}
C {lab_pin.sym} 460 220 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 220 0 0 {name=AN L=0.5 W="tcleval([cell_width sense an])" nf="tcleval([cell_fingers sense an])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 190 0 1 {name=l49 sig_type=std_logic lab=aq}
C {lab_pin.sym} 680 250 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 220 0 0 {name=l51 sig_type=std_logic lab=ab}
C {lab_pin.sym} 680 220 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 220 0 0 {name=AP L=0.5 W="tcleval([cell_width sense ap])" nf="tcleval([cell_fingers sense ap])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 190 0 1 {name=l53 sig_type=std_logic lab=v33}
C {lab_pin.sym} 900 250 0 1 {name=l54 sig_type=std_logic lab=aq}
C {lab_pin.sym} 860 220 0 0 {name=l55 sig_type=std_logic lab=ab}
C {lab_pin.sym} 900 220 0 1 {name=l56 sig_type=std_logic lab=v33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 220 0 0 {name=S1 L=0.5 W="tcleval([cell_width sense s1])" nf="tcleval([cell_fingers sense s1])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 190 0 1 {name=l57 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1120 250 0 1 {name=l58 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1080 220 0 0 {name=l59 sig_type=std_logic lab=dx}
C {lab_pin.sym} 1120 220 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 220 0 0 {name=S2 L=0.5 W="tcleval([cell_width sense s2])" nf="tcleval([cell_fingers sense s2])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 190 0 1 {name=l61 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1340 250 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 220 0 0 {name=l63 sig_type=std_logic lab=aq}
C {lab_pin.sym} 1340 220 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 220 0 0 {name=FN L=1 W="tcleval([cell_width sense fn])" nf="tcleval([cell_fingers sense fn])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 190 0 1 {name=l65 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1560 250 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 220 0 0 {name=l67 sig_type=std_logic lab=fq}
C {lab_pin.sym} 1560 220 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 220 0 0 {name=FP L=1 W="tcleval([cell_width sense fp])" nf="tcleval([cell_fingers sense fp])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 190 0 1 {name=l69 sig_type=std_logic lab=v33}
C {lab_pin.sym} 1780 250 0 1 {name=l70 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1740 220 0 0 {name=l71 sig_type=std_logic lab=fq}
C {lab_pin.sym} 1780 220 0 1 {name=l72 sig_type=std_logic lab=v33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=QN L=0.5 W="tcleval([cell_width sense qn])" nf="tcleval([cell_fingers sense qn])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l73 sig_type=std_logic lab=fq}
C {lab_pin.sym} 20 470 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l75 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 440 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 440 0 0 {name=QP L=0.5 W="tcleval([cell_width sense qp])" nf="tcleval([cell_fingers sense qp])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 410 0 1 {name=l77 sig_type=std_logic lab=v33}
C {lab_pin.sym} 240 470 0 1 {name=l78 sig_type=std_logic lab=fq}
C {lab_pin.sym} 200 440 0 0 {name=l79 sig_type=std_logic lab=fb}
C {lab_pin.sym} 240 440 0 1 {name=l80 sig_type=std_logic lab=v33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 440 0 0 {name=RS L=0.5 W="tcleval([cell_width sense rs])" nf="tcleval([cell_fingers sense rs])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 410 0 1 {name=l81 sig_type=std_logic lab=v33}
C {lab_pin.sym} 460 470 0 1 {name=l82 sig_type=std_logic lab=fb}
C {lab_pin.sym} 420 440 0 0 {name=l83 sig_type=std_logic lab=rp}
C {lab_pin.sym} 460 440 0 1 {name=l84 sig_type=std_logic lab=v33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 440 0 0 {name=RU L=0.5 W="tcleval([cell_width sense ru])" nf="tcleval([cell_fingers sense ru])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 410 0 1 {name=l85 sig_type=std_logic lab=v33}
C {lab_pin.sym} 680 470 0 1 {name=l86 sig_type=std_logic lab=rp}
C {lab_pin.sym} 640 440 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 440 0 1 {name=l88 sig_type=std_logic lab=v33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 440 0 0 {name=R1 L=0.5 W="tcleval([cell_width sense r1])" nf="tcleval([cell_fingers sense r1])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 410 0 1 {name=l89 sig_type=std_logic lab=rp}
C {lab_pin.sym} 900 470 0 1 {name=l90 sig_type=std_logic lab=rx}
C {lab_pin.sym} 860 440 0 0 {name=l91 sig_type=std_logic lab=clk}
C {lab_pin.sym} 900 440 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 440 0 0 {name=R2 L=0.5 W="tcleval([cell_width sense r2])" nf="tcleval([cell_fingers sense r2])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 410 0 1 {name=l93 sig_type=std_logic lab=rx}
C {lab_pin.sym} 1120 470 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 440 0 0 {name=l95 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1120 440 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 440 0 0 {name=CN L=2 W="tcleval([cell_width sense cn])" nf="tcleval([cell_fingers sense cn])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 410 0 1 {name=l97 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1340 470 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 440 0 0 {name=l99 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1340 440 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 440 0 0 {name=CP L=1 W="tcleval([cell_width sense cp])" nf="tcleval([cell_fingers sense cp])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 410 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 470 0 1 {name=l102 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1520 440 0 0 {name=l103 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1560 440 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 440 0 0 {name=ON L=0.5 W="tcleval([cell_width sense on])" nf="tcleval([cell_fingers sense on])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 410 0 1 {name=l105 sig_type=std_logic lab=flag}
C {lab_pin.sym} 1780 470 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 440 0 0 {name=l107 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1780 440 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 660 0 0 {name=OU L=0.5 W="tcleval([cell_width sense ou])" nf="tcleval([cell_fingers sense ou])" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 690 0 1 {name=l110 sig_type=std_logic lab=flag}
C {lab_pin.sym} -20 660 0 0 {name=l111 sig_type=std_logic lab=fq}
C {lab_pin.sym} 20 660 0 1 {name=l112 sig_type=std_logic lab=vss}
C {ipin.sym} -300 -150 0 0 {name=p1 lab=cath}
C {ipin.sym} -300 -110 0 0 {name=p2 lab=gn}
C {ipin.sym} -300 -70 0 0 {name=p3 lab=clk}
C {opin.sym} -300 -30 0 0 {name=p4 lab=flag}
C {iopin.sym} -300 10 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 50 0 0 {name=p6 lab=v33}
C {iopin.sym} -300 90 0 0 {name=p7 lab=v66}
C {iopin.sym} -300 130 0 0 {name=p8 lab=vss}
