import json

import klayout.db as kdb
import pytest
from conftest import ROOT, drawn_mos, drawn_once, run_klayout

from sg13prims import check
from sg13prims.check import CheckError, Group, Intent, check_cell, read_intent, read_sites, ring_loop

NPN8 = ROOT / "build/gds/bg_npn8.gds"
RES = ROOT / "build/gds/bg_res.gds"
Q3 = ROOT / "build/gds/bg_q3.gds"
BANK = ROOT / "build/gds/bg_pmirror.gds"
PAIR = ROOT / "build/example/pmos_pair.gds"
INTENTS = {"bg_npn8": ROOT / "blocks/bandgap/layout/bg_npn8_intent.toml",
           "bg_res": ROOT / "blocks/bandgap/layout/bg_res_intent.toml",
           "bg_q3": ROOT / "blocks/bandgap/layout/bg_q3_intent.toml",
           "bg_pmirror": ROOT / "blocks/bandgap/layout/bg_pmirror_intent.toml"}
GROUP = {"bg_npn8": Group("Q1 and Q2", "npn13G2", "ptap", "VSS", "border"),
         "bg_res": Group("core resistors", "rppd", "ptap", "VSS", "border"),
         "bg_q3": Group("Q3", "npn13G2", "ptap", "VSS", "border"),
         "bg_pmirror": Group("bank", "sg13_hv_pmos", "ntap", "VDD", "row_ends")}
ROW_ENDS = {"rows": "D RA RB RA D/D RB RA RB D", "counts": {"RA": 3, "RB": 3},
            "nets": {"RA": ["P", "N"], "RB": ["Q", "VSS"]}}


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is not built: run make layouts first")
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def faults(kit, path, name, group=None):
    return [fault for report in check_cell(path, Intent(name, [group or GROUP[name]]), kit) for fault in report.faults]


def written(layout, tmp_path, name):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def layer(layout, kit, name):
    return layout.layer(*kit.layer(name))


def cut(layout, cell, kit, name, box):
    """Take `box` (dbu) out of the cell's own shapes on one layer."""
    shapes = cell.shapes(layer(layout, kit, name))
    kept = kdb.Region(shapes) - kdb.Region(box)
    shapes.clear()
    shapes.insert(kept)


def remove_unit(layout, cell, kit, device, row, column):
    """Delete the unit instance at a site of the group's grid."""
    sites, _ = read_sites(layout, cell, kit, device)
    xs, ys = sorted({site.x for site in sites}), sorted({site.y for site in sites})
    point = kdb.DPoint(xs[column], ys[row])
    found = [inst for inst in cell.each_inst() if inst.dbbox().contains(point)]
    assert found, f"no instance at row {row}, column {column}"
    min(found, key=lambda inst: inst.dbbox().area()).delete()


def ring(layout, cell, kit, device):
    _, inside = read_sites(layout, cell, kit, device)
    return ring_loop(cell, kit, inside)


@pytest.mark.parametrize("name", ["bg_npn8", "bg_res", "bg_q3", "bg_pmirror"])
def test_clean_cells_pass(kit, name):
    intent = read_intent(INTENTS[name])
    assert intent.cell == name and intent.groups == [GROUP[name]]
    path = {"bg_npn8": NPN8, "bg_res": RES, "bg_q3": Q3, "bg_pmirror": BANK}[name]
    built(path)
    (report,) = check_cell(path, intent, kit)
    assert report.faults == []
    # bg_q3's units have their emitters on VSS and are told from its dummies by base and collector
    expected = {"bg_npn8": (238, 17, 14, 58), "bg_res": (747, 9, 83, 184), "bg_q3": (16, 4, 4, 12),
                "bg_pmirror": (24, 2, 12, 4)}[name]
    assert (report.units, report.rows, report.columns, report.dummies) == expected


def test_command_passes_both_cells_and_fails_a_broken_one(kit, tmp_path, capsys):
    assert check.main([str(NPN8), str(INTENTS["bg_npn8"]), str(RES), str(INTENTS["bg_res"])]) == 0
    out = capsys.readouterr().out
    assert out.count("PASS") == 2 and "FAIL" not in out
    layout, cell = built(NPN8)
    remove_unit(layout, cell, kit, "npn13G2", 0, 7)
    broken = written(layout, tmp_path, "bg_npn8")
    assert check.main([str(broken), str(INTENTS["bg_npn8"]), str(RES), str(INTENTS["bg_res"])]) == 1
    out = capsys.readouterr().out
    assert "FAIL  bg_npn8, Q1 and Q2: no unit at row 0, column 7" in out and "PASS  bg_res" in out
    assert check.main([str(NPN8)]) == 2


