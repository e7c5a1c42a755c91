import math
from pathlib import Path

import pytest

import spice
from test_dynamic_benches import run_bench, stand_in

CASES = Path(__file__).resolve().parent / "cases"
TARGET = 0.5897

# the startup's inner nodes that the benches copy, with the injection gate at the supply and the hold
# device's gate at ground: both off
START = """
.subckt stand_in_start VDD VSS
Rinject inject @inject@ 1k
Rhold hold VSS 1k
.ends stand_in_start
"""


def start_core(points, inject="VDD", start=True):
    """A stand-in whose vref follows the given (us, V) points in a transient and sits at the working
    value in the dc runs."""
    pairs = " ".join(f"{time:g}u {volts:g}" for time, volts in points)
    body = [f"Vref VREF VSS dc {TARGET} pwl({pairs})", "Rgate gate VSS 1k"]
    if start:
        body.append("xstart VDD VSS stand_in_start")
    return START.replace("@inject@", inject) + stand_in("\n".join(body))


def recorded(name):
    points = []
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            time, volts = line.split()
            points.append((float(time), float(volts)))
    return points


def settling(tau_us, end=TARGET, stop=120):
    """Zero through the 1 us ramp, then an exponential approach to end."""
    times = [0, 1] + [1 + tau_us * step / 8 for step in range(1, 81)] + [stop]
    return [(time, 0 if time <= 1 else end * (1 - math.exp(-(time - 1) / tau_us))) for time in times]


def test_a_stuck_reference_prints_no_figure(tmp_path):
    output = run_bench("startup_fast", start_core(recorded("startup_stuck.txt")), tmp_path, vdd=3.3)
    with pytest.raises(spice.SpiceError):
        spice.figures(output, ("settle_us",))
    assert "outside 1 %" in output


def test_settling_during_the_slow_ramp_counts_as_zero(tmp_path):
    output = run_bench("startup_slow", start_core(recorded("startup_slow_early.txt")), tmp_path, vdd=3.3)
    assert spice.figures(output, ("settle_us",))["settle_us"] == 0


def test_a_known_settling_after_the_fast_ramp(tmp_path):
    # the approach leaves the 1 % band 5 us ln 100 after the ramp; the figure is the last step outside
    output = run_bench("startup_fast", start_core(settling(5.0)), tmp_path, vdd=3.3)
    assert spice.figures(output, ("settle_us",))["settle_us"] == pytest.approx(5 * math.log(100), abs=0.1)


def test_an_end_just_outside_the_band_prints_no_figure(tmp_path):
    output = run_bench("startup_fast", start_core(settling(2.0, end=TARGET * 0.989)), tmp_path, vdd=3.3)
    with pytest.raises(spice.SpiceError):
        spice.figures(output, ("settle_us",))


def test_an_end_just_inside_the_band_prints_a_figure(tmp_path):
    # 0.9 % low: inside the band from 2 us ln 1000 after the ramp
    output = run_bench("startup_fast", start_core(settling(2.0, end=TARGET * 0.991)), tmp_path, vdd=3.3)
    expected = 2.0 * math.log(1 / (1 - 0.99 / 0.991))
    assert spice.figures(output, ("settle_us",))["settle_us"] == pytest.approx(expected, abs=0.1)


def test_the_residual_sees_an_injection_gate_left_on(tmp_path):
    points = settling(2.0)
    off = spice.figures(run_bench("startup_slow", start_core(points), tmp_path / "off", vdd=3.3), ("residual_ua",))
    on = spice.figures(run_bench("startup_slow", start_core(points, inject="VSS"), tmp_path / "on", vdd=3.3),
                       ("residual_ua",))
    assert off["residual_ua"] < 1e-3 < 1 < on["residual_ua"]


def test_a_core_without_a_startup_fails_the_bench(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.figures(run_bench("startup_fast", start_core(settling(2.0), start=False), tmp_path, vdd=3.3),
                      ("settle_us",))
