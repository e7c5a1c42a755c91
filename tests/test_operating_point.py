import tomllib
from pathlib import Path

import pytest

import spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "build/benches/sf"
NETLIST = ROOT / "build/netlist/sim/bandgap_sf.spice"
FIGURES = ("vref_v", "iptat_ua", "ictat_ua", "iq_ua", "bias_ua")


def schematic_point(folder):
    """The dc bench on the sf schematic at tt, 27 C and 3.3 V, run here without signoff."""
    for path in (BENCHES / "dc.sp", BENCHES / "release.inc", NETLIST):
        if not path.is_file():
            pytest.fail(f"{path} is not built: run make netlists benches first")
    body = (BENCHES / "dc.sp").read_text().split("\n", 1)[1]
    body = body.replace(".include release.inc", (BENCHES / "release.inc").read_text())
    deck = "\n".join(["bandgap sf at tt for the one-point comparison", *spice.model_lines("tt", "typ", "typ"),
                      ".temp 27", ".param vdd=3.3", f".include {NETLIST}", body])
    return spice.figures(spice.run(deck, folder), FIGURES)


def test_schematic_agrees_with_the_hand_analysis(tmp_path):
    core = tomllib.loads((ROOT / "blocks/bandgap/analysis/values.toml").read_text())["core"]
    point = schematic_point(tmp_path)
    assert point["vref_v"] == pytest.approx(core["vref_v"], rel=0.01)
    assert point["iptat_ua"] == pytest.approx(core["iptat_ua"], rel=0.02)
    assert point["ictat_ua"] == pytest.approx(core["ictat_ua"], rel=0.02)
    # the zero-load bias of the output device's string is I_PTAT - I_CTAT / m, with its sign
    assert point["bias_ua"] == pytest.approx(core["iptat_ua"] - core["ictat_ua"] / core["m"], rel=0.05)
