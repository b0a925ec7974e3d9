# Closed vss ring around the domain

from domain import Sketch, hv_domain, guard_ring

sketch = Sketch()
hv_domain(sketch)
guard_ring(sketch)
sketch.write()
