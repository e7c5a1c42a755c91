import argparse
import csv
import itertools
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
CONFIG = "signoff/bandgap.toml"
VALUES = "blocks/bandgap/characterisation.csv"
FORMS = ("full", "short")
TYPICAL = "tt"
ASSIGNMENT = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?(\d*)|\.(\d+))(?:[eE]([-+]?\d+))?")
BOOKKEEPING = ("way", "settled")
# a loaded startup bench reads two continuations, and each prints whether it was settled
REPEATED = ("settled",)
MIRROR = ("gate", "q3", "a", "vb", "e1", "e2", "tail", "nref")


class FormsError(Exception):
    pass


@dataclass(frozen=True)
class Reading:
    value: float
    text: str


@dataclass(frozen=True)
class Kind:
    name: str
    figures: dict
    absolute: float
    relative: float = 0.0
    reason: str = ""

    def bound(self, full, short):
        """The largest difference allowed between two readings. A relative bound is taken of the full form's
        value."""
        return max(self.absolute, self.relative * abs(full.value))

    def rule(self):
        unit = " ".join(sorted(set(self.figures.values())))
        parts = [f"{self.relative * 100:g} %"] if self.relative else []
        parts += [f"{self.absolute:g} {unit}".strip()] if self.absolute else []
        return " or ".join(parts) + (", whichever is larger" if len(parts) > 1 else "")


KINDS = (
    Kind("tempco", {"tc_ppm": "ppm/°C", "tilt_ppm": "ppm/°C", "curvature_ppm": "ppm/°C"}, 1.0,
         reason="the benches and the hand analysis agree within 1.1 ppm/°C at each corner"),
    Kind("line", {"line_mv_per_v": "mV/V"}, 0.01,
         reason="a sixth of the lowest corner's 0.063 mV/V and 500 times inside the row's 5 mV/V"),
    Kind("supply current", {"iq_ua": "uA"}, 0.05,
         reason="80 times inside the 4.02 uA of margin at fs_cold"),
    Kind("core currents", {"iptat_ua": "uA", "ictat_ua": "uA", "bias_ua": "uA"}, 0.005,
         reason="a tenth of the supply current's bound, for currents of 0.8 to 6.5 uA against its 19 to 36 uA"),
    Kind("Vref", {"vref_v": "V", "vref_noload_v": "V", "vref_1ma_v": "V"}, 1e-4,
         reason="what way 2's shunt moves Vref by at tt, about a fiftieth of the spread's sigma (4.6 mV)"),
    Kind("spread", {}, 1e-4,
         reason="0.01 % of Vref, a hundredth of the row's 1 %"),
    Kind("load regulation", {"load_mv_per_ma": "mV/mA"}, 5e-4,
         reason="about a quarter of the lowest corner's 0.0021 mV/mA, which the bench resolves at reltol 1e-7"),
    Kind("PSRR", {"psrr_db": "dB", "psrr_1mhz_db": "dB"}, 0.3,
         reason="a tenth of the 2.94 dB of margin at sf_hot"),
    Kind("supply gain", {"gain_100hz": "dB", "gain_1mhz": "dB"}, 0.3,
         reason="the PSRR measures before their sign is turned, so the PSRR's bound"),
    Kind("noise", {"nv_1khz": "nV/√Hz", "nv_100khz": "nV/√Hz"}, 0.0, 0.01,
         reason="1 % is 0.09 dB, finer than the 0.3 dB of the other small-signal figures"),
    Kind("phase margin", {"pm_deg": "°"}, 0.5,
         reason="a twelfth of the 6.2° of margin at ff_hot with 1 nF"),
    Kind("crossing phase", {"phase": "°"}, 0.5,
         reason="the margin less 180°, so the margin's bound"),
    Kind("loop gain", {"dc_gain_db": "dB", "gain_100hz_db": "dB", "loop_100hz": "dB"}, 0.3,
         reason="the loop gain at 100 Hz sets the PSRR there, so the PSRR's bound, and the same at dc"),
    Kind("unity-gain frequency", {"ugf_khz": "kHz", "crossing": "Hz"}, 0.0, 0.01,
         reason="1 % of frequency is 0.09 dB of loop gain on the −20 dB/decade slope at the crossing"),
    Kind("settling", {"settle_us": "us"}, 1.0, 0.02,
         reason="1 us is one load edge or the whole fast ramp; 2 % takes over above 50 us"),
    # a settled tail is the transient's noise, which its reltol of 1e-4 leaves at tens of uV, so below 1 uV
    # only its size is compared
    Kind("ripple", {"tail_mv": "mV"}, 1e-3, 0.1,
         reason="the resolution of the load-step transient, a thousandth of the row's 1 mV"),
    Kind("residue", {"residual_ua": "uA"}, 1e-6, 0.1,
         reason="the transient's abstol of 1 pA; leakage of 4e-8 to 8e-5 uA lies 250 times or more inside the row's 0.02 uA"),
    Kind("target", {"target_from_ramp": ""}, 0.5,
         reason="a flag of 0 or 1, so both forms must take the startup target the same way"),
    Kind("mirror currents", {f"i_{name}_ua": "uA" for name in MIRROR}, 5e-4,
         reason="0.08 % of the gate unit's 0.6253 uA, which keeps each ratio inside its bound"),
    Kind("mirror ratios", {f"ratio_{name}": "" for name in MIRROR[1:]}, 1e-3,
         reason="half the 0.002 by which E1 and E2, the closest outputs, read above their count at tt"),
    Kind("mirror error", {"ratio_err_pct": "%"}, 0.1,
         reason="a quarter of the worst corner's 0.41 % and a fiftieth of the row's 5 %; a moved unit reads 25 %"),
)
SPREAD = next(kind for kind in KINDS if kind.name == "spread")
STATISTICS = {"sigma/mean": lambda values: statistics.stdev(values) / statistics.mean(values)}


