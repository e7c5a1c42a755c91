import argparse
import concurrent.futures
import hashlib
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(HERE))

import attempts  # noqa: E402

SCRIPT = "blocks/bandgap/benches/draws.py"
CONFIG = "signoff/bandgap.toml"
LIMITS = ROOT / "signoff/bandgap.limits.toml"
BENCH = "build/benches/sf/full/dc.sp"
NETLIST = ROOT / "build/netlist/bandgap_sf.spice"
VALUES = ROOT / "blocks/bandgap/analysis/values.toml"
DRAWS = ROOT / "blocks/bandgap/spread/draws.txt"
EXTRACTED_DRAWS = ROOT / "blocks/bandgap/spread/draws_extracted.txt"
GROUPS = ROOT / "blocks/bandgap/spread/groups.txt"
OUT = ROOT / "build/draws"
CORNER = "tt"
ROW = "spread"
FIGURE = "vref_v"

# CI's draw, the crossings' draw and four more
SEEDS = (0, 2026, 2027, 2028, 2029, 2030)
GROUP_SEED = 2031

KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "npn13g2", "npn13g2l", "npn13g2v",
               "rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim"}

# the devices that keep their mismatch in each group, as {cell: instance prefixes}, where no prefix means every
# instance of the cell; the group "off" keeps none and must give one vref_v in every sample
GROUP_DEVICES = {
    "npn": {"bg_npn8": ()},
    "ota1_in": {"bg_ota1": ("MIN_",)},
    "ota2": {"bg_ota2": ("MIN_", "MLOAD_")},
    "bank": {"bg_pmirror": ()},
    "q3": {"bg_q3": ()},
    "resistors": {"bg_res": ()},
    "off": {},
}
BUDGET = {
    "npn": ("npn_pct",),
    "ota1_in": ("ota1_in_pct",),
    "ota2": ("ota2_in_pct", "ota2_load_pct"),
    "bank": ("bank_pct",),
    "q3": ("q3_pct",),
    "resistors": ("resistors_pct",),
}
TERMS = ("npn_pct", "ota1_in_pct", "ota1_load_pct", "q3_pct", "ota2_in_pct", "ota2_load_pct", "bank_pct",
         "resistors_pct")


class SpreadError(Exception):
    pass


def fingerprint(path=NETLIST):
    """sha256 of the netlist without comment and blank lines, which carry the checkout's absolute paths."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path} is not built: run make netlists first")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def ngspice_seed(draw, sample):
    """The seed of sample k (from 1) of signoff's draw --seed S, as signoff computes it."""
    return abs(draw) % 100_000 * 10_000 + sample


def spread_row(limits=LIMITS):
    try:
        rows = [row for row in tomllib.loads(Path(limits).read_text()).get("spec", []) if row.get("name") == ROW]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpreadError(f"{limits}: {error}") from None
    if len(rows) != 1 or not isinstance(rows[0].get("samples"), int) or not isinstance(rows[0].get("max"), (int, float)):
        raise SpreadError(f"{limits} has no single [[spec]] row {ROW} with samples and max")
    return rows[0]["samples"], rows[0]["max"]


def sigma_over_mean(values):
    return statistics.stdev(values) / statistics.mean(values)


def root_sum_square(values):
    return math.sqrt(sum(value ** 2 for value in values))


# mm_ok edit

def logical_lines(text):
    """The netlist's lines with each continuation (+) joined to the line that it continues, as lists of the
    physical lines."""
    joined = []
    for line in text.split("\n"):
        if line.startswith("+") and joined:
            joined[-1].append(line)
        else:
            joined.append([line])
    return joined


