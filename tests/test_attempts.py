import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks/bandgap/benches"))

import attempts  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
# a bench with a sweep and a ramp
DECK = """bench
xdut vdd 0 vref bandgap_sf
.control
dc vdd 1.5 3.6 0.01
option reltol=1e-3
tran 5u 10.2m 0 5u
.endc
"""


def recorded(name):
    return (CASES / name).read_text()


def played(*logs):
    """A stand-in for ngspice that answers each run with the next recorded log, and keeps the decks."""
    decks = []

    def simulate(text, folder):
        decks.append(text)
        return logs[len(decks) - 1]
    return simulate, decks


@pytest.mark.parametrize("name, kind", [("abort_dc_sweep.out", "sweep"), ("abort_startup_sweep.out", "sweep"),
                                        ("abort_held_sweep.out", "sweep"), ("abort_slow_ramp.out", "transient"),
                                        ("ended_dc.out", None)])
def test_each_recorded_log_is_read_as_the_stop_it_shows(name, kind):
    assert attempts.stopped(recorded(name)) == kind


def test_a_missing_log_fails():
    with pytest.raises(attempts.BenchError):
        attempts.stopped("")


def test_a_log_cut_before_the_end_fails():
    text = recorded("ended_dc.out")
    with pytest.raises(attempts.BenchError):
        attempts.stopped(text[:text.index(attempts.ENDED)])


def test_an_error_of_the_deck_itself_fails_without_a_retry():
    with pytest.raises(attempts.BenchError, match="no such vector"):
        attempts.stopped(recorded("ended_dc.out").replace("settled = 0", "Error: no such vector v(xdut.q9)"))


def test_a_run_that_ends_is_not_tried_again():
    simulate, decks = played(recorded("ended_dc.out"))
    way, _ = attempts.attempt(DECK, Path("unused"), simulate)
    assert (way, len(decks)) == (0, 1)


def test_a_stopped_sweep_goes_on_to_the_shunt():
    simulate, decks = played(recorded("abort_dc_sweep.out"), recorded("ended_dc.out"))
    way, _ = attempts.attempt(DECK, Path("unused"), simulate)
    assert way == 2 and ".options rshunt=1e12" in decks[1] and "rshunt" not in decks[0]


def test_a_stalled_ramp_is_tried_with_a_finer_step_before_the_shunt():
    simulate, decks = played(recorded("abort_slow_ramp.out"), recorded("ended_dc.out"))
    way, _ = attempts.attempt(DECK, Path("unused"), simulate)
    assert way == 1 and "tran 1e-06 10.2m 0 1e-06" in decks[1] and "option reltol=1e-4" in decks[1]
    assert "tran 5u 10.2m 0 5u" in decks[0] and "rshunt" not in decks[1]


def test_a_deck_without_a_transient_skips_the_finer_step():
    simulate, decks = played(recorded("abort_slow_ramp.out"), recorded("ended_dc.out"))
    way, _ = attempts.attempt(DECK.replace("tran 5u 10.2m 0 5u\n", ""), Path("unused"), simulate)
    assert way == 2 and len(decks) == 2


def test_the_stops_seen_decide_the_ways_whatever_their_order():
    logs = (recorded("abort_dc_sweep.out"), recorded("abort_slow_ramp.out"), recorded("ended_dc.out"))
    simulate, decks = played(logs[0], logs[2])
    assert attempts.attempt(DECK, Path("unused"), simulate)[0] == 2
    simulate, decks = played(logs[1], logs[0], logs[2])
    assert attempts.attempt(DECK, Path("unused"), simulate)[0] == 2
    simulate, decks = played(logs[1], logs[2])
    assert attempts.attempt(DECK, Path("unused"), simulate)[0] == 1


def test_a_deck_at_reltol_1e_7_is_tried_at_1e_6_last():
    tight = DECK.replace("dc vdd", "option reltol=1e-7 vntol=1e-10\ndc vdd")
    simulate, decks = played(recorded("abort_dc_sweep.out"), recorded("abort_dc_sweep.out"), recorded("ended_dc.out"))
    way, _ = attempts.attempt(tight, Path("unused"), simulate)
    assert way == 3 and "option reltol=1e-6 vntol=1e-10" in decks[2] and "rshunt" not in decks[2]
    assert "option reltol=1e-3" in decks[2]


