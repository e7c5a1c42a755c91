import json
import re

import klayout.db as kdb
import pytest
from conftest import ROOT, drawn_once, run_klayout, texts

from sg13prims.bjt import compare_to_pattern, npn_array, npn_netlist, read_emitters
from sg13prims.pattern import Pattern, PatternError
from sg13prims.pcell import new_layout
from sg13prims.ring import inspect_ring

ROWS = "Q1 Q1 Q2 Q1 Q1/Q1 Q1 Q2 Q1 Q1"
NETS = {"Q1": ("BC1", "E1"), "Q2": ("BC2", "E2")}


def pattern():
    return Pattern.parse(ROWS.replace("/", "\n"), ["Q1", "Q2"]).with_dummy_border()


def read(output, printed):
    layout = kdb.Layout()
    layout.read(str(output))
    return layout, layout.top_cell(), json.loads(printed.strip().splitlines()[-1])


def drawn(tmp_path, labels):
    output = tmp_path / f"case_{labels}.gds"
    result = run_klayout(ROOT / "tests/draw_npn_array.py", rows=ROWS, output=output, labels=labels)
    return read(output, result.stdout)


@pytest.fixture(scope="module")
def labelled(tmp_path_factory):
    return read(*drawn_once(tmp_path_factory, "npn_array", ROOT / "tests/draw_npn_array.py", rows=ROWS,
                            labels="yes"))


def test_ring_closes_around_the_array(kit, labelled):
    layout, cell, report = labelled
    guarded = kdb.DBox(*report["guarded"])
    ring = inspect_ring(cell, kit, guarded, kind="ptap")
    assert ring.ok, ring.faults()
    units = kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("emwind_drw")))).bbox()
    assert guarded.to_itype(layout.dbu).contains(units.p1) and guarded.to_itype(layout.dbu).contains(units.p2)


def test_dummies_reach_the_ring_and_every_unit_its_net(kit, labelled):
    layout, cell, _ = labelled
    emitters = read_emitters(layout, cell, kit)
    assert compare_to_pattern(emitters, pattern(), NETS) == []
    assert sum(1 for emitter in emitters if emitter.net == "VSS") == 18


def test_pins_are_labelled_on_metal_when_asked(kit, labelled, tmp_path):
    layout, cell, report = labelled
    assert report["pins"] == {"E1": "metal4", "E2": "metal4", "BC1": "metal4", "BC2": "metal4", "VSS": "metal1"}
    assert texts(layout, cell, kit, "metal4") == {"BC1", "E1", "BC2", "E2"}
    assert texts(layout, cell, kit, "metal1") == {"VSS"}
    bare_layout, bare, _ = drawn(tmp_path, "no")
    assert texts(bare_layout, bare, kit, "metal4") == texts(bare_layout, bare, kit, "metal1") == set()


@pytest.mark.parametrize("counts, message", [
    ({"Q1": 8, "Q2": 1}, "2 units of 'Q2' where 1 were meant"),
    ({"Q1": 8}, "no unit count given"),
])
def test_array_refuses_counts_it_does_not_hold(kit, counts, message):
    with pytest.raises(PatternError, match=message):
        npn_array(new_layout(kit), kit, pattern(), NETS, counts)


def test_array_refuses_a_moved_unit(kit):
    moved = Pattern.parse("Q1 Q1 Q2 Q1 Q1\nQ1 Q2 Q1 Q1 Q1", ["Q1", "Q2"])
    with pytest.raises(PatternError, match="0.6250 pitches"):
        npn_array(new_layout(kit), kit, moved, NETS, {"Q1": 8, "Q2": 2})


def test_netlist_holds_every_unit_and_dummy():
    text = npn_netlist("npn_ratio4", pattern(), NETS)
    lines = text.splitlines()
    assert lines[0] == ".subckt npn_ratio4 BC1 E1 BC2 E2 VSS" and lines[-1] == ".ends"
    devices = [line.split()[1:6] for line in lines[1:-1]]
    assert len(devices) == 28
    assert devices.count(["BC1", "BC1", "E1", "VSS", "npn13G2"]) == 8
    assert devices.count(["BC2", "BC2", "E2", "VSS", "npn13G2"]) == 2
    assert devices.count(["VSS", "VSS", "VSS", "VSS", "npn13G2"]) == 18
    assert all(re.search(r" le=0\.9u we=0\.07u$", line) for line in lines[1:-1])


@pytest.mark.parametrize("size", [{"le": "0.9u"}, {"we": True}])
def test_netlist_refuses_a_length_that_is_not_a_number(size):
    with pytest.raises(TypeError, match="must be a number in um"):
        npn_netlist("npn_ratio4", pattern(), NETS, **size)


def test_netlist_refuses_a_device_without_nets():
    with pytest.raises(ValueError, match="no nets given for device Q2"):
        npn_netlist("npn_ratio4", pattern(), {"Q1": ("BC1", "E1")})


@pytest.mark.parametrize("width", ["0.6", True])
def test_array_refuses_a_ring_width_that_is_not_a_number(kit, width):
    with pytest.raises(TypeError, match="ring_width must be a number in um"):
        npn_array(new_layout(kit), kit, pattern(), NETS, {"Q1": 8, "Q2": 2}, ring_width=width)


def test_array_refuses_a_string_length_by_name(kit):
    from sg13prims.pcell import PcellError

    with pytest.raises(PcellError, match="le"):
        npn_array(new_layout(kit), kit, pattern(), NETS, {"Q1": 8, "Q2": 2}, le="0.9u")


# the base-collector reading, on bare shapes in dbu of 1 nm
def bare_units(kit, bars, windows=((0, 0),)):
    """Emitter windows with a labelled Metal2 strip each, and labelled Metal1 bars (box, net)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for x, y in windows:
        cell.shapes(layout.layer(*kit.layer("emwind_drw"))).insert(kdb.Box(x - 35, y - 450, x + 35, y + 450))
        cell.shapes(layout.layer(*kit.layer("metal2_drw"))).insert(kdb.Box(x - 900, y - 700, x + 900, y + 700))
        cell.shapes(layout.layer(*kit.layer("metal2_text"))).insert(kdb.Text("E", x, y))
    for box, net in bars:
        cell.shapes(layout.layer(*kit.layer("metal1_drw"))).insert(box)
        cell.shapes(layout.layer(*kit.layer("metal1_text"))).insert(kdb.Text(net, box.center().x, box.center().y))
    return read_emitters(layout, cell, kit)


@pytest.mark.parametrize("below, above, nearest", [(570, 560, "C"), (560, 570, "B")])
def test_nearest_bar_is_read_in_either_order(kit, below, above, nearest):
    bars = [(kdb.Box(-900, -450 - below - 240, 900, -450 - below), "B"),
            (kdb.Box(-900, 450 + above, 900, 450 + above + 240), "C")]
    (emitter,) = bare_units(kit, bars)
    assert (emitter.net, emitter.base_collector) == ("E", nearest)


@pytest.mark.parametrize("gap, read", [(3340, "B"), (3360, None)])
def test_bar_is_read_only_within_half_the_distance_to_the_next_window(kit, gap, read):
    # windows 6.7 um apart leave a reach of 3.35 um from each window's edge
    bar = (kdb.Box(-35 - gap - 240, -450, -35 - gap, 450), "B")
    first, _ = sorted(bare_units(kit, [bar], windows=((0, 0), (6700, 0))), key=lambda emitter: emitter.x)
    assert first.base_collector == read


def test_emitter_without_base_collector_metal_reads_none(kit):
    (emitter,) = bare_units(kit, [])
    assert (emitter.net, emitter.base_collector) == ("E", None)
