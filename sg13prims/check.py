"""The layout check: every matched group of a drawn cell against the cell's intent file.

It reads only the built GDS and the intent file. For each group it finds the group's units by
their device, places them on the grid of their centres, and fails when a site of that grid is
empty, when a named end of a row or column holds a unit that is not a dummy (a unit with every
terminal on the ring's net), or when the group lacks a closed, contacted tap ring of the named
kind on the named net.
"""
import argparse
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .bjt import read_emitters
from .kit import Kit
from .mos import read_mos
from .resistor import read_units
from .ring import KINDS, inspect_ring, layer_region, tap_diffusion
from .route import connect_metals

MOS = ("sg13_hv_pmos", "sg13_hv_nmos")
DEVICES = ("npn13G2", "rppd", "rhigh") + MOS
DUMMY_ENDS = ("row_ends", "column_ends", "border")
GROUP_KEYS = ("name", "device", "ring", "net", "dummies")
# a pair whose dummies sit on its source rail, not on the ring's net, names that rail
OPTIONAL_KEYS = ("dummy_net",)


class CheckError(Exception):
    """An input that the check cannot read: it fails the check."""


@dataclass
class Group:
    name: str
    device: str
    ring: str
    net: str
    dummies: str
    dummy_net: str = None

    @property
    def dummy_rail(self):
        return self.dummy_net or self.net


@dataclass
class Intent:
    cell: str
    groups: list


@dataclass
class Site:
    x: float
    y: float
    nets: tuple


@dataclass
class GroupReport:
    group: Group
    units: int = 0
    rows: int = 0
    columns: int = 0
    dummies: int = 0
    faults: list = field(default_factory=list)
    gaps: list = field(default_factory=list)   # (layer, side, um) of each opening of the ring, widest first

    @property
    def widest_gap(self):
        found = [um for layer, _, um in self.gaps if layer == "diffusion"]
        return max(found) if found else 0.0


def read_intent(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"intent file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"intent file {path} is not TOML: {error}") from None
    unknown = set(data) - {"cell", "group"}
    if unknown:
        raise CheckError(f"intent file {path} has unknown keys: {', '.join(sorted(unknown))}")
    if not isinstance(data.get("cell"), str) or not data["cell"]:
        raise CheckError(f"intent file {path} names no cell")
    entries = data.get("group", [])
    if not isinstance(entries, list):
        raise CheckError(f"intent file {path}: group must be a list of [[group]] tables")
    groups = []
    for number, entry in enumerate(entries, 1):
        where = f"intent file {path}, group {entry.get('name', number)!s}"
        unknown = set(entry) - set(GROUP_KEYS) - set(OPTIONAL_KEYS)
        if unknown:
            raise CheckError(f"{where} has unknown keys: {', '.join(sorted(unknown))}")
        for key in GROUP_KEYS:
            if key not in entry:
                raise CheckError(f"{where} has no {key}")
            if not isinstance(entry[key], str):
                raise CheckError(f"{where}: {key} must be a string, not {entry[key]!r}")
        if not entry["ring"]:
            raise CheckError(f"{where} names no ring: a matched group needs one")
        if not entry["dummies"]:
            raise CheckError(f"{where} names no dummies: a matched group needs them")
        if entry["ring"] not in KINDS:
            raise CheckError(f"{where}: ring must be one of {', '.join(KINDS)}, not {entry['ring']!r}")
        if entry["dummies"] not in DUMMY_ENDS:
            raise CheckError(f"{where}: dummies must be one of {', '.join(DUMMY_ENDS)}, not {entry['dummies']!r}")
        if entry["device"] not in DEVICES:
            raise CheckError(f"{where}: device must be one of {', '.join(DEVICES)}, not {entry['device']!r}")
        if not entry["net"] or not entry["name"]:
            raise CheckError(f"{where}: name and net must not be empty")
        if "dummy_net" in entry and (not isinstance(entry["dummy_net"], str) or not entry["dummy_net"]):
            raise CheckError(f"{where}: dummy_net must name a net, not {entry['dummy_net']!r}")
        groups.append(Group(**{key: entry[key] for key in GROUP_KEYS + OPTIONAL_KEYS if key in entry}))
    devices = [group.device for group in groups]
    if len(set(devices)) != len(devices):
        raise CheckError(f"intent file {path} has two groups of one device, which the check cannot tell apart")
    return Intent(data["cell"], groups)


def read_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"layout {path} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"layout {path} cannot be read: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"layout {path} holds no cell {name}")
    return layout, cell


def read_sites(layout, cell, kit, device):
    """(sites, box of the unit bodies in dbu)."""
    try:
        if device == "npn13G2":
            found = [Site(unit.x, unit.y, (unit.base_collector, unit.net)) for unit in read_emitters(layout, cell, kit)]
            bodies = "emwind_drw"
        elif device in MOS:
            units = [unit for unit in read_mos(layout, cell, kit) if unit.device == device]
            if not units:
                raise CheckError(f"cell {cell.name} holds no {device} unit")
            return [Site(unit.x, unit.y, (unit.gate, unit.source, unit.drain)) for unit in units], \
                _gate_box(layout, cell, kit, units)
        else:
            found = [Site(unit.x, unit.y, unit.nets) for unit in read_units(layout, cell, kit) if unit.device == device]
            bodies = "polyres_drw"
    except ValueError as error:
        raise CheckError(str(error)) from None
    if not found:
        raise CheckError(f"cell {cell.name} holds no {device} unit")
    index = layout.find_layer(*kit.layer(bodies))
    return found, kdb.Region(cell.begin_shapes_rec(index)).bbox()


