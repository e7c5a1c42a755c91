import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks/bandgap/benches"))

import draws  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VALUES = CASES / "spread_values.toml"
NETLIST = CASES / "mm_ok_netlist.spice"
SAMPLES = 40
SEEDS = (0, 2026, 2027, 2028, 2029, 2030)
MEAN = 0.59
BUDGET = {"draws": 64, "total_pct": 0.697, "npn_pct": 0.514, "ota1_in_pct": 0.245, "ota1_load_pct": 0.076,
          "q3_pct": 0.126, "ota2_in_pct": 0.138, "ota2_load_pct": 0.177, "bank_pct": 0.186, "resistors_pct": 0.171}
TERMS = [BUDGET[key] for key in draws.TERMS]


def spread(percent, count, total=None):
    """count values about MEAN, alternately above and below, whose sigma/mean over `total` such values is
    `percent`."""
    total = total or count
    step = percent / 100 * MEAN * math.sqrt((total - 1) / total)
    return [MEAN + step * (-1) ** index for index in range(count)]


def group_line(group, budget=BUDGET):
    return math.sqrt(sum(budget[key] ** 2 for key in draws.BUDGET[group]))


def record(folder, pooled=None, per_draw=None, groups=None, netlist_hash=None, short=None):
    """draws.txt and groups.txt in folder: by default every draw at the budget's total and every group on its line."""
    netlist_hash = netlist_hash or draws.fingerprint(NETLIST)
    per_draw = per_draw or {draw: pooled or BUDGET["total_pct"] for draw in SEEDS}
    rows = []
    for draw, percent in per_draw.items():
        values = spread(percent, SAMPLES, SAMPLES * len(per_draw) if pooled else SAMPLES)
        count = short if short and draw == next(iter(per_draw)) else SAMPLES
        rows += [(draw, draws.ngspice_seed(draw, sample), value) for sample, value in zip(range(1, count + 1), values)]
    draws.write_recording(folder / "draws.txt", "test", netlist_hash, ("draw", "ngspice_seed", "vref_v"), rows)
    figures = {group: group_line(group) for group in draws.BUDGET} | (groups or {})
    rows = []
    for group in draws.GROUP_DEVICES:
        values = spread(figures[group], SAMPLES) if group in figures else [MEAN] * SAMPLES
        rows += [(group, draws.ngspice_seed(draws.GROUP_SEED, sample), value)
                 for sample, value in zip(range(1, SAMPLES + 1), values)]
    draws.write_recording(folder / "groups.txt", "test", netlist_hash, ("group", "ngspice_seed", "vref_v"), rows)


def judged(folder, values=VALUES):
    return draws.check(values, folder / "draws.txt", folder / "groups.txt", NETLIST)


# band

def test_the_band_for_six_draws_against_the_analysis_is_the_hand_figure():
    shares = [term ** 2 / sum(each ** 2 for each in TERMS) for term in TERMS]
    hand = 2 * math.sqrt(1 / (2 * 239) + sum(share ** 2 for share in shares) / (2 * 63))
    assert draws.band(240, 64, TERMS) == pytest.approx(hand, rel=1e-12)
    assert draws.band(240, 64, TERMS) == pytest.approx(0.1412, abs=5e-4)


def test_a_single_term_carries_the_whole_error_of_its_draws():
    assert draws.band(40, 64, [0.3]) == pytest.approx(2 * math.sqrt(1 / 78 + 1 / 126), rel=1e-12)


@pytest.mark.parametrize("terms", [(0.138, 0.177), (0.177, 0.138)])
def test_a_line_of_two_terms_is_read_in_either_order(terms):
    assert draws.band(40, 64, terms) == pytest.approx(draws.band(40, 64, terms[::-1]), rel=1e-12)
    assert draws.band(40, 64, [0.3]) > draws.band(40, 64, terms) > draws.band(40, 64, [0.3, 0.3, 0.3])


# pooled figure

@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("reach, passes", [(0.99, True), (1.01, False)])
def test_the_pooled_figure_at_either_end_of_its_band(tmp_path, side, reach, passes):
    width = draws.band(SAMPLES * len(SEEDS), BUDGET["draws"], TERMS)
    record(tmp_path, pooled=BUDGET["total_pct"] * (1 + side * reach * width))
    lines, failures = judged(tmp_path)
    assert not failures if passes else failures and "pooled" in failures[0]
    assert any(line.startswith(f"pooled over {SAMPLES * len(SEEDS)} samples") for line in lines)


