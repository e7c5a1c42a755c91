import math
from dataclasses import dataclass, field

import klayout.db as kdb

from . import pcell
from .pattern import CENTROID_BOUND, DUMMY
from .ring import guard_ring
from .route import connect_metals, label, metal1_pins, pad_size, rect, round_up, tie_to_ring, track_buses, via

STRIP_SLOTS = 2
OUTER_SLOTS = 3
BUS_WIDTH = 0.5
RING_WIDTH = 0.6


@dataclass
class NpnArray:
    cell: object
    pitch: tuple
    box: object
    guarded: object = None
    pins: dict = field(default_factory=dict)
    ties: list = field(default_factory=list)


def _pins_of(unit, kit):
    """Collector bar, base bar, emitter Metal1 and emitter Metal2 of one npn13G2 variant."""
    layout = unit.layout()
    bars = metal1_pins(unit, kit)
    if len(bars) != 2:
        raise ValueError(f"npn13G2 has {len(bars)} Metal1 pins, where collector and base were expected")
    base, collector = bars
    emitter_metal1 = [shape.dbox for shape in unit.shapes(layout.layer(*kit.layer("metal1_drw"))).each()
                      if shape.dbox.bottom > base.top and shape.dbox.top < collector.bottom]
    strips = [shape.dbox for shape in unit.shapes(layout.layer(*kit.layer("metal2_drw"))).each()]
    if len(emitter_metal1) != 1 or len(strips) != 1:
        raise ValueError("npn13G2 emitter metal is not one Metal1 and one Metal2 shape")
    return collector, base, emitter_metal1[0], strips[0]


def ring_clearance(unit, kit, frame):
    """Gap from the unit frame to a tap ring's diffusion that keeps Activ and Metal1 at their spacings."""
    layout = unit.layout()
    gap = 0.0
    for name, rule in (("activ_drw", "Act_b"), ("metal1_drw", "M1_b")):
        drawn = kdb.Region(unit.begin_shapes_rec(layout.layer(*kit.layer(name)))).bbox().to_dtype(layout.dbu)
        inset = min(drawn.left - frame.left, frame.right - drawn.right,
                    drawn.bottom - frame.bottom, frame.top - drawn.top)
        gap = max(gap, kit.rule(rule) - inset)
    return math.ceil(gap / kit.grid - 1e-9) * kit.grid


def npn_array(layout, kit, pattern, nets, counts, dummy_net="VSS", name="npn_array", le=0.9, we=0.07,
              centroid_bound=CENTROID_BOUND, ring="ptap", ring_width=RING_WIDTH, labels=False):
    """Diode-connected npn13G2 units placed by `pattern` inside a tap ring, each unit's base tied to its
    collector. Lengths are in um.

    `nets` maps each device to (base-collector net, emitter net) and `counts` to the units meant.
    Dummies go to `dummy_net` on every terminal, and their tracks and the substrate are tied to the
    ring, which sits on `dummy_net`. Emitter nets are bussed on Metal4 below the array and
    base-collector nets above it. With `labels` each bus and the ring carry a pin label."""
    pattern.hold(counts, centroid_bound)
    for device in pattern.devices:
        if device not in nets:
            raise ValueError(f"no nets given for device {device}")
    if isinstance(ring_width, bool) or not isinstance(ring_width, (int, float)):
        raise TypeError(f"npn_array: ring_width must be a number in um, not {ring_width!r}")
    unit = pcell.place(layout, kit, "npn13G2", Nx=1, le=le, we=we)
    cell = layout.create_cell(name)
    collector, base, emitter_metal1, strip = _pins_of(unit, kit)
    frame = kdb.Region(unit.begin_shapes_rec(layout.layer(*kit.layer("psd_drw")))).bbox().to_dtype(layout.dbu)
    pitch = (kit.snap(frame.width()), kit.snap(frame.height()))

    unit_nets = {DUMMY: (dummy_net, dummy_net)}
    unit_nets.update(nets)
    half3 = pad_size(kit, "metal3", "via2") / 2
    track_pitch = round_up(2 * half3 + kit.rule("Mn_b"), 0.05)
    tracks = _track_plan(pattern, unit_nets, dummy_net, track_pitch)

    space1 = kit.rule("M1_e")
    strap_left = max(collector.left, base.left)
    strap_inner = emitter_metal1.left - space1
    pad1 = pad_size(kit, "metal1", "via1")
    half2 = pad_size(kit, "metal2", "via2") / 2
    riser_y = kit.snap(collector.top + pad1)
    strip_y = kit.snap(strip.center().y)
    columns = {}
    for column, row, device in pattern.units():
        x, y = column * pitch[0], row * pitch[1]
        cell.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(x, y)))
        base_net, emitter_net = unit_nets[device]
        columns.setdefault(column, set()).update((base_net, emitter_net))

        # diode connection, both sides
        for sign in (-1, 1):
            rect(cell, kit, "metal1_drw", x + sign * strap_left, y + base.bottom,
                 x + sign * strap_inner, y + collector.top)

        # base-collector up to its track pair
        rect(cell, kit, "metal1_drw", x - pad1 / 2, y + collector.bottom, x + pad1 / 2, y + riser_y)
        via(cell, kit, x, y + riser_y, "metal1", "metal2")
        reach = max(abs(offset) for offset in tracks[base_net])
        rect(cell, kit, "metal2_drw", x - reach - half2, y + riser_y - half2,
             x + reach + half2, y + riser_y + half2)
        for offset in tracks[base_net]:
            via(cell, kit, x + offset, y + riser_y, "metal2", "metal3")

        # emitter strip to its tracks, with a stub where they lie beyond the strip
        reach = max(abs(offset) for offset in tracks[emitter_net])
        if reach + half2 > strip.right:
            rect(cell, kit, "metal2_drw", x - reach - half2, y + strip_y - half2,
                 x + reach + half2, y + strip_y + half2)
        for offset in tracks[emitter_net]:
            via(cell, kit, x + offset, y + strip_y, "metal2", "metal3")

    array_box = kdb.DBox(frame.left, frame.bottom,
                         frame.right + (pattern.columns - 1) * pitch[0],
                         frame.top + (len(pattern.rows) - 1) * pitch[1])
    emitter_nets = [unit_nets[device][1] for device in pattern.devices]
    base_nets = [unit_nets[device][0] for device in pattern.devices]
    below = list(dict.fromkeys(net for net in emitter_nets if net != dummy_net))
    above = list(dict.fromkeys(net for net in base_nets if net not in below and net != dummy_net))
    placed = [(column * pitch[0] + offset, net) for column in sorted(columns) for net in sorted(columns[column])
              for offset in tracks[net]]
    pins, box, ties = track_buses(cell, kit, array_box, placed, below, above, dummy_net, BUS_WIDTH)

    # ring and its ties
    guarded = box.enlarged(ring_clearance(unit, kit, frame), ring_clearance(unit, kit, frame))
    outer, ring_pin = guard_ring(cell, kit, guarded, kind=ring, net=dummy_net, width=ring_width, pin=False)
    tie_to_ring(cell, kit, ties, box, guarded, ring_width)
    pins[dummy_net] = ("metal1", ring_pin)

    if labels:
        for net, (metal, pin_box) in pins.items():
            label(cell, kit, metal, net, pin_box)
    return NpnArray(cell=cell, pitch=pitch, box=outer, guarded=guarded, pins=pins, ties=ties)


