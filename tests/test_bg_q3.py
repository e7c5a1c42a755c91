import dataclasses
import re
import tomllib

import klayout.db as kdb
import pytest
from conftest import ROOT, drawn_once, texts

from bg_q3_pattern import COUNTS, NETS, PATTERN
from sg13prims.bjt import compare_to_pattern, npn_netlist, read_emitters


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    output, _ = drawn_once(tmp_path_factory, "bg_q3", ROOT / "blocks/bandgap/layout/bg_q3.py")
    layout = kdb.Layout()
    layout.read(str(output))
    return layout, layout.top_cell()


@pytest.fixture(scope="module")
def emitters(kit, drawn):
    layout, cell = drawn
    return read_emitters(layout, cell, kit)


def test_every_unit_is_on_its_pattern_nets(emitters):
    assert compare_to_pattern(emitters, PATTERN, NETS) == []
    found = {}
    for emitter in emitters:
        key = (emitter.base_collector, emitter.net)
        found[key] = found.get(key, 0) + 1
    assert found == {("Q3", "VSS"): 4, ("VSS", "VSS"): 12}


def test_emitters_alone_do_not_tell_q3_from_its_dummies(emitters):
    assert {emitter.net for emitter in emitters} == {"VSS"}


def test_q3_centroid_is_the_array_centre(emitters):
    def centroid(chosen):
        return (sum(e.x for e in chosen) / len(chosen), sum(e.y for e in chosen) / len(chosen))

    units = [emitter for emitter in emitters if emitter.base_collector == "Q3"]
    assert PATTERN.centroid_error() == 0.0
    assert centroid(units) == pytest.approx(centroid(emitters), abs=1e-3)


def test_unit_swapped_with_a_dummy_is_caught(emitters):
    swapped = list(emitters)
    unit = next(index for index, emitter in enumerate(swapped) if emitter.base_collector == "Q3")
    dummy = next(index for index, emitter in enumerate(swapped) if emitter.base_collector == "VSS")
    swapped[unit] = dataclasses.replace(swapped[unit], base_collector="VSS")
    swapped[dummy] = dataclasses.replace(swapped[dummy], base_collector="Q3")
    faults = compare_to_pattern(swapped, PATTERN, NETS)
    assert len(faults) == 2 and all("where" in fault for fault in faults)


def test_pins_are_q3_and_vss(kit, drawn):
    layout, cell = drawn
    assert texts(layout, cell, kit, "metal4") == {"Q3"}
    assert texts(layout, cell, kit, "metal1") == {"VSS"}


def test_unit_count_is_the_analysis_value():
    values = tomllib.loads((ROOT / "blocks/bandgap/analysis/values.toml").read_text())
    assert COUNTS == {"Q3": values["cells"]["bg_q3"]["q3_units"]}


def test_schematic_netlist_holds_the_units_and_dummies_of_the_pattern():
    netlist = (ROOT / "build/netlist/bg_q3.spice").read_text()
    found = sorted(re.findall(r"^Q\S+ (\S+ \S+ \S+ \S+) npn13G2 le=900e-9 we=70.0n m=1$", netlist, re.M))
    written = sorted(" ".join(line.split()[1:5]) for line in npn_netlist("bg_q3", PATTERN, NETS).splitlines()[1:-1])
    assert found == written and len(found) == 16
    assert ".subckt bg_q3 Q3 VSS" in netlist
