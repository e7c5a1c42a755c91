from dataclasses import dataclass, field

import klayout.db as kdb

from . import pcell
from .pattern import CENTROID_BOUND, DUMMY
from .ring import guard_ring
from .route import label, pad_size, rect, round_up, tie_to_ring, track_buses, via

# kind: (the kit's PCell, its model, the tap ring around it)
KINDS = {"pmos": ("pmosHV", "sg13_hv_pmos", "ntap"), "nmos": ("nmosHV", "sg13_hv_nmos", "ptap")}
BUS_WIDTH = 0.5
RING_WIDTH = 0.6
LEAST_WIDTH = 2.0

# gaps between the diffusions of neighbouring units; pSD sits 0.18 um outside each diffusion and its
# spacing is 0.31 um, and the gate's contact row takes the space above each unit
GAP_X = 1.0
GAP_Y = 1.6

# clearance from the units' thick-oxide frame to the ring's diffusion, TGO.b with room for the ties
RING_GAP = 0.6


@dataclass
class MosArray:
    cell: object
    kind: str
    pitch: tuple
    box: object
    guarded: object
    ring_net: str
    pins: dict = field(default_factory=dict)


@dataclass
class MosUnit:
    x: float
    y: float
    device: str
    gate: str
    source: str
    drain: str
    body: str


def _bars(unit, kit):
    """Source (left) and drain (right) Metal1 bars of one MOS variant."""
    layout = unit.layout()
    bars = sorted((shape.dbox for shape in unit.shapes(layout.layer(*kit.layer("metal1_pin"))).each()),
                  key=lambda box: box.center().x)
    if len(bars) != 2:
        raise ValueError(f"{unit.name} has {len(bars)} Metal1 pins, where source and drain were expected")
    return bars


def _drawn(unit, kit, name):
    layout = unit.layout()
    return kdb.Region(unit.begin_shapes_rec(layout.layer(*kit.layer(name)))).bbox().to_dtype(layout.dbu)


def _check_nets(pattern, nets):
    for device in pattern.devices:
        if device not in nets:
            raise ValueError(f"no nets given for device {device}")
        if not isinstance(nets[device], (tuple, list)) or len(nets[device]) != 3:
            raise ValueError(f"device {device} needs (gate, source, drain) nets, not {nets[device]!r}")


def _check_row_ends(pattern):
    for index, row in enumerate(pattern.rows):
        if row[0] != DUMMY or row[-1] != DUMMY:
            raise ValueError(f"row {index} of the pattern does not start and end with a dummy")


def _rails(kind, dummy_net, well_net):
    """Dummy and well nets, by default the supply for pMOS and VSS for nMOS."""
    rail = "VDD" if kind == "pmos" else "VSS"
    return dummy_net or rail, well_net or (dummy_net or rail if kind == "pmos" else "VSS")


def mirror_nets(gate, source, outputs, diode):
    """(gate, source, drain) of every device of a mirror: `diode` has its drain on the gate."""
    nets = {name: (gate, source, drain) for name, drain in outputs.items()}
    nets[diode] = (gate, source, gate)
    return nets


