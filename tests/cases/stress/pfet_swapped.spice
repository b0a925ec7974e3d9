* one pfet, source and drain named the other way
X1 s g d b sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.end
