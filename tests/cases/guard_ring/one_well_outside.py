# Closed ring, with a second v66 n-well strapped in from outside

from domain import Sketch, hv_domain, guard_ring, side_well

sketch = Sketch()
hv_domain(sketch)
guard_ring(sketch)

# Strap the outer well to the inner tie over the ring
side_well(sketch, -9, 4)
sketch.box("met1", -7, 5.85, 0.35, 6.15)
sketch.write()