def _gate_box(layout, cell, kit, units):
    """Box, in dbu, of the gates whose centres are those of `units`."""
    gates = (layer_region(cell, kit, "activ_drw") & layer_region(cell, kit, "gatpoly_drw")
             & layer_region(cell, kit, "thickgateox_drw")).merged()
    centres = {(round(unit.x / layout.dbu), round(unit.y / layout.dbu)) for unit in units}
    box = kdb.Box()
    for gate in gates.each():
        middle = gate.bbox().center()
        if (middle.x, middle.y) in centres:
            box += gate.bbox()
    return box


def _grid(values):
    ordered = sorted(set(values))
    return {value: index for index, value in enumerate(ordered)}


def check_units(report, sites):
    group = report.group
    columns, rows = _grid(site.x for site in sites), _grid(site.y for site in sites)
    placed = {}
    for site in sites:
        key = (rows[site.y], columns[site.x])
        if key in placed:
            report.faults.append(f"two units at row {key[0]}, column {key[1]}")
        placed[key] = site
    report.units, report.rows, report.columns = len(sites), len(rows), len(columns)
    dummy = {key: all(net == group.dummy_rail for net in site.nets) for key, site in placed.items()}
    report.dummies = sum(dummy.values())
    for row in range(len(rows)):
        for column in range(len(columns)):
            if (row, column) not in placed:
                report.faults.append(f"no unit at row {row}, column {column} of the {len(rows)} x {len(columns)} grid")
    ends = set()
    if group.dummies in ("row_ends", "border"):
        ends |= {(row, column) for row in range(len(rows)) for column in (0, len(columns) - 1)}
    if group.dummies in ("column_ends", "border"):
        ends |= {(row, column) for column in range(len(columns)) for row in (0, len(rows) - 1)}
    for key in sorted(ends):
        if key in placed and not dummy[key]:
            nets = ", ".join(net or "an unlabelled net" for net in placed[key].nets)
            report.faults.append(f"the unit at row {key[0]}, column {key[1]} ends its "
                                 f"{'row' if key[1] in (0, len(columns) - 1) else 'column'} but is no dummy (on {nets})")


def ring_search(cell, inside):
    """How far out of `inside` (dbu) a ring is looked for: to the cell's edge."""
    extent = cell.bbox()
    return max(inside.left - extent.left, extent.right - inside.right,
               inside.bottom - extent.bottom, extent.top - inside.top, 1)


def _depth(region, start, step, limit):
    """How far `region` reaches from `start` (dbu) along `step`, one of the four unit directions."""
    dx, dy = step
    end = kdb.Point(start.x + dx * limit, start.y + dy * limit)
    strip = kdb.Box(min(start.x, end.x) - (dy != 0), min(start.y, end.y) - (dx != 0),
                    max(start.x, end.x) + (dy != 0), max(start.y, end.y) + (dx != 0))
    for piece in (region & kdb.Region(strip)).merged().each():
        box = piece.bbox()
        if box.contains(start):
            return box.width() if dx else box.height()
    return 0


def openings(region, inside, search):
    """Each opening of the loop that `region` draws around the box `inside` (dbu), as (side, dbu along
    the loop), widest first, and the loop's width in dbu; None where `region` has nothing there."""
    frame = kdb.Region(inside.enlarged(search, search)) - kdb.Region(inside)
    pieces = (region & frame).merged()
    if pieces.is_empty():
        return None
    hull = pieces.bbox()
    # the loop's width is its largest depth inward at twelve points, three on each side, so that an
    # opening under one or two of them does not hide it
    width = 0
    for fraction in (0.25, 0.5, 0.75):
        x = int(hull.left + fraction * hull.width())
        y = int(hull.bottom + fraction * hull.height())
        limit = min(hull.width(), hull.height()) // 2
        width = max(width,
                    _depth(pieces, kdb.Point(hull.left, y), (1, 0), limit),
                    _depth(pieces, kdb.Point(hull.right, y), (-1, 0), limit),
                    _depth(pieces, kdb.Point(x, hull.bottom), (0, 1), limit),
                    _depth(pieces, kdb.Point(x, hull.top), (0, -1), limit))
    if width == 0:
        return None
    band = kdb.Region(hull) - kdb.Region(hull.enlarged(-width, -width))
    found = []
    for hole in (band - pieces).merged().each():
        box = hole.bbox()
        if box.right <= hull.left + width:
            found.append(("left", box.height()))
        elif box.left >= hull.right - width:
            found.append(("right", box.height()))
        elif box.top <= hull.bottom + width:
            found.append(("bottom", box.width()))
        elif box.bottom >= hull.top - width:
            found.append(("top", box.width()))
        else:
            found.append(("corner", max(box.width(), box.height())))
    return sorted(found, key=lambda item: -item[1]), width