# the ring: the diffusion is cut by 1.5 um and Metal1 and the contacts by other widths, so a gap
# measured on the wrong layer or across the side instead of along it reads another figure
def cut_side(layout, cell, kit, loop, side, diffusion, metal, contacts):
    outer, width = loop
    um = int(round(1 / layout.dbu))
    middle = outer.center().y if side in ("left", "right") else outer.center().x
    for name, length in (("activ_drw", diffusion), ("metal1_drw", metal), ("cont_drw", contacts)):
        if not length:
            continue
        half = int(round(length * um / 2))
        if side == "left":
            box = kdb.Box(outer.left - um, middle - half, outer.left + width, middle + half)
        elif side == "right":
            box = kdb.Box(outer.right - width, middle - half, outer.right + um, middle + half)
        else:
            box = kdb.Box(middle - half, outer.top - width, middle + half, outer.top + um)
        cut(layout, cell, kit, name, box)


def test_ring_gap_is_read_on_the_diffusion_along_its_side(kit, tmp_path):
    layout, cell = built(NPN8)
    loop = ring(layout, cell, kit, "npn13G2")
    cut_side(layout, cell, kit, loop, "left", 1.5, 2.1, 2.6)
    path = written(layout, tmp_path, "gap")
    (report,) = check_cell(path, Intent("bg_npn8", [GROUP["bg_npn8"]]), kit)
    assert report.widest_gap == pytest.approx(1.5, abs=0.005)
    assert [(layer, side) for layer, side, _ in report.gaps] == [("metal1", "left"), ("diffusion", "left")]
    assert dict((layer, um) for layer, _, um in report.gaps)["metal1"] == pytest.approx(2.1, abs=0.005)
    assert any("tap diffusion is open by 1.500 um on its left side" in fault for fault in report.faults)


@pytest.mark.parametrize("left, right", [(1.5, 0.8), (0.8, 1.5)])
def test_widest_of_two_gaps_in_both_orders(kit, tmp_path, left, right):
    layout, cell = built(NPN8)
    loop = ring(layout, cell, kit, "npn13G2")
    cut_side(layout, cell, kit, loop, "left", left, 0, 0)
    cut_side(layout, cell, kit, loop, "right", right, 0, 0)
    (report,) = check_cell(written(layout, tmp_path, "gaps"), Intent("bg_npn8", [GROUP["bg_npn8"]]), kit)
    assert report.widest_gap == pytest.approx(1.5, abs=0.005)
    assert report.gaps[0][1] == ("left" if left > right else "right")
    assert sorted(um for _, _, um in report.gaps) == pytest.approx([0.8, 1.5], abs=0.005)


def test_ring_with_no_contact_on_one_side_fails(kit, tmp_path):
    layout, cell = built(NPN8)
    outer, width = ring(layout, cell, kit, "npn13G2")
    cut(layout, cell, kit, "cont_drw", kdb.Box(outer.left, outer.bottom + width, outer.left + width, outer.top - width))
    found = faults(kit, written(layout, tmp_path, "contacts"), "bg_npn8")
    assert found == ["no contact on the left side of the ring"]


def test_ring_of_the_other_kind_fails(kit, tmp_path):
    layout, cell = built(RES)
    outer, width = ring(layout, cell, kit, "rppd")
    um = int(round(1 / layout.dbu))
    band = kdb.Region(outer.enlarged(um, um)) - kdb.Region(outer.enlarged(-width, -width))
    psd = cell.shapes(layer(layout, kit, "psd_drw"))
    kept = kdb.Region(psd) - band
    psd.clear()
    psd.insert(kept)
    cell.shapes(layer(layout, kit, "nwell_drw")).insert(band)
    found = faults(kit, written(layout, tmp_path, "ntap"), "bg_res")
    assert found == ["no ptap ring around the group; an ntap ring is drawn there"]


def test_ring_on_another_net_fails(kit, tmp_path):
    layout, cell = built(NPN8)
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text.string == "VSS":
                shapes.replace(shape, kdb.Text("VDD", shape.text.trans))
    found = faults(kit, written(layout, tmp_path, "net"), "bg_npn8")
    assert "the ring is on VDD, not VSS" in found


