* an nfet beside a MIM capacitor and resistors, all at high voltage
X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XC1 top bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR1 a 0 b sky130_fd_pr__res_high_po_0p35 l=10
R2 a 0 1k
C3 top 0 1p
.end
