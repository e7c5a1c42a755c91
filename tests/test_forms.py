import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "blocks/bandgap/benches"))

import forms  # noqa: E402

COMMAND = {"deck": False, "post": False}
CONFIG = {
    "corners": ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"],
    "benches": {"dc": COMMAND, "loop": COMMAND, "probe": COMMAND, "mirror": {"deck": True, "post": True}},
    "rows": [
        {"name": "iq", "figure": "dc.iq_ua", "max": 40},
        {"name": "spread", "figure": "dc.vref_v", "samples": 3, "statistic": "sigma/mean", "max": 0.01},
        {"name": "loop_pm", "figure": "loop.pm_deg", "min": 45, "at": {"vdd": 2.5, "cload": ["0", "1n"]}},
        {"name": "mirror_ratio", "figure": "mirror.ratio_err_pct", "max": 5},
    ],
}
# (figure, the full form's printed value, its bound)
BOUNDS = [
    ("tc_ppm", "25.5", 1.0), ("tilt_ppm", "-15.9", 1.0), ("curvature_ppm", "31.0", 1.0),
    ("line_mv_per_v", "0.079", 0.01), ("iq_ua", "28.47", 0.05),
    ("iptat_ua", "2.073", 0.005), ("ictat_ua", "5.014", 0.005), ("bias_ua", "1.447", 0.005),
    ("vref_v", "0.6018", 1e-4), ("vref_noload_v", "0.6004", 1e-4), ("vref_1ma_v", "0.6004", 1e-4),
    ("load_mv_per_ma", "0.0025", 5e-4),
    ("psrr_db", "58.3", 0.3), ("psrr_1mhz_db", "-0.6", 0.3), ("gain_100hz", "-58.3", 0.3), ("gain_1mhz", "0.6", 0.3),
    ("nv_1khz", "439.9", 4.399), ("nv_100khz", "220.5", 2.205),
    ("pm_deg", "62.6", 0.5), ("phase", "-117.35", 0.5),
    ("dc_gain_db", "95.87", 0.3), ("gain_100hz_db", "56.8", 0.3), ("loop_100hz", "56.8", 0.3),
    ("ugf_khz", "53.74", 0.5374), ("crossing", "5.374127e+04", 537.4127),
    ("settle_us", "21.1", 1.0), ("settle_us", "76.8", 1.536),
    ("tail_mv", "1.2e-05", 1e-3), ("tail_mv", "0.02", 2e-3),
    ("residual_ua", "4.2e-08", 1e-6), ("residual_ua", "8e-05", 8e-6),
    ("i_gate_ua", "0.6253", 5e-4), ("i_q3_ua", "2.5073", 5e-4), ("i_a_ua", "1.2541", 5e-4), ("i_vb_ua", "5.0152", 5e-4),
    ("i_e1_ua", "0.62656", 5e-4), ("i_e2_ua", "0.62656", 5e-4), ("i_tail_ua", "1.253", 5e-4),
    ("i_nref_ua", "0.62682", 5e-4),
    ("ratio_q3", "4.0097", 1e-3), ("ratio_a", "2.0056", 1e-3), ("ratio_vb", "8.0205", 1e-3), ("ratio_e1", "1.002", 1e-3),
    ("ratio_e2", "1.002", 1e-3), ("ratio_tail", "2.0039", 1e-3), ("ratio_nref", "1.0024", 1e-3),
    ("ratio_err_pct", "0.281", 0.1), ("target_from_ramp", "0", 0.5),
]


def command_log(folder, way=0, **figures):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["settled = 0"] + [f"{name} = {value}" for name, value in figures.items()]
    lines += [f"{folder.parent.name}: run in way {way}", f"way = {way}"] if way is not None else []
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def run(out, form, bench, name, way=0, samples=0, **figures):
    folder = out / form / (bench + (f"-samples-{samples}" if samples else "")) / "spec" / bench / name
    command_log(folder, way, **figures)
    return folder


def compare(out, config=CONFIG, names=("iq",), worst=None):
    rows = [row for row in config["rows"] if row["name"] in names]
    worst = worst or {name: "tt" for name in names}
    return forms.compare(config, rows, forms.plan(rows, worst), out)


