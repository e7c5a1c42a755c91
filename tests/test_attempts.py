import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks/bandgap/benches"))

import attempts  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
# a bench with a sweep and a ramp, and one that sets its self-heating nodes itself
DECK = """bench
xdut vdd 0 vref bandgap_sf
.control
dc vdd 1.5 3.6 0.01
option reltol=1e-3
tran 5u 10.2m 0 5u
.endc
"""
HELD = DECK.replace("xdut vdd", ".include thermal.inc\nxdut vdd")
THERMAL = ".nodeset v(xdut.xq3.xqq3_1.t)=0\n"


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
    way, _ = attempts.attempt(DECK, THERMAL, Path("unused"), simulate)
    assert (way, len(decks)) == (0, 1)


def test_a_stopped_sweep_starts_the_self_heating_nodes_from_zero_next():
    simulate, decks = played(recorded("abort_dc_sweep.out"), recorded("ended_dc.out"))
    way, _ = attempts.attempt(DECK, THERMAL, Path("unused"), simulate)
    assert way == 1 and THERMAL in decks[1] and THERMAL not in decks[0]


def test_a_bench_with_its_own_self_heating_nodes_goes_on_to_the_shunt():
    simulate, decks = played(recorded("abort_startup_sweep.out"), recorded("ended_dc.out"))
    way, _ = attempts.attempt(HELD, THERMAL, Path("unused"), simulate)
    assert way == 3 and ".options rshunt=1e12" in decks[1]


def test_a_stalled_ramp_is_tried_with_a_finer_step_before_the_shunt():
    simulate, decks = played(recorded("abort_slow_ramp.out"), recorded("ended_dc.out"))
    way, _ = attempts.attempt(HELD, THERMAL, Path("unused"), simulate)
    assert way == 2 and "tran 1e-06 10.2m 0 1e-06" in decks[1] and "option reltol=1e-4" in decks[1]


def test_the_stops_seen_decide_the_ways_whatever_their_order():
    logs = (recorded("abort_dc_sweep.out"), recorded("abort_slow_ramp.out"), recorded("ended_dc.out"))
    simulate, decks = played(*logs)
    assert attempts.attempt(DECK, THERMAL, Path("unused"), simulate)[0] == 2
    simulate, decks = played(logs[1], logs[0], logs[2])
    assert attempts.attempt(DECK, THERMAL, Path("unused"), simulate)[0] == 2


def test_every_way_stopped_fails():
    simulate, decks = played(*[recorded("abort_slow_ramp.out")] * 4)
    with pytest.raises(attempts.BenchError, match="every way"):
        attempts.attempt(DECK, THERMAL, Path("unused"), simulate)
    assert len(decks) == 4


def test_the_report_names_the_way_and_keeps_the_figures():
    lines = attempts.report("dc", 3, recorded("ended_dc.out"))
    assert "way = 3" in lines and "dc: run in way 3 (1 pS from every node to ground)" in lines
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
