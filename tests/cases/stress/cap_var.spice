* a MOS varactor across 7.26 V
X1 c0 c1 b sky130_fd_pr__cap_var_lvt w=5 l=0.5
.end