def probe(figure):
    return dict(CONFIG, rows=[{"name": "probe", "figure": f"probe.{figure}", "max": 1}])


# bounds

def test_every_kind_has_its_cases():
    assert {figure for figure, *_ in BOUNDS} == {figure for kind in forms.KINDS for figure in kind.figures}


@pytest.mark.parametrize("share, verdict", [(0.99, "inside"), (1.01, "outside")])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("figure, text, bound", BOUNDS)
def test_a_difference_just_inside_each_bound_passes_and_just_past_fails(tmp_path, figure, text, bound, sign, share,
                                                                        verdict):
    short = float(text) + sign * share * bound
    run(tmp_path, "full", "probe", "tt", **{figure: text})
    run(tmp_path, "short", "probe", "tt", **{figure: repr(short)})
    report = compare(tmp_path, probe(figure), ("probe",))
    assert [line.verdict for line in report.lines] == [verdict]
    assert (report.inside, report.outside) == ((1, 0) if verdict == "inside" else (0, 1))
    assert len(report.failures) == report.outside


def samples(out, full, short, full_ways=None, short_ways=None):
    for form, values, ways in (("full", full, full_ways), ("short", short, short_ways)):
        for number, value in enumerate(values, 1):
            run(out, form, "dc", f"tt_sample_{number}", (ways or [0] * len(values))[number - 1], 3,
                vref_v=repr(value), iq_ua="28.0")


@pytest.mark.parametrize("share, verdict", [(0.99, "inside"), (1.01, "outside")])
@pytest.mark.parametrize("sign", [1, -1])
def test_the_spread_just_inside_its_bound_passes_and_just_past_fails(tmp_path, sign, share, verdict):
    # three samples at mean m and m +- d give sigma/mean = d / m; each sample moves by less than 0.1 mV
    mean, step = 0.6, 0.0046
    moved = step + sign * share * 1e-4 * mean
    samples(tmp_path, [mean - step, mean, mean + step], [mean - moved, mean, mean + moved])
    report = compare(tmp_path, names=("spread",))
    spread = [line for line in report.lines if line.figure == "vref_v sigma/mean"]
    assert [line.verdict for line in spread] == [verdict]
    assert spread[0].where == "tt, sigma/mean of 3 samples"
    assert float(spread[0].full) == pytest.approx(statistics.stdev([mean - step, mean, mean + step]) / mean, rel=1e-5)
    assert report.outside == (verdict == "outside")


@pytest.mark.parametrize("shares, worst", [((0.3, 1.5), 2), ((1.5, 0.3), 1), ((0.3, 0.8), 2), ((0.8, 0.3), 1)])
def test_the_sample_that_differs_most_is_reported_in_either_order(tmp_path, shares, worst):
    full = [0.600, 0.601, 0.602]
    short = [full[0] + shares[0] * 1e-4, full[1] + shares[1] * 1e-4, full[2]]
    samples(tmp_path, full, short)
    report = compare(tmp_path, names=("spread",))
    line = next(line for line in report.lines if line.figure == "vref_v")
    assert line.where == f"tt, worst of 3 samples: {worst}"
    assert float(line.difference) == pytest.approx(max(shares) * 1e-4, rel=1e-2)
    assert line.verdict == ("outside" if max(shares) > 1 else "inside")


# worst corners

def values_file(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line},uA,layout\n" for line in lines))
    return path


@pytest.mark.parametrize("lines", [['iq,tt,28.47', 'iq,fs_cold,35.98'], ['iq,fs_cold,35.98', 'iq,tt,28.47']])
def test_the_worst_corner_of_a_max_row_is_its_highest_value_in_either_order(tmp_path, lines):
    path = values_file(tmp_path / "values.csv", lines)
    assert forms.worst_corners(path, CONFIG["rows"][:1], CONFIG["corners"]) == {"iq": "fs_cold"}


@pytest.mark.parametrize("lines", [['loop_pm,tt cload=1n vdd=2.5,62.6', 'loop_pm,ff_hot cload=1n vdd=2.5,51.2'],
                                   ['loop_pm,ff_hot cload=1n vdd=2.5,51.2', 'loop_pm,tt cload=0 vdd=2.5,116.6']])
