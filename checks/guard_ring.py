#!/usr/bin/env python3
# Guard ring check

import argparse
import os
import sys

import klayout.db as db

FIGURE = "guard_ring_gaps"
RING_NET = "vss"
DOMAIN_NET = "v66"
NO_NETS = "none"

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
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
}
REQUIRED = ["tap", "psdm", "nwell", "licon1", "li1", "mcon", "met1"]
LABELS = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}
STACK = ["licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]


class CheckError(Exception):
    pass


def report(message):
    print(f"guard_ring: {message}", flush=True)


# Read a text file's lines, naming what it is when it can't be read
def read_lines(path, what):
    try:
        with open(path, encoding="ascii") as channel:
            return channel.read().splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise CheckError(f"cannot read {what} {path}: {problem}")


# Read the 6.6 V domain's nets of one cell from the domains table
def read_domain(path, cell):
    lines = read_lines(path, "domains table")

    header = None
    found = None
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split("\t")
        if header is None:
            header = fields
            if header != ["cell", "d66_nets"]:
                raise CheckError(f"{path}: the header is not cell, d66_nets")
            continue
        if len(fields) != 2 or not fields[0].strip() or not fields[1].strip():
            raise CheckError(f"{path}:{number}: a row needs a cell and its nets: {line}")
        if fields[0].strip().lower() != cell.lower():
            continue
        if found is not None:
            raise CheckError(f"{path}: {cell} has two rows")
        nets = fields[1].split()
        if nets == [NO_NETS]:
            found = []
        elif NO_NETS in nets:
            raise CheckError(f"{path}:{number}: '{NO_NETS}' stands alone")
        else:
            found = [net.lower() for net in nets]
    if header is None:
        raise CheckError(f"{path} has no header")
    if found is None:
        raise CheckError(f"{path} has no row for {cell}")
    return found


# Read the ports of one subcircuit
def read_ports(path, cell):
    lines = read_lines(path, "netlist")

    cards = []
    for line in lines:
        if line.lstrip().startswith("+") and cards:
            cards[-1] += " " + line.lstrip()[1:]
        else:
            cards.append(line)

    for card in cards:
        words = card.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != cell.lower():
            continue
        ports = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word.lower())
        return ports
    raise CheckError(f"no .subckt {cell} in netlist {path}")


# Read the layout and find the top cell
def read_layout(path, cell):
    if not os.path.isfile(path):
        raise CheckError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        first = str(problem).splitlines()[0] if str(problem) else "unknown reason"
        raise CheckError(f"cannot read GDS {path}: {first}")
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"no cell {cell} in {path}")
    return layout, top


# Return the layer index, or None when the cell draws nothing on it
def find_layer(layout, top, number):
    index = layout.find_layer(db.LayerInfo(*number))
    if index is None or top.begin_shapes_rec(index).at_end():
        return None
    return index


# Build the nets from the supply stack and the labels
def extract(layout, top):
    indexes = {name: find_layer(layout, top, number) for name, number in LAYERS.items()}
    missing = [name for name in REQUIRED if indexes[name] is None]
    if missing:
        names = ", ".join(f"{name} {LAYERS[name][0]}/{LAYERS[name][1]}" for name in missing)
        raise CheckError(f"layout {top.name} has no shapes on {names}")

    # Create absent optional layers empty, so every connection below is valid
    for name, index in indexes.items():
        if index is None:
            indexes[name] = layout.layer(db.LayerInfo(*LAYERS[name]))

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_polygon_layer(index, name) for name, index in indexes.items()}

    # Split the tap into n+ and p+ by its implant
    layers["ntap"] = layers["tap"] & layers["nsdm"]
    layers["ptap"] = layers["tap"] & layers["psdm"]
    extractor.register(layers["ntap"], "ntap")
    extractor.register(layers["ptap"], "ptap")

    # Connect wells, taps and the metal stack
    for name in ["dnwell", "nwell", "ntap", "ptap"] + STACK:
        extractor.connect(layers[name])
    extractor.connect(layers["dnwell"], layers["nwell"])
    extractor.connect(layers["nwell"], layers["ntap"])
    extractor.connect(layers["ntap"], layers["licon1"])
    extractor.connect(layers["ptap"], layers["licon1"])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower], layers[upper])

    # Attach the labels to their metals
    for metal, number in LABELS.items():
        index = layout.find_layer(db.LayerInfo(*number))
        if index is not None:
            extractor.connect(layers[metal], extractor.make_text_layer(index, metal + "_label"))

    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"no circuit for {top.name} after extraction")
    return extractor, layers, circuit


# Return the nets carrying a label
def labelled(circuit, label):
    return [net for net in circuit.each_net()
            if label in [name.strip().lower() for name in net.name.split(",")]]