def test_the_recordings_on_the_budget_pass_and_print_every_figure(tmp_path):
    record(tmp_path)
    lines, failures = judged(tmp_path)
    assert failures == []
    text = "\n".join(lines)
    for draw in SEEDS:
        assert re.search(rf"(?m)^ +{draw} +{SAMPLES} +0\.697$", text)
    for group in draws.BUDGET:
        assert re.search(rf"(?m)^ +{group} +{SAMPLES} .* pass$", text)
    assert "every sample gives" in text


def test_a_total_that_the_terms_do_not_add_up_to_is_noted(tmp_path):
    record(tmp_path)
    lines, _ = judged(tmp_path)
    assert any("add up to 0.678 %, not 0.697 %" in line for line in lines)


# groups

@pytest.mark.parametrize("group", ["ota2", "npn"])
@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("reach, passes", [(0.99, True), (1.01, False)])
def test_a_group_at_either_end_of_its_band(tmp_path, group, side, reach, passes):
    terms = [BUDGET[key] for key in draws.BUDGET[group]]
    line = group_line(group)
    record(tmp_path, groups={group: line * (1 + side * reach * draws.band(SAMPLES, BUDGET["draws"], terms))})
    _, failures = judged(tmp_path)
    assert failures == [] if passes else len(failures) == 1 and f"group {group} " in failures[0]


@pytest.mark.parametrize("order", [("bank", "q3"), ("q3", "bank")])
def test_every_group_outside_its_band_is_named(tmp_path, order):
    record(tmp_path, groups={order[0]: 3 * group_line(order[0]), order[1]: 0.2 * group_line(order[1])})
    _, failures = judged(tmp_path)
    assert sorted(re.search(r"group (\w+)", failure)[1] for failure in failures) == sorted(order)


def test_an_edit_that_leaves_mismatch_on_fails(tmp_path):
    record(tmp_path, groups={"off": 0.1})
    _, failures = judged(tmp_path)
    assert len(failures) == 1 and "mm_ok=0" in failures[0]


# single draws

@pytest.mark.parametrize("order", [(0.6, 1.2), (1.2, 0.6)])
def test_the_highest_draw_is_reported_in_either_order(tmp_path, order):
    per_draw = dict(zip(SEEDS, (*order, 0.7, 0.7, 0.7, 0.7)))
    record(tmp_path, per_draw=per_draw)
    lines, failures = judged(tmp_path)
    highest = SEEDS[order.index(1.2)]
    assert f"highest draw: {highest} at 1.200 % against the spread row's 1 %" in lines
    assert [line for line in lines if line.startswith("note: draw")] == [
        f"note: draw {highest} spreads by 1.200 %, above the spread row's 1 %"]
    assert not [failure for failure in failures if "draw" in failure]


# recordings and values

@pytest.mark.parametrize("name, command", [("draws.txt", "draws.py run"), ("groups.txt", "draws.py groups")])
def test_a_stale_recording_fails_and_names_the_command_that_redraws_it(tmp_path, name, command):
    record(tmp_path)
    path = tmp_path / name
    path.write_text(path.read_text().replace(draws.fingerprint(NETLIST), "0" * 64))
    with pytest.raises(draws.SpreadError, match=rf"{name} was drawn from another netlist.*{command}"):
        judged(tmp_path)


def test_the_fingerprint_ignores_comments_and_blank_lines_only(tmp_path):
    text = NETLIST.read_text()
    commented = tmp_path / "commented.spice"
    commented.write_text("** sch_path: /elsewhere/bandgap_sf.sch\n\n" + text.replace("\n.ends", "\n* note\n.ends"))
    changed = tmp_path / "changed.spice"
    changed.write_text(text.replace("w=40u", "w=41u"))
    assert draws.fingerprint(commented) == draws.fingerprint(NETLIST) != draws.fingerprint(changed)


