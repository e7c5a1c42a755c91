import argparse
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(HERE))

import attempts  # noqa: E402

# slow and cold, fast and hot at 1.8 V, the MOS corners against the other resistor corner, and the three
# crossings at -40 C and 3.6 V where the benches once stopped or read a wrong state:
# (name, MOS, res, cap, hbt, temperature, VDD)
CROSSINGS = (
    ("ss_cold_3v6", "ss", "wcs", "typ", "wcs", -40, 3.6),
    ("ff_hot_1v8", "ff", "bcs", "typ", "bcs", 125, 1.8),
    ("ss_bcs_cold", "ss", "bcs", "typ", "typ", -40, 1.8),
    ("ss_bcs_hot", "ss", "bcs", "typ", "typ", 125, 1.8),
    ("ff_wcs_cold", "ff", "wcs", "typ", "typ", -40, 3.6),
    ("ff_wcs_hot", "ff", "wcs", "typ", "typ", 125, 3.6),
    ("tt_cold_3v6", "tt", "typ", "typ", "typ", -40, 3.6),
    ("ff_cold_3v6", "ff", "typ", "typ", "typ", -40, 3.6),
    ("ff_bcs_wcs_cold", "ff", "bcs", "typ", "wcs", -40, 3.6),
)
BENCHES = ("dc", "tempco", "line", "load", "psrr", "noise", "loop", "coreloop", "loadstep", "startup_fast",
           "startup_fast_loaded", "startup_slow", "startup_slow_loaded")
SETTINGS = ("cload", "iload", "vdd", "temp", "sample")
# a run folder names only the settings that differ from the bench's own
UNNAMED = {"cload": "0", "iload": "0"}


def corner_text(crossings=CROSSINGS):
    return "".join(f'\n[[corner]]\nname = "{name}"\nprocess = "{mos}"\nres = "{res}"\ncap = "{cap}"\nhbt = "{hbt}"\n'
                   f"temp = {temp}\nvdd = {vdd}\n" for name, mos, res, cap, hbt, temp, vdd in crossings)


def configuration(folder, extra=""):
    """A copy of the block's configuration with the crossings as corners, outside the project's signoff
    folder so that CI never runs it."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "crossings.toml"
    path.write_text(f'include = "signoff/bandgap.toml"\n{corner_text()}{extra}')
    return path


def point_of(folder_name, corners):
    """The corner and settings of a run folder that signoff sim names, such as ff_cold_3v6_cload_1n_vdd_2.5."""
    for corner in sorted(corners, key=len, reverse=True):
        if folder_name == corner or folder_name.startswith(corner + "_"):
            words = folder_name[len(corner) + 1:].split("_") if folder_name != corner else []
            if len(words) % 2 or any(key not in SETTINGS for key in words[::2]):
                raise ValueError(f"unread run folder {folder_name}")
            return corner, dict(zip(words[::2], words[1::2]))
    raise ValueError(f"run folder {folder_name} names no crossing")


def outcome(folder):
    """The figures of one run, or None where the run printed none or its command failed."""
    log = folder / "command.log"
    if not log.is_file():
        return None
    figures = {}
    for line in log.read_text().splitlines():
        found = attempts.FIGURE.match(line.strip())
        if found:
            figures[found[1]] = float(found[2])
    return figures or None


def collect(runs, corners):
    """{bench: {(corner, settings): figures or None}} from the run folders of signoff sim, where a later
    folder's run of a bench at a point takes the place of an earlier one."""
    found = {}
    for run in [runs] if isinstance(runs, Path) else runs:
        for bench in BENCHES:
            for folder in sorted((run / "spec" / bench).glob("*")):
                if folder.is_dir():
                    corner, settings = point_of(folder.name, corners)
                    found.setdefault(bench, {})[(corner, tuple(sorted(settings.items())))] = outcome(folder)
    return found


def pick(results, bench, corner, figure, worst=max, **settings):
    """The worst value of one figure over the runs of a bench at a crossing whose settings include those
    given, or 'no figure' where any of those runs printed none."""
    runs = [figures for (where, keys), figures in results.get(bench, {}).items()
            if where == corner and "sample" not in dict(keys)
            and all(dict(keys).get(key, UNNAMED.get(key)) == value for key, value in settings.items())]
    if not runs:
        return "not run"
    if any(figures is None or figure not in figures for figures in runs):
        return "no figure"
    return worst(figures[figure] for figures in runs)


def samples(results, corner):
    runs = [figures for (where, keys), figures in results.get("dc", {}).items()
            if where == corner and "sample" in dict(keys)]
    good = [figures for figures in runs if figures and "vref_v" in figures]
    if not runs:
        return "not run", "not run", 0
    spread = statistics.stdev(run["vref_v"] for run in good) / statistics.mean(run["vref_v"] for run in good)
    return spread * 100, max(run["iq_ua"] for run in good), len(runs) - len(good)


def cell(value, digits):
    if isinstance(value, str):
        return value
    return f"{value:.2g}" if digits == "g" else f"{value:.{digits}f}"


