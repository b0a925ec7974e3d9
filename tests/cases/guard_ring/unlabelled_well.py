# Closed ring, with an n-well on a net that carries no label

from domain import Sketch, hv_domain, guard_ring, side_well

sketch = Sketch()
hv_domain(sketch)
guard_ring(sketch)
side_well(sketch, -9, 4)
sketch.write()
