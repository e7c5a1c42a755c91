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


def texts(layout, cell, kit, metal):
    """Label strings on a metal's text layer in `cell` itself."""
    index = layout.find_layer(*kit.layer(metal + "_text"))
    if index is None:
        return set()
    return {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}