def npn_netlist(name, pattern, nets, dummy_net="VSS", le=0.9, we=0.07):
    """LVS netlist of a cell that npn_array drew from the same pattern, dummies included.

    Ports are each device's base-collector and emitter nets in the pattern's device order, then
    `dummy_net`. Every unit is an npn13G2 with terminals collector, base, emitter and substrate."""
    for key, value in (("le", le), ("we", we)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TypeError(f"npn_netlist: {key} must be a number in um, not {value!r}")
    ports = []
    for device in pattern.devices:
        if device not in nets:
            raise ValueError(f"no nets given for device {device}")
        ports += [net for net in nets[device] if net not in ports]
    if dummy_net not in ports:
        ports.append(dummy_net)
    size = f"le={le:g}u we={we:g}u"
    lines = [f".subckt {name} {' '.join(ports)}"]
    numbers = {}
    for _, _, device in pattern.units():
        numbers[device] = numbers.get(device, 0) + 1
        if device == DUMMY:
            lines.append(f"QQD{numbers[device]} {dummy_net} {dummy_net} {dummy_net} {dummy_net} npn13G2 {size}")
        else:
            base, emitter = nets[device]
            lines.append(f"QQ{device}_{numbers[device]} {base} {base} {emitter} {dummy_net} npn13G2 {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _track_plan(pattern, unit_nets, dummy_net, pitch):
    """Metal3 track offsets from each unit's centre, mirrored about it, for every net.

    The emitter net with the fewest units takes the centre track and the next one the pair beside
    it, both over the emitter strip. Every other net takes an outer pair."""
    emitters = sorted(dict.fromkeys(unit_nets[device][1] for device in pattern.devices),
                      key=lambda net: sum(pattern.count(device) for device in pattern.devices
                                          if unit_nets[device][1] == net))
    tracks = {}
    strip = [(0.0,), (-pitch, pitch)]
    outer = [(-slot * pitch, slot * pitch) for slot in range(STRIP_SLOTS, STRIP_SLOTS + OUTER_SLOTS)]
    for net in emitters[:STRIP_SLOTS]:
        tracks[net] = strip.pop(0)
    rest = emitters[STRIP_SLOTS:] + [unit_nets[device][0] for device in pattern.devices] + [dummy_net]
    for net in dict.fromkeys(rest):
        if net in tracks:
            continue
        if not outer:
            raise ValueError("too many nets for the Metal3 tracks over one column")
        tracks[net] = outer.pop(0)
    return tracks


@dataclass
class Emitter:
    x: float
    y: float
    net: str
    base_collector: str = None


def _labelled(net):
    name = net.expanded_name() if net is not None else None
    return name if name and not name.startswith("$") else None


def _point_inside(polygon):
    """A point just inside one of the polygon's edges, or None for a polygon too thin to hold one."""
    for edge in polygon.each_edge():
        middle = edge.p1 + (edge.p2 - edge.p1) / 2
        for dx, dy in ((0, 1), (0, -1), (1, 0), (-1, 0)):
            point = kdb.Point(middle.x + dx, middle.y + dy)
            if polygon.inside(point):
                return point
    return None


def _box_distance(first, second):
    dx = max(0, first.left - second.right, second.left - first.right)
    dy = max(0, first.bottom - second.top, second.bottom - first.top)
    return math.hypot(dx, dy)


def _nearest_metal(metal, window, reach):
    """The Metal1 piece nearest to `window` (dbu) within `reach` that does not touch it, or None."""
    nearby = metal.interacting(kdb.Region(window.enlarged(reach, reach))).not_interacting(kdb.Region(window))
    best, distance = None, None
    for piece in nearby.each():
        # edge boxes give the exact distance on Manhattan metal
        found = min(_box_distance(kdb.Box(edge.p1, edge.p2), window) for edge in piece.each_edge())
        if distance is None or found < distance:
            best, distance = piece, found
    return best


def read_emitters(layout, cell, kit):
    """Every npn emitter window in `cell`, with the labelled net that its Metal2 strip reaches and
    the labelled net of the nearest Metal1 beside the emitter's own (the unit's base or collector bar).

    A net without a label reads None."""
    windows = kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("emwind_drw")))).merged()
    if windows.is_empty():
        raise ValueError(f"cell {cell.name} holds no emitter window")
    metal1 = kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("metal1_drw")))).merged()
    extractor, stack = connect_metals(layout, cell, kit)
    boxes = [window.bbox() for window in windows.each()]
    extent = cell.bbox()
    emitters = []
    for box in boxes:
        centre = box.center()

        # search no further than halfway to the next window, so that a neighbour's bar is never read
        gaps = [max(abs(other.center().x - centre.x), abs(other.center().y - centre.y))
                for other in boxes if other is not box]
        reach = min(gaps) // 2 if gaps else max(extent.width(), extent.height())
        piece = _nearest_metal(metal1, box, reach)
        point = _point_inside(piece) if piece is not None else None
        base_collector = _labelled(extractor.probe_net(stack[0], point)) if point is not None else None

        at = centre.to_dtype(layout.dbu)
        emitter = _labelled(extractor.probe_net(stack[2], at))
        emitters.append(Emitter(round(at.x, 4), round(at.y, 4), emitter, base_collector))
    return emitters


