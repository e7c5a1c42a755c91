import importlib.util
import tomllib
from pathlib import Path

import pytest

import spice

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("standalone", ROOT / "blocks/bandgap/benches/standalone.py")
standalone = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(standalone)


def test_schematic_agrees_with_the_hand_analysis(tmp_path):
    core = tomllib.loads((ROOT / "blocks/bandgap/analysis/values.toml").read_text())["core"]
    try:
        point = standalone.measure("dc", "sf", ("tt", "tt", "typ", "typ", 27, 3.3), tmp_path)
    except FileNotFoundError as missing:
        pytest.fail(str(missing))
    assert point["vref_v"] == pytest.approx(core["vref_v"], rel=0.01)
    assert point["iptat_ua"] == pytest.approx(core["iptat_ua"], rel=0.02)
    assert point["ictat_ua"] == pytest.approx(core["ictat_ua"], rel=0.02)
    # the output device's share of the string at zero load is I_PTAT - I_CTAT / m, sign included
    assert point["bias_ua"] == pytest.approx(core["iptat_ua"] - core["ictat_ua"] / core["m"], rel=0.05)


def test_a_missing_netlist_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(standalone, "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError):
        standalone.deck("dc", "sf", "tt", "typ", "typ", 27, 3.3)


def test_a_bench_that_prints_nothing_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.figures("dc: the core is not in its working state\n", standalone.FIGURES["dc"])
