import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("mirror", ROOT / "blocks/bandgap/benches/mirror.py")
mirror = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mirror)

COUNTS = {"q3": 4, "a": 2, "vb": 8, "e1": 1, "e2": 1, "tail": 2, "nref": 1}
VALUES = """[cells.bg_pmirror]
w_um = 8
l_um = 10
p01_units = 4
p02_units = 2
p107_units = 8
p100_units = 1
p101_units = 1
tail_units = 2
gate_units = 1
nref_units = 1
"""


def bound():
    rows = tomllib.loads((ROOT / "signoff/bandgap.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "mirror_ratio")


def log(gate=0.5, **scaled):
    """A log of the bench with the gate unit at the given current and each output at its count times that,
    times the factor given for it."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", f"i_gate_ua = {gate:.6e}"]
    lines += [f"i_{name}_ua = {gate * count * scaled.get(name, 1):.9e}" for name, count in COUNTS.items()]
    return "\n".join(lines) + "\n"


def figures(text, tmp_path, capsys, values=VALUES):
    (tmp_path / "run.log").write_text(text)
    (tmp_path / "values.toml").write_text(values)
    assert mirror.main([str(tmp_path / "run.log"), "--values", str(tmp_path / "values.toml")]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


def test_hand_worked_currents(tmp_path, capsys):
    # 0.5 uA in the gate unit: vb 4.1 uA is 8.2 units (+2.5 %), e2 0.495 uA is 0.99 (-1 %)
    text = log().replace("i_vb_ua = 4.000000000e+00", "i_vb_ua = 4.1").replace(
        "i_e2_ua = 5.000000000e-01", "i_e2_ua = 0.495")
    found = figures(text, tmp_path, capsys)
    assert found["ratio_vb"] == pytest.approx(8.2, abs=1e-6)
    assert found["ratio_e2"] == pytest.approx(0.99, abs=1e-6)
    assert found["ratio_q3"] == pytest.approx(4.0, abs=1e-6)
    assert found["ratio_err_pct"] == pytest.approx(2.5, abs=1e-4)


def test_exact_counts_read_zero(tmp_path, capsys):
    assert figures(log(), tmp_path, capsys)["ratio_err_pct"] == pytest.approx(0, abs=1e-4)


def test_a_unit_moved_from_p107_to_p01(tmp_path, capsys):
    # 7 units on vb and 5 on q3: -12.5 % and +25 %
    found = figures(log(vb=7 / 8, q3=5 / 4), tmp_path, capsys)
    assert found["ratio_vb"] == pytest.approx(7, abs=1e-6)
    assert found["ratio_err_pct"] == pytest.approx(25, abs=1e-4)
    assert found["ratio_err_pct"] > bound()


def test_one_unit_of_p107_alone_fails_the_row(tmp_path, capsys):
    assert figures(log(vb=9 / 8), tmp_path, capsys)["ratio_err_pct"] > bound()


def test_just_past_and_just_inside_the_bound(tmp_path, capsys):
    limit = bound()
    past = figures(log(tail=1 + 1.002 * limit / 100), tmp_path, capsys)["ratio_err_pct"]
    inside = figures(log(tail=1 - 0.998 * limit / 100), tmp_path, capsys)["ratio_err_pct"]
    assert past > limit
    assert inside < limit


@pytest.mark.parametrize("first, second", [(1.03, 0.96), (1.04, 0.97)])
def test_worst_is_picked_in_either_order(first, second):
    measured = mirror.ratios(mirror.currents(log(q3=first, e1=second)))
    name, error = mirror.worst(measured, mirror.expected(VALUES))
    assert name == ("e1" if abs(second - 1) > abs(first - 1) else "q3")
    assert error == pytest.approx(4, abs=1e-6)


def test_counts_come_from_the_values_file():
    wanted = mirror.expected(VALUES.replace("p107_units = 8", "p107_units = 7"))
    assert wanted["vb"] == 7
    assert mirror.worst(mirror.ratios(mirror.currents(log())), wanted)[0] == "vb"


def test_the_project_values_hold_the_bank():
    assert mirror.expected(mirror.VALUES.read_text()) == COUNTS


def test_the_deck_prints_every_current_the_script_reads():
    deck = (ROOT / "blocks/bandgap/benches/mirror.sp").read_text()
    for name in ("gate", *mirror.OUTPUTS):
        assert f"i_{name}_ua" in deck.split("print", 1)[1]


def test_a_missing_current_fails(tmp_path, capsys):
    text = "".join(line + "\n" for line in log().splitlines() if not line.startswith("i_nref_ua"))
    with pytest.raises(mirror.MirrorError, match="nref"):
        mirror.currents(text)
    (tmp_path / "run.log").write_text(text)
    assert mirror.main([str(tmp_path / "run.log")]) == 1


def test_a_missing_log_fails(tmp_path):
    assert mirror.main([str(tmp_path / "run.log")]) == 1


def test_an_empty_log_fails():
    with pytest.raises(mirror.MirrorError):
        mirror.currents("")


@pytest.mark.parametrize("value", ["4.0x", "", "nan", "inf"])
def test_a_garbled_current_fails(tmp_path, value):
    text = log().replace("i_vb_ua = 4.000000000e+00", f"i_vb_ua = {value}")
    with pytest.raises(mirror.MirrorError):
        mirror.currents(text)
    (tmp_path / "run.log").write_text(text)
    assert mirror.main([str(tmp_path / "run.log")]) == 1


def test_a_current_printed_twice_fails():
    with pytest.raises(mirror.MirrorError, match="twice"):
        mirror.currents(log() + "i_q3_ua = 2.0\n")


@pytest.mark.parametrize("gate", [0.0, -0.5])
def test_a_dead_gate_unit_fails(gate):
    with pytest.raises(mirror.MirrorError, match="gate unit"):
        mirror.currents(log(gate=gate))


@pytest.mark.parametrize("values", [
    VALUES.replace("p107_units = 8", 'p107_units = "eight"'),
    VALUES.replace("p107_units = 8", "p107_units = 0"),
    VALUES.replace("nref_units = 1\n", ""),
    VALUES.replace("[cells.bg_pmirror]", "[cells.bg_pmirror"),
    ""])
def test_garbled_or_missing_counts_fail(tmp_path, values):
    with pytest.raises(mirror.MirrorError):
        mirror.expected(values)
    (tmp_path / "run.log").write_text(log())
    (tmp_path / "values.toml").write_text(values)
    assert mirror.main([str(tmp_path / "run.log"), "--values", str(tmp_path / "values.toml")]) == 1


def test_a_missing_values_file_fails(tmp_path):
    (tmp_path / "run.log").write_text(log())
    assert mirror.main([str(tmp_path / "run.log"), "--values", str(tmp_path / "values.toml")]) == 1