def without_mismatch(text, group):
    """The netlist with mm_ok=0 on every kit instance outside the group. Only the analysis deck gets this."""
    if group not in GROUP_DEVICES:
        raise SpreadError(f"no group {group}")
    kept = GROUP_DEVICES[group]
    cells = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    missing = set(kept) - cells
    if missing:
        raise SpreadError(f"the netlist has no cell {', '.join(sorted(missing))} of group {group}")
    found = {cell: 0 for cell in kept}
    cell, edited = None, []
    for parts in logical_lines(text):
        words = " ".join(part.lstrip("+") for part in parts).split()
        head = words[0].lower() if words else "*"
        if head == ".subckt":
            cell = words[1].lower()
        elif head == ".ends":
            cell = None
        elif head.startswith(("*", ".")):
            pass
        elif not head.startswith("x"):
            raise SpreadError(f"{words[0]} is a device that the edit does not know; it reads kit subcircuits only")
        # a parameter after an inline comment would be lost
        elif re.search(r"[;$]", " ".join(parts)):
            raise SpreadError(f"{words[0]} holds a comment")
        else:
            model = [word for word in words[1:] if "=" not in word][-1]
            if model.lower() in KIT_DEVICES:
                if any(re.match(r"(?i)mm_ok=", word) for word in words):
                    raise SpreadError(f"{words[0]} already sets mm_ok")
                prefixes = kept.get(cell)
                if prefixes is not None and (not prefixes or words[0][1:].upper().startswith(prefixes)):
                    found[cell] += 1
                else:
                    parts[-1] += " mm_ok=0"
            elif model.lower() not in cells:
                raise SpreadError(f"{words[0]} calls {model}, which is neither a cell of the netlist nor a kit device")
        edited += parts
    empty = [cell for cell, count in found.items() if not count]
    if empty:
        raise SpreadError(f"group {group} finds no device in {', '.join(empty)}")
    return "\n".join(edited)


# recordings

