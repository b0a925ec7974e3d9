* a deck ngspice refuses: the resistor has no value
r1 a 0
v1 a 0 1
.control
op
print v(a)
.endc
.end
