* a deck that prints one figure
r1 a 0 1k
v1 a 0 2
.control
op
let volts = v(a)
print volts
.endc
.end
