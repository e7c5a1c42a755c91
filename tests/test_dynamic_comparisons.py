import importlib.util
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import spice

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("standalone", ROOT / "blocks/bandgap/benches/standalone.py")
standalone = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(standalone)

TYPICAL = ("tt", "typ", "typ", 27)
# geometric above the first point, where the output resistance falls fastest
LOADS = (0.0, 10e-6, 50e-6, 250e-6, 1e-3)


def figures(bench, folder, names, vdd, params=None):
    try:
        deck = standalone.deck(bench, "sf", *TYPICAL, vdd, params=params, form="short")
    except FileNotFoundError as missing:
        pytest.fail(str(missing))
    return spice.figures(spice.run(deck, folder), names)


def test_load_regulation_against_the_integrated_output_resistance(tmp_path):
    def resistance(load):
        return figures("zout", tmp_path / f"zout_{load:g}", ("zout_ohm",), 2.5, {"iload": f"{load:g}"})["zout_ohm"]
    with ThreadPoolExecutor(2) as pool:
        load_run = pool.submit(figures, "load", tmp_path / "load", ("load_mv_per_ma", "vref_noload_v", "vref_1ma_v"),
                               2.5)
        ohms = list(pool.map(resistance, LOADS))
        load = load_run.result()

    # sourcing current lowers vref by the integral of the output resistance over the load
    integral = sum((low + high) / 2 * (LOADS[index + 1] - LOADS[index])
                   for index, (low, high) in enumerate(zip(ohms, ohms[1:])))
    step = load["vref_1ma_v"] - load["vref_noload_v"]
    assert min(ohms) > 0
    assert step == pytest.approx(-integral, rel=0.25)
    assert load["load_mv_per_ma"] == pytest.approx(integral * 1e3, rel=0.25)


@pytest.mark.long
def test_psrr_at_100_hz_against_a_tone(tmp_path):
    with ThreadPoolExecutor(2) as pool:
        tone_run = pool.submit(figures, "tone", tmp_path / "tone", ("tone_psrr_db",), 3.3)
        small_signal = figures("psrr", tmp_path / "psrr", ("psrr_db",), 3.3)["psrr_db"]
        tone = tone_run.result()["tone_psrr_db"]
    # a factor of 2 in the ripple is 6 dB
    assert tone == pytest.approx(small_signal, abs=2.0)


def test_unity_gain_against_the_hand_estimate(tmp_path):
    hand = tomllib.loads((ROOT / "blocks/bandgap/analysis/values.toml").read_text())["loop"]["ugf_khz"]
    found = figures("loop", tmp_path / "loop", ("ugf_khz", "pm_deg"), 2.5, {"iload": "0", "cload": "0"})
    assert 0.7 < found["ugf_khz"] / hand < 1.4
