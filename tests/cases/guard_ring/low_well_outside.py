# Closed ring, with an n-well on v33 outside it

from domain import Sketch, hv_domain, guard_ring, side_well

sketch = Sketch()
hv_domain(sketch)
guard_ring(sketch)
side_well(sketch, -9, 4, "v33")
sketch.write()
