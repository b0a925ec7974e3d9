* a device of no known kit
X1 d g s b nokit_nfet w=1 l=0.5
.end