def write_recording(path, command, netlist_hash, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# generated by {SCRIPT} ({command}); do not edit",
             f"# netlist sha256 {netlist_hash} (build/netlist/bandgap_sf.spice without comment and blank lines)",
             f"# {' '.join(columns)}"]
    lines += [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def read_recording(path, first):
    """The netlist hash and the rows (first column as read by `first`, ngspice seed, vref_v) of a recording."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path} is missing")
    text = path.read_text().splitlines()
    if not text or not text[0].startswith(f"# generated by {SCRIPT}"):
        raise SpreadError(f"{path}: the first line does not say that {SCRIPT} wrote it")
    hashes = [found[1] for found in (re.fullmatch(r"# netlist sha256 ([0-9a-f]{64}) .*", line) for line in text) if found]
    if len(hashes) != 1:
        raise SpreadError(f"{path} has no single netlist sha256 line")
    rows = []
    for number, line in enumerate(text, 1):
        if line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            rows.append((first(words[0]), int(words[1]), float(words[2])))
        except ValueError:
            raise SpreadError(f"{path}, line {number}: garbled row {line!r}") from None
        if not math.isfinite(rows[-1][2]) or rows[-1][2] <= 0:
            raise SpreadError(f"{path}, line {number}: {FIGURE} {words[2]} is not a positive number")
    if not rows:
        raise SpreadError(f"{path} holds no samples")
    return hashes[0], rows


def by_first(rows, path, seeds_of, count):
    """{first column: [vref_v]}, with exactly the samples that the draw or group must have."""
    found = {}
    for first, seed, value in rows:
        found.setdefault(first, {})
        if seed in found[first]:
            raise SpreadError(f"{path}: {first} holds seed {seed} twice")
        found[first][seed] = value
    for first, samples in found.items():
        wanted = set(seeds_of(first))
        if set(samples) != wanted:
            raise SpreadError(f"{path}: {first} has {len(samples)} samples, not the {count} of seeds "
                              f"{min(wanted)} to {max(wanted)}")
    return {first: [samples[seed] for seed in sorted(samples)] for first, samples in found.items()}


def read_values(path=VALUES):
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path} is missing")
    try:
        section = tomllib.loads(path.read_text()).get("spread")
    except tomllib.TOMLDecodeError as error:
        raise SpreadError(f"{path}: {error}") from None
    if not isinstance(section, dict):
        raise SpreadError(f"{path} has no [spread] section")
    missing = [key for key in ("draws", "total_pct", *TERMS) if key not in section]
    if missing:
        raise SpreadError(f"[spread] of {path} lacks {', '.join(missing)}")
    unknown = [key for key in section if key not in ("draws", "total_pct", *TERMS)]
    if unknown:
        raise SpreadError(f"[spread] of {path} holds {', '.join(unknown)}, which the check cannot weigh")
    if not isinstance(section["draws"], int) or section["draws"] < 2:
        raise SpreadError(f"[spread] draws of {path} must be a whole number of 2 or more")
    for key in ("total_pct", *TERMS):
        if not isinstance(section[key], (int, float)) or not section[key] > 0:
            raise SpreadError(f"[spread] {key} of {path} must be a positive number")
    return section


# band

def band(samples, draws, terms):
    """Relative half-width of the band about a prediction: twice the root-sum-square of the relative error
    of a sigma from `samples` samples and of the prediction's, whose terms each come from `draws` draws and
    weigh by their share of its square."""
    shares = [term ** 2 / sum(each ** 2 for each in terms) for term in terms]
    measured = 1 / math.sqrt(2 * (samples - 1))
    predicted = root_sum_square(shares) / math.sqrt(2 * (draws - 1))
    return 2 * math.hypot(measured, predicted)


def check(values=VALUES, draws=DRAWS, groups=GROUPS, netlist=NETLIST, limits=LIMITS):
    """The report's lines and the failures."""
    count, limit = spread_row(limits)
    budget = read_values(values)
    current = fingerprint(netlist)
    lines, failures = [], []

    # recordings
    recorded, stale = {}, []
    for path, first, seeds_of, command in (
            (draws, int, lambda draw: [ngspice_seed(draw, sample) for sample in range(1, count + 1)], "run"),
            (groups, str, lambda group: [ngspice_seed(GROUP_SEED, sample) for sample in range(1, count + 1)],
             "groups")):
        netlist_hash, rows = read_recording(path, first)
        if netlist_hash != current:
            stale.append(f"{path} was drawn from another netlist than {netlist}; "
                         f"python3 {SCRIPT} {command} -j 4 draws it again")
        recorded[command] = by_first(rows, path, seeds_of, count)
    if stale:
        raise SpreadError("\n".join(stale))
    unknown = set(recorded["groups"]) - set(GROUP_DEVICES)
    lacking = set(GROUP_DEVICES) - set(recorded["groups"])
    if unknown or lacking:
        raise SpreadError(f"{groups}: groups {', '.join(sorted(unknown)) or 'none'} are unknown and "
                          f"{', '.join(sorted(lacking)) or 'none'} are missing")

    # every draw and the pooled figure
    lines.append(f"{'draw':>8} {'samples':>8} {'sigma/mean (%)':>15}")
    figures = {draw: sigma_over_mean(samples) * 100 for draw, samples in recorded["run"].items()}
    for draw, figure in figures.items():
        lines.append(f"{draw:>8} {count:>8} {figure:>15.3f}")
    pooled_values = [value for samples in recorded["run"].values() for value in samples]
    pooled = sigma_over_mean(pooled_values) * 100
    total = budget["total_pct"]
    terms = [budget[key] for key in TERMS]
    width = band(len(pooled_values), budget["draws"], terms)
    within = abs(pooled - total) <= width * total
    lines.append(f"pooled over {len(pooled_values)} samples: {pooled:.3f} %, analysis {total:.3f} % "
                 f"+- {width * 100:.1f} % ({total * (1 - width):.3f} to {total * (1 + width):.3f} %): "
                 f"{'pass' if within else 'FAIL'}")
    # the shares are taken of the terms' own sum, so a total that differs from it is only noted
    if abs(root_sum_square(terms) / total - 1) > 0.01:
        lines.append(f"note: the terms of [spread] add up to {root_sum_square(terms):.3f} %, not {total:.3f} %")
    if not within:
        failures.append(f"the pooled spread {pooled:.3f} % lies outside {total:.3f} % +- {width * 100:.1f} %")
    highest = max(figures, key=figures.get)
    lines.append(f"highest draw: {highest} at {figures[highest]:.3f} % against the {ROW} row's {limit * 100:g} %")
    for draw, figure in figures.items():
        if figure > limit * 100:
            lines.append(f"note: draw {draw} spreads by {figure:.3f} %, above the {ROW} row's {limit * 100:g} %")

    # groups
    lines.append(f"{'group':>10} {'samples':>8} {'sigma/mean (%)':>15} {'line (%)':>9} {'band (%)':>9} result")
    for group, keys in BUDGET.items():
        figure = sigma_over_mean(recorded["groups"][group]) * 100
        terms = [budget[key] for key in keys]
        line = root_sum_square(terms)
        width = band(count, budget["draws"], terms)
        within = abs(figure - line) <= width * line
        lines.append(f"{group:>10} {count:>8} {figure:>15.3f} {line:>9.3f} {f'+-{width * 100:.1f}':>9} "
                     f"{'pass' if within else 'FAIL'}")
        if not within:
            failures.append(f"group {group} spreads by {figure:.3f} %, outside {line:.3f} % +- {width * 100:.1f} %")
    off = set(recorded["groups"]["off"])
    if len(off) != 1:
        failures.append(f"with mm_ok=0 on every kit device the samples still give {len(off)} values of {FIGURE}, "
                        f"so the edit does not act")
    else:
        lines.append(f"{'off':>10} {count:>8}  every sample gives {off.pop()} V with mm_ok=0 on every kit device")
    return lines, failures


# runs

def build(extracted=False):
    targets = ["netlists", "layouts", "pex", "benches"] if extracted else ["netlists", "benches"]
    done = subprocess.run(["make", "--no-print-directory", *targets], cwd=ROOT)
    if done.returncode:
        raise SpreadError(f"make {' '.join(targets)} failed")


def signoff_sim(draw, samples, jobs, folder, extracted=False):
    """One draw of the dc bench through signoff sim; its exit code 1 only says that a row failed, so each sample
    is read from its folder instead."""
    folder.parent.mkdir(parents=True, exist_ok=True)
    form = [] if extracted else ["--schematic"]
    with open(f"{folder}.log", "w") as log:
        done = subprocess.run(["signoff", "sim", CONFIG, "dc", *form, "--corner", CORNER, "--samples",
                               str(samples), "--seed", str(draw), "-j", str(jobs), "--out",
                               str(folder.relative_to(ROOT))], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode not in (0, 1):
        raise SpreadError(f"signoff sim exited with {done.returncode}; see {folder}.log")


def figure_of(log_path):
    log_path = Path(log_path)
    if not log_path.is_file():
        raise SpreadError(f"{log_path} is missing")
    found = [match[2] for match in map(attempts.FIGURE.match, log_path.read_text().splitlines())
             if match and match[1] == FIGURE]
    if len(found) != 1:
        raise SpreadError(f"{log_path} holds {len(found)} lines {FIGURE} = number, not one")
    return found[0]


def header_seed(path):
    seeds = re.findall(r"(?m)^\.option seed=(\d+)", Path(path).read_text()) if Path(path).is_file() else []
    if len(seeds) != 1:
        raise SpreadError(f"{path} sets no single .option seed")
    return int(seeds[0])


def read_draw(folder, draw, count):
    samples = folder / "spec/dc"
    folders = sorted(samples.glob(f"{CORNER}_sample_*"))
    if len(folders) != count:
        raise SpreadError(f"{samples} holds {len(folders)} samples, not {count}")
    rows = []
    for sample in range(1, count + 1):
        seed = ngspice_seed(draw, sample)
        place = samples / f"{CORNER}_sample_{seed}"
        if header_seed(place / "header.spice") != seed:
            raise SpreadError(f"{place}/header.spice does not draw seed {seed}")
        rows.append((draw, seed, figure_of(place / "command.log")))
    return rows


def run(seeds, jobs, recording, extracted=False):
    count, _ = spread_row()
    build(extracted)
    before = fingerprint()
    rows = []
    for draw in seeds:
        start = time.monotonic()
        folder = OUT / ("extracted" if extracted else "") / f"seed_{draw}"
        signoff_sim(draw, count, jobs, folder, extracted)
        found = read_draw(folder, draw, count)
        rows += found
        print(f"draw {draw}: {count} samples, sigma/mean {sigma_over_mean([float(row[2]) for row in found]) * 100:.3f} %,"
              f" {time.monotonic() - start:.0f} s", flush=True)
    if fingerprint() != before:
        raise SpreadError(f"{NETLIST} changed during the run")
    command = f"python3 {SCRIPT} run --seeds {','.join(map(str, seeds))}" + (" --extracted" if extracted else "")
    write_recording(recording, command, before, ("draw", "ngspice_seed", FIGURE), rows)
    print(f"wrote {recording}")


def corner_environment(limits=LIMITS):
    corners = [corner for corner in tomllib.loads(Path(limits).read_text()).get("corner", []) if corner.get("name") == CORNER]
    if len(corners) != 1:
        raise SpreadError(f"{limits} has no single corner {CORNER}")
    return {f"SIGNOFF_{key.upper()}": str(value) for key, value in corners[0].items() if key != "name"} | {
        "SIGNOFF_CORNER": CORNER}


def run_sample(group, seed, header, base, environment):
    """One sample of a group through attempts.py, as signoff runs a command bench, in its own folder."""
    folder = OUT / "groups" / group / f"sample_{seed}"
    folder.mkdir(parents=True)
    header = re.sub(r"(?m)^\.option seed=\d+", f".option seed={seed}", header.split("\n", 1)[1])
    (folder / "header.spice").write_text(f"* {CORNER} sample {seed}, group {group}\n{header}")
    told = {"SIGNOFF_SEED": str(seed), "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(base / group / "cells.spice"), "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    # signoff's time-out of a bench
    try:
        done = subprocess.run([sys.executable, str(HERE / "attempts.py"), BENCH], cwd=ROOT,
                              env=os.environ | environment | told, capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise SpreadError(f"group {group}, seed {seed}: attempts.py ran out of its 30 minutes in {folder}") from None
    (folder / "command.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SpreadError(f"group {group}, seed {seed}: attempts.py exited with {done.returncode}; see {folder}/command.log")
    return group, seed, figure_of(folder / "command.log")


def groups(jobs, recording):
    count, _ = spread_row()
    build()
    before = fingerprint()
    base = OUT / "groups"
    shutil.rmtree(base, ignore_errors=True)
    start = time.monotonic()

    # the cells and a tt sample's header as signoff renders them
    signoff_sim(GROUP_SEED, 2, jobs, base / "render")
    rendered = base / "render/spec/dc" / f"{CORNER}_sample_{ngspice_seed(GROUP_SEED, 1)}"
    header = (rendered / "header.spice").read_text()
    if header_seed(rendered / "header.spice") != ngspice_seed(GROUP_SEED, 1) or "_mismatch" not in header:
        raise SpreadError(f"{rendered}/header.spice is not a mismatch sample")
    cells = (rendered / "cells.spice").read_text()
    environment = corner_environment() | {"SPICE_USERINIT_DIR": str(base / "render/spice"), "PDK": "ihp-sg13g2"}
    for group in GROUP_DEVICES:
        (base / group).mkdir(parents=True)
        (base / group / "cells.spice").write_text(without_mismatch(cells, group))

    tasks = [(group, ngspice_seed(GROUP_SEED, sample)) for group in GROUP_DEVICES for sample in range(1, count + 1)]
    rows, errors = [], []
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(run_sample, group, seed, header, base, environment) for group, seed in tasks]
        for future in futures:
            try:
                rows.append(future.result())
            except SpreadError as error:
                errors.append(str(error))
    if errors:
        raise SpreadError(f"{len(errors)} of {len(tasks)} samples gave no figure; first: {errors[0]}")
    if fingerprint() != before:
        raise SpreadError(f"{NETLIST} changed during the run")
    for group in GROUP_DEVICES:
        values = [float(value) for name, _, value in rows if name == group]
        print(f"group {group}: sigma/mean {sigma_over_mean(values) * 100:.3f} %, {len(set(values))} values")
    off = {value for name, _, value in rows if name == "off"}
    if len(off) != 1:
        raise SpreadError(f"with mm_ok=0 on every kit device the samples still give {len(off)} values of {FIGURE}")
    print(f"{len(tasks)} samples in {time.monotonic() - start:.0f} s")
    write_recording(recording, f"python3 {SCRIPT} groups", before, ("group", "ngspice_seed", FIGURE), rows)
    print(f"wrote {recording}")


def seed_list(text):
    seeds = [int(word) for word in text.split(",")]
    if len(set(seeds)) != len(seeds):
        raise argparse.ArgumentTypeError("a seed is given twice")
    return seeds


def main(argv=None):
    parser = argparse.ArgumentParser(description="mismatch draws of the dc bench at tt, recorded and held to the "
                                                 "analysis's spread budget")
    commands = parser.add_subparsers(dest="command", required=True)
    drawing = commands.add_parser("run", help="draws of signoff sim, recorded in draws.txt")
    drawing.add_argument("--seeds", type=seed_list, default=list(SEEDS))
    drawing.add_argument("-j", type=int, default=4, dest="jobs")
    drawing.add_argument("--recording", type=Path)
    drawing.add_argument("--extracted", action="store_true",
                         help="the drawn cells from their extractions, as signoff run takes them")
    grouping = commands.add_parser("groups", help="each group's devices alone with mismatch, recorded in groups.txt")
    grouping.add_argument("-j", type=int, default=4, dest="jobs")
    grouping.add_argument("--recording", type=Path, default=GROUPS)
    checking = commands.add_parser("check", help="the recordings against [spread] of the values file")
    checking.add_argument("--values", type=Path, default=VALUES)
    checking.add_argument("--draws", type=Path, default=DRAWS)
    checking.add_argument("--groups", type=Path, default=GROUPS)
    checking.add_argument("--netlist", type=Path, default=NETLIST)
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            run(args.seeds, args.jobs, args.recording or (EXTRACTED_DRAWS if args.extracted else DRAWS),
                args.extracted)
        elif args.command == "groups":
            groups(args.jobs, args.recording)
        else:
            lines, failures = check(args.values, args.draws, args.groups, args.netlist)
            print("\n".join(lines))
            if failures:
                sys.exit("spread: " + "\n".join(failures))
            print("spread: pass")
    except SpreadError as error:
        sys.exit(f"spread: {error}")


if __name__ == "__main__":
    main()
