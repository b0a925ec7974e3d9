* a deck whose figure is minus infinity
r1 a 0 1k
v1 a 0 0
.control
op
let ratio = ln(v(a))
print ratio
.endc
.end
