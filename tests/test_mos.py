import re

import klayout.db as kdb
import pytest
from conftest import drawn_mos, texts

from sg13prims.mos import mirror_nets, mos_array, mos_netlist, read_mos
from sg13prims.pattern import Pattern, PatternError
from sg13prims.pcell import new_layout

PAIR_NETS = {"P1": ("INP", "TAIL", "OUTN"), "P2": ("INN", "TAIL", "OUTP")}


def drawn(tmp_path_factory, name):
    output, report = drawn_mos(tmp_path_factory, name)
    layout = kdb.Layout()
    layout.read(str(output))
    return layout, layout.top_cell(), report, output


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return {name: drawn(tmp_path_factory, name) for name in ("nmos_pair", "pmos_mirror", "pmos_pair")}


def device_of(unit, nets, dummy_net):
    for device, terminals in nets.items():
        if (unit.gate, unit.source, unit.drain) == terminals:
            return device
    if (unit.gate, unit.source, unit.drain) == (dummy_net,) * 3:
        return "D"
    return None


def grid(units):
    xs = sorted({unit.x for unit in units})
    ys = sorted({unit.y for unit in units})
    return xs, ys


def centroid(units, device, nets, dummy_net):
    chosen = [unit for unit in units if device_of(unit, nets, dummy_net) == device]
    return sum(unit.x for unit in chosen) / len(chosen), sum(unit.y for unit in chosen) / len(chosen)


@pytest.mark.parametrize("name, model, rows, nets, dummy_net, body", [
    ("nmos_pair", "sg13_hv_nmos", "D M1 M2 M2 M1 D/D M2 M1 M1 M2 D",
     {"M1": ("INP", "TAILN", "OUTN"), "M2": ("INN", "TAILN", "OUTP")}, "TAILN", "substrate"),
    ("pmos_mirror", "sg13_hv_pmos", "D B A B R B A B D",
     mirror_nets("PG", "VDD", {"A": "OUTA", "B": "OUTB"}, "R"), "VDD", "VDD"),
    ("pmos_pair", "sg13_hv_pmos", "D P1 P2 P2 P1 D", PAIR_NETS, "TAIL", "TAIL"),
])
def test_every_unit_reads_back_as_its_pattern_places_it(cases, kit, name, model, rows, nets, dummy_net, body):
    layout, cell, _, _ = cases[name]
    units = read_mos(layout, cell, kit)
    pattern = Pattern.parse(rows.replace("/", "\n"), list(nets))
    xs, ys = grid(units)
    assert len(units) == len(xs) * len(ys) == pattern.columns * len(pattern.rows)
    placed = {(xs.index(unit.x), ys.index(unit.y)): unit for unit in units}
    for column, row, device in pattern.units():
        unit = placed[(column, row)]
        assert unit.device == model
        assert unit.body == body
        assert device_of(unit, nets, dummy_net) == device, (column, row, unit)
    dummies = [unit for unit in units if device_of(unit, nets, dummy_net) == "D"]
    assert len(dummies) == len(pattern.dummies()) == 2 * len(pattern.rows)

    # measured centroids, in pitches from the first unit, against the pattern's
    pitch_x = xs[1] - xs[0]
    pitch_y = (ys[1] - ys[0]) if len(ys) > 1 else 1.0
    for device in nets:
        x, y = centroid(units, device, nets, dummy_net)
        assert ((x - xs[0]) / pitch_x, (y - ys[0]) / pitch_y) == pytest.approx(pattern.centroid(device), abs=1e-3)


def test_mirror_outputs_share_one_centroid(cases, kit):
    layout, cell, _, _ = cases["pmos_mirror"]
    nets = mirror_nets("PG", "VDD", {"A": "OUTA", "B": "OUTB"}, "R")
    units = read_mos(layout, cell, kit)
    assert [sum(1 for unit in units if device_of(unit, nets, "VDD") == device) for device in ("R", "A", "B")] == [1, 2, 4]
    points = {centroid(units, device, nets, "VDD") for device in ("R", "A", "B")}
    assert len({(round(x, 3), round(y, 3)) for x, y in points}) == 1


def test_well_and_ring_sit_on_the_tail_of_a_pair(cases, kit):
    layout, cell, report, _ = cases["pmos_pair"]
    assert report["ring_net"] == "TAIL"
    assert {unit.body for unit in read_mos(layout, cell, kit)} == {"TAIL"}
    assert texts(layout, cell, kit, "metal1") == {"TAIL"}
    assert "VDD" not in texts(layout, cell, kit, "metal4")


def test_pins_are_labelled(cases, kit):
    layout, cell, report, _ = cases["nmos_pair"]
    assert report["pins"] == {"TAILN": "metal4", "OUTN": "metal4", "OUTP": "metal4", "INP": "metal4",
                              "INN": "metal4", "VSS": "metal1"}
    assert texts(layout, cell, kit, "metal4") == {"TAILN", "OUTN", "OUTP", "INP", "INN"}
    assert texts(layout, cell, kit, "metal1") == {"VSS"}


