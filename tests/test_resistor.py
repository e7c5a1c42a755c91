import json
import re

import klayout.db as kdb
import pytest
from conftest import ROOT, drawn_once, texts

from sg13prims.chain import BOTTOM, LEFT, RIGHT, TOP, ChainError, plan
from sg13prims.pattern import Pattern, PatternError
from sg13prims.pcell import PcellError, limits, new_layout, read_tech, tech_file
from sg13prims.resistor import read_chains, read_units, resistor_array, resistor_netlist
from sg13prims.ring import inspect_ring

# the least centroid error of three resistors at 3 : 4 : 5 units in two rows is 0.377 pitches
CASES = {
    "rppd": {"rows": "RA RB RC RA RB RC/RC RB RC RC RB RA", "border": "yes", "counts": {"RA": 3, "RB": 4, "RC": 5},
             "nets": {"RA": ["P", "M"], "RB": ["VSS", "M"], "RC": ["VSS", "Q"]}, "w": 0.5, "l": 2.8, "bound": 0.4},
    "rhigh": {"rows": "D RA RB RA D/D RB RA RB D", "border": "no", "counts": {"RA": 3, "RB": 3},
              "nets": {"RA": ["P", "N"], "RB": ["Q", "VSS"]}, "w": 0.5, "l": 2.0, "bound": 0.4},
}
BARE = {"rows": "RA RB RA/RB RA RB", "border": "yes", "counts": {"RA": 3, "RB": 3},
        "nets": {"RA": ["P", "N"], "RB": ["Q", "VSS"]}, "w": 0.5, "l": 2.0, "bound": 0.4}

# B's centroid lies 5/21 pitches below A's, just inside the default bound
SHIFTED = "A A B A A\nA B A B A"
PAIR_NETS = {"A": ("P", "N"), "B": ("Q", "N")}

# rows top first: A takes runs of 2, 2 and 3 units, B of 3, 1 and 1
PLANNED = "B B B\nA B A\nA A B\nA A A"


def pattern(case):
    found = Pattern.parse(case["rows"].replace("/", "\n"), list(case["counts"]))
    return found.with_dummy_border() if case["border"] == "yes" else found


def draw(tmp_path_factory, name, device, case, labels):
    output, printed = drawn_once(tmp_path_factory, name, ROOT / "tests/draw_resistor_array.py", rows=case["rows"],
                                 border=case["border"], counts=json.dumps(case["counts"]),
                                 nets=json.dumps(case["nets"]), device=device, w=case["w"], l=case["l"],
                                 bound=case["bound"], labels=labels)
    layout = kdb.Layout()
    layout.read(str(output))
    return layout, layout.top_cell(), json.loads(printed.strip().splitlines()[-1])


@pytest.fixture(scope="module", params=list(CASES))
def array(request, tmp_path_factory):
    device = request.param
    return (device, CASES[device]) + draw(tmp_path_factory, f"resistor_{device}", device, CASES[device], "yes")


@pytest.fixture(scope="module")
def bare(tmp_path_factory):
    return draw(tmp_path_factory, "resistor_bare", "rhigh", BARE, "no")


def read_back(layout, cell, kit):
    """Units, each chain's units as (column, row) keyed by its end nets, and the dummies."""
    units = read_units(layout, cell, kit)
    paths, dummies = read_chains(units)
    xs = sorted({unit.x for unit in units})
    ys = sorted({unit.y for unit in units})
    chains = {(first, last): [(xs.index(unit.x), ys.index(unit.y)) for unit in path] for first, last, path in paths}
    return units, chains, dummies


def test_every_unit_is_the_device_asked(kit, array):
    device, case, layout, cell, _ = array
    units = read_units(layout, cell, kit)
    assert len(units) == len(list(pattern(case).units()))
    assert {(unit.device, unit.w, unit.l) for unit in units} == {(device, case["w"], case["l"])}


def test_dummies_have_both_ends_on_the_ring(kit, array):
    _, case, layout, cell, _ = array
    _, _, dummies = read_back(layout, cell, kit)
    assert len(dummies) == len(pattern(case).dummies())
    assert {unit.nets for unit in dummies} == {("VSS", "VSS")}