def compare_to_pattern(emitters, pattern, nets, dummy_net="VSS", tolerance=0.01):
    """Faults between measured emitters and the pattern: a unit whose base-collector or emitter is on
    the wrong net, a unit missing, or a device centroid further than `tolerance` unit pitches from the
    pattern's."""
    faults = []
    expected = len(pattern.rows) * pattern.columns
    if len(emitters) != expected:
        return [f"{len(emitters)} emitter windows where the pattern has {expected} units"]
    xs = [emitter.x for emitter in emitters]
    ys = [emitter.y for emitter in emitters]
    left, bottom = min(xs), min(ys)
    pitch_x = (max(xs) - left) / max(pattern.columns - 1, 1)
    pitch_y = (max(ys) - bottom) / max(len(pattern.rows) - 1, 1)
    if pitch_x <= 0 or pitch_y <= 0:
        return ["emitter windows do not span a grid"]
    slots = {}
    for emitter in emitters:
        slot = (round((emitter.x - left) / pitch_x), round((emitter.y - bottom) / pitch_y))
        if slot in slots:
            faults.append(f"two emitter windows in the unit slot at column {slot[0]}, row {slot[1]}")
        slots[slot] = emitter
    for column, row, device in pattern.units():
        emitter = slots.get((column, row))
        want = (dummy_net, dummy_net) if device == DUMMY else tuple(nets[device])
        if emitter is None:
            faults.append(f"no emitter window in the unit slot at column {column}, row {row}")
        elif (emitter.base_collector, emitter.net) != want:
            faults.append(f"unit at column {column}, row {row} is on {emitter.base_collector} and {emitter.net}, "
                          f"where {device} needs {want[0]} and {want[1]}")
    if faults:
        return faults
    worst_device, worst = None, -1.0
    for device in pattern.devices:
        chosen = [emitter for emitter in emitters if (emitter.base_collector, emitter.net) == tuple(nets[device])]
        measured = (sum(e.x for e in chosen) / len(chosen), sum(e.y for e in chosen) / len(chosen))
        column, row = pattern.centroid(device)
        error = max(abs(measured[0] - (left + column * pitch_x)) / pitch_x,
                    abs(measured[1] - (bottom + row * pitch_y)) / pitch_y)
        if error > worst:
            worst_device, worst = device, error
    if worst > tolerance:
        faults.append(f"centroid of {worst_device} lies {worst:.4f} pitches from the pattern's, "
                      f"more than {tolerance}")
    return faults
