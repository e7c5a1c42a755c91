import math
from pathlib import Path

import pytest

import spice
from test_branch import read_table, write_raw
from test_dynamic_benches import run_bench, stand_in, standalone
from test_startup_benches import START

CASES = Path(__file__).resolve().parent / "cases"
render = standalone.render


def recording(name, folder, change=None):
    """A recorded table written back as a raw file, with change applied to its names and points first."""
    names, points = read_table(CASES / f"{name}.txt")
    if change:
        change(names, points)
    return write_raw(folder / f"{name}.raw", names, points)


def shifted(node, offset=0.0, last=None):
    """A change that moves one column by offset, or sets its last point."""
    def change(names, points):
        column = names.index(node)
        for point in points:
            point[column] += offset
        if last is not None:
            points[-1][column] = last
    return change


def judged(sweep, ramp, folder, bench="startup_slow"):
    """The reading of the continuation and the judgement of the ramp of a startup bench, run by ngspice on a
    recorded sweep and a recorded ramp alone; reading follows the branch check, as settle.part sets it for a
    sweep on one branch."""
    table = dict(render.fields("sf", "short"), loop_subckt="", coreloop_subckt="")
    parts = render.bench_table(f"{bench}.sp", table)
    # batch mode fails a deck that simulates nothing, though the parts read only the recordings
    deck = "\n".join(["startup target on recorded vectors", "Rnone none 0 1", ".control", "op", "set working = 1",
                      f"load {sweep}", "let branch_end = length(v(vref)) - 1", "let branch_start = branch_end - 4",
                      "let gate_checked = 1", parts["branch"], "set reading = $branch", parts["continuation"],
                      f"load {ramp}", parts["ramp_end"], ".endc", ".end", ""])
    return spice.run(deck, folder / "run")


def figures(output):
    return spice.figures(output, ("settle_us", "residual_ua", "target_from_ramp"))


def no_figure(output):
    with pytest.raises(spice.SpiceError, match="no figure for residual_ua, settle_us"):
        figures(output)
    assert spice.figures(output, ("target_from_ramp",))["target_from_ramp"] == 0


def fast_ramp(folder, end, tau_us=5.0, q3=0.634, tail=0.0):
    """A 1 us ramp to zero, then an exponential approach to end with a linear tail of the given slope in V/s,
    in 50 ns steps to 120 us."""
    names = ["time", "v(vref)", "v(xdut.q3)", "i(vcopyq3)", "i(vcopytail)", "i(vcopyhold)", "i(vcopycomp)"]
    points = []
    for step in range(2401):
        time = step * 50e-9
        vref = 0 if time <= 1e-6 else end * (1 - math.exp(-(time - 1e-6) / (tau_us * 1e-6))) + tail * (time - 120e-6)
        points.append([time, vref, q3 if time > 1e-6 else 0, 4e-15, 8e-15, 0, 1e-15])
    return write_raw(folder / "fast.raw", names, points)


# the continuation and the ramp of the ss_cold case

def test_a_continuation_inside_the_range_gives_the_target(tmp_path):
    found = figures(judged(recording("startup_sweep_inside", tmp_path), recording("startup_ramp_settled", tmp_path),
                           tmp_path))
    assert found["target_from_ramp"] == 0 and found["settle_us"] == 0
    assert found["residual_ua"] == pytest.approx(1.3e-8, rel=1e-3)


def test_the_target_is_the_continuations_end_not_the_ramps(tmp_path):
    # the continuation moved to 0.5950 V: the ramp's end at 0.6012 V lies 1.04 % above it
    sweep = recording("startup_sweep_inside", tmp_path, shifted("v(vref)", -0.006))
    output = judged(sweep, recording("startup_ramp_settled", tmp_path), tmp_path)
    no_figure(output)
    assert "outside 1 % of its target" in output


def test_a_continuation_above_the_range_takes_the_settled_ramp(tmp_path):
    output = judged(recording("startup_sweep_high", tmp_path), recording("startup_ramp_settled", tmp_path), tmp_path)
    found = figures(output)
    assert found["target_from_ramp"] == 1 and found["settle_us"] == 0
    assert "continuation ended outside the working range, at 0.8345 V" in output


def test_a_ramp_that_ends_where_the_continuation_did_prints_no_figure(tmp_path):
    output = judged(recording("startup_sweep_high", tmp_path), recording("startup_ramp_high", tmp_path), tmp_path)
    no_figure(output)
    assert "outside a working state, at 0.8345 V" in output


def test_a_ramp_still_drifting_at_its_end_prints_no_figure(tmp_path):
    output = judged(recording("startup_sweep_high", tmp_path), recording("startup_ramp_drifting", tmp_path),
                    tmp_path)
    no_figure(output)
    assert "moving by 2400 uV over its last tenth" in output


def test_a_sweep_that_was_not_read_prints_no_figure_whatever_the_ramp(tmp_path):
    # alternate points 1 mV apart: off one branch, and settle.part read no state from it
    def alternate(names, points):
        column = names.index("v(vref)")
        for count, point in enumerate(points):
            point[column] += 1e-3 if count % 2 else 0
    sweep = recording("startup_sweep_high", tmp_path, alternate)
    no_figure(judged(sweep, recording("startup_ramp_settled", tmp_path), tmp_path))


