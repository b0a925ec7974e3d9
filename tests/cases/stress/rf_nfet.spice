* an rf nfet
X1 d g s b sky130_fd_pr__rf_nfet_g5v0d10v5_aM10W3p00L0p50
.end
