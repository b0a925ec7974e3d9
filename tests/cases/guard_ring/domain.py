# Guard ring test layouts

import sys

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
}

# Cut a gap one minimum tap width wide (difftap.1, 0.15 um)
TAP_WIDTH = 0.15


class Sketch:
    def __init__(self, cell="ring_top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*LAYERS[layer]))

    def box(self, layer, left, bottom, right, top):
        self.shapes(layer).insert(db.DBox(left, bottom, right, top))

    # Draw a square ring, with an optional gap in the middle of its right side
    def ring(self, layers, left, bottom, right, top, width, gap=0.0):
        middle = (bottom + top) / 2
        sides = [
            (left, bottom, right, bottom + width),
            (left, top - width, right, top),
            (left, bottom, left + width, top),
        ]
        if gap:
            sides += [
                (right - width, bottom, right, middle - gap / 2),
                (right - width, middle + gap / 2, right, top),
            ]
        else:
            sides.append((right - width, bottom, right, top))
        for layer in layers:
            for side in sides:
                self.box(layer, *side)

    # Tie a tap to met1 at one point and label it
    def tie(self, x, y, implant, net=None):
        if implant:
            self.box("tap", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
            self.box(implant, x - 0.425, y - 0.425, x + 0.425, y + 0.425)
        self.box("licon1", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("li1", x - 0.17, y - 0.17, x + 0.17, y + 0.17)
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("met1", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        if net:
            self.label(net, x, y)

    def label(self, net, x, y):
        self.shapes("met1_label").insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    def write(self):
        self.layout.write(sys.argv[1])
        print(f"drew {self.top.name} into {sys.argv[1]}")


# Draw a deep n-well with its n-well ring tied to v66 on the left
def hv_domain(sketch, implant="nsdm"):
    sketch.box("dnwell", 0, 0, 12, 12)
    sketch.ring(["nwell"], -0.4, -0.4, 12.4, 12.4, 1.5)
    sketch.tie(0.35, 6, implant, "v66")


# Draw a p+ tap ring around the domain, tied at the bottom
def guard_ring(sketch, net="vss", gap=0.0):
    sketch.ring(["tap", "psdm"], -3, -3, 15, 15, 0.6, gap)
    sketch.tie(6, -2.7, "psdm", net)


# Draw a separate n-well with an n+ tap at its middle
def side_well(sketch, left, bottom, net=None):
    sketch.box("nwell", left, bottom, left + 4, bottom + 4)
    sketch.tie(left + 2, bottom + 2, "nsdm", net)