def kind_of(name):
    for kind in KINDS:
        if name in kind.figures:
            return kind
    raise FormsError(f"{name} is a figure of no known kind, so it has no bound")


# configuration

def read_toml(path):
    data = tomllib.loads(path.read_text())
    included = data.pop("include", [])
    merged = {"corner": [], "bench": [], "spec": []}
    for name in [included] if isinstance(included, str) else included:
        for key, entries in read_toml(ROOT / name).items():
            merged[key] += entries
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def read_config(path=ROOT / CONFIG):
    data = read_toml(Path(path))
    benches = {bench["name"]: {"deck": "deck" in bench, "post": "post" in bench} for bench in data["bench"]}
    for row in data["spec"]:
        if bench_of(row) not in benches:
            raise FormsError(f"row {row['name']} names {row['figure']}, which no bench prints")
    return {"corners": [corner["name"] for corner in data["corner"]], "benches": benches, "rows": data["spec"]}


def bench_of(row):
    return row["figure"].split(".", 1)[0]


def figure_of(row):
    return row["figure"].split(".", 1)[1]


def select(config, benches=None, rows=None):
    known = {row["name"] for row in config["rows"]}
    for name in rows or ():
        if name not in known:
            raise FormsError(f"no row {name}")
    for name in benches or ():
        if name not in config["benches"]:
            raise FormsError(f"no bench {name}")
    chosen = [row for row in config["rows"] if (not rows or row["name"] in rows)
              and (not benches or bench_of(row) in benches)]
    if not chosen:
        raise FormsError("no row is left to compare")
    return chosen


def worst_corners(path, rows, corners):
    """The corner of each row's worst value in a values.csv of signoff: the highest against a lone max, the
    lowest against a lone min, and the least margin against both."""
    path = Path(path)
    if not path.is_file():
        raise FormsError(f"{path} is missing (make characterise writes it)")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise FormsError(f"{path} has no row, where and value columns")
        readings = {}
        for record in reader:
            readings.setdefault(record["row"], []).append(record)
    found = {}
    for row in rows:
        name = row["name"]
        if name not in readings:
            raise FormsError(f"{path} holds no value of row {name}")
        values = []
        for record in readings[name]:
            if not NUMBER.fullmatch((record["value"] or "").strip()):
                raise FormsError(f"{path}: row {name} at {record['where']!r} has no value ({record['value']!r})")
            values.append((float(record["value"]), record["where"]))
        low, high = row.get("min"), row.get("max")
        if low is None and high is None:
            raise FormsError(f"row {name} has neither min nor max, so it has no worst corner")
        margins = [min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)
                   for value, _ in values]
        where = values[margins.index(min(margins))][1]
        corner = re.match(r"[^\s,]*", where.strip())[0]
        if corner not in corners:
            raise FormsError(f"{path}: row {name} is worst at {where!r}, which names no corner")
        found[name] = corner
    return found


# runs

