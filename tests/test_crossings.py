import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks/bandgap/benches"))

import crossings  # noqa: E402
import live  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NAMES = [name for name, *_ in crossings.CROSSINGS]
SAMPLE = ("a wrong state", ("dc", "rampop"), "ff_bcs_wcs_cold", 10, None, (("dc", "ff_bcs_wcs_cold_sample_10"),))
STALL = ("a stall", ("startup_slow",), "ss_cold", 20, 7070, (("startup_slow", "ss_cold_sample_70700010"),))


def command_log(folder, **figures):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def deck_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_run_folders_are_read_with_the_longest_crossing_name():
    assert crossings.point_of("ff_cold_3v6_cload_1n_vdd_2.5", NAMES) == ("ff_cold_3v6", {"cload": "1n", "vdd": "2.5"})
    assert crossings.point_of("ss_cold_3v6", NAMES + ["ss_cold"]) == ("ss_cold_3v6", {})
    assert crossings.point_of("fs_cold_sample_20260001", ["fs_cold"]) == ("fs_cold", {"sample": "20260001"})


@pytest.mark.parametrize("name", ["ff_cold_3v6_colour_red", "ff_cold_3v6_cload", "nokit_cold"])
def test_a_garbled_run_folder_fails(name):
    with pytest.raises(ValueError):
        crossings.point_of(name, NAMES)


@pytest.mark.parametrize("order", [(1.5, 0.5), (0.5, 1.5)])
def test_the_worst_run_is_picked_in_either_order(tmp_path, order):
    for load, settle in zip(("0", "1n"), order):
        command_log(tmp_path / "spec/loadstep" / f"tt_cold_3v6_cload_{load}_vdd_2.5", settle_us=settle)
    found = crossings.collect(tmp_path, NAMES)
    assert crossings.pick(found, "loadstep", "tt_cold_3v6", "settle_us") == 1.5
    assert crossings.pick(found, "loadstep", "tt_cold_3v6", "settle_us", min) == 0.5
    assert crossings.pick(found, "loadstep", "tt_cold_3v6", "settle_us", cload="1n") == order[1]


def test_a_run_without_a_figure_makes_the_cell_say_so(tmp_path):
    command_log(tmp_path / "spec/psrr/tt_cold_3v6", psrr_db=60.0)
    (tmp_path / "spec/psrr/tt_cold_3v6_cload_1n").mkdir(parents=True)
    found = crossings.collect(tmp_path, NAMES)
    assert crossings.pick(found, "psrr", "tt_cold_3v6", "psrr_db", min) == "no figure"
    assert crossings.pick(found, "psrr", "ff_cold_3v6", "psrr_db") == "not run"


def test_the_spread_and_the_highest_current_of_the_samples(tmp_path):
    for sample, (vref, current) in enumerate([(0.59, 36.0), (0.60, 35.0), (0.61, 37.5)], 1):
        command_log(tmp_path / f"spec/dc/fs_cold_sample_{sample}", vref_v=vref, iq_ua=current)
    (tmp_path / "spec/dc/fs_cold_sample_4").mkdir(parents=True)
    spread, highest, lost = crossings.samples(crossings.collect(tmp_path, ["fs_cold"]), "fs_cold")
    assert spread == pytest.approx(0.01 / 0.60 * 100, rel=1e-6)
    assert (highest, lost) == (37.5, 1)


def test_the_recorded_wrong_state_is_judged_as_the_repair_sees_it(tmp_path):
    name = "ff_bcs_wcs_cold_sample_10"
    command_log(tmp_path / "old_dc" / name, vref_v=0.69239, iq_ua=40.03)
    command_log(tmp_path / "dc" / name, vref_v=0.59429, iq_ua=36.142, settled=1, way=0)
    command_log(tmp_path / "rampop" / name, vref_v=0.59430, iq_ua=36.141)
    rows, failures = live.judge(SAMPLE, tmp_path)
    assert failures == [] and len(rows) == 1


@pytest.mark.parametrize("vref, current", [(0.59535, 36.141), (0.59325, 36.141), (0.59430, 36.351), (0.59430, 35.931)])
def test_a_repaired_reading_just_past_either_bound_fails(tmp_path, vref, current):
    name = "ff_bcs_wcs_cold_sample_10"
    command_log(tmp_path / "old_dc" / name, vref_v=0.69239, iq_ua=40.03)
    command_log(tmp_path / "dc" / name, vref_v=vref, iq_ua=current)
    command_log(tmp_path / "rampop" / name, vref_v=0.59430, iq_ua=36.141)
    assert len(live.judge(SAMPLE, tmp_path)[1]) == 1


def test_an_old_bench_that_no_longer_misbehaves_fails_loudly(tmp_path):
    name = "ff_bcs_wcs_cold_sample_10"
    command_log(tmp_path / "old_dc" / name, vref_v=0.59480, iq_ua=36.14)
    command_log(tmp_path / "dc" / name, vref_v=0.59429, iq_ua=36.142)
    command_log(tmp_path / "rampop" / name, vref_v=0.59430, iq_ua=36.141)
    assert "no longer misbehaves" in live.judge(SAMPLE, tmp_path)[1][0]


def test_a_recorded_stall_of_the_old_bench_and_a_figure_of_the_new(tmp_path):
    name = "ss_cold_sample_70700010"
    deck_log(tmp_path / "old_startup_slow" / name, (CASES / "abort_slow_ramp.out").read_text())
    command_log(tmp_path / "startup_slow" / name, settle_us=0.0, residual_ua=4e-9, way=2)
    rows, failures = live.judge(STALL, tmp_path)
    assert failures == [] and rows[0][3] == ("stopped", "transient")


def test_missing_runs_fail(tmp_path):
    failures = live.judge(STALL, tmp_path)[1]
    assert len(failures) == 2 and "left no log" in failures[0] and "no figure" in failures[1]


def test_a_later_run_takes_the_place_of_the_first(tmp_path):
    (tmp_path / "run/spec/load/ff_wcs_cold_vdd_2.5").mkdir(parents=True)
    command_log(tmp_path / "run-load/spec/load/ff_wcs_cold_vdd_2.5", load_mv_per_ma=0.0026)
    first = crossings.collect(tmp_path / "run", NAMES)
    both = crossings.collect([tmp_path / "run", tmp_path / "run-load"], NAMES)
    assert crossings.pick(first, "load", "ff_wcs_cold", "load_mv_per_ma") == "no figure"
    assert crossings.pick(both, "load", "ff_wcs_cold", "load_mv_per_ma") == 0.0026
