# One ring around the domain and an n-well on the 6.6 V net q1 beside it

from domain import Sketch, hv_domain, side_well

sketch = Sketch()
hv_domain(sketch)
sketch.ring(["tap", "psdm"], -3, -3, 22, 15, 0.6)
sketch.tie(6, -2.7, "psdm", "vss")
side_well(sketch, 15, 4, "q1")
sketch.write()
