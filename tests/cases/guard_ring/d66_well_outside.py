# Closed ring, with an n-well on the 6.6 V net q1 outside it

from domain import Sketch, hv_domain, guard_ring, side_well

sketch = Sketch()
hv_domain(sketch)
guard_ring(sketch)
side_well(sketch, -9, 4, "q1")
sketch.write()