def tables(results):
    lines = ["| Crossing | Vref (V) | iq (uA) | bias (uA) | spread, 40 samples (%) | highest iq of the samples (uA) "
             "| tempco (ppm/°C) | line (mV/V) | load (mV/mA) | PSRR (dB) | noise 1 kHz (nV/√Hz) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, *_ in CROSSINGS:
        spread, highest, lost = samples(results, name)
        lines.append(f"| {name} | {cell(pick(results, 'dc', name, 'vref_v'), 4)} | {cell(pick(results, 'dc', name, 'iq_ua'), 2)} "
                     f"| {cell(pick(results, 'dc', name, 'bias_ua', min), 3)} | {cell(spread, 3)}"
                     f"{f' ({lost} gave no figure)' if lost else ''} | {cell(highest, 2)} "
                     f"| {cell(pick(results, 'tempco', name, 'tc_ppm'), 1)} | {cell(pick(results, 'line', name, 'line_mv_per_v'), 3)} "
                     f"| {cell(pick(results, 'load', name, 'load_mv_per_ma'), 4)} | {cell(pick(results, 'psrr', name, 'psrr_db', min), 1)} "
                     f"| {cell(pick(results, 'noise', name, 'nv_1khz'), 0)} |")
    lines += ["", "| Crossing | loop margin, worst of 0 to 1 mA and 0 to 1 nF (°) | core loop margin (°) "
              "| load step, 0 / 1 nF (us) | tail, 0 / 1 nF (mV) |", "|---|---|---|---|---|"]
    for name, *_ in CROSSINGS:
        settle = [cell(pick(results, "loadstep", name, "settle_us", cload=load), 1) for load in ("0", "1n")]
        tail = [cell(pick(results, "loadstep", name, "tail_mv", cload=load), "g") for load in ("0", "1n")]
        lines.append(f"| {name} | {cell(pick(results, 'loop', name, 'pm_deg', min), 1)} "
                     f"| {cell(pick(results, 'coreloop', name, 'pm_deg', min), 1)} | {' / '.join(settle)} | {' / '.join(tail)} |")
    lines += ["", "| Crossing | 1 us ramp (us) | 1 us, 1 nF (us) | 1 us, 1 mA (us) | 10 ms ramp (us) | 10 ms, 1 mA (us) "
              "| residual (uA) | residual at 3.6 V, 125 °C (uA) |", "|---|---|---|---|---|---|---|---|"]
    for name, *_, temp, vdd in CROSSINGS:
        hot = {"temp": "125", "vdd": "3.6"} if (temp, vdd) != (125, 3.6) else {}
        lines.append(f"| {name} | {cell(pick(results, 'startup_fast', name, 'settle_us', cload='0'), 1)} "
                     f"| {cell(pick(results, 'startup_fast', name, 'settle_us', cload='1n'), 1)} "
                     f"| {cell(pick(results, 'startup_fast_loaded', name, 'settle_us'), 1)} "
                     f"| {cell(pick(results, 'startup_slow', name, 'settle_us', **({'temp': None} if hot else {})), 1)} "
                     f"| {cell(pick(results, 'startup_slow_loaded', name, 'settle_us'), 1)} "
                     f"| {cell(pick(results, 'startup_slow', name, 'residual_ua', **({'temp': None} if hot else {})), 'g')} "
                     f"| {cell(pick(results, 'startup_slow', name, 'residual_ua', **hot), 'g')} |")
    lines += ["", "| Crossing | runs | runs with no figure | runs read from a settled state | runs in a way after the first |",
              "|---|---|---|---|---|"]
    for name, *_ in CROSSINGS:
        runs = [figures for bench in results.values() for (where, _), figures in bench.items() if where == name]
        lines.append(f"| {name} | {len(runs)} | {sum(not figures or not set(figures) - {'settled', 'way'} for figures in runs)} "
                     f"| {sum(bool(figures and figures.get('settled')) for figures in runs)} "
                     f"| {sum(bool(figures and figures.get('way')) for figures in runs)} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="every bench of the block at every crossing, the dc bench with "
                                                 "40 mismatch samples there, through signoff sim on the schematic")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--read", action="store_true", help="print the tables of earlier runs only")
    parser.add_argument("--again", nargs="+", choices=BENCHES, metavar="BENCH",
                        help="run these benches again into a later folder, whose runs take the place of the first")
    args = parser.parse_args()
    folder = ROOT / args.out
    # signoff sim draws samples for every bench it is given with --samples, so dc's 40 run on their own
    if args.again:
        calls = [("run-again-" + "-".join(args.again), args.again, 0)]
        calls += [("run-again-samples", ("dc",), 40)] if "dc" in args.again else []
    else:
        calls = [("run", BENCHES, 0), ("run-samples", ("dc",), 40)]
    if not args.read:
        config = configuration(folder)
        corners = ",".join(name for name, *_ in CROSSINGS)
        for name, benches, samples in calls:
            done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), *benches, "--schematic",
                                   "--corner", corners, "--samples", str(samples), "-j", str(args.jobs),
                                   "--out", str((folder / name).relative_to(ROOT))], cwd=ROOT)
            if done.returncode not in (0, 1):
                sys.exit(f"crossings: signoff sim exited with {done.returncode}")
    runs = [folder / "run", folder / "run-samples", *sorted(folder.glob("run-again-*"), key=lambda path: path.stat().st_mtime)]
    print(tables(collect([run for run in runs if run.is_dir()], [name for name, *_ in CROSSINGS])))


if __name__ == "__main__":
    main()
