import argparse
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(HERE))

import attempts  # noqa: E402
import crossings  # noqa: E402
import render  # noqa: E402

# the benches as they were when the cases below were seen
OLD = "908dcb9"
OLD_BENCHES = {"dc": "dc.sp", "psrr": "psrr.sp", "loadstep": "loadstep.sp", "startup_fast": "startup.sp",
               "startup_slow": "startup.sp"}
FIGURE = {"dc": "vref_v", "psrr": "psrr_db", "loadstep": "settle_us", "startup_fast": "settle_us",
          "startup_slow": "settle_us"}
ROWS = """
[[bench]]
name = "rampop"
command = "python3 blocks/bandgap/benches/attempts.py build/benches/$variant/full/rampop.sp"
cell = ["bandgap_$variant"]
""" + "".join(f"""
[[bench]]
name = "old_{name}"
deck = "{{folder}}/old/{name}.sp"
""" for name in OLD_BENCHES) + """
[[spec]]
name = "live_old_dc"
figure = "old_dc.vref_v"
samples = 40
statistic = "sigma/mean"
max = 1
stretch = true

[[spec]]
name = "live_old_psrr"
figure = "old_psrr.psrr_db"
min = 0
stretch = true

[[spec]]
name = "live_old_loadstep"
figure = "old_loadstep.settle_us"
max = 1e9
at = {vdd = 2.5}
stretch = true

[[spec]]
name = "live_old_loadstep_cload"
figure = "old_loadstep.settle_us"
max = 1e9
at = {vdd = 2.5, cload = "1n"}
stretch = true

[[spec]]
name = "live_old_fast"
figure = "old_startup_fast.settle_us"
max = 1e9
stretch = true

[[spec]]
name = "live_old_fast_cload"
figure = "old_startup_fast.settle_us"
max = 1e9
at = {cload = "1n"}
stretch = true

[[spec]]
name = "live_old_slow_nominal"
figure = "old_startup_slow.settle_us"
max = 1e9
stretch = true

[[spec]]
name = "live_old_slow"
figure = "old_startup_slow.settle_us"
max = 1e9
samples = 20
statistic = "sigma"
stretch = true

[[spec]]
name = "live_old_residue"
figure = "old_startup_slow.residual_ua"
max = 1e9
at = {vdd = 3.6, temp = 125}
stretch = true

[[spec]]
name = "live_slow"
figure = "startup_slow.settle_us"
max = 1e9
samples = 20
statistic = "sigma"
stretch = true

[[spec]]
name = "live_rampop"
figure = "rampop.vref_v"
samples = 40
statistic = "sigma/mean"
max = 1
stretch = true
"""
# (what was seen, benches, corner, samples, seed, the runs that misbehaved: (bench, run folder))
CASES = (
    ("a wrong state read in sample 10 of CI's draw", ("dc", "rampop"), "ff_bcs_wcs_cold", 10, None,
     (("dc", "ff_bcs_wcs_cold_sample_10"),)),
    ("no operating point in the startup benches", ("startup_fast", "startup_slow"), "tt_cold_3v6", 0, None,
     (("startup_fast", "tt_cold_3v6"), ("startup_fast", "tt_cold_3v6_cload_1n"), ("startup_slow", "tt_cold_3v6"))),
    ("no operating point in psrr and the load step", ("psrr", "loadstep"), "ff_cold_3v6", 0, None,
     (("psrr", "ff_cold_3v6"), ("loadstep", "ff_cold_3v6_vdd_2.5"), ("loadstep", "ff_cold_3v6_cload_1n_vdd_2.5"))),
    ("no operating point in two samples of seed 2026", ("dc",), "fs_cold", 25, 2026,
     (("dc", "fs_cold_sample_20260001"), ("dc", "fs_cold_sample_20260025"))),
    ("slow ramps that stall at ss_cold", ("startup_slow",), "ss_cold", 20, 7070,
     (("startup_slow", "ss_cold_sample_70700010"), ("startup_slow", "ss_cold_sample_70700013"),
      ("startup_slow", "ss_cold_sample_70700020"))),
    ("a slow ramp that stalls at fs_cold", ("startup_slow",), "fs_cold", 2, 7070,
     (("startup_slow", "fs_cold_sample_70700001"),)),
    ("a slow ramp that stalls at ff_hot", ("startup_slow",), "ff_hot", 13, 7070,
     (("startup_slow", "ff_hot_sample_70700013"),)),
    ("the residue run at 125 C and 3.6 V that stalls", ("startup_slow",), "ff_bcs_wcs_cold", 0, None,
     (("startup_slow", "ff_bcs_wcs_cold_temp_125_vdd_3.6"),)),
)


def old_decks(folder, variant="sf"):
    """The benches as they were at OLD, rendered by today's render.py from their own parts."""
    sources = folder / "sources"
    sources.mkdir(parents=True, exist_ok=True)
    names = set(OLD_BENCHES.values()) | {f"{part}.part" for part in render.PARTS}
    for name in sorted(names):
        shown = subprocess.run(["git", "show", f"{OLD}:blocks/bandgap/benches/{name}"], cwd=ROOT,
                               capture_output=True, text=True)
        if shown.returncode == 0:
            (sources / name).write_text(shown.stdout)
        elif name in OLD_BENCHES.values():
            sys.exit(f"live: git has no {name} at {OLD}")
    table = render.fields(variant)
    out = folder / "old"
    out.mkdir(exist_ok=True)
    for bench, source in OLD_BENCHES.items():
        text = render.render((sources / source).read_text(), render.bench_table(f"{bench}.sp", table, sources))
        (out / f"{bench}.sp").write_text(text)
    built = ROOT / "build/benches" / variant / "full/thermal.inc"
    if not built.is_file():
        sys.exit(f"live: {built} is not built: run make benches first")
    (out / "thermal.inc").write_text(built.read_text())