def test_a_sweep_and_a_ramp_that_both_stop_get_the_ways_together():
    logs = (recorded("abort_startup_sweep.out"), recorded("abort_slow_ramp.out"), recorded("ended_dc.out"))
    simulate, decks = played(*logs)
    way, _ = attempts.attempt(DECK, Path("unused"), simulate)
    assert way == 4 and len(decks) == 3
    assert ".options rshunt=1e12" in decks[2] and "tran 1e-06 10.2m 0 1e-06" in decks[2]


def test_every_way_stopped_fails():
    simulate, decks = played(*[recorded("abort_slow_ramp.out")] * 3)
    with pytest.raises(attempts.BenchError, match="every way"):
        attempts.attempt(DECK, Path("unused"), simulate)
    assert len(decks) == 3


def test_the_report_names_the_way_and_keeps_the_figures():
    lines = attempts.report("dc", 2, recorded("ended_dc.out"))
    assert "way = 2" in lines and "dc: run in way 2 (1 pS from every node to ground)" in lines
    assert any(line.startswith("vref_v = ") for line in lines)
    assert not any("Error" in line for line in lines)


@pytest.mark.parametrize("word, value", [("40n", 40e-9), ("10.2m", 10.2e-3), ("1meg", 1e6), ("5u", 5e-6), ("2", 2.0)])
def test_spice_numbers(word, value):
    assert attempts.number(word) == pytest.approx(value)


def test_a_garbled_number_fails():
    with pytest.raises(attempts.BenchError):
        attempts.number("5x")


def test_the_deck_puts_the_corner_last(tmp_path):
    bench = tmp_path / "dc.sp"
    bench.write_text("dc title\n.include thermal.inc\n.param cload=0\n.control\nop\n.endc\n.end\n")
    text = attempts.deck(bench, "/run/header.spice", "/run/cells.spice", tmp_path / "thermal.inc")
    lines = text.splitlines()
    assert lines[0] == "dc title" and lines[-1] == ".end" and lines.count(".end") == 1
    assert lines.index(".param cload=0") < lines.index(".include /run/header.spice")
    assert f".include {tmp_path / 'thermal.inc'}" in lines


def command(*words, **environment):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(ROOT / "blocks/bandgap/benches/attempts.py"), *words],
                          env=clean | environment, capture_output=True, text=True)


def test_the_command_fails_outside_signoff():
    done = command(str(ROOT / "build/benches/sf/short/dc.sp"))
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr


def test_the_command_fails_on_a_bench_that_is_not_built(tmp_path):
    done = command(str(tmp_path / "dc.sp"), SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n", SIGNOFF_DIR=str(tmp_path))
    assert done.returncode != 0 and "not built" in done.stderr


# a sweep that ends off one branch

def test_a_sweep_off_one_branch_without_a_figure_is_read_as_a_stop():
    assert attempts.stopped(recorded("branch_left_line.out")) == "branch"


def test_a_sweep_off_one_branch_with_a_settled_figure_is_not():
    settled = recorded("branch_left_line.out").replace(
        "line: the core left its working state at some supply", "settled = 1\nvref_v = 6.0719594519e-01")
    assert attempts.stopped(settled) is None


def test_a_sweep_off_one_branch_goes_on_to_the_shunt():
    simulate, decks = played(recorded("branch_left_line.out"), recorded("ended_dc.out"))
    way, log = attempts.attempt(DECK, Path("unused"), simulate)
    assert way == 2 and ".options rshunt=1e12" in decks[1] and "vref_v" in log


@pytest.mark.parametrize("order", [1, -1])
def test_a_branch_and_a_stopped_sweep_in_either_order_try_every_way(order):
    logs = [recorded("branch_left_line.out"), recorded("abort_dc_sweep.out")][::order]
    simulate, decks = played(*logs, recorded("ended_dc.out"))
    way, _ = attempts.attempt(DECK, Path("unused"), simulate)
    # two kinds of stop bring in way 4; the deck holds no reltol below 1e-6, so way 3 is passed over
    assert way == 4 and len(decks) == 3


def test_a_sweep_off_one_branch_in_every_way_keeps_the_benchs_own_lines():
    simulate, decks = played(*[recorded("branch_left_line.out")] * 5)
    way, log = attempts.attempt(DECK, Path("unused"), simulate)
    # ways 1, 3 and 4 cannot help a sweep that only ever left its branch
    assert (way, len(decks)) == (2, 2) and "left its working state" in log
    assert attempts.report("line", way, log)[-1] == f"way = {way}"
