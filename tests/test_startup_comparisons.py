import importlib.util
import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from conftest import built_once

import spice

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("standalone", ROOT / "blocks/bandgap/benches/standalone.py")
standalone = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(standalone)

TYPICAL = ("tt", "typ", "typ", 27, 3.3)


def figures(bench, folder, names):
    try:
        deck = standalone.deck(bench, "sf", *TYPICAL, form="short")
    except FileNotFoundError as missing:
        pytest.fail(str(missing))
    return spice.figures(spice.run(deck, folder), names)


@pytest.fixture(scope="module")
def typical_runs(tmp_path_factory):
    def run(folder):
        with ThreadPoolExecutor(2) as pool:
            start = pool.submit(figures, "startup_fast", folder / "startup_fast", ("settle_us", "residual_ua"))
            core = pool.submit(figures, "coreloop", folder / "coreloop", ("ugf_khz",))
            return start.result(), core.result()
    return tuple(built_once(tmp_path_factory, "startup_tt", run)[1])


def values():
    return tomllib.loads((ROOT / "blocks/bandgap/analysis/values.toml").read_text())


def test_residual_against_the_startup_alone(typical_runs):
    # the analysis runs the startup by itself with the core's nodes as sources; with 0.7 V of overdrive
    # the comparator leaves the injection gate at VDD, so both see the off-state leakage of the same devices
    start, _ = typical_runs
    expected = values()["startup"]["residual_na"]
    assert 0.7 < start["residual_ua"] * 1e3 / expected < 1.4


def settle_estimate(table, core_ugf_khz):
    """A lower bound for the fast ramp's settling: opamp2's capacitor charged to its second stage's VGS
    by the injected tail current, opamp1's Miller capacitor slewed by its tail through one VSG once the
    hold lets go, then ln 100 time constants of the slower loop."""
    startup, loop = table["startup"], table["loop"]
    core_on = startup["c1_pf"] * startup["drive2_vgs_v"] / startup["inject_tail_ua"]
    release = loop["cc_pf"] * startup["drive1_vsg_v"] / startup["tail1_ua"]
    slowest = min(core_ugf_khz, loop["ugf_khz"]) * 1e3
    return core_on + release + math.log(100) / (2 * math.pi * slowest) * 1e6


def test_fast_ramp_settling_against_the_dominant_time_constants(typical_runs):
    start, core = typical_runs
    estimate = settle_estimate(values(), core["ugf_khz"])
    # the estimate leaves out the overshoot and the injected current that the pair does not steer into
    # opamp2's capacitor, so it lies below the figure; a factor of 2 either way falls outside
    assert 1.0 <= start["settle_us"] / estimate < 2.0


def test_settle_estimate_of_known_values():
    table = {"startup": {"c1_pf": 30.0, "drive2_vgs_v": 0.6, "inject_tail_ua": 18.0, "drive1_vsg_v": 1.0,
                         "tail1_ua": 1.0},
             "loop": {"cc_pf": 5.0, "ugf_khz": 100.0}}
    slow = math.log(100) / (2 * math.pi * 50e3) * 1e6
    assert settle_estimate(table, 50.0) == pytest.approx(1.0 + 5.0 + slow)
    # the slower loop counts, in either order
    assert settle_estimate(table, 200.0) == pytest.approx(1.0 + 5.0 + slow * 0.5)
