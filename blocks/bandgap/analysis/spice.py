import os
import re
import shutil
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+) = ({NUMBER})\s*$")
ERRORS = re.compile(r"^(error\b|.*\berror:|.*simulation\(s\) aborted|.*could not find|.*unknown subckt|"
                    r".*cannot open|.*no such vector|.*timestep too small)", re.I)
OSDI = ("psp103.osdi", "r3_cmc.osdi")


class SpiceError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise SpiceError("PDK_ROOT is unset, so the kit's models cannot be found")
    kit = Path(root, "ihp-sg13g2")
    if not kit.is_dir():
        raise SpiceError(f"{kit} does not exist")
    return kit


def model_lines(mos="tt", res="typ", hbt="typ", mismatch=False, cap="typ"):
    folder = kit_root() / "libs.tech/ngspice/models"
    end = "_mismatch" if mismatch else ""
    return [f".lib {folder}/cornerMOShv.lib mos_{mos}{end}",
            f".lib {folder}/cornerRES.lib res_{res}{end}",
            f".lib {folder}/cornerHBT.lib hbt_{hbt}{end}",
            f".lib {folder}/cornerCAP.lib cap_{cap}{end}"]


def run(deck, folder):
    """Run one deck in batch mode on one thread and return the lines it printed."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit_root() / "libs.tech/ngspice/osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "deck.cir").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}")
    return result.stdout + result.stderr


def figures(output, names):
    """Pick 'name = number' lines out of ngspice's output, and fail on anything amiss."""
    for line in output.splitlines():
        if ERRORS.match(line.strip()):
            raise SpiceError(f"ngspice reported: {line.strip()}")
    found = {}
    wanted = set(names)
    for line in output.splitlines():
        word = line.split(" ", 1)[0]
        if word not in wanted:
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise SpiceError(f"garbled figure line: {line.strip()!r}")
        if word in found:
            raise SpiceError(f"{word} was printed twice")
        found[word] = float(match.group(2))
    missing = sorted(wanted - set(found))
    if missing:
        raise SpiceError(f"ngspice printed no figure for {', '.join(missing[:5])}"
                         + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return found
