import importlib.util
import re
import subprocess
from pathlib import Path

import pytest
from conftest import klayout_environment

from sg13prims.check import check_cell, read_intent

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests/faults"
LAYOUT = "blocks/bandgap/layout"


def touched(patch):
    return re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.M)


def copy(folder, files):
    for name in files:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text((ROOT / name).read_text())


def apply(patch, folder):
    # --forward makes an already applied patch fail at once instead of asking whether to reverse it
    return subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)


def load(path):
    spec = importlib.util.spec_from_file_location(f"patched_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def patched(tmp_path, name):
    patch = FAULTS / name
    lines = patch.read_text().splitlines()
    assert "This is a deliberate test bug" in lines[0]
    files = touched(patch)
    copy(tmp_path, files)
    result = apply(patch, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    return files


def changes(before, after):
    assert (len(before.rows), before.columns) == (len(after.rows), after.columns)
    return [(old, new) for (_, _, old), (_, _, new) in zip(before.units(), after.units()) if old != new]


def test_bjt_ratio_fault_turns_the_q1_units_beside_each_q2_into_dummies(tmp_path):
    files = patched(tmp_path, "bjt_ratio.patch")
    assert files == [f"{LAYOUT}/bg_npn8_pattern.py"]
    clean = load(ROOT / files[0])
    fault = load(tmp_path / files[0])

    assert fault.PATTERN.count("Q1") == 80
    assert fault.PATTERN.count("Q2") == 20
    assert len(fault.PATTERN.dummies()) == len(clean.PATTERN.dummies()) + 80
    assert set(changes(clean.PATTERN, fault.PATTERN)) == {("Q1", "D")}

    assert fault.COUNTS == {"Q1": 80, "Q2": 20}
    assert fault.NETS == clean.NETS
    assert fault.CENTROID_BOUND == clean.CENTROID_BOUND
    fault.PATTERN.hold(fault.COUNTS, fault.CENTROID_BOUND)


@pytest.mark.parametrize("patch, pattern, change, moved", [
    ("rppd_ratio.patch", "bg_res_pattern.py", ("R1", "R2"), {"R1": (17, 16), "R2": (18, 19)}),
    ("mirror_ratio.patch", "bg_pmirror_pattern.py", ("P107", "P01"), {"P01": (4, 5), "P107": (8, 7)}),
])
def test_ratio_fault_moves_one_unit_between_two_devices(tmp_path, patch, pattern, change, moved):
    files = patched(tmp_path, patch)
    assert files == [f"{LAYOUT}/{pattern}"]
    clean = load(ROOT / files[0])
    fault = load(tmp_path / files[0])

    assert changes(clean.PATTERN, fault.PATTERN) == [change]

    found = {name: (clean.COUNTS[name], fault.COUNTS[name]) for name in clean.COUNTS
             if clean.COUNTS[name] != fault.COUNTS[name]}
    assert found == moved
    assert set(fault.COUNTS) == set(clean.COUNTS)
    assert fault.NETS == clean.NETS
    assert fault.CENTROID_BOUND == clean.CENTROID_BOUND
    fault.PATTERN.hold(fault.COUNTS, fault.CENTROID_BOUND)


def test_bjt_ratio_fault_does_not_apply_to_a_pattern_that_already_holds_it(tmp_path):
    patched(tmp_path, "bjt_ratio.patch")
    assert apply(FAULTS / "bjt_ratio.patch", tmp_path).returncode != 0


def test_rppd_ratio_fault_does_not_apply_to_a_pattern_that_already_holds_it(tmp_path):
    patched(tmp_path, "rppd_ratio.patch")
    assert apply(FAULTS / "rppd_ratio.patch", tmp_path).returncode != 0


def added_lines(before, after):
    old, new = before.read_text().splitlines(), after.read_text().splitlines()
    return [line for line in new if line not in old], [line for line in old if line not in new]


@pytest.mark.parametrize("name, says", [("guard_ring.patch", "no ptap ring around the group"),
                                        ("dummy.patch", "no unit at row 4, column 0")])
def test_layout_faults_add_only_their_own_lines_and_fail_the_check(tmp_path, name, says):
    files = patched(tmp_path, name)
    assert files == [f"{LAYOUT}/bg_res.py"]
    added, taken = added_lines(ROOT / files[0], tmp_path / files[0])
    assert taken == [] and added[0] == f"    # deliberate test bug: {added[0].split(': ', 1)[1]}"
    assert len(added) == {"guard_ring.patch": 2, "dummy.patch": 4}[name]

    # the patched generator draws its cell with the checkout's pattern and library
    output = tmp_path / "bg_res.gds"
    (tmp_path / "tmp").mkdir()
    result = subprocess.run(["klayout", "-zz", "-r", str(tmp_path / files[0]), "-rd", f"output={output}"],
                            cwd=ROOT, env=klayout_environment(tmp_path / "tmp"), capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    reports = check_cell(output, read_intent(ROOT / f"{LAYOUT}/bg_res_intent.toml"))
    found = [fault for report in reports for fault in report.faults]
    assert found and found[0].startswith(says)