# the dummies
@pytest.mark.parametrize("path, name, device, row, column", [
    (NPN8, "bg_npn8", "npn13G2", 0, 7),      # an edge dummy
    (NPN8, "bg_npn8", "npn13G2", 16, 13),    # a corner dummy
    (Q3, "bg_q3", "npn13G2", 0, 1),          # an edge dummy beside Q3 units whose emitters are on VSS
    (RES, "bg_res", "rppd", 8, 82),          # the top dummy row one unit short
    (BANK, "bg_pmirror", "sg13_hv_pmos", 1, 0),   # the dummy that ends the bank's top row
    (BANK, "bg_pmirror", "sg13_hv_pmos", 0, 11),  # and the one that ends its bottom row
])
def test_removed_dummy_fails(kit, tmp_path, path, name, device, row, column):
    layout, cell = built(path)
    remove_unit(layout, cell, kit, device, row, column)
    found = faults(kit, written(layout, tmp_path, name), name)
    assert f"no unit at row {row}, column {column}" in found[0]


def test_bank_read_as_bordered_fails_on_its_units(kit):
    border = faults(kit, BANK, "bg_pmirror", Group("bank", "sg13_hv_pmos", "ntap", "VDD", "border"))
    assert len(border) == 20 and all("ends its column but is no dummy (on PG, VDD, " in fault for fault in border)


@pytest.mark.parametrize("net, says", [("TAIL", None), ("VDD", "the ring is on TAIL, not VDD")])
def test_pair_with_its_well_on_the_tail(kit, net, says):
    if not PAIR.is_file():
        pytest.fail(f"{PAIR} is not built: run make example first")
    found = faults(kit, PAIR, "pmos_pair", Group("P1 and P2", "sg13_hv_pmos", "ntap", net, "row_ends"))
    if says is None:
        assert found == []
    else:
        # the four end dummies sit on TAIL too, so they read as units on a VDD intent
        assert found[-1] == says and len(found) == 5
        assert all(fault.endswith("but is no dummy (on TAIL, TAIL, TAIL)") for fault in found[:-1])


@pytest.fixture(scope="module")
def nmos_pair(tmp_path_factory):
    return drawn_mos(tmp_path_factory, "nmos_pair")[0]


@pytest.mark.parametrize("dummy_net, faults_found", [("TAILN", 0), (None, 4), ("VSS", 4)])
def test_pair_with_its_dummies_on_its_tail_names_that_rail(kit, nmos_pair, dummy_net, faults_found):
    # the pair's dummies sit on its tail and its ring on VSS
    group = Group("M1 and M2", "sg13_hv_nmos", "ptap", "VSS", "row_ends", dummy_net)
    (report,) = check_cell(nmos_pair, Intent("nmos_pair", [group]), kit)
    assert len(report.faults) == faults_found and report.dummies == (4 if faults_found == 0 else 0)
    assert all(fault.endswith("but is no dummy (on TAILN, TAILN, TAILN)") for fault in report.faults)


def test_q3_without_its_top_row_of_dummies_fails(kit, tmp_path):
    layout, cell = built(Q3)
    for column in range(4):
        remove_unit(layout, cell, kit, "npn13G2", 3, column)
    found = faults(kit, written(layout, tmp_path, "bg_q3"), "bg_q3")
    assert found == [f"the unit at row 2, column {column} ends its column but is no dummy (on Q3, VSS)"
                     for column in (1, 2)]


def test_unit_with_its_emitter_on_the_ring_net_is_no_dummy(kit, tmp_path):
    output = tmp_path / "bg_q3.gds"
    run_klayout(ROOT / "tests/build_q3_variant.py", rows="Q3 Q3/Q3 Q3", border="no", output=output)
    (report,) = check_cell(output, Intent("bg_q3", [GROUP["bg_q3"]]), kit)
    assert report.dummies == 0 and len(report.faults) == 4
    assert all(fault.endswith("but is no dummy (on Q3, VSS)") for fault in report.faults)


@pytest.mark.parametrize("nets, dummy", [
    (("VSS", "VSS"), True),
    (("Q3", "VSS"), False),
    (("VSS", "Q3"), False),
    ((None, "VSS"), False),     # no base-collector metal found
])
def test_npn_dummy_needs_both_nets_on_the_ring_net(nets, dummy):
    report = check.GroupReport(GROUP["bg_q3"])
    check.check_units(report, [check.Site(0.0, 0.0, nets)])
    assert report.dummies == int(dummy)
    assert (report.faults == []) == dummy