@dataclass(frozen=True)
class Call:
    form: str
    bench: str
    corners: tuple
    samples: int

    def folder(self, out):
        return Path(out) / self.form / (self.bench + (f"-samples-{self.samples}" if self.samples else ""))

    def command(self, out, jobs):
        return ["signoff", "sim", CONFIG, self.bench, "--corner", ",".join(self.corners), "--samples",
                str(self.samples), "-D", f"form={self.form}", "-j", str(jobs), "--out", str(self.folder(out))]


def plan(rows, worst):
    """One call of signoff sim for each form and bench, at tt and every chosen row's worst corner, and one more
    for the rows with mismatch samples, because signoff sim draws samples for every row of a bench it is given
    with --samples."""
    groups = {}
    for row in rows:
        corners = groups.setdefault((bench_of(row), row.get("samples", 0)), [])
        for corner in (TYPICAL, worst[row["name"]]):
            if corner not in corners:
                corners.append(corner)
    return [Call(form, bench, tuple(corners), samples) for form in FORMS
            for (bench, samples), corners in groups.items()]


def simulate(calls, out, jobs):
    failures = []
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    for count, call in enumerate(calls, 1):
        command = call.command(out, jobs)
        log = ROOT / call.folder(out).with_suffix(".log")
        log.parent.mkdir(parents=True, exist_ok=True)
        print(f"forms: ({count} of {len(calls)}) {' '.join(command)}", file=sys.stderr, flush=True)
        with log.open("w") as handle:
            done = subprocess.run(command, cwd=ROOT, env=environment, stdout=handle, stderr=subprocess.STDOUT)
        # signoff sim ends in 1 where a row is unmet, which the comparison does not judge
        if done.returncode not in (0, 1):
            failures.append(f"{' '.join(command)} exited with {done.returncode} (see {log})")
    return failures


@dataclass
class Run:
    folder: Path
    figures: dict
    way: object


def read_log(path, strict=True):
    """The figures of a log as name: Reading. In a strict read every line of the form name = value must hold a
    number; otherwise only lines with one word after the sign are read, because some of ngspice's measures
    print more words."""
    figures = {}
    for line in path.read_text().splitlines():
        found = ASSIGNMENT.match(line.strip())
        if not found or (not strict and len(found[2].split()) != 1):
            continue
        name, text = found[1], found[2]
        if not NUMBER.fullmatch(text):
            raise FormsError(f"{path}: garbled line {line.strip()!r}")
        if name in figures and name not in REPEATED:
            raise FormsError(f"{path}: {name} is printed twice")
        figures[name] = Reading(float(text), text)
    return figures


