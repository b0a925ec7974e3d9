* two stacks of a cell with an inner net
.include /nonexistent/pdk/libs.tech/combined/models.spice
.subckt pair top bot gate
XA top gate mid bot sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XB mid gate bot bot sky130_fd_pr__nfet_g5v0d10v5
+ w=1 l=0.5
.ends
xu hi 0 gu pair
xl lo 0 gl pair
Rload hi 0 1k
.control
* a control block is not part of the circuit
.endc
.end
