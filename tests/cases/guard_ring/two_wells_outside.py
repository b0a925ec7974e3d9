# Closed ring, with two v66 n-wells outside it

from domain import Sketch, hv_domain, guard_ring, side_well

sketch = Sketch()
hv_domain(sketch)
guard_ring(sketch)

# Strap one outer well to the inner tie and label the other on its own
side_well(sketch, -9, 4)
sketch.box("met1", -7, 5.85, 0.35, 6.15)
side_well(sketch, 18, 4, "v66")
sketch.write()
