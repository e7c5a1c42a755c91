import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

VALUES = Path(__file__).resolve().parents[1] / "analysis/values.toml"
# each output of bg_pmirror, with the key of its device in [cells.bg_pmirror]
OUTPUTS = {"q3": "p01", "a": "p02", "vb": "p107", "e1": "p100", "e2": "p101", "tail": "tail", "nref": "nref"}
CURRENT = re.compile(r"^\s*i_(\w+)_ua\s*=\s*(.*?)\s*$")


class MirrorError(Exception):
    pass


def expected(text):
    """The unit count of each output over the gate unit's, from the text of the values file."""
    try:
        cell = tomllib.loads(text)["cells"]["bg_pmirror"]
        counts = {name: cell[f"{key}_units"] for name, key in [*OUTPUTS.items(), ("gate", "gate")]}
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise MirrorError(f"the values file gives no unit counts of bg_pmirror ({error})") from None
    for name, count in counts.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise MirrorError(f"the unit count of {name} is {count!r}, not a whole number of units")
    return {name: counts[name] / counts["gate"] for name in OUTPUTS}


def currents(log):
    """The current of the gate unit and of each output in uA, from the lines i_NAME_ua = value of the log."""
    found = {}
    for line in log.splitlines():
        match = CURRENT.match(line)
        if not match or match[1] not in ("gate", *OUTPUTS):
            continue
        if match[1] in found:
            raise MirrorError(f"i_{match[1]}_ua is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise MirrorError(f"i_{match[1]}_ua = {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise MirrorError(f"i_{match[1]}_ua is {value}")
        found[match[1]] = value
    missing = [name for name in ("gate", *OUTPUTS) if name not in found]
    if missing:
        raise MirrorError(f"the log gives no current for {', '.join(missing)}")
    if found["gate"] <= 0:
        raise MirrorError(f"the gate unit carries {found['gate']} uA")
    return found


def ratios(found):
    return {name: found[name] / found["gate"] for name in OUTPUTS}


def worst(measured, wanted):
    """The output whose ratio lies furthest from its count, and that distance in percent of the count."""
    errors = {name: 100 * abs(measured[name] / wanted[name] - 1) for name in OUTPUTS}
    name = max(errors, key=errors.get)
    return name, errors[name]


def main(argv=None):
    parser = argparse.ArgumentParser(description="current ratios of bg_pmirror from a log of the mirror bench")
    parser.add_argument("log", type=Path)
    parser.add_argument("--values", type=Path, default=VALUES)
    args = parser.parse_args(argv)
    try:
        wanted = expected(args.values.read_text())
        measured = ratios(currents(args.log.read_text()))
    except (OSError, MirrorError) as error:
        print(f"mirror: {error}", file=sys.stderr)
        return 1
    for name, ratio in measured.items():
        print(f"ratio_{name} = {ratio:.6f}")
    name, error = worst(measured, wanted)
    print(f"ratio_err_pct = {error:.4f}")
    print(f"mirror: {name} lies furthest from its count")
    return 0


if __name__ == "__main__":
    sys.exit(main())
