import importlib.util
import re
import subprocess
from pathlib import Path

import pytest
from bg_npn8_pattern import NETS, PATTERN

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "blocks/bandgap/xschem"


def generator():
    spec = importlib.util.spec_from_file_location("bg_npn8_sch", XSCHEM / "bg_npn8_sch.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("cell", ["bg_npn8", "bg_q3"])
def test_committed_schematic_is_what_its_generator_types(cell):
    assert cell in generator().CELLS
    text = "\n".join(generator().lines(cell)) + "\n"
    assert (XSCHEM / f"{cell}.sch").read_text() == text


def test_netlist_holds_each_unit_of_the_pattern():
    netlist = (ROOT / "build/netlist/bg_npn8.spice").read_text()
    devices = re.findall(r"^Q\S+ (\S+) (\S+) (\S+) (\S+) npn13G2 le=900e-9 we=70.0n m=1$", netlist, re.M)
    expected = {}
    for _, _, device in PATTERN.units():
        base, emitter = NETS.get(device, ("VSS", "VSS"))
        key = (base, base, emitter, "VSS")
        expected[key] = expected.get(key, 0) + 1
    found = {}
    for key in devices:
        found[key] = found.get(key, 0) + 1
    assert found == expected
    assert ".subckt bg_npn8 BC1 E1 BC2 E2 VSS" in netlist


def test_committed_cells_are_what_their_generator_types(tmp_path):
    spec = importlib.util.spec_from_file_location("cells_sch", XSCHEM / "cells_sch.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.main(tmp_path)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written, "the generator wrote nothing"
    for name in written:
        assert (XSCHEM / name).read_text() == (tmp_path / name).read_text(), f"{name} differs from its generator's output"


def device_names(text):
    return re.findall(r"^C \{sg13g2_pr/[^}]*\} \S+ \S+ \S+ \S+ \{name=(\S+)", text, re.M)


def test_startup_fault_removes_both_injection_devices_and_nothing_else(tmp_path):
    patch = ROOT / "tests/faults/startup_injection.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    copy = tmp_path / "blocks/bandgap/xschem/bg_start.sch"
    copy.parent.mkdir(parents=True)
    copy.write_text((XSCHEM / "bg_start.sch").read_text())
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    before = device_names((XSCHEM / "bg_start.sch").read_text())
    after = device_names(copy.read_text())
    assert sorted(set(before) - set(after)) == ["INJECT_Q3_1", "INJECT_TAIL_1"]
    assert set(after) < set(before)


def test_startup_sits_on_the_core_nodes_it_drives():
    netlist = (ROOT / "build/netlist/sim/bandgap_sf.spice").read_text()
    assert re.search(r"^xstart VDD pg VSS q3 tail2 gate comp bg_start$", netlist, re.M)
    cell = re.search(r"^\.subckt bg_start .*?^\.ends", netlist, re.M | re.S)[0]
    assert re.search(r"^XINJECT_Q3_1 Q3 inject VDD VDD sg13_hv_pmos", cell, re.M)
    assert re.search(r"^XINJECT_TAIL_1 TAIL inject VDD VDD sg13_hv_pmos", cell, re.M)
    assert re.search(r"^XHOLD_1 GATE hold VSS VSS sg13_hv_nmos", cell, re.M)
    assert re.search(r"^XCOMP_CLAMP_1 COMP inject VDD VDD sg13_hv_pmos", cell, re.M)


def units_of(text):
    """Port line and each device's terminals with its sizes in um, counted."""
    ports = re.search(r"^\.subckt (.*)$", text, re.M)[1].split()
    found = {}
    for line in re.findall(r"^Q\S+ .*npn13G2.*$", text, re.M):
        fields = line.split()
        sizes = dict(field.split("=") for field in fields[6:] if field.split("=")[0] in ("le", "we"))
        key = tuple(fields[1:5]) + tuple(round(float(sizes[name].replace("u", "e-6").replace("n", "e-9")) * 1e6, 4)
                                         for name in ("le", "we"))
        found[key] = found.get(key, 0) + 1
    return ports, found


def test_library_netlist_agrees_with_the_schematic():
    from sg13prims.bjt import npn_netlist

    schematic = units_of((ROOT / "build/netlist/bg_npn8.spice").read_text())
    written = units_of(npn_netlist("bg_npn8", PATTERN, NETS))
    assert written == schematic
    assert sum(schematic[1].values()) == 238
