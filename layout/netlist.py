import re
import shlex
import sys
from pathlib import Path

import klayout.db as db

# GDS LAYERS (IHP SG13G2)
ACTIV, PSD, NWELL, NBULAY, CONT = (1, 0), (14, 0), (31, 0), (32, 0), (6, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]
TEXT_PURPOSE = 25
LABELLED = {1, 5, 8, 10, 30, 31, 40, 46, 50, 67, 126, 134}
NBL_INSET_UM, RING_UM = 0.4, 1.05


class NetlistError(Exception):
    pass


def read(path, top_name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise NetlistError(f"cannot read {path}: {error}") from None
    top = layout.cell(top_name)
    if top is None:
        raise NetlistError(f"{path} holds no cell {top_name}")
    return layout, top


def flat(source, target, top_name):
    layout, top = read(source, top_name)
    for index in top.called_cells():
        for layer in layout.layer_indexes():
            if layout.get_info(layer).layer in LABELLED:
                layout.cell(index).shapes(layer).clear(db.Shapes.STexts)
    top.flatten(True)
    # the generators' cell boundaries, which Magic would read as one boundary redefined many times
    top.shapes(layout.layer(189, 4)).clear()
    layout.write(str(target))


def trace(layout, top):
    """The isolboxes drawn in top: [(l um, w um, isosub net, NWell net, bn net)], nets named by the labels.

    Magic extracts no isolbox, so its terminals are traced here: isosub is the p+ tie inside the NWell ring,
    NWell the ring itself and bn the substrate's tie."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    def shapes(pair, name):
        return l2n.make_layer(layout.layer(*pair), name)

    nwell, activ, psd = shapes(NWELL, "nwell"), shapes(ACTIV, "activ"), shapes(PSD, "psd")
    cont = shapes(CONT, "cont")
    metals = [shapes(pair, f"m{n + 1}") for n, pair in enumerate(METALS)]
    vias = [shapes(pair, f"v{n + 1}") for n, pair in enumerate(VIAS)]
    ntap = (activ & nwell) - psd
    ptap = (activ & psd) - nwell
    l2n.register(ntap, "ntap")
    l2n.register(ptap, "ptap")
    for layer in (nwell, ntap, ptap, cont, *metals, *vias):
        l2n.connect(layer)
    l2n.connect(nwell, ntap)
    for tap in (ntap, ptap):
        l2n.connect(tap, cont)
    l2n.connect(cont, metals[0])
    for below, via, above in zip(metals, vias, metals[1:]):
        l2n.connect(below, via)
        l2n.connect(via, above)
    for metal, pair in zip(metals, METALS):
        texts = l2n.make_text_layer(layout.layer(pair[0], TEXT_PURPOSE), f"t{pair[0]}")
        l2n.connect(metal, texts)
    l2n.extract_netlist()

    def net_at(layer, region):
        polygon = next(iter(region.each()), None)
        if polygon is None:
            return None
        box, step = polygon.bbox(), round(0.05 / layout.dbu)
        corners = [db.Point(box.left + step, box.bottom + step), db.Point(box.right - step, box.top - step), box.center()]
        point = next((one for one in corners if polygon.inside(one)), None)
        net = l2n.probe_net(layer, db.DPoint(point.x * layout.dbu, point.y * layout.dbu)) if point else None
        return net.expanded_name() if net else None

    buried = db.Region(top.begin_shapes_rec(layout.layer(*NBULAY))).merged()
    wells = db.Region(top.begin_shapes_rec(layout.layer(*NWELL)))
    ptaps = ((db.Region(top.begin_shapes_rec(layout.layer(*ACTIV))) & db.Region(top.begin_shapes_rec(layout.layer(*PSD)))) - wells).merged()
    inset, ring = round(NBL_INSET_UM / layout.dbu), round(RING_UM / layout.dbu)
    outside = ptaps.outside(buried.sized(inset))
    substrate = net_at(ptap, outside)
    found = []
    for polygon in sorted(buried.each(), key=lambda one: (one.bbox().left, one.bbox().bottom)):
        outer = polygon.bbox().enlarged(inset, inset)
        hole = db.Region(outer.enlarged(-ring, -ring))
        ring_well = wells.interacting(db.Region(outer)).merged()
        found.append((outer.width() * layout.dbu, outer.height() * layout.dbu,
                      net_at(ptap, ptaps.inside(hole)), net_at(nwell, ring_well), substrate))
    return found


def spice_lines(path):
    text = Path(path).read_text(errors="replace")
    return re.sub(r"\n\+", " ", text).splitlines()


def schematic_ports(path, top_name):
    # xschem comments out a top cell's .subckt line, and its continuations with it ("*+ VRAMP")
    text = re.sub(r"\n\*+\+", " ", Path(path).read_text(errors="replace"))
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower().lstrip("*") == ".subckt" and words[1].lower() == top_name.lower():
            return words[2:]
    raise NetlistError(f"{path} has no .subckt {top_name}")


def resistor_bodies(ext):
    """{body node: (end, end)} of Magic's poly resistors. A body node carries only the body's wiring
    capacitance, which would float in ngspice; half of it goes to each end."""
    found = {}
    for line in Path(ext).read_text(errors="replace").splitlines():
        if line.startswith("device rsubckt"):
            words = shlex.split(line)
            nodes = [word for word in words[9:] if not re.fullmatch(r"[-\d.,]+", word)]
            if len(nodes) >= 4:
                found[nodes[1]] = (nodes[2], nodes[3])
    return found


def write(gds, magic, schematic, target, top_name):
    layout, top = read(gds, top_name)
    boxes = trace(layout, top)
    ext = Path(magic).with_name(f"{top_name}.ext")
    if not ext.exists():
        raise NetlistError(f"{ext} is missing: Magic's extraction did not run here")
    split = resistor_bodies(ext)
    body, inside = [], False
    for line in spice_lines(magic):
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "Cc" and any(node in split for node in words[1:3]):
            # a body next to another resistor's body is split at both: a quarter between each pair of ends
            sides = [split.get(node, (node,)) for node in words[1:3]]
            share = float(words[3].rstrip("fF")) / (len(sides[0]) * len(sides[1]))
            pairs = [(one, two) for one in sides[0] for two in sides[1]]
            body += [f"{words[0]}{'abcd'[number]} {one} {two} {share:.5g}f"
                     for number, (one, two) in enumerate(pairs) if one != two]
        elif inside and words:
            body.append(line)
    if not body:
        raise NetlistError(f"{magic} holds no subcircuit body")
    nets = {word for line in body for word in line.split()[1:] if "=" not in word}
    ports = schematic_ports(schematic, top_name)
    if missing := [port for port in ports if port not in nets]:
        raise NetlistError(f"the extraction has no net named {', '.join(missing)}: a label is missing or on a piece that is not connected")
    lines = [f"* {top_name}: Magic's extraction of the drawn core, with the isolboxes traced in {Path(gds).name}",
             f".subckt {top_name} {' '.join(ports)}", *body]
    for number, (length, width, isosub, well, bulk) in enumerate(boxes, 1):
        named = [net if net and not net.startswith("$") else f"isolbox{number}_{role}_open"
                 for net, role in ((isosub, "isosub"), (well, "nwell"), (bulk, "bn"))]
        lines.append(f"XB{number} {' '.join(named)} isolbox l={length:.4g}u w={width:.4g}u")
    lines += [f".ends {top_name}", ""]
    Path(target).write_text("\n".join(lines))
    print(f"netlist.py: {len(body)} lines of Magic and {len(boxes)} isolboxes in {target}")


def main(argv):
    commands = {"flat": (flat, 3), "write": (write, 5)}
    if not argv or argv[0] not in commands or len(argv) - 1 != commands[argv[0]][1]:
        raise NetlistError("usage: netlist.py flat LAYOUT.gds FLAT.gds TOP | write LAYOUT.gds MAGIC.spice SCHEMATIC.spice OUT.spice TOP")
    commands[argv[0]][0](*argv[1:])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except NetlistError as error:
        print(f"netlist.py: error: {error}", file=sys.stderr)
        sys.exit(1)
