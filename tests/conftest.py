import fcntl
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "blocks/bandgap/layout"), str(ROOT / "blocks/bandgap/analysis")]

from sg13prims.kit import Kit  # noqa: E402


def pytest_collection_modifyitems(items):
    # xdist's work stealing hands each worker a block of the collection and lets idle workers take the tail
    # of another's, so a test that runs for minutes goes first, where its worker starts on it at once
    items.sort(key=lambda item: item.get_closest_marker("long") is None)


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def built_npn8():
    path = ROOT / "build/gds/bg_npn8.gds"
    if not path.is_file():
        pytest.fail(f"{path} is not built: run make layouts first")
    return path


def klayout_environment(folder):
    """The kit's PCell library writes its preprocessed code to fixed names in the temporary folder,
    so each KLayout run is given a folder of its own to keep runs at once from deleting each other's."""
    return dict(os.environ, KLAYOUT_PATH=str(Kit().klayout_path), TMPDIR=str(folder))


def run_klayout(script, **variables):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in variables.items():
        command += ["-rd", f"{key}={value}"]
    with tempfile.TemporaryDirectory() as folder:
        result = subprocess.run(command, cwd=ROOT, env=klayout_environment(folder), capture_output=True, text=True,
                                timeout=300)
    if result.returncode != 0:
        pytest.fail(f"klayout failed: {result.stdout}{result.stderr}")
    return result


def built_once(tmp_path_factory, name, build):
    """Runs build in a folder of its own the first time that any worker of the run asks for name, and returns the
    folder and what build returned, which must be JSON. Each xdist worker holds a session of its own, so the
    folder and its lock sit in the run's temporary folder, the parent of every worker's own."""
    root = tmp_path_factory.getbasetemp()
    if os.environ.get("PYTEST_XDIST_WORKER"):
        root = root.parent
    shared = root / "shared"
    shared.mkdir(exist_ok=True)
    folder, record = shared / name, shared / f"{name}.json"
    with open(shared / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not record.is_file():
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir()
            record.write_text(json.dumps(build(folder)))
    return folder, json.loads(record.read_text())


def drawn_once(tmp_path_factory, name, script, /, **variables):
    """A KLayout script run once for the session with its output at NAME.gds in a folder of its own: that path
    and what the script printed."""
    def draw(folder):
        return run_klayout(script, **variables, output=folder / f"{name}.gds").stdout
    folder, printed = built_once(tmp_path_factory, name, draw)
    return folder / f"{name}.gds", printed


def drawn_mos(tmp_path_factory, name):
    """One case of tests/draw_mos.py with its netlist beside it, and the report that the script printed."""
    output, printed = drawn_once(tmp_path_factory, name, ROOT / "tests/draw_mos.py", name=name)
    return output, json.loads(printed.strip().splitlines()[-1])


@pytest.fixture(scope="session")
def placed_pcells(tmp_path_factory):
    def place(folder):
        return run_klayout(ROOT / "tests/place_pcells.py").stdout
    return built_once(tmp_path_factory, "place_pcells", place)[1]


def texts(layout, cell, kit, metal):
    """Label strings on a metal's text layer in `cell` itself."""
    index = layout.find_layer(*kit.layer(metal + "_text"))
    if index is None:
        return set()
    return {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}