def test_chains_run_in_the_planned_order(kit, array):
    _, case, layout, cell, _ = array
    _, chains, _ = read_back(layout, cell, kit)
    planned = plan(pattern(case), case["nets"])
    ends = {(frozenset((chain.first, chain.last)), len(chain.units())) for chain in planned.values()}
    assert {(frozenset(key), len(places)) for key, places in chains.items()} == ends
    for name, chain in planned.items():
        assert len(chain.units()) == case["counts"][name]
        if (chain.first, chain.last) in chains:
            assert chains[chain.first, chain.last] == chain.units()
        else:
            assert chains[chain.last, chain.first] == chain.units()[::-1]


def test_netlist_agrees_with_the_drawn_chains(kit, array):
    device, case, layout, cell, _ = array
    _, chains, _ = read_back(layout, cell, kit)
    text = resistor_netlist("case", pattern(case), case["nets"], device, case["w"], case["l"])
    written = {}
    for line in text.splitlines()[1:-1]:
        name, first, last = line.split()[:3]
        if not name.startswith("RDUMMY"):
            written.setdefault(name.rsplit("_", 1)[0], []).append((first, last))
    found = {(frozenset((nodes[0][0], nodes[-1][1])), len(nodes)) for nodes in written.values()}
    assert found == {(frozenset(key), len(places)) for key, places in chains.items()}


def test_ring_diffusion_closes_around_the_bodies(kit, array):
    _, _, layout, cell, report = array
    guarded = kdb.DBox(*report["guarded"])
    assert inspect_ring(cell, kit, guarded, kind="ptap").diffusion_closed
    bodies = kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("polyres_drw")))).bbox()
    assert guarded.to_itype(layout.dbu).contains(bodies.p1) and guarded.to_itype(layout.dbu).contains(bodies.p2)


def test_ring_closes_around_the_array(kit, array):
    _, _, _, cell, report = array
    ring = inspect_ring(cell, kit, kdb.DBox(*report["guarded"]), kind="ptap")
    assert ring.ok, ring.faults()


def test_pins_are_labelled_when_asked(kit, array, bare):
    _, case, layout, cell, report = array
    buses = {net for pair in case["nets"].values() for net in pair} - {"VSS"}
    assert report["pins"] == dict.fromkeys(buses, "metal4") | {"VSS": "metal1"}
    assert texts(layout, cell, kit, "metal4") == buses
    assert texts(layout, cell, kit, "metal1") == {"VSS"}
    bare_layout, bare_cell, _ = bare
    assert texts(bare_layout, bare_cell, kit, "metal4") == texts(bare_layout, bare_cell, kit, "metal1") == set()


def test_units_are_read_where_rows_stand_close(kit, bare):
    layout, cell, _ = bare
    units = read_units(layout, cell, kit)
    assert len(units) == 20
    assert sum(1 for unit in units if unit.nets[0] == unit.nets[1]) == len(pattern(BARE).dummies())


def test_netlist_holds_every_unit_in_chain_order():
    case = CASES["rppd"]
    text = resistor_netlist("res3", pattern(case), case["nets"])
    lines = text.splitlines()
    assert lines[0] == ".subckt res3 P M Q VSS" and lines[-1] == ".ends"
    devices = lines[1:-1]
    assert len(devices) == len(list(pattern(case).units()))
    assert all(re.fullmatch(r"R\S+ \S+ \S+ VSS rppd w=0\.5u l=2\.8u", line) for line in devices)
    assert sum(1 for line in devices if line.startswith("RDUMMY") and line.split()[1:3] == ["VSS", "VSS"]) == 20
    for name, chain in plan(pattern(case), case["nets"]).items():
        nodes = [line.split()[1:3] for line in devices if line.startswith(f"R{name}_")]
        assert nodes == [[first, last] for first, last in zip(chain.nodes(name.lower()), chain.nodes(name.lower())[1:])]


def test_first_run_enters_the_top_row_from_the_left():
    chains = plan(Pattern.parse(PLANNED, ["A", "B"]), {"A": ("P", "N"), "B": ("Q", "M")})
    assert [(run.row, run.columns, run.entry_edge, run.entry_side) for run in chains["A"].runs] == [
        (2, (0, 2), LEFT, TOP), (1, (1, 0), RIGHT, TOP), (0, (0, 1, 2), LEFT, TOP)]
    assert chains["A"].units() == [(0, 2), (2, 2), (1, 1), (0, 1), (0, 0), (1, 0), (2, 0)]
    assert [(run.row, run.columns, run.entry_edge) for run in chains["B"].runs] == [
        (3, (0, 1, 2), LEFT), (2, (1,), RIGHT), (1, (2,), LEFT)]