def test_the_worst_corner_of_a_min_row_is_its_lowest_value_in_either_order(tmp_path, lines):
    path = values_file(tmp_path / "values.csv", lines)
    assert forms.worst_corners(path, CONFIG["rows"][2:3], CONFIG["corners"]) == {"loop_pm": "ff_hot"}


@pytest.mark.parametrize("lines", [['band,tt,9', 'band,ss_cold,2.5'], ['band,ss_cold,2.5', 'band,tt,9']])
def test_the_worst_corner_of_a_row_with_both_limits_has_the_least_margin(tmp_path, lines):
    path = values_file(tmp_path / "values.csv", lines)
    row = {"name": "band", "figure": "dc.iq_ua", "min": 1, "max": 10}
    assert forms.worst_corners(path, [row], CONFIG["corners"]) == {"band": "tt"}


def test_the_statistic_names_its_corner(tmp_path):
    path = values_file(tmp_path / "values.csv", ['spread,"tt, sigma/mean of 40 samples",0.00769'])
    assert forms.worst_corners(path, CONFIG["rows"][1:2], CONFIG["corners"]) == {"spread": "tt"}


@pytest.mark.parametrize("lines, words", [(['loop_pm,tt cload=0 vdd=2.5,116.6'], "no value of row iq"),
                                          (['iq,tt,28.4x'], "has no value"),
                                          (['iq,nokit_cold,28.47'], "names no corner")])
def test_a_row_missing_or_garbled_in_the_values_file_fails(tmp_path, lines, words):
    path = values_file(tmp_path / "values.csv", lines)
    with pytest.raises(forms.FormsError, match=words):
        forms.worst_corners(path, CONFIG["rows"][:1], CONFIG["corners"])


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(forms.FormsError, match="make characterise"):
        forms.worst_corners(tmp_path / "characterisation.csv", CONFIG["rows"][:1], CONFIG["corners"])


# calls

def test_each_form_and_bench_runs_at_tt_and_the_worst_corner_and_the_spread_with_its_samples():
    calls = forms.plan(CONFIG["rows"][:3], {"iq": "fs_cold", "spread": "tt", "loop_pm": "ff_hot"})
    commands = [" ".join(call.command("build/forms", 4)) for call in calls]
    assert commands == [
        f"signoff sim signoff/bandgap.toml {bench} --corner {corners} --samples {count} -D form={form} -j 4 "
        f"--out build/forms/{form}/{folder}"
        for form in ("full", "short")
        for bench, corners, count, folder in (("dc", "tt,fs_cold", 0, "dc"), ("dc", "tt", 3, "dc-samples-3"),
                                              ("loop", "tt,ff_hot", 0, "loop"))]


def test_every_combination_of_a_row_is_named_as_signoff_sim_names_its_folder():
    found = forms.points(CONFIG, "loop", ("tt", "ff_hot"))
    assert list(found) == ["tt_cload_0_vdd_2.5", "tt_cload_1n_vdd_2.5", "ff_hot_cload_0_vdd_2.5",
                           "ff_hot_cload_1n_vdd_2.5"]
    assert found["ff_hot_cload_1n_vdd_2.5"][0] == "ff_hot cload=1n vdd=2.5"


def test_a_point_of_two_rows_is_compared_once_under_both():
    config = dict(CONFIG, rows=[{"name": "loadstep_settle", "figure": "probe.settle_us", "at": {"vdd": 2.5}},
                                {"name": "loadstep_ripple", "figure": "probe.tail_mv", "at": {"vdd": 2.5}}])
    found = forms.points(config, "probe", ("tt",))
    assert [row["name"] for row in found["tt_vdd_2.5"][1]] == ["loadstep_settle", "loadstep_ripple"]


# runs that cannot be compared

def test_a_matching_pair_passes_and_fills_the_table(tmp_path):
    for form in ("full", "short"):
        run(tmp_path, form, "dc", "tt", vref_v="0.60182", iq_ua="28.469")
    report = compare(tmp_path)
    assert report.failures == [] and report.inside == 2
    assert report.table().splitlines()[0] == "| Row | Corner | Figure | Full | Short | Difference | Bound | Verdict |"
    assert report.table().splitlines()[2] == "| iq | tt | vref_v | 0.60182 | 0.60182 | +0 | 0.0001 V | inside |"


