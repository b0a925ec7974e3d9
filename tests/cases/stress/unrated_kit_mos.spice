* a kit MOS device that the table does not rate
X1 d g s b sky130_fd_pr__nfet_20v0 w=20 l=0.5
.end