@pytest.mark.parametrize("name", ["draws.txt", "groups.txt"])
def test_a_missing_recording_fails(tmp_path, name):
    record(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(draws.SpreadError, match=f"{name} is missing"):
        judged(tmp_path)


def test_a_missing_values_file_fails(tmp_path):
    record(tmp_path)
    with pytest.raises(draws.SpreadError, match="values.toml is missing"):
        judged(tmp_path, tmp_path / "values.toml")


def test_values_without_a_spread_section_fail(tmp_path):
    record(tmp_path)
    values = tmp_path / "values.toml"
    values.write_text("[core]\nvref_v = 0.5898\n")
    with pytest.raises(draws.SpreadError, match=r"no \[spread\] section"):
        judged(tmp_path, values)


@pytest.mark.parametrize("key", ["draws", "total_pct", "bank_pct", "ota2_load_pct"])
def test_a_missing_spread_key_fails(tmp_path, key):
    record(tmp_path)
    values = tmp_path / "values.toml"
    values.write_text(re.sub(rf"(?m)^{key} = .*\n", "", VALUES.read_text()))
    with pytest.raises(draws.SpreadError, match=f"lacks {key}"):
        judged(tmp_path, values)


@pytest.mark.parametrize("row", ["0 1", "0 1 0.59 2", "0 1 volts", "zero 1 0.59", "0 1.5 0.59"])
def test_a_garbled_row_fails(tmp_path, row):
    record(tmp_path)
    path = tmp_path / "draws.txt"
    path.write_text(path.read_text() + row + "\n")
    with pytest.raises(draws.SpreadError, match="garbled row"):
        judged(tmp_path)


def test_a_draw_with_fewer_samples_fails(tmp_path):
    record(tmp_path, short=SAMPLES - 1)
    with pytest.raises(draws.SpreadError, match=f"has {SAMPLES - 1} samples, not the {SAMPLES}"):
        judged(tmp_path)


def test_a_sample_recorded_twice_fails(tmp_path):
    record(tmp_path)
    path = tmp_path / "draws.txt"
    path.write_text(path.read_text() + "2026 20260001 0.59\n")
    with pytest.raises(draws.SpreadError, match="seed 20260001 twice"):
        judged(tmp_path)


def test_a_missing_group_fails(tmp_path):
    record(tmp_path)
    path = tmp_path / "groups.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("off ")))
    with pytest.raises(draws.SpreadError, match="off are missing"):
        judged(tmp_path)


def test_the_command_fails_with_its_reason(tmp_path, capsys):
    record(tmp_path, groups={"q3": 0.5})
    arguments = ["check", "--values", str(VALUES), "--draws", str(tmp_path / "draws.txt"), "--groups",
                 str(tmp_path / "groups.txt"), "--netlist", str(NETLIST)]
    with pytest.raises(SystemExit) as ended:
        draws.main(arguments)
    assert "group q3" in str(ended.value.code)
    record(tmp_path)
    draws.main(arguments)
    assert capsys.readouterr().out.endswith("spread: pass\n")


# a draw as signoff sim leaves it

def sample_folder(folder, seed, log):
    place = folder / "spec/dc" / f"tt_sample_{seed}"
    place.mkdir(parents=True)
    (place / "header.spice").write_text(f"* tt sample {seed}\n.option seed={seed} \n.temp 27\n")
    if log is not None:
        (place / "command.log").write_text(log)


def test_a_draw_is_read_from_its_sample_folders(tmp_path):
    for sample in range(1, 4):
        sample_folder(tmp_path, 20260000 + sample, f"settled = 0\nvref_v = 5.9{sample}e-01\nway = 0\n")
    assert draws.read_draw(tmp_path, 2026, 3) == [(2026, 20260000 + sample, f"5.9{sample}e-01") for sample in range(1, 4)]


@pytest.mark.parametrize("log, message", [(None, "command.log is missing"),
                                          ("dc: the core is not in its working state\n", "holds 0 lines"),
                                          ("vref_v = 0.59\nvref_v = 0.60\n", "holds 2 lines")])
def test_a_sample_without_one_figure_fails_the_draw(tmp_path, log, message):
    sample_folder(tmp_path, 1, "vref_v = 0.59\n")
    sample_folder(tmp_path, 2, log)
    with pytest.raises(draws.SpreadError, match=message):
        draws.read_draw(tmp_path, 0, 2)


def test_a_missing_sample_folder_fails_the_draw(tmp_path):
    sample_folder(tmp_path, 1, "vref_v = 0.59\n")
    with pytest.raises(draws.SpreadError, match="holds 1 samples, not 2"):
        draws.read_draw(tmp_path, 0, 2)


# mm_ok edit

def instances(text):
    """{(cell, name): the whole logical line} of each instance."""
    found, cell = {}, None
    for parts in draws.logical_lines(text):
        words = parts[0].split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        elif words and words[0][0] in "xX":
            found[(cell, words[0])] = " ".join(parts)
    return found


def test_the_edit_marks_every_kit_instance_outside_the_group_and_leaves_the_group_alone():
    text = NETLIST.read_text()
    edited = draws.without_mismatch(text, "ota2")
    before, after = instances(text), instances(edited)
    group = {("bg_ota2", name) for name in ("XMIN_1", "XMIN_2", "XMLOAD_1", "XMLOAD_2")}
    hierarchy = {key for key in before if key[1].startswith("x")}
    assert before.keys() == after.keys() and group < before.keys() and hierarchy
    for key, line in before.items():
        assert after[key] == (line if key in group | hierarchy else line + " mm_ok=0"), key
    assert "XMLOAD_2 first mirror VSS VSS sg13_hv_nmos\n+ w=8u l=20u ng=1 m=1\n" in edited
    assert edited.count("mm_ok=0") == len(before) - len(group) - len(hierarchy)


@pytest.mark.parametrize("group, kept", [("npn", 3), ("ota1_in", 2), ("bank", 3), ("q3", 1), ("resistors", 3),
                                         ("off", 0)])
def test_each_group_keeps_exactly_its_own_devices(group, kept):
    text = NETLIST.read_text()
    kit = sum(1 for _, name in instances(text) if name.startswith("X"))
    assert draws.without_mismatch(text, group).count("mm_ok=0") == kit - kept


@pytest.mark.parametrize("old, new, message", [
    ("XMN99_1 VDD", "RMN99_1 VDD", "does not know"),
    ("sg13_hv_nmos w=40u", "sg13_hv_nmos_odd w=40u", "neither a cell"),
    ("l=0.5u ng=1 m=1", "l=0.5u ng=1 m=1 mm_ok=1", "already sets mm_ok"),
    ("l=0.5u ng=1 m=1", "l=0.5u ng=1 m=1 ; output device", "holds a comment"),
    ("XQQ3_1 Q3 Q3 VSS VSS npn13G2 le=900e-9 we=70.0n m=1", "", "finds no device in bg_q3"),
    (".subckt bg_q3 Q3 VSS", ".subckt bg_q4 Q3 VSS", "no cell bg_q3")])
def test_a_netlist_that_the_edit_cannot_read_fails(old, new, message):
    text = NETLIST.read_text()
    assert text.count(old) == 1
    with pytest.raises(draws.SpreadError, match=message):
        draws.without_mismatch(text.replace(old, new), "q3")


@pytest.mark.parametrize("extracted, schematic", [(False, True), (True, False)])
def test_a_draw_of_the_extracted_cells_leaves_out_the_schematic_flag(tmp_path, monkeypatch, extracted, schematic):
    called = []

    class Done:
        returncode = 0

    monkeypatch.setattr(draws.subprocess, "run", lambda argv, **_: called.append(argv) or Done())
    monkeypatch.setattr(draws, "ROOT", tmp_path)
    draws.signoff_sim(2026, 40, 2, tmp_path / "draws/seed_2026", extracted)
    (argv,) = called
    assert ("--schematic" in argv) == schematic
    assert argv[argv.index("--seed") + 1] == "2026" and argv[argv.index("--samples") + 1] == "40"


def test_a_failed_signoff_sim_fails_the_draw(tmp_path, monkeypatch):
    class Done:
        returncode = 2

    monkeypatch.setattr(draws.subprocess, "run", lambda argv, **_: Done())
    monkeypatch.setattr(draws, "ROOT", tmp_path)
    with pytest.raises(draws.SpreadError, match="signoff sim exited with 2"):
        draws.signoff_sim(0, 40, 2, tmp_path / "draws/seed_0", True)
