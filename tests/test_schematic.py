import importlib.util
import re
from pathlib import Path

from bg_npn8_pattern import NETS, PATTERN

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "blocks/bandgap/xschem"


def generator():
    spec = importlib.util.spec_from_file_location("bg_npn8_sch", XSCHEM / "bg_npn8_sch.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_schematic_is_what_its_generator_types():
    text = "\n".join(generator().lines()) + "\n"
    assert (XSCHEM / "bg_npn8.sch").read_text() == text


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
