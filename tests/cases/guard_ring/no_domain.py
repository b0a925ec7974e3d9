# Low-voltage n-well on vdd and a vss tap, with no v66

from domain import Sketch, side_well

sketch = Sketch()
side_well(sketch, 0, 0, "vdd")
sketch.tie(8, 2, "psdm", "vss")
sketch.write()
