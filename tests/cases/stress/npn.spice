* a bipolar device, neither MOS nor passive
X1 c b e s sky130_fd_pr__npn_05v5_W1p00L1p00
.end