def figures(folder):
    """('figures', {name: value}), ('stopped', kind), ('no figure', reason) or ('missing', reason) for one run
    folder."""
    for name in ("command.log", "run.log"):
        log = folder / name
        if not log.is_file():
            continue
        text = log.read_text()
        found = {match[1]: float(match[2]) for match in map(attempts.FIGURE.match, map(str.strip, text.splitlines()))
                 if match}
        if name == "run.log":
            try:
                kind = attempts.stopped(text)
            except attempts.BenchError as error:
                return "no figure", str(error)
            if kind:
                return "stopped", kind
        return ("figures", found) if found else ("no figure", "printed nothing")
    return "missing", f"no log in {folder}"


def run_case(case, folder, jobs):
    what, benches, corner, samples, seed, runs = case
    out = folder / corner / ("_".join(benches) + (f"_seed{seed}" if seed else ""))
    command = ["signoff", "sim", str((folder / "crossings.toml").relative_to(ROOT)),
               *[f"old_{bench}" for bench in benches if bench in OLD_BENCHES], *benches, "--schematic",
               "--corner", corner, "--samples", str(samples), "-j", str(jobs), "--out", str(out.relative_to(ROOT))]
    if seed:
        command += ["--seed", str(seed)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    rows, failures = judge(case, out / "spec")
    if done.returncode not in (0, 1):
        lines = (done.stdout + done.stderr).strip().splitlines() or ["no output"]
        failures.insert(0, f"{case[0]}: signoff sim exited with {done.returncode}: {lines[-1]}")
    return rows, failures


def judge(case, spec):
    """Each named run of a case with the old bench and the repaired one. The old run must still misbehave
    (stop, print nothing, or for dc read more than 1 mV away from the operating point after a ramp), and the
    repaired one must give its figure, for dc within 1 mV and 0.2 uA of that operating point."""
    what, benches, _, _, _, runs = case
    rows, failures = [], []
    for bench, name in runs:
        old = figures(spec / f"old_{bench}" / name)
        new = figures(spec / bench / name)
        figure = FIGURE[bench]
        ramp = figures(spec / "rampop" / name) if "rampop" in benches else None
        misbehaved = old[0] in ("stopped", "no figure") or old[0] == "figures" and figure not in old[1]
        if ramp and ramp[0] == "figures" and old[0] == "figures" and not misbehaved:
            misbehaved = abs(old[1]["vref_v"] - ramp[1]["vref_v"]) > 1e-3
        if old[0] == "missing":
            failures.append(f"{what}: the old bench left {old[1]}")
        elif not misbehaved:
            failures.append(f"{what}: {bench} at {name} no longer misbehaves with the old bench")
        if new[0] != "figures" or figure not in new[1]:
            failures.append(f"{what}: {bench} at {name} gives no figure with the repaired bench ({new[1]})")
        elif ramp:
            if ramp[0] != "figures":
                failures.append(f"{what}: the ramp's operating point at {name} gives no figure")
            elif (abs(new[1]["vref_v"] - ramp[1]["vref_v"]) > 1e-3
                  or abs(new[1]["iq_ua"] - ramp[1]["iq_ua"]) > 0.2):
                failures.append(f"{what}: dc at {name} reads {new[1]['vref_v']:.5f} V and {new[1]['iq_ua']:.3f} uA, "
                                f"the ramp's operating point {ramp[1]['vref_v']:.5f} V and {ramp[1]['iq_ua']:.3f} uA")
        rows.append((what, bench, name, old, new, ramp, figure))
    return rows, failures


def shown(outcome, figure):
    kind, value = outcome
    if kind == "stopped":
        return f"stopped in the {value}"
    if kind in ("no figure", "missing"):
        return f"{kind} ({value})"
    extra = [f"way {value['way']:g}"] if "way" in value else []
    extra += ["settled"] if value.get("settled") else []
    text = f"{figure} = {value.get(figure, float('nan')):.5g}" + (f", iq_ua = {value['iq_ua']:.4g}" if "iq_ua" in value else "")
    return text + (f" ({', '.join(extra)})" if extra else "")


def main():
    parser = argparse.ArgumentParser(description="the cases that the repair of the benches answers, run once outside "
                                                 "CI with the old and the repaired benches through signoff sim")
    parser.add_argument("--out", default="build/live")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--case", type=int, action="append", help="run only these cases, counted from 1")
    args = parser.parse_args()
    if any(number not in range(1, len(CASES) + 1) for number in args.case or []):
        sys.exit(f"live: the cases are numbered 1 to {len(CASES)}")
    folder = ROOT / args.out
    old_decks(folder)
    crossings.configuration(folder, ROWS.replace("{folder}", str(folder.relative_to(ROOT))))
    rows, failures = [], []
    for case in [CASES[number - 1] for number in args.case] if args.case else CASES:
        found, failed = run_case(case, folder, args.jobs)
        rows += found
        failures += failed
    print("| Case | Bench | Run | Old bench | Repaired bench | Operating point after a ramp |")
    print("|---|---|---|---|---|---|")
    for what, bench, name, old, new, ramp, figure in rows:
        print(f"| {what} | {bench} | {name} | {shown(old, figure)} | {shown(new, figure)} "
              f"| {shown(ramp, 'vref_v') if ramp else ''} |")
    for failure in failures:
        print(f"live: {failure}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