def test_the_settling_is_timed_against_the_ramps_end(tmp_path):
    # the approach leaves the 1 % band of its own end 5 us ln 100 after the ramp
    found = figures(judged(recording("startup_sweep_high", tmp_path), fast_ramp(tmp_path, 0.6012), tmp_path,
                           bench="startup_fast"))
    assert found["target_from_ramp"] == 1
    assert found["settle_us"] == pytest.approx(5 * math.log(100), abs=0.06)


# limits of the continuation's working range

@pytest.mark.parametrize("node, value, end, from_ramp", [
    ("v(vref)", 0.8005, 0.7995, 1), ("v(vref)", 0.7995, 0.7995, 0), ("v(vref)", 0.3995, 0.4005, 1),
    ("v(vref)", 0.4005, 0.4005, 0), ("v(xdut.q3)", 0.2995, 0.6010, 1), ("v(xdut.q3)", 0.3005, 0.6010, 0)])
def test_a_continuation_just_past_each_limit_leaves_the_target_to_the_ramp(tmp_path, node, value, end, from_ramp):
    # the ramp ends inside the working range and within 1 % of the continuation, so either target gives a figure
    names, points = read_table(CASES / "startup_sweep_inside.txt")
    sweep = recording("startup_sweep_inside", tmp_path, shifted(node, value - points[-1][names.index(node)]))
    found = figures(judged(sweep, fast_ramp(tmp_path, end), tmp_path, bench="startup_fast"))
    assert found["target_from_ramp"] == from_ramp


# limits of the ramp's end state

@pytest.mark.parametrize("end, q3, printed", [
    (0.8005, 0.634, False), (0.7995, 0.634, True), (0.3995, 0.634, False), (0.4005, 0.634, True),
    (0.6012, 0.2995, False), (0.6012, 0.3005, True)])
def test_a_ramp_ending_just_past_each_limit_gives_no_target(tmp_path, end, q3, printed):
    output = judged(recording("startup_sweep_high", tmp_path), fast_ramp(tmp_path, end, q3=q3), tmp_path,
                    bench="startup_fast")
    if printed:
        assert figures(output)["target_from_ramp"] == 1
    else:
        no_figure(output)


@pytest.mark.parametrize("q3, printed", [(0.2995, False), (0.3005, True)])
def test_a_ramp_within_1_percent_of_the_dc_target_must_end_in_a_working_state(tmp_path, q3, printed):
    output = judged(recording("startup_sweep_inside", tmp_path), fast_ramp(tmp_path, 0.6012, q3=q3), tmp_path,
                    bench="startup_fast")
    if printed:
        assert figures(output)["target_from_ramp"] == 0
    else:
        no_figure(output)


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("drift, printed", [(50.5e-6, False), (49.5e-6, True)])
def test_a_ramp_drifting_just_past_50_uv_over_its_last_tenth_gives_no_target(tmp_path, direction, drift, printed):
    # a linear tail over the last 12 us of the 120 us run, rising or falling
    output = judged(recording("startup_sweep_high", tmp_path),
                    fast_ramp(tmp_path, 0.6012, tail=direction * drift / 12e-6), tmp_path, bench="startup_fast")
    if printed:
        assert figures(output)["target_from_ramp"] == 1
    else:
        no_figure(output)


# missing and garbled recordings

def test_a_missing_ramp_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice reported"):
        figures(judged(recording("startup_sweep_high", tmp_path), tmp_path / "absent.raw", tmp_path))


def test_a_missing_sweep_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice reported"):
        figures(judged(tmp_path / "absent.raw", recording("startup_ramp_settled", tmp_path), tmp_path))


def test_a_garbled_ramp_fails(tmp_path):
    text = recording("startup_ramp_settled", tmp_path).read_text()
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text[:len(text) // 2].replace("\t6.", "\tsix."))
    with pytest.raises(spice.SpiceError, match="ngspice reported"):
        figures(judged(recording("startup_sweep_high", tmp_path), garbled, tmp_path))


def test_a_garbled_recording_fails(tmp_path):
    lines = (CASES / "startup_ramp_settled.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:6] + [lines[6].rsplit(" ", 1)[0]] + lines[7:]))
    with pytest.raises(ValueError):
        read_table(tmp_path / "short.txt")


# the whole bench on a stand-in core whose continuation ends at 0.8345 V

def high_core():
    pairs = " ".join(f"{time:g}u {0 if time <= 1 else 0.6012 * (1 - math.exp(-(time - 1) / 5)):g}"
                     for time in [0, 1] + [1 + step / 8 for step in range(1, 400)] + [120])
    return START.replace("@inject@", "VDD") + stand_in("\n".join(
        [f"Vref VREF VSS dc 0.8345 pwl({pairs})", "Rgate gate VSS 1k", "xstart VDD VSS stand_in_start"]))


def test_the_unloaded_bench_takes_its_target_from_the_ramp(tmp_path):
    output = run_bench("startup_fast", high_core(), tmp_path, vdd=3.3)
    found = spice.figures(output, ("settle_us", "target_from_ramp"))
    assert found["target_from_ramp"] == 1
    assert found["settle_us"] == pytest.approx(5 * math.log(100), abs=0.2)


def test_the_loaded_bench_cannot_size_its_load_from_a_continuation_outside_the_range(tmp_path):
    output = run_bench("startup_fast_loaded", high_core(), tmp_path, vdd=3.3)
    with pytest.raises(spice.SpiceError):
        spice.figures(output, ("settle_us",))
    assert "gives no value to size the load from" in output