# Gather the shapes of some nets on one layer
def net_shapes(extractor, nets, layer):
    shapes = db.Region()
    for net in nets:
        shapes += extractor.shapes_of_net(net, layer, True)
    shapes.flatten()
    return shapes


def describe(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def main():
    parser = argparse.ArgumentParser(
        description=f"Count 6.6 V wells not enclosed by a closed p+ tap ring on {RING_NET}")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--domains", required=True,
                        help="table of each cell's 6.6 V nets (data/domains.tsv)")
    parser.add_argument("--netlist")
    parser.add_argument("--expect-none", action="store_true",
                        help="the cell must have no 6.6 V well")
    options = parser.parse_args()

    # Read the cell's 6.6 V nets
    domain = read_domain(options.domains, options.cell)
    report(f"6.6 V nets of {options.cell}: {' '.join(domain) if domain else NO_NETS}")
    if options.expect_none and domain:
        raise CheckError(f"{options.domains} gives {options.cell} 6.6 V nets, but it must have none")
    if not options.expect_none and DOMAIN_NET not in domain:
        raise CheckError(f"{options.domains} does not list {DOMAIN_NET} for {options.cell}")

    # Check the labels against the netlist ports
    needed = [RING_NET] if options.expect_none else [RING_NET, DOMAIN_NET]
    if options.netlist:
        ports = read_ports(options.netlist, options.cell)
        report(f"netlist {options.netlist}: .subckt {options.cell} {' '.join(ports)}")
        for port in needed:
            if port not in ports:
                raise CheckError(f"{port} is not a port of .subckt {options.cell} in {options.netlist}")

    report(f"reading {options.gds}, cell {options.cell}")
    layout, top = read_layout(options.gds, options.cell)
    extractor, layers, circuit = extract(layout, top)
    report(f"extracted {len(list(circuit.each_net()))} nets")

    # Find the supply nets
    ring_nets = labelled(circuit, RING_NET)
    domain_nets = labelled(circuit, DOMAIN_NET)
    domain_ids = {net.cluster_id for net in domain_nets}
    for net in ring_nets:
        if net.cluster_id in domain_ids:
            raise CheckError(f"{RING_NET} and {DOMAIN_NET} are one net ({net.name}) in {top.name}")
    if not ring_nets:
        raise CheckError(f"no net is labelled {RING_NET} in {top.name}")
    if not domain_nets and not options.expect_none:
        raise CheckError(f"no net is labelled {DOMAIN_NET} in {top.name}")

    # Sort the n-wells by net: a well on a net without a label has no known domain
    high_nets = []
    for net in circuit.each_net():
        wells_of_net = net_shapes(extractor, [net], layers["nwell"])
        if wells_of_net.is_empty():
            continue
        names = [name.strip().lower() for name in net.name.split(",") if name.strip()] if net.name else []
        if not names:
            box = wells_of_net.bbox()
            raise CheckError(f"an n-well at {describe(box, layout.dbu)} is on a net without a label, "
                             f"so its domain is unknown")
        high = any(name in domain for name in names)
        if high:
            high_nets.append(net)
        report(f"n-well net {','.join(names)}: {'6.6 V' if high else 'low voltage'}")

    # Merge the 6.6 V wells: every deep n-well, whatever its net, and the n-wells on 6.6 V nets
    dnwells = db.Region(top.begin_shapes_rec(layout.layer(db.LayerInfo(*LAYERS["dnwell"]))))
    nwells = net_shapes(extractor, high_nets, layers["nwell"])
    wells = (dnwells + nwells).merged()
    report(f"6.6 V domain: {dnwells.count()} deep n-well and {nwells.count()} n-well shapes, "
           f"{wells.count()} merged wells")

    if options.expect_none:
        if not wells.is_empty():
            raise CheckError(f"{top.name} must have no 6.6 V well but has {wells.count()}")
        print(f"{FIGURE} = 0", flush=True)
        return
    if wells.is_empty():
        raise CheckError(f"no deep n-well or n-well on a 6.6 V net in {top.name} "
                         f"(use --expect-none for a cell without a 6.6 V domain)")

    # Find the holes of the ring
    ring = net_shapes(extractor, ring_nets, layers["ptap"]).merged()
    holes = ring.holes()
    report(f"{RING_NET}: {ring.count()} merged p+ tap shapes, {holes.count()} holes")

    # Count the wells outside every hole
    open_wells = []
    for well in wells.each():
        hull = db.Region(db.Polygon(list(well.each_point_hull())))
        if hull.inside(holes).is_empty():
            open_wells.append(well.bbox())
    open_wells.sort(key=lambda box: (box.left, box.bottom))

    print(f"{FIGURE} = {len(open_wells)}", flush=True)
    for box in open_wells:
        print(f"unenclosed well: {describe(box, layout.dbu)}")


if __name__ == "__main__":
    try:
        main()
    except CheckError as problem:
        print(f"guard_ring: error: {problem}", file=sys.stderr)
        sys.exit(1)