@pytest.mark.parametrize("form", ["full", "short"])
def test_a_missing_run_folder_fails_naming_it(tmp_path, form):
    other = "short" if form == "full" else "full"
    run(tmp_path, other, "dc", "tt", iq_ua="28.469")
    report = compare(tmp_path)
    assert report.inside == 0 and len(report.failures) == 1
    assert f"{form}/dc/spec/dc/tt: the run folder is missing" in report.failures[0]


def test_a_missing_command_log_fails(tmp_path):
    run(tmp_path, "full", "dc", "tt", iq_ua="28.469")
    (tmp_path / "short/dc/spec/dc/tt").mkdir(parents=True)
    report = compare(tmp_path)
    assert report.inside == 0 and "short/dc/spec/dc/tt: no command.log" in report.failures[0]


@pytest.mark.parametrize("text", ["vref_v = 0.6x", "vref_v = nan", "vref_v =", "way = 0.5"])
def test_a_garbled_line_fails(tmp_path, text):
    run(tmp_path, "full", "dc", "tt", iq_ua="28.469")
    folder = run(tmp_path, "short", "dc", "tt", iq_ua="28.469")
    log = folder / "command.log"
    log.write_text(log.read_text() + text + "\n")
    report = compare(tmp_path)
    assert report.inside == 0 and len(report.failures) == 1 and "short/dc/spec/dc/tt" in report.failures[0]


def test_a_missing_way_line_fails(tmp_path):
    run(tmp_path, "full", "dc", "tt", iq_ua="28.469")
    run(tmp_path, "short", "dc", "tt", None, iq_ua="28.469")
    report = compare(tmp_path)
    assert report.inside == 0 and "short/dc/spec/dc/tt/command.log: no way line" in report.failures[0]


def test_settled_printed_by_each_continuation_is_read(tmp_path):
    run(tmp_path, "full", "dc", "tt", iq_ua="28.469")
    folder = run(tmp_path, "short", "dc", "tt", iq_ua="28.469")
    (folder / "command.log").write_text("settled = 0\nsettled = 1\niq_ua = 28.469\nway = 0\n")
    assert compare(tmp_path).inside == 1


def test_a_figure_printed_twice_fails(tmp_path):
    run(tmp_path, "full", "dc", "tt", iq_ua="28.469")
    folder = run(tmp_path, "short", "dc", "tt", iq_ua="28.469")
    (folder / "command.log").write_text("iq_ua = 28.469\niq_ua = 28.470\nway = 0\n")
    assert "printed twice" in compare(tmp_path).failures[0]


@pytest.mark.parametrize("empty", ["full", "short"])
def test_a_run_that_printed_no_figure_where_the_other_did_fails(tmp_path, empty):
    run(tmp_path, "full" if empty == "short" else "short", "dc", "tt", iq_ua="28.469")
    run(tmp_path, empty, "dc", "tt", 2)
    report = compare(tmp_path)
    assert report.inside == 0 and f"{empty}/dc/spec/dc/tt printed no figure where" in report.failures[0]


def test_two_runs_without_a_figure_fail(tmp_path):
    for form in ("full", "short"):
        run(tmp_path, form, "dc", "tt", 2)
    assert "printed a figure" in compare(tmp_path).failures[0]


def test_a_figure_printed_by_one_form_only_fails(tmp_path):
    run(tmp_path, "full", "dc", "tt", iq_ua="28.469", vref_v="0.60182")
    run(tmp_path, "short", "dc", "tt", iq_ua="28.469")
    report = compare(tmp_path)
    assert report.inside == 0 and "prints vref_v and" in report.failures[0]


def test_the_row_figure_missing_from_both_fails(tmp_path):
    for form in ("full", "short"):
        run(tmp_path, form, "dc", "tt", vref_v="0.60182")
    assert "prints iq_ua, the figure of row iq" in compare(tmp_path).failures[0]


def test_a_figure_of_unknown_kind_fails(tmp_path):
    for form in ("full", "short"):
        run(tmp_path, form, "dc", "tt", iq_ua="28.469", colour_nm="550")
    report = compare(tmp_path)
    assert report.inside == 0 and "colour_nm is a figure of no known kind" in report.failures[0]


