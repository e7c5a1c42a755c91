import importlib.util
from pathlib import Path

import pytest

import spice
from test_dynamic_benches import HELD_CELLS, held_nodes

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("standalone", ROOT / "blocks/bandgap/benches/standalone.py")
standalone = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(standalone)


def fake_core(vref):
    """A stand-in for bandgap_sf whose Vref is the given expression of temper and v(VDD)."""
    return "\n".join([
        HELD_CELLS, ".subckt bandgap_sf VDD VSS VREF", held_nodes(skip=("x", "vb")),
        f"Bref VREF VSS v={vref}",
        "Bx x VSS v=v(VREF) - 0.05",
        "Bvb vb VSS v=v(x) - 0.0531",
        "Rgate gate VSS 1k", "Rload VDD VSS 100k",
        ".ends bandgap_sf"])


def run_bench(bench, vref, folder, temp=27, vdd=3.3):
    try:
        body = standalone.bench_text(bench, "sf")
    except FileNotFoundError as missing:
        pytest.fail(str(missing))
    deck = "\n".join([f"{bench} bench on a stand-in core", *spice.model_lines(), f".temp {temp}",
                      f".param vdd={vdd}", fake_core(vref), body])
    return spice.run(deck, folder)


def test_tempco_of_a_known_bow_and_tilt(tmp_path):
    # 1 uV/K^2 about 42.5 C and 20 uV/K; the expected figures are computed below from the same curve
    output = run_bench("tempco", "0.6 + 1e-6 * (temper - 42.5) * (temper - 42.5) + 2e-5 * (temper - 42.5)", tmp_path)
    found = spice.figures(output, ("tc_ppm", "tilt_ppm", "curvature_ppm"))
    values = [0.6 + 1e-6 * (t / 4 - 40 - 42.5) ** 2 + 2e-5 * (t / 4 - 40 - 42.5) for t in range(661)]
    mean = sum(values) / len(values)
    box = (max(values) - min(values)) / (mean * 165) * 1e6
    assert found["tc_ppm"] == pytest.approx(box, rel=1e-3)
    assert found["tilt_ppm"] == pytest.approx(2e-5 * 165 / (mean * 165) * 1e6, rel=1e-3)
    assert found["curvature_ppm"] == pytest.approx(1e-6 * 82.5 ** 2 / (mean * 165) * 1e6, rel=1e-3)


def test_tilt_has_the_sign_of_the_slope(tmp_path):
    output = run_bench("tempco", "0.6 - 2e-5 * (temper - 42.5)", tmp_path)
    assert spice.figures(output, ("tilt_ppm",))["tilt_ppm"] < 0


def test_tempco_prints_nothing_for_a_stuck_core(tmp_path):
    output = run_bench("tempco", "0.2", tmp_path)
    with pytest.raises(spice.SpiceError):
        spice.figures(output, ("tc_ppm",))
    assert "left its working state" in output


def test_tempco_prints_nothing_when_one_temperature_leaves_the_working_state(tmp_path):
    output = run_bench("tempco", "0.6 + 0.5 * (temper > 99.9) * (temper < 100.1)", tmp_path)
    with pytest.raises(spice.SpiceError):
        spice.figures(output, ("tc_ppm",))


def test_line_of_a_known_slope(tmp_path):
    output = run_bench("line", "0.6 + 2e-3 * (v(VDD) - 1.8)", tmp_path)
    assert spice.figures(output, ("line_mv_per_v",))["line_mv_per_v"] == pytest.approx(2.0, rel=1e-4)


def test_line_ignores_the_start_below_1v8(tmp_path):
    # below 1.8 V the stand-in drops by 50 mV, which the start at 1.5 V must not count
    output = run_bench("line", "0.6 - 0.05 * (v(VDD) < 1.795)", tmp_path)
    assert spice.figures(output, ("line_mv_per_v",))["line_mv_per_v"] == pytest.approx(0.0, abs=1e-6)


def test_dc_prints_the_corner_supply_point(tmp_path):
    output = run_bench("dc", "0.5 + 0.01 * v(VDD)", tmp_path, vdd=2.5)
    assert spice.figures(output, ("vref_v",))["vref_v"] == pytest.approx(0.525, abs=1e-9)


def test_dc_prints_nothing_for_a_stuck_core(tmp_path):
    output = run_bench("dc", "0.2", tmp_path)
    with pytest.raises(spice.SpiceError):
        spice.figures(output, ("vref_v",))
    assert "not in its working state" in output


def test_dc_prints_nothing_for_a_latched_core(tmp_path):
    # one sample's continuation at -40 C and 3.6 V ended in the latched state near 2.45 V
    output = run_bench("dc", "2.45", tmp_path)
    with pytest.raises(spice.SpiceError):
        spice.figures(output, ("vref_v",))


@pytest.mark.parametrize("vref", ["0.399", "0.801"])
def test_dc_prints_nothing_for_a_core_just_outside_its_window(tmp_path, vref):
    with pytest.raises(spice.SpiceError):
        spice.figures(run_bench("dc", vref, tmp_path), ("vref_v",))


@pytest.mark.parametrize("vref", ["0.401", "0.799"])
def test_dc_prints_a_core_just_inside_its_window(tmp_path, vref):
    assert spice.figures(run_bench("dc", vref, tmp_path), ("vref_v",))["vref_v"] == pytest.approx(float(vref))
