# Closed ring, with a second deep n-well outside it on no net at all

from domain import Sketch, hv_domain, guard_ring

sketch = Sketch()
hv_domain(sketch)
guard_ring(sketch)
sketch.box("dnwell", -12, 0, -8, 4)
sketch.write()