def ring_loop(cell, kit, inside, kind="ptap"):
    """(outer box of the tap ring's diffusion around `inside`, its width), both in dbu; None without one."""
    search = ring_search(cell, inside)
    diffusion = tap_diffusion(cell, kit, kind)
    found = openings(diffusion, inside, search)
    if found is None:
        return None
    frame = kdb.Region(inside.enlarged(search, search)) - kdb.Region(inside)
    return (diffusion & frame).bbox(), found[1]


def ring_net(layout, cell, kit, inside, search):
    """The labelled net of the Metal1 loop around `inside`, or None where no such loop is drawn."""
    metal = (layer_region(cell, kit, "metal1_drw") & (kdb.Region(inside.enlarged(search, search))
                                                        - kdb.Region(inside))).merged()
    for polygon in metal.each():
        holes = [kdb.Polygon(list(polygon.each_point_hole(index))).bbox() for index in range(polygon.holes())]
        if not any(hole.contains(inside.center()) for hole in holes):
            continue
        extractor, stack = connect_metals(layout, cell, kit)
        for edge in polygon.each_edge():
            middle = edge.p1 + (edge.p2 - edge.p1) / 2
            for offset in ((0, 1), (0, -1), (1, 0), (-1, 0)):
                point = kdb.Point(middle.x + offset[0] * 5, middle.y + offset[1] * 5)
                if polygon.inside(point):
                    net = extractor.probe_net(stack[0], point)
                    return net.expanded_name() if net is not None else None
    return None


def check_ring(report, layout, cell, kit, inside):
    group, dbu = report.group, layout.dbu
    search = ring_search(cell, inside)
    other = "ntap" if group.ring == "ptap" else "ptap"
    diffusion = openings(tap_diffusion(cell, kit, group.ring), inside, search)
    metal = openings(layer_region(cell, kit, "metal1_drw"), inside, search)
    if diffusion is None:
        drawn = openings(tap_diffusion(cell, kit, other), inside, search)
        report.faults.append(f"no {group.ring} ring around the group"
                             + (f"; an {other} ring is drawn there" if drawn and not drawn[0] else ""))
        return
    for layer, found in (("diffusion", diffusion), ("metal1", metal)):
        if found is None:
            report.faults.append(f"no {layer} loop around the group")
            continue
        for side, length in found[0]:
            report.gaps.append((layer, side, round(length * dbu, 4)))
    report.gaps.sort(key=lambda gap: -gap[2])
    for layer, side, um in report.gaps:
        report.faults.append(f"the ring's {'tap diffusion' if layer == 'diffusion' else 'Metal1'} is open by "
                             f"{um:.3f} um on its {side} side")
    if report.gaps or metal is None:
        return
    rings = inspect_ring(cell, kit, inside.to_dtype(dbu), kind=group.ring)
    for fault in rings.faults():
        report.faults.append(fault)
    net = ring_net(layout, cell, kit, inside, search)
    if net != group.net:
        report.faults.append(f"the ring is on {net if net and not net.startswith('$') else 'an unlabelled net'}, "
                             f"not {group.net}")


def check_cell(gds, intent, kit=None):
    """[GroupReport] of every group of the intent file in the GDS; raises CheckError on an input it cannot read."""
    kit = kit or Kit()
    layout, cell = read_cell(gds, intent.cell)
    reports = []
    for group in intent.groups:
        report = GroupReport(group)
        sites, inside = read_sites(layout, cell, kit, group.device)
        check_units(report, sites)
        check_ring(report, layout, cell, kit, inside)
        reports.append(report)
    return reports


def main(argv=None):
    parser = argparse.ArgumentParser(description="the layout check of matched groups against an intent file")
    parser.add_argument("pairs", nargs="+", metavar="GDS INTENT", help="a built GDS and its intent file, repeated")
    args = parser.parse_args(argv)
    if len(args.pairs) % 2:
        print("check: give a GDS and an intent file for each cell", file=sys.stderr)
        return 2
    failed = False
    kit = None
    for gds, path in zip(args.pairs[0::2], args.pairs[1::2]):
        try:
            intent = read_intent(path)
            kit = kit or Kit()
            reports = check_cell(gds, intent, kit)
        except CheckError as error:
            print(f"FAIL  {gds}: {error}")
            failed = True
            continue
        if not reports:
            print(f"PASS  {intent.cell}: no matched group")
        for report in reports:
            head = f"{intent.cell}, {report.group.name}"
            if report.faults:
                failed = True
                print(f"FAIL  {head}: " + "; ".join(report.faults[:8])
                      + (f"; and {len(report.faults) - 8} more" if len(report.faults) > 8 else ""))
            else:
                print(f"PASS  {head}: {report.units} {report.group.device} units in {report.rows} rows of "
                      f"{report.columns}, {report.dummies} dummies on {report.group.dummy_rail} at the "
                      f"{report.group.dummies.replace('_', ' ')}, closed {report.group.ring} ring on {report.group.net}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
