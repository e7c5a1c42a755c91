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


# the self-heating nodesets of the netlist that runs

EXTRACTED = """.subckt pair A VSS
X0 A A VSS VSS npn13g2 nx=1
X1 A A VSS VSS npn13g2 nx=1
.ends pair
"""
SCHEMATIC = """.subckt pair A VSS
XQ1_1 A A VSS VSS npn13G2 le=900e-9 we=70.0n m=1
XQ1_2 A A VSS VSS npn13G2 le=900e-9 we=70.0n m=1
.ends pair
"""
TOP = """.subckt bandgap_sf VDD VSS VREF
xa a VSS pair
XQQD diode diode VSS VSS npn13G2 le=900e-9 we=70.0n m=1
.ends bandgap_sf
"""
# signoff's netlist: the extracted cell first, then the schematic's
CELLS = EXTRACTED + SCHEMATIC + TOP
# both name forms of each npn, as the full form of render.py lists them
THERMAL = """* written by render.py from bandgap_sf.spice, full form
.nodeset v(xdut.xa.xq1_1.t)=0
.nodeset v(xdut.xa.xq1_2.t)=0
.nodeset v(xdut.xa.x0.t)=0
.nodeset v(xdut.xa.x1.t)=0
.nodeset v(xdut.xqqd.t)=0
"""


def thermal_run(folder, cells=CELLS, thermal=THERMAL):
    (folder / "cells.spice").write_text(cells)
    (folder / "thermal.inc").write_text(thermal)
    return attempts.thermal_copy(folder / "thermal.inc", folder / "cells.spice", "bandgap_sf", folder / "run")


def test_only_the_nodesets_on_nodes_of_the_netlist_are_kept(tmp_path):
    copy = thermal_run(tmp_path)
    assert copy == tmp_path / "run/thermal.inc"
    nodesets = [line for line in copy.read_text().splitlines() if line.startswith(".nodeset")]
    assert nodesets == [".nodeset v(xdut.xa.x0.t)=0", ".nodeset v(xdut.xa.x1.t)=0", ".nodeset v(xdut.xqqd.t)=0"]
    assert copy.read_text().startswith("* 3 of the 5 lines of ")
    assert "xq1_1" in (tmp_path / "thermal.inc").read_text(), "the rendered include is left as it was"


def test_the_schematic_cell_first_keeps_the_schematic_names(tmp_path):
    copy = thermal_run(tmp_path, SCHEMATIC + EXTRACTED + TOP)
    nodesets = [line for line in copy.read_text().splitlines() if line.startswith(".nodeset")]
    assert nodesets == [".nodeset v(xdut.xa.xq1_1.t)=0", ".nodeset v(xdut.xa.xq1_2.t)=0",
                        ".nodeset v(xdut.xqqd.t)=0"]


def test_only_the_resistors_on_nodes_of_the_netlist_are_kept(tmp_path):
    resistors = "".join(f"Rheat{index} {line[11:-3]} 0 1e9\n" for index, line in enumerate(THERMAL.splitlines())
                        if line.startswith(".nodeset"))
    copy = thermal_run(tmp_path, thermal=resistors)
    kept = [line for line in copy.read_text().splitlines() if line.startswith("R")]
    assert [line.split()[1] for line in kept] == ["xdut.xa.x0.t", "xdut.xa.x1.t", "xdut.xqqd.t"]


def test_an_include_without_nodesets_is_used_as_it_is(tmp_path):
    # the short form; the netlist is not read
    (tmp_path / "thermal.inc").write_text("* the short form leaves the self-heating nodes unset\n")
    copy = attempts.thermal_copy(tmp_path / "thermal.inc", tmp_path / "absent.spice", "bandgap_sf", tmp_path / "run")
    assert copy == tmp_path / "thermal.inc" and not (tmp_path / "run").exists()


@pytest.mark.parametrize("cells, words", [
    (CELLS.replace("bandgap_sf", "bandgap_ldo"), "no subcircuit bandgap_sf"),
    (CELLS.replace("npn13g2", "rppd").replace("npn13G2", "rppd"), "no npn13G2")])
def test_a_netlist_without_the_top_or_an_npn_fails(tmp_path, cells, words):
    with pytest.raises(attempts.BenchError, match=words):
        thermal_run(tmp_path, cells)