def test_a_run_folder_that_no_row_names_fails(tmp_path):
    for form in ("full", "short"):
        run(tmp_path, form, "dc", "tt", iq_ua="28.469")
    run(tmp_path, "short", "dc", "tt_vdd_9", iq_ua="28.469")
    report = compare(tmp_path)
    assert report.inside == 1 and "tt_vdd_9: a run folder that no row of dc names" in report.failures[0]


def test_too_few_samples_fail(tmp_path):
    samples(tmp_path, [0.600, 0.601], [0.600, 0.601])
    report = compare(tmp_path, names=("spread",))
    assert any("holds 2 samples at tt, and row spread asks for 3" in failure for failure in report.failures)


# ways

def test_runs_that_ended_in_different_ways_are_not_compared(tmp_path):
    run(tmp_path, "full", "dc", "tt", 0, iq_ua="28.469")
    run(tmp_path, "short", "dc", "tt", 2, iq_ua="30.0")
    report = compare(tmp_path)
    assert report.failures == [] and (report.inside, report.outside, report.skipped) == (0, 0, 1)
    line = report.lines[0]
    assert (line.figure, line.full, line.short) == ("way", "0", "2")
    assert line.verdict == "not compared: the two forms ended in different ways"


def test_a_sample_that_ended_in_different_ways_is_left_out_of_the_spread(tmp_path):
    samples(tmp_path, [0.600, 0.601, 0.602], [0.600, 0.601, 0.650], short_ways=[0, 0, 2])
    report = compare(tmp_path, names=("spread",))
    assert report.failures == [] and report.skipped == 1
    wheres = [line.where for line in report.lines]
    assert "tt, sample 3" in wheres and "tt, sigma/mean of 2 samples" in wheres


def test_the_command_passes_on_agreeing_runs_and_fails_on_ways_alone(tmp_path):
    values = values_file(tmp_path / "values.csv", ["iq,tt,28.47"])
    command = [sys.executable, str(ROOT / "blocks/bandgap/benches/forms.py"), "--read", "--rows", "iq",
               "--values", str(values), "--out", str(tmp_path / "forms")]
    for form in ("full", "short"):
        run(tmp_path / "forms", form, "dc", "tt", vref_v="0.60182", iq_ua="28.469", iptat_ua="2.0732",
            ictat_ua="5.0141", bias_ua="1.4469")
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.count("| inside |") == 5
    run(tmp_path / "forms", "short", "dc", "tt", 2, vref_v="0.60192", iq_ua="28.470", iptat_ua="2.0732",
        ictat_ua="5.0141", bias_ua="1.4469")
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 1 and "0 figures inside their bounds" in done.stderr
    assert "not compared" in done.stdout


# decks

def deck_run(out, form, post="ratio_err_pct = 0.2810\n"):
    folder = out / form / "mirror/spec/mirror/tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                                    "i_gate_ua = 6.2530000077e-01\nNote: Simulation executed from .control section\n")
    if post is not None:
        (folder / "post.log").write_text(post + "mirror: a lies furthest from its count\n")


def test_a_deck_is_read_from_its_log_and_its_post_script_without_a_way(tmp_path):
    for form in ("full", "short"):
        deck_run(tmp_path, form)
    report = compare(tmp_path, names=("mirror_ratio",))
    assert report.failures == [] and [line.figure for line in report.lines] == ["i_gate_ua", "ratio_err_pct"]


@pytest.mark.parametrize("post, words", [(None, "no post.log"), ("ratio_err_pct = 0.28.1\n", "garbled line")])
def test_a_deck_without_its_post_log_or_with_a_garbled_one_fails(tmp_path, post, words):
    deck_run(tmp_path, "full")
    deck_run(tmp_path, "short", post)
    report = compare(tmp_path, names=("mirror_ratio",))
    assert report.inside == 0 and words in report.failures[0] and "short/mirror" in report.failures[0]


# the project's rows

def test_every_row_of_the_configuration_has_a_bench_and_a_bound():
    config = forms.read_config()
    for row in config["rows"]:
        if row.get("statistic"):
            assert row["statistic"] in forms.STATISTICS, row["name"]
        forms.kind_of(forms.figure_of(row))
    assert {"dc", "loop", "mirror"} <= set(config["benches"]) and config["benches"]["mirror"]["deck"]