def mos_array(layout, kit, pattern, nets, counts, kind="pmos", w=8.0, l=10.0, dummy_net=None, well_net=None,
              name="mos_array", centroid_bound=CENTROID_BOUND, ring_width=RING_WIDTH, labels=False):
    """Units of the kit's hv MOS (w and l in um, one gate each) placed by `pattern` inside a tap ring.

    `nets` maps each device to (gate, source, drain) and `counts` to the units meant. Every row must
    start and end with a dummy, whose gate, source and drain go to `dummy_net` (by default VDD for
    pMOS and VSS for nMOS). pMOS units share one NWell on `well_net` (default `dummy_net`) with an
    ntap ring on it; nMOS units get a ptap ring on `well_net` (default VSS). Every net is brought to a Metal3 track over each column that uses it.
    Nets of gates have Metal4 buses above the array and the rest below it, except the ring's net,
    whose tracks land on the ring. With `labels` each bus and the ring carry a pin label."""
    if kind not in KINDS:
        raise ValueError(f"MOS kind must be one of {', '.join(KINDS)}, not {kind!r}")
    for key, value in (("w", w), ("l", l), ("ring_width", ring_width)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TypeError(f"mos_array: {key} must be a number in um, not {value!r}")
    if w < LEAST_WIDTH:
        raise ValueError(f"mos_array: w = {w} um leaves no room for the source and drain stubs; "
                         f"units need at least {LEAST_WIDTH} um")
    pattern.hold(counts, centroid_bound)
    _check_nets(pattern, nets)
    _check_row_ends(pattern)
    device_name, _, ring = KINDS[kind]
    dummy_net, well_net = _rails(kind, dummy_net, well_net)

    unit = pcell.place(layout, kit, device_name, w=w, l=l, ng=1)
    cell = layout.create_cell(name)
    source_bar, drain_bar = _bars(unit, kit)
    activ = _drawn(unit, kit, "activ_drw")
    poly = _drawn(unit, kit, "gatpoly_drw")
    frame = unit.dbbox()
    pitch = (kit.snap(activ.width() + GAP_X), kit.snap(activ.height() + GAP_Y))

    # gate contact row above the diffusion, kept clear of both bars
    contact, space = kit.rule("Cnt_a"), kit.rule("Cnt_b")
    endcap = kit.rule("M1_c1")
    strip_left = kit.snap(max(source_bar.right + kit.rule("M1_b"), poly.left + kit.rule("Cnt_d") - endcap))
    strip_right = kit.snap(min(drain_bar.left - kit.rule("M1_b"), poly.right - kit.rule("Cnt_d") + endcap))
    contact_bottom = kit.snap(activ.top + kit.rule("Cnt_e"))
    contact_count = int((strip_right - strip_left - 2 * endcap + space) // (contact + space))
    if contact_count < 1:
        raise ValueError(f"mos_array: l = {l} um leaves no room for a gate contact")
    gate_y = kit.snap(contact_bottom + contact / 2)

    unit_nets = {DUMMY: (dummy_net, dummy_net, dummy_net)}
    unit_nets.update({device: tuple(nets[device]) for device in pattern.devices})
    used = list(dict.fromkeys(net for _, _, device in pattern.units() for net in unit_nets[device]))
    half2 = pad_size(kit, "metal2", "via2") / 2
    half3 = pad_size(kit, "metal3", "via2") / 2
    track_pitch = round_up(2 * half3 + kit.rule("Mn_b"), 0.05)
    centre_x = kit.snap(activ.center().x)
    reach = (len(used) - 1) / 2 * track_pitch + half3
    if centre_x + reach > drain_bar.left - kit.rule("Mn_b") or centre_x - reach < source_bar.right + kit.rule("Mn_b"):
        raise ValueError(f"mos_array: {len(used)} nets need Metal3 tracks {2 * reach:.2f} um wide, "
                         f"more than a unit of l = {l} um can hold")
    tracks = {net: kit.snap(centre_x + (index - (len(used) - 1) / 2) * track_pitch) for index, net in enumerate(used)}
    stub_y = {"source": kit.snap(activ.bottom + activ.height() / 4), "drain": kit.snap(activ.bottom + activ.height() * 3 / 4)}

    columns = {}
    for column, row, device in pattern.units():
        x, y = column * pitch[0], row * pitch[1]
        cell.insert(kdb.DCellInstArray(unit.cell_index(), kdb.DTrans(x, y)))
        gate_net, source_net, drain_net = unit_nets[device]
        columns.setdefault(column, set()).update(unit_nets[device])

        # gate contact row
        rect(cell, kit, "gatpoly_drw", x + poly.left, y + activ.top,
             x + poly.right, y + contact_bottom + contact + kit.rule("Cnt_d"))
        first = kit.snap(x + strip_left + endcap
                         + (strip_right - strip_left - 2 * endcap - contact_count * (contact + space) + space) / 2)
        for index in range(contact_count):
            left = first + index * (contact + space)
            rect(cell, kit, "cont_drw", left, y + contact_bottom, left + contact, y + contact_bottom + contact)
        rect(cell, kit, "metal1_drw", x + strip_left, y + contact_bottom - endcap,
             x + strip_right, y + contact_bottom + contact + endcap)
        via(cell, kit, x + tracks[gate_net], y + gate_y, "metal1", "metal3")

        # source and drain stubs to their tracks
        for bar, net, key in ((source_bar, source_net, "source"), (drain_bar, drain_net, "drain")):
            bar_x, stub = x + kit.snap(bar.center().x), y + stub_y[key]
            via(cell, kit, bar_x, stub, "metal1", "metal2")
            rect(cell, kit, "metal2_drw", min(bar_x, x + tracks[net]) - half2, stub - half2,
                 max(bar_x, x + tracks[net]) + half2, stub + half2)
            via(cell, kit, x + tracks[net], stub, "metal2", "metal3")

    array_box = kdb.DBox(frame.left, frame.bottom, frame.right + (pattern.columns - 1) * pitch[0],
                         frame.top + (len(pattern.rows) - 1) * pitch[1])
    rect(cell, kit, "thickgateox_drw", array_box.left, array_box.bottom, array_box.right, array_box.top)

    # buses: gates above, the rest below, the ring's net on the ring
    gates = {unit_nets[device][0] for device in pattern.devices}
    above = [net for net in used if net in gates and net != well_net]
    below = [net for net in used if net not in gates and net != well_net]
    placed = [(column * pitch[0] + tracks[net], net) for column in sorted(columns) for net in sorted(columns[column])]
    pins, box, ties = track_buses(cell, kit, array_box, placed, below, above, well_net, BUS_WIDTH)

    # ring and its ties
    guarded = box.enlarged(RING_GAP, RING_GAP)
    outer, ring_pin = guard_ring(cell, kit, guarded, kind=ring, net=well_net, width=ring_width, pin=False)
    tie_to_ring(cell, kit, ties, box, guarded, ring_width)
    pins[well_net] = ("metal1", ring_pin)
    if kind == "pmos":
        grow = kit.rule("NW_e1")
        rect(cell, kit, "nwell_drw", outer.left - grow, outer.bottom - grow, outer.right + grow, outer.top + grow)

    if labels:
        for net, (metal, pin_box) in pins.items():
            label(cell, kit, metal, net, pin_box)
    return MosArray(cell=cell, kind=kind, pitch=pitch, box=outer, guarded=guarded, ring_net=well_net, pins=pins)


def mos_netlist(name, pattern, nets, kind="pmos", w=8.0, l=10.0, dummy_net=None, well_net=None):
    """LVS netlist of a cell that mos_array drew from the same pattern, dummies included.

    Ports are each device's gate, source and drain nets in the pattern's device order, then
    `dummy_net` and the well's net."""
    if kind not in KINDS:
        raise ValueError(f"MOS kind must be one of {', '.join(KINDS)}, not {kind!r}")
    for key, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TypeError(f"mos_netlist: {key} must be a number in um, not {value!r}")
    _check_nets(pattern, nets)
    model = KINDS[kind][1]
    dummy_net, well_net = _rails(kind, dummy_net, well_net)
    ports = list(dict.fromkeys([net for device in pattern.devices for net in nets[device]] + [dummy_net, well_net]))
    size = f"w={w:g}u l={l:g}u ng=1"
    lines = [f".subckt {name} {' '.join(ports)}"]
    numbers = {}
    for _, _, device in pattern.units():
        numbers[device] = numbers.get(device, 0) + 1
        if device == DUMMY:
            gate = source = drain = dummy_net
            instance = f"MD{numbers[device]}"
        else:
            gate, source, drain = nets[device]
            instance = f"M{device}_{numbers[device]}"
        lines.append(f"{instance} {drain} {gate} {source} {well_net} {model} {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _net_name(net):
    if net is None:
        return None
    name = net.expanded_name()
    return None if not name or name.startswith("$") else name


def read_mos(layout, cell, kit):
    """Every hv MOS gate in `cell` as a MosUnit: its centre, model and the labelled nets of its gate,
    left diffusion (source), right diffusion (drain) and body. An nMOS body reads as the substrate."""
    def index(name):
        found = layout.find_layer(*kit.layer(name))
        return found if found is not None else layout.layer(*kit.layer(name))

    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    activ = extractor.make_layer(index("activ_drw"), "activ")
    poly = extractor.make_layer(index("gatpoly_drw"), "poly")
    contact = extractor.make_layer(index("cont_drw"), "cont")
    nwell = extractor.make_layer(index("nwell_drw"), "nwell")
    psd = extractor.make_layer(index("psd_drw"), "psd")
    oxide = extractor.make_layer(index("thickgateox_drw"), "oxide")
    gates = (activ & poly & oxide).merged()
    if gates.is_empty():
        raise ValueError(f"cell {cell.name} holds no hv MOS gate")
    diffusion = activ - poly
    ntap = (activ & nwell) - psd
    extractor.register(diffusion, "diffusion")
    extractor.register(ntap, "ntap")
    extractor.connect(poly)
    extractor.connect(diffusion)
    extractor.connect(nwell)
    extractor.connect(poly, contact)
    extractor.connect(diffusion, contact)
    extractor.connect(ntap, contact)
    extractor.connect(ntap, nwell)
    stack = []
    for metal, via_name in (("metal1", "via1"), ("metal2", "via2"), ("metal3", "via3"),
                            ("metal4", "via4"), ("metal5", None)):
        drawn = extractor.make_layer(index(metal + "_drw"), metal)
        text = extractor.make_text_layer(index(metal + "_text"), metal + "_text")
        extractor.connect(drawn)
        extractor.connect(drawn, text)
        stack.append(drawn)
        if via_name:
            cut = extractor.make_layer(index(via_name + "_drw"), via_name)
            extractor.connect(drawn, cut)
            stack.append(cut)
    extractor.connect(contact, stack[0])
    for cut, upper in zip(stack[1::2], stack[2::2]):
        extractor.connect(cut, upper)
    extractor.extract_netlist()

    dbu = layout.dbu
    step = max(1, int(round(0.05 / dbu)))
    units = []
    for gate in gates.each():
        box = gate.bbox()
        middle = box.center()
        pmos = not (nwell & kdb.Region(box)).is_empty()
        left = kdb.DPoint((box.left - step) * dbu, middle.y * dbu)
        right = kdb.DPoint((box.right + step) * dbu, middle.y * dbu)
        centre = kdb.DPoint(middle.x * dbu, middle.y * dbu)
        units.append(MosUnit(
            x=round(middle.x * dbu, 4), y=round(middle.y * dbu, 4),
            device=KINDS["pmos" if pmos else "nmos"][1],
            gate=_net_name(extractor.probe_net(poly, centre)),
            source=_net_name(extractor.probe_net(diffusion, left)),
            drain=_net_name(extractor.probe_net(diffusion, right)),
            body=_net_name(extractor.probe_net(nwell, centre)) if pmos else "substrate"))
    return units
