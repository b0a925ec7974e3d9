# Domain and ring ties drawn without any tap

from domain import Sketch

sketch = Sketch()
sketch.box("dnwell", 0, 0, 12, 12)
sketch.ring(["nwell", "nsdm"], -0.4, -0.4, 12.4, 12.4, 1.5)
sketch.ring(["psdm"], -3, -3, 15, 15, 0.6)
sketch.tie(0.35, 6, None, "v66")
sketch.tie(6, -2.7, None, "vss")
sketch.write()