def test_an_include_with_no_node_of_the_netlist_fails(tmp_path):
    # written for another netlist: every npn here has another name
    with pytest.raises(attempts.BenchError, match="no line of"):
        thermal_run(tmp_path, CELLS.replace("xa a VSS pair", "xb a VSS pair").replace("XQQD ", "XQQE "))


def test_a_missing_netlist_fails(tmp_path):
    (tmp_path / "thermal.inc").write_text(THERMAL)
    with pytest.raises(attempts.BenchError, match="no netlist"):
        attempts.thermal_copy(tmp_path / "thermal.inc", tmp_path / "absent.spice", "bandgap_sf", tmp_path / "run")


@pytest.mark.parametrize("line", [".nodeset v(xdut.xa.x0.t)=0 v(xdut.xa.x1.t)=0", ".nodeset v(xdut.xa.x0.t)=zero",
                                  ".nodeset i(vdd)=0", ".ic v(xdut.xa.x0.t)=0", "nodeset v(xdut.xa.x0.t)=0",
                                  "Rheat0 xdut.xa.x0.t vdd 1e9", "Rheat0 xdut.xa.x0.t 0 1g ohm",
                                  "Rheat0 xdut.xa.x0.t 0 big"])
def test_a_line_that_is_not_one_nodeset_fails(tmp_path, line):
    with pytest.raises(attempts.BenchError):
        thermal_run(tmp_path, thermal=THERMAL + line + "\n")


def bench_folder(tmp_path, cells=CELLS):
    bench = tmp_path / "benches/sf/full/dc.sp"
    bench.parent.mkdir(parents=True)
    bench.write_text("dc title\n.include thermal.inc\n.control\nop\n.endc\n.end\n")
    (bench.parent / "thermal.inc").write_text(THERMAL)
    (tmp_path / "cells.spice").write_text(cells)
    return bench, {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_DIR": str(tmp_path / "run")}


def decks_of(bench, environment, monkeypatch):
    """The decks that attempts.py hands to its runs, with a recorded log in place of ngspice."""
    decks = []

    def attempt(text, folder):
        decks.append(text)
        return 0, recorded("ended_dc.out")
    monkeypatch.setattr(sys, "argv", ["attempts.py", str(bench)])
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(attempts, "attempt", attempt)
    attempts.main()
    return decks


def test_the_run_includes_the_copy_of_its_own_nodesets(tmp_path, monkeypatch):
    decks = decks_of(*bench_folder(tmp_path), monkeypatch)
    assert f".include {tmp_path / 'run/thermal.inc'}" in decks[0].splitlines()
    assert "xq1_1" not in (tmp_path / "run/thermal.inc").read_text()


def test_a_bench_that_names_another_thermal_include_gets_a_copy_of_that_one(tmp_path, monkeypatch):
    bench, environment = bench_folder(tmp_path)
    bench.write_text("load title\n.include thermal_nodesets.inc\n.control\nop\n.endc\n.end\n")
    (bench.parent / "thermal.inc").write_text("Rheat0 xdut.xa.x0.t 0 1e9\n")
    (bench.parent / "thermal_nodesets.inc").write_text(THERMAL)
    decks = decks_of(bench, environment, monkeypatch)
    assert f".include {tmp_path / 'run/thermal_nodesets.inc'}" in decks[0].splitlines()
    assert "Rheat0" not in decks[0] and not (tmp_path / "run/thermal.inc").exists()
    assert (tmp_path / "run/thermal_nodesets.inc").read_text().count(".nodeset") == 3


def test_a_thermal_include_that_is_not_built_fails(tmp_path):
    bench, environment = bench_folder(tmp_path)
    bench.write_text("load title\n.include thermal_nodesets.inc\n.control\nop\n.endc\n.end\n")
    done = command(str(bench), **environment)
    assert done.returncode != 0 and "thermal_nodesets.inc is not built" in done.stderr


@pytest.mark.parametrize("cells", [CELLS.replace("bandgap_sf", "bandgap_ldo"),
                                   CELLS.replace("npn13g2", "rppd").replace("npn13G2", "rppd")])
def test_the_command_fails_before_any_run_on_a_netlist_it_cannot_walk(tmp_path, cells):
    bench, environment = bench_folder(tmp_path, cells)
    done = command(str(bench), **environment)
    assert done.returncode != 0 and "attempts: dc: " in done.stderr and not (tmp_path / "run/way0").exists()