def test_netlist_written_beside_each_case_holds_every_unit(cases):
    _, _, _, output = cases["pmos_pair"]
    lines = output.with_suffix(".spice").read_text().splitlines()
    assert lines[0] == ".subckt pmos_pair INP TAIL OUTN INN OUTP" and lines[-1] == ".ends"
    devices = [line.split()[1:6] for line in lines[1:-1]]
    assert devices.count(["OUTN", "INP", "TAIL", "TAIL", "sg13_hv_pmos"]) == 2
    assert devices.count(["OUTP", "INN", "TAIL", "TAIL", "sg13_hv_pmos"]) == 2
    assert devices.count(["TAIL", "TAIL", "TAIL", "TAIL", "sg13_hv_pmos"]) == 2
    assert all(re.search(r" w=4u l=5u ng=1$", line) for line in lines[1:-1])


def test_netlist_of_an_nmos_mirror_puts_bodies_on_the_substrate_net():
    pattern = Pattern.parse("D B R B D", ["R", "B"])
    text = mos_netlist("copy", pattern, mirror_nets("NREF", "VSS", {"B": "OUT"}, "R"), kind="nmos")
    lines = text.splitlines()
    assert lines[0] == ".subckt copy NREF VSS OUT"
    assert lines[1:-1] == ["MD1 VSS VSS VSS VSS sg13_hv_nmos w=8u l=10u ng=1",
                           "MB_1 OUT NREF VSS VSS sg13_hv_nmos w=8u l=10u ng=1",
                           "MR_1 NREF NREF VSS VSS sg13_hv_nmos w=8u l=10u ng=1",
                           "MB_2 OUT NREF VSS VSS sg13_hv_nmos w=8u l=10u ng=1",
                           "MD2 VSS VSS VSS VSS sg13_hv_nmos w=8u l=10u ng=1"]


def pair():
    return Pattern.parse("D P1 P2 P2 P1 D", ["P1", "P2"])


@pytest.mark.parametrize("rows, message", [
    ("P1 P2 P2 P1 D", "row 0 of the pattern does not start and end with a dummy"),
    ("D P1 P2 P2 P1", "row 0 of the pattern does not start and end with a dummy"),
    ("D P1 P2 P2 P1 D/P1 D P2 P2 D P1", "row 1 of the pattern"),
])
def test_array_refuses_a_row_without_end_dummies(kit, rows, message):
    pattern = Pattern.parse(rows.replace("/", "\n"), ["P1", "P2"])
    counts = {device: pattern.count(device) for device in ("P1", "P2")}
    with pytest.raises(ValueError, match=message):
        mos_array(new_layout(kit), kit, pattern, PAIR_NETS, counts)


def test_array_refuses_counts_it_does_not_hold(kit):
    with pytest.raises(PatternError, match="2 units of 'P2' where 3 were meant"):
        mos_array(new_layout(kit), kit, pair(), PAIR_NETS, {"P1": 2, "P2": 3})


def test_array_refuses_a_moved_unit(kit):
    moved = Pattern.parse("D P1 P1 P2 P2 D", ["P1", "P2"])
    with pytest.raises(PatternError, match="2.0000 pitches"):
        mos_array(new_layout(kit), kit, moved, PAIR_NETS, {"P1": 2, "P2": 2})


@pytest.mark.parametrize("keywords, error, message", [
    ({"kind": "nokit"}, ValueError, "MOS kind must be one of pmos, nmos"),
    ({"w": "8u"}, TypeError, "w must be a number in um"),
    ({"l": True}, TypeError, "l must be a number in um"),
    ({"w": 1.99}, ValueError, "w = 1.99 um leaves no room"),
])
def test_array_refuses_bad_sizes(kit, keywords, error, message):
    with pytest.raises(error, match=message):
        mos_array(new_layout(kit), kit, pair(), PAIR_NETS, {"P1": 2, "P2": 2}, **keywords)


@pytest.mark.parametrize("nets, message", [
    ({"P1": PAIR_NETS["P1"]}, "no nets given for device P2"),
    ({"P1": PAIR_NETS["P1"], "P2": ("INN", "TAIL")}, r"device P2 needs \(gate, source, drain\)"),
])
def test_netlist_refuses_missing_or_short_nets(nets, message):
    with pytest.raises(ValueError, match=message):
        mos_netlist("pair", pair(), nets)


def test_read_refuses_a_cell_without_a_gate(kit):
    layout = new_layout(kit)
    cell = layout.create_cell("empty")
    cell.shapes(layout.layer(*kit.layer("metal1_drw"))).insert(kdb.DBox(0, 0, 1, 1))
    with pytest.raises(ValueError, match="holds no hv MOS gate"):
        read_mos(layout, cell, kit)

