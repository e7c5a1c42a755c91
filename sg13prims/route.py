import math

import klayout.db as kdb

METALS = ("metal1", "metal2", "metal3", "metal4", "metal5")
VIAS = ("via1", "via2", "via3", "via4")


def metal_prefix(metal):
    return "M1" if metal == "metal1" else "Mn"


def via_prefix(via):
    return "V1" if via == "via1" else "Vn"


def layer(cell, kit, name):
    return cell.layout().layer(*kit.layer(name))


def rect(cell, kit, name, x1, y1, x2, y2):
    x1, y1, x2, y2 = (kit.snap(value) for value in (x1, y1, x2, y2))
    box = kdb.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell, kit, name)).insert(box)
    return box


def round_up(value, step):
    return round(math.ceil(value / step - 1e-9) * step, 6)


def metal1_pins(unit, kit):
    """The Metal1 pin boxes of a PCell variant, lowest first."""
    layout = unit.layout()
    return sorted((shape.dbox for shape in unit.shapes(layout.layer(*kit.layer("metal1_pin"))).each()),
                  key=lambda box: box.center().y)


def pad_size(kit, metal, via):
    """Side of a square landing pad on a metal, holding one via with its end enclosure and the metal's minimum area."""
    size = kit.rule(via_prefix(via) + "_a") + 2 * kit.rule(via_prefix(via) + "_c1")
    size = max(size, math.sqrt(kit.rule(metal_prefix(metal) + "_d")))
    return math.ceil(size / kit.grid - 1e-9) * kit.grid


def via(cell, kit, x, y, lower, upper):
    """Stack of single vias at (x, y) from metal `lower` to metal `upper`, with landing pads."""
    x, y = kit.snap(x), kit.snap(y)
    first, last = METALS.index(lower), METALS.index(upper)
    if first >= last:
        raise ValueError(f"a via stack runs upward, not from {lower} to {upper}")
    for level in range(first, last):
        name = VIAS[level]
        half = kit.rule(via_prefix(name) + "_a") / 2
        rect(cell, kit, name + "_drw", x - half, y - half, x + half, y + half)
        for metal in (METALS[level], METALS[level + 1]):
            side = pad_size(kit, metal, name) / 2
            rect(cell, kit, metal + "_drw", x - side, y - side, x + side, y + side)


def track_buses(cell, kit, box, tracks, below, above, ring_net, width=0.5):
    """Vertical Metal3 tracks at `tracks`, (x, net) pairs, joined by one Metal4 bus for each net: the
    nets of `below` under `box`, those of `above` over it, one bus pitch apart. Every track runs from
    the lowest bus to the highest. Returns the buses as pins, the box grown by the buses, and the x of
    each track on `ring_net`, which gets no bus."""
    half3 = pad_size(kit, "metal3", "via2") / 2
    pitch = round_up(width + kit.rule("Mn_e"), 0.1)
    heights = {}
    for index, net in enumerate(below):
        heights[net] = box.bottom - pitch * (index + 0.5)
    for index, net in enumerate(above):
        heights[net] = box.top + pitch * (index + 0.5)
    bottom = box.bottom - pitch * len(below)
    top = box.top + pitch * len(above)

    pins = {}
    for net, y in heights.items():
        xs = [x for x, each in tracks if each == net]
        bus = rect(cell, kit, "metal4_drw", min(xs) - width / 2, y - width / 2, max(xs) + width / 2, y + width / 2)
        pins[net] = ("metal4", bus)
        for x in xs:
            via(cell, kit, x, y, "metal3", "metal4")
    for x, _ in tracks:
        rect(cell, kit, "metal3_drw", x - half3, bottom, x + half3, top)
    return pins, kdb.DBox(box.left, bottom, box.right, top), [x for x, net in tracks if net == ring_net]


def tie_to_ring(cell, kit, ties, box, guarded, ring_width):
    """Each Metal3 track at `ties` carried on from `box` to the middle of the ring around `guarded`, and
    dropped onto its Metal1 there, above and below."""
    half3 = pad_size(kit, "metal3", "via2") / 2
    for x in ties:
        for edge, centre in ((box.bottom, guarded.bottom - ring_width / 2), (box.top, guarded.top + ring_width / 2)):
            rect(cell, kit, "metal3_drw", x - half3, edge, x + half3, centre)
            via(cell, kit, x, centre, "metal1", "metal3")


def label(cell, kit, metal, text, box):
    """Pin shape and text of a port on metal, in this cell."""
    cell.shapes(layer(cell, kit, metal + "_pin")).insert(box)
    cell.shapes(layer(cell, kit, metal + "_text")).insert(kdb.DText(text, box.center().x, box.center().y))


def connect_metals(layout, cell, kit):
    """Nets of Metal1 to Metal5 with their vias and labels in `cell`: (the extractor, [metal1, via1, metal2, ...])."""
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    stack = []
    for metal, via_name in (("metal1", "via1"), ("metal2", "via2"), ("metal3", "via3"),
                            ("metal4", "via4"), ("metal5", None)):
        drawn = extractor.make_layer(layout.layer(*kit.layer(metal + "_drw")), metal)
        text = extractor.make_text_layer(layout.layer(*kit.layer(metal + "_text")), metal + "_text")
        extractor.connect(drawn)
        extractor.connect(drawn, text)
        stack.append(drawn)
        if via_name:
            cut = extractor.make_layer(layout.layer(*kit.layer(via_name + "_drw")), via_name)
            extractor.connect(cut)
            extractor.connect(drawn, cut)
            stack.append(cut)
    for lower, cut, upper in zip(stack[0::2], stack[1::2], stack[2::2]):
        extractor.connect(cut, upper)
    extractor.extract_netlist()
    return extractor, stack