def test_link_sides_alternate_and_runs_exit_where_the_last_unit_leaves():
    chains = plan(Pattern.parse(PLANNED, ["A", "B"]), {"A": ("P", "N"), "B": ("Q", "M")})
    runs = chains["A"].runs + chains["B"].runs
    assert {len(run.columns): run.exit_side for run in runs} == {1: BOTTOM, 2: TOP, 3: BOTTOM}
    assert [runs[2].link_side(index) for index in range(2)] == [BOTTOM, TOP]
    for run in runs:
        side = run.entry_side
        for index in range(len(run.columns)):
            entered, left = run.unit_sides(index)
            assert entered == side and left != entered
            side = run.link_side(index) if index < len(run.columns) - 1 else left
        assert run.exit_side == side


def test_nodes_run_from_the_first_net_to_the_last():
    chain = plan(Pattern.parse(PLANNED, ["A", "B"]), {"A": ("P", "N"), "B": ("Q", "M")})["A"]
    nodes = chain.nodes("a")
    assert len(nodes) == len(chain.units()) + 1 == 8
    assert nodes[0] == "P" and nodes[-1] == "N" and len(set(nodes)) == 8


def call(kit, function, rows=SHIFTED, nets=PAIR_NETS, counts=None, **options):
    found = Pattern.parse(rows, ["A", "B"])
    counts = counts or {name: found.count(name) for name in found.devices}
    if function == "netlist":
        return resistor_netlist("pair", found, nets, **options)
    return resistor_array(new_layout(kit), kit, found, nets, counts, **options)


@pytest.mark.parametrize("function", ["array", "netlist"])
@pytest.mark.parametrize("size", [{"w": "0.5u"}, {"l": "2.8u"}, {"w": True}, {"l": False}])
def test_refuses_a_length_that_is_not_a_number(kit, function, size):
    with pytest.raises(TypeError, match=f"{list(size)[0]} must be a number in um"):
        call(kit, function, **size)


@pytest.mark.parametrize("function", ["array", "netlist"])
def test_refuses_a_device_the_array_does_not_draw(kit, function):
    with pytest.raises(ValueError, match="must be one of .*not 'nokit_res'"):
        call(kit, function, device="nokit_res")


@pytest.mark.parametrize("counts, message", [
    ({"A": 7, "B": 2}, "3 units of 'B' where 2 were meant"),
    ({"A": 7}, "no unit count given for device 'B'"),
])
def test_refuses_counts_the_pattern_does_not_hold(kit, counts, message):
    with pytest.raises(PatternError, match=message):
        call(kit, "array", counts=counts)


@pytest.mark.parametrize("rows", [SHIFTED, SHIFTED.replace("A", "b").replace("B", "A").replace("b", "B")])
def test_centroid_bound_just_past_and_just_inside(kit, rows):
    error = Pattern.parse(rows, ["A", "B"]).centroid_error()
    assert error == pytest.approx(5 / 21)
    with pytest.raises(PatternError, match="above the bound"):
        call(kit, "array", rows, centroid_bound=error - 1e-6)
    # the kit's PCells load only under klayout, so an array that passes every check stops there
    with pytest.raises(PcellError, match="is not loaded"):
        call(kit, "array", rows, centroid_bound=error + 1e-6)


def test_refuses_a_dummy_between_units(kit):
    with pytest.raises(ValueError, match="column 2, row 0 holds a dummy between units"):
        call(kit, "array", "D A D B D", centroid_bound=10)


def test_refuses_a_net_bussed_both_above_and_below(kit):
    with pytest.raises(ChainError, match="net N is the first net of one resistor and the last of another"):
        call(kit, "array", nets={"A": ("P", "N"), "B": ("N", "Q")})


@pytest.mark.parametrize("function", ["array", "netlist"])
def test_refuses_a_resistor_without_nets(kit, function):
    with pytest.raises(ChainError, match="resistor B needs"):
        call(kit, function, nets={"A": ("P", "N")}, counts={"A": 7, "B": 3})


def test_refuses_a_width_below_the_kits_least(kit):
    least = limits("rppd", read_tech(tech_file(kit)), tech_file(kit))["w"].low
    assert least == pytest.approx(0.5)
    with pytest.raises(PcellError, match=re.escape(f"rppd: w = 0.4 um is below the kit's least {least} um")):
        call(kit, "array", w=0.4)
