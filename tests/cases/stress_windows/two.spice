* two nfets, each worst in its own window
X1 d1 g1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X2 d2 g2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.end