@pytest.fixture(scope="module")
def row_ends(tmp_path_factory):
    return drawn_once(tmp_path_factory, "row_ends", ROOT / "tests/draw_resistor_array.py", rows=ROW_ENDS["rows"],
                      border="no", counts=json.dumps(ROW_ENDS["counts"]), nets=json.dumps(ROW_ENDS["nets"]),
                      device="rppd", w=0.5, l=2.8, bound=0.4, labels="yes")[0]


def test_row_ends_group(kit, row_ends, tmp_path):
    group = Group("pair", "rppd", "ptap", "VSS", "row_ends")
    (report,) = check_cell(row_ends, Intent("case", [group]), kit)
    assert report.faults == [] and (report.rows, report.columns, report.dummies) == (2, 5, 4)
    border = faults(kit, row_ends, "case", Group("pair", "rppd", "ptap", "VSS", "border"))
    assert border and all("ends its column but is no dummy" in fault for fault in border)
    layout, cell = built(row_ends)
    remove_unit(layout, cell, kit, "rppd", 1, 4)
    found = faults(kit, written(layout, tmp_path, "case"), "case", group)
    assert found == ["no unit at row 1, column 4 of the 2 x 5 grid"]


def test_cell_with_no_matched_group_passes(kit, tmp_path, capsys):
    intent = tmp_path / "none.toml"
    intent.write_text('cell = "bg_res"\n')
    assert check_cell(RES, read_intent(intent), kit) == []
    assert check.main([str(RES), str(intent)]) == 0
    assert "PASS  bg_res: no matched group" in capsys.readouterr().out


# missing and garbled inputs
GOOD = INTENTS["bg_res"].read_text() if INTENTS["bg_res"].is_file() else ""


@pytest.mark.parametrize("text, says", [
    (GOOD.replace('ring = "ptap"', 'ring = ""'), "names no ring"),
    (GOOD.replace('dummies = "border"', 'dummies = ""'), "names no dummies"),
    (GOOD.replace('ring = "ptap"\n', ""), "has no ring"),
    (GOOD.replace('dummies = "border"\n', ""), "has no dummies"),
    (GOOD.replace('net = "VSS"\n', ""), "has no net"),
    (GOOD.replace('device = "rppd"\n', ""), "has no device"),
    (GOOD.replace('ring = "ptap"', 'ring = "ntab"'), "ring must be one of"),
    (GOOD.replace('dummies = "border"', 'dummies = "ends"'), "dummies must be one of"),
    (GOOD.replace('device = "rppd"', 'device = "nokit_res"'), "device must be one of"),
    (GOOD.replace('net = "VSS"', "net = 0"), "must be a string"),
    (GOOD + 'colour = "red"\n', "unknown keys"),
    (GOOD.replace('cell = "bg_res"', ""), "names no cell"),
    (GOOD.replace("[[group]]", "[[group"), "is not TOML"),
    (GOOD + GOOD[GOOD.index("[[group]]"):].replace("core resistors", "second"), "two groups of one device"),
    (GOOD + 'dummy_net = ""\n', "dummy_net must name a net"),
    (GOOD + "dummy_net = 3\n", "dummy_net must name a net"),
])
def test_garbled_intent_fails(tmp_path, text, says):
    assert GOOD, "the intent file of bg_res is missing"
    path = tmp_path / "intent.toml"
    path.write_text(text)
    with pytest.raises(CheckError, match=says):
        read_intent(path)


def test_missing_inputs_fail(kit, tmp_path, capsys):
    with pytest.raises(CheckError, match="does not exist"):
        read_intent(tmp_path / "none.toml")
    with pytest.raises(CheckError, match="does not exist"):
        check_cell(tmp_path / "none.gds", Intent("bg_res", [GROUP["bg_res"]]), kit)
    with pytest.raises(CheckError, match="holds no cell nocell"):
        check_cell(RES, Intent("nocell", [GROUP["bg_res"]]), kit)
    with pytest.raises(CheckError, match="holds no emitter window"):
        check_cell(RES, Intent("bg_res", [Group("pair", "npn13G2", "ptap", "VSS", "border")]), kit)
    with pytest.raises(CheckError, match="holds no rhigh unit"):
        check_cell(RES, Intent("bg_res", [Group("chain", "rhigh", "ptap", "VSS", "border")]), kit)
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout")
    with pytest.raises(CheckError, match="cannot be read"):
        check_cell(garbled, Intent("bg_res", [GROUP["bg_res"]]), kit)
    assert check.main([str(tmp_path / "none.gds"), str(INTENTS["bg_res"])]) == 1
    assert "FAIL" in capsys.readouterr().out