def read_run(folder, deck=False, post=False):
    """The figures of one run folder and the way of attempts.py that gave them; a deck is run once and has
    no way."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FormsError(f"{folder}: the run folder is missing")
    if deck:
        logs = [folder / "run.log"] + ([folder / "post.log"] if post else [])
        figures = {}
        for log in logs:
            if not log.is_file():
                raise FormsError(f"{folder}: no {log.name}")
            for name, reading in read_log(log, strict=log.name != "run.log").items():
                if name in figures:
                    raise FormsError(f"{folder}: {name} is printed twice")
                figures[name] = reading
        return Run(folder, figures, None)
    log = folder / "command.log"
    if not log.is_file():
        raise FormsError(f"{folder}: no command.log")
    figures = read_log(log)
    way = figures.pop("way", None)
    if way is None:
        raise FormsError(f"{log}: no way line")
    if way.value != int(way.value) or way.value < 0:
        raise FormsError(f"{log}: garbled way {way.text!r}")
    for name in BOOKKEEPING:
        figures.pop(name, None)
    return Run(folder, figures, int(way.value))


# comparison

@dataclass
class Line:
    rows: str
    where: str
    figure: str
    full: str
    short: str
    difference: str = ""
    bound: str = ""
    verdict: str = ""


@dataclass
class Report:
    lines: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    inside: int = 0
    outside: int = 0
    skipped: int = 0

    def judge(self, rows, where, figure, kind, full, short):
        bound = kind.bound(full, short)
        difference = short.value - full.value
        inside = abs(difference) <= bound
        unit = kind.figures.get(figure, "")
        self.lines.append(Line(rows, where, figure, f"{full.value:.6g}", f"{short.value:.6g}", f"{difference:+.3g}",
                               f"{bound:.3g} {unit}".strip(), "inside" if inside else "outside"))
        if inside:
            self.inside += 1
        else:
            self.outside += 1
            self.failures.append(f"{rows} at {where}: {figure} differs by {difference:+.3g} {unit}, outside "
                                 f"{bound:.3g} {unit}".rstrip())

    def ways_differ(self, rows, where, full, short):
        self.skipped += 1
        self.lines.append(Line(rows, where, "way", str(full.way), str(short.way),
                               verdict="not compared: the two forms ended in different ways"))

    def table(self):
        head = ("Row", "Corner", "Figure", "Full", "Short", "Difference", "Bound", "Verdict")
        lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        for line in self.lines:
            lines.append("| " + " | ".join((line.rows, line.where, line.figure, line.full, line.short,
                                            line.difference, line.bound, line.verdict)) + " |")
        return "\n".join(lines)

    def summary(self):
        return (f"forms: {self.inside} figures inside their bounds, {self.outside} outside, {self.skipped} points "
                f"not compared because the forms ended in different ways, {len(self.failures) - self.outside} "
                f"other failures")


def incomparable(full, short, wanted):
    """Why two runs of a point cannot be compared figure by figure, or None."""
    if not full.figures and not short.figures:
        return [f"neither {full.folder} nor {short.folder} printed a figure"]
    for empty, other in ((full, short), (short, full)):
        if not empty.figures:
            return [f"{empty.folder} printed no figure where {other.folder} printed {len(other.figures)}"]
    problems = []
    for name in sorted(set(full.figures) ^ set(short.figures)):
        has, lacks = (full, short) if name in full.figures else (short, full)
        problems.append(f"{has.folder} prints {name} and {lacks.folder} does not")
    for name, row in wanted:
        if name not in full.figures and name not in short.figures:
            problems.append(f"neither {full.folder} nor {short.folder} prints {name}, the figure of row {row}")
    for name in full.figures:
        try:
            kind_of(name)
        except FormsError as error:
            problems.append(f"{full.folder}: {error}")
    return problems


def pair(folders, name, deck, post):
    return [read_run(folder / name, deck, post) for folder in folders]


def points(config, bench, corners):
    """{run folder name: (where, rows)} for every nominal row of a bench at the corners given, in the order in
    which signoff sim names them."""
    found = {}
    for row in config["rows"]:
        if bench_of(row) != bench or row.get("samples"):
            continue
        at = row.get("at", {})
        keys = sorted(at)
        for corner in corners:
            for values in itertools.product(*[at[key] if isinstance(at[key], list) else [at[key]] for key in keys]):
                name = corner + "".join(f"_{key}_{value}" for key, value in zip(keys, values))
                where = " ".join([corner] + [f"{key}={value}" for key, value in zip(keys, values)])
                found.setdefault(name, (where, []))[1].append(row)
    return found


def compare_nominal(report, config, call_folders, bench, corners):
    deck, post = config["benches"][bench]["deck"], config["benches"][bench]["post"]
    folders = [folder / "spec" / bench for folder in call_folders]
    expected = points(config, bench, corners)
    for folder in folders:
        present = {path.name for path in folder.glob("*") if path.is_dir()}
        for name in sorted(present - set(expected)):
            report.failures.append(f"{folder / name}: a run folder that no row of {bench} names")
    for name, (where, rows) in expected.items():
        labels = ", ".join(row["name"] for row in rows)
        try:
            full, short = pair(folders, name, deck, post)
        except FormsError as error:
            report.failures.append(str(error))
            continue
        problems = incomparable(full, short, [(figure_of(row), row["name"]) for row in rows])
        if problems:
            report.failures += problems
            continue
        if full.way != short.way:
            report.ways_differ(labels, where, full, short)
            continue
        for figure in full.figures:
            report.judge(labels, where, figure, kind_of(figure), full.figures[figure], short.figures[figure])


def sample_number(name):
    return int(name.rsplit("_", 1)[1]) if name.rsplit("_", 1)[1].isdigit() else math.inf


def compare_samples(report, config, call_folders, row, corner):
    """Each figure at the sample where it differs most for its bound, and the row's statistic over the
    samples that ended in the same way in both forms."""
    bench, figure = bench_of(row), figure_of(row)
    deck, post = config["benches"][bench]["deck"], config["benches"][bench]["post"]
    folders = [folder / "spec" / bench for folder in call_folders]
    names = [{path.name for path in folder.glob(f"{corner}_sample_*") if path.is_dir()} for folder in folders]
    for folder, own, other in ((folders[0], *names), (folders[1], *reversed(names))):
        for name in sorted(other - own, key=sample_number):
            report.failures.append(f"{folder / name}: the run folder is missing")
        if len(own) != row["samples"]:
            report.failures.append(f"{folder} holds {len(own)} samples at {corner}, and row {row['name']} asks for "
                                   f"{row['samples']}")
    statistic = row.get("statistic")
    if statistic is not None and statistic not in STATISTICS:
        report.failures.append(f"row {row['name']}: no bound for the statistic {statistic}")
        return
    worst, compared = {}, []
    for name in sorted(names[0] & names[1], key=sample_number):
        where = f"{corner}, sample {name.rsplit('_', 1)[1]}"
        try:
            full, short = pair(folders, name, deck, post)
        except FormsError as error:
            report.failures.append(str(error))
            continue
        problems = incomparable(full, short, [(figure, row["name"])])
        if problems:
            report.failures += problems
            continue
        if full.way != short.way:
            report.ways_differ(row["name"], where, full, short)
            continue
        compared.append((full, short))
        for each in full.figures:
            kind = kind_of(each)
            bound = kind.bound(full.figures[each], short.figures[each])
            difference = abs(short.figures[each].value - full.figures[each].value)
            share = difference / bound if bound else (math.inf if difference else 0.0)
            if each not in worst or share > worst[each][0]:
                worst[each] = (share, name, full.figures[each], short.figures[each])
    for each, (_, name, full_reading, short_reading) in worst.items():
        where = f"{corner}, worst of {len(compared)} samples: {name.rsplit('_', 1)[1]}"
        report.judge(row["name"], where, each, kind_of(each), full_reading, short_reading)
    if statistic is None:
        return
    if len(compared) < 2:
        report.failures.append(f"row {row['name']}: {len(compared)} samples ended in the same way in both forms, "
                               f"too few for its {statistic}")
        return
    values = [STATISTICS[statistic]([run.figures[figure].value for run in runs]) for runs in zip(*compared)]
    full_reading, short_reading = (Reading(value, f"{value:.6e}") for value in values)
    report.judge(row["name"], f"{corner}, {statistic} of {len(compared)} samples", f"{figure} {statistic}", SPREAD,
                 full_reading, short_reading)


def compare(config, rows, calls, out):
    report = Report()
    done = set()
    for row in rows:
        bench, samples = bench_of(row), row.get("samples", 0)
        group = [call for call in calls if call.bench == bench and call.samples == samples]
        folders = [ROOT / call.folder(out) for form in FORMS for call in group if call.form == form]
        if len(folders) != 2:
            report.failures.append(f"row {row['name']} has no call of each form")
            continue
        corners = group[0].corners
        if samples:
            for corner in corners:
                compare_samples(report, config, folders, row, corner)
        elif (bench, samples) not in done:
            done.add((bench, samples))
            compare_nominal(report, config, folders, bench, corners)
    return report


def bounds_table():
    lines = ["| Kind | Figures | Bound | Reason |", "|---|---|---|---|"]
    for kind in KINDS:
        figures = ", ".join(f"`{name}`" for name in kind.figures) or "sigma/mean of `dc.vref_v`"
        lines.append(f"| {kind.name} | {figures} | {kind.rule()} | {kind.reason} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="runs the full and the short form of each bench that a row of "
                                                 "the specification names, at tt and at the row's worst corner, "
                                                 "and holds every figure of the short form to the full form's")
    parser.add_argument("--values", default=VALUES, help="the values.csv that names each row's worst corner")
    parser.add_argument("--benches", nargs="+", metavar="BENCH", help="only the rows of these benches")
    parser.add_argument("--rows", nargs="+", metavar="ROW", help="only these rows")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="cores for each signoff sim, one ngspice each")
    parser.add_argument("--out", default="build/forms", help="gets a folder for each form and bench")
    parser.add_argument("--read", action="store_true", help="compare the runs already in --out")
    parser.add_argument("--bounds", action="store_true", help="print the bounds and their reasons")
    args = parser.parse_args()
    if args.bounds:
        print(bounds_table())
        return
    try:
        config = read_config()
        rows = select(config, args.benches, args.rows)
        worst = worst_corners(ROOT / args.values, rows, config["corners"])
    except FormsError as error:
        sys.exit(f"forms: {error}")
    calls = plan(rows, worst)
    failures = [] if args.read else simulate(calls, args.out, args.jobs)
    report = compare(config, rows, calls, args.out)
    report.failures[:0] = failures
    print(report.table())
    for failure in report.failures:
        print(f"forms: {failure}", file=sys.stderr)
    print(report.summary(), file=sys.stderr)
    if report.failures or not report.inside:
        sys.exit(1)


if __name__ == "__main__":
    main()
