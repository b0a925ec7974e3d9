# Closed ring on vdd, with a lone vss tap beside it

from domain import Sketch, hv_domain, guard_ring

sketch = Sketch()
hv_domain(sketch)
guard_ring(sketch, net="vdd")
sketch.tie(20, 6, "psdm", "vss")
sketch.write()
