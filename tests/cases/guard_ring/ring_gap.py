# Ring with a gap one tap width wide

from domain import TAP_WIDTH, Sketch, hv_domain, guard_ring

sketch = Sketch()
hv_domain(sketch)
guard_ring(sketch, gap=TAP_WIDTH)
sketch.write()
