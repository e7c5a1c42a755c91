import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import render

# tried in turn while ngspice stops a run without a solution, or a sweep ends off one branch with no figure;
# each way starts again from the deck as rendered, and a way that cannot help the run is passed over
WAYS = ("as written", "transients at reltol 1e-4 with a fifth of their step", "1 pS from every node to ground",
        "no tolerance tighter than reltol 1e-6", "ways 1 to 3 together")
ANALYSES = {"dc": "sweep", "tran": "transient", "op": "point", "ac": "point", "noise": "point"}
ABORTED = re.compile(r"^\s*(\w+) simulation\(s\) aborted", re.I)
# what ngspice prints after a stop, and the bench's own failed measures, which leave a figure out
FOLLOW_ON = re.compile(r"^\s*error: (the operating point could not be simulated|transient op failed|"
                       r"incomplete or empty netlist|measure\b)|^\s*error: .*\bmeasure\b", re.I)
ERROR = re.compile(r"^\s*(error\b|fatal\b)|\berror:|timestep too small|could not be simulated", re.I)
ENDED = "Simulation executed from .control section"
# branch.part's word for a sweep that hopped, which leaves a figure out unless the bench reads a settled state
LEFT = re.compile(r"^branch: .* left one branch", re.M)
FIGURE = re.compile(r"^(\w+)\s+=\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ECHO = re.compile(r"^(branch|settle|dc|line|tempco|load|psrr|noise|loop|coreloop|loadstep|startup|zout|tone): ")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NODESET = re.compile(r"^\.nodeset\s+v\(([^()\s]+)\)\s*=\s*(\S+)$", re.I)
# the includes that start the self-heating nodes, which each run copies for its own netlist
THERMAL = re.compile(r"(?m)^\.include (thermal\w*\.inc)\s*$")
GROUNDED = re.compile(r"^R\w+\s+(\S+)\s+0\s+(\S+)$", re.I)
TRAN = re.compile(r"(?m)^(\s*)tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*$")
RELTOL = re.compile(r"(?i)\breltol=(\S+)")


class BenchError(Exception):
    pass


def number(word):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?", word.lower())
    if not found:
        raise BenchError(f"{word!r} is not a number")
    return float(found[1]) * SUFFIXES.get(found[2], 1)


def stopped(log):
    """The kind of analysis that ngspice stopped without a solution (sweep, transient or point), "branch" for a
    sweep that went to its end off one branch and gave no figure, or None for a run that went to its end. Any
    other error, or a log that does not end, raises."""
    if not log.strip():
        raise BenchError("the log is empty")
    kinds = [ANALYSES.get(found[1].lower(), found[1].lower()) for found in map(ABORTED.match, log.splitlines())
             if found]
    if kinds:
        return kinds[0]
    others = [line.strip() for line in log.splitlines() if ERROR.search(line) and not FOLLOW_ON.search(line)]
    if others:
        raise BenchError(f"ngspice reported: {others[0]}")
    if ENDED not in log:
        raise BenchError("the log ends before the control section did")
    if LEFT.search(log) and not any(FIGURE.match(line.strip()) for line in log.splitlines()):
        return "branch"
    return None


def applies(way, text, stops):
    """Whether a way can help a run of this deck after the stops seen so far."""
    if way == 1:
        return "transient" in stops and bool(TRAN.search(text))
    if way == 3:
        return any(number(value) < 1e-6 for value in RELTOL.findall(text))
    if way == 4:
        return len(set(stops)) > 1
    return True


def with_way(text, way):
    """The rendered bench with one way applied."""
    if ".control" not in text:
        raise BenchError("the bench has no control section")
    if way == 4:
        for each in (1, 2, 3):
            if each != 3 or applies(3, text, ()):
                text = with_way(text, each)
        return text
    head, control = text.split(".control", 1)
    if way == 1:
        def fifth(found):
            indent, step, stop, largest = found.groups()
            return (f"{indent}option reltol=1e-4\n"
                    f"{indent}tran {number(step) / 5:g} {stop} 0 {number(largest) / 5:g}")
        control = TRAN.sub(fifth, control)
    elif way == 2:
        head += ".options rshunt=1e12\n"
    elif way == 3:
        head, control = (RELTOL.sub(lambda found: found[0] if number(found[1]) >= 1e-6 else "reltol=1e-6", part)
                         for part in (head, control))
    elif way != 0:
        raise BenchError(f"no way {way}")
    return head + ".control" + control


def deck(bench, header, netlist, thermal):
    """One run of a rendered bench: the cells, the bench, then the corner's models and parameters, so that
    the corner's values of vdd, cload and iload come last and win. thermal is the path that takes the place of
    thermal.inc, or a mapping from each thermal include that the bench names to its path."""
    thermal = thermal if isinstance(thermal, dict) else {"thermal.inc": thermal}
    text = Path(bench).read_text()
    title, body = text.split("\n", 1)
    for name, path in thermal.items():
        body = body.replace(f".include {name}", f".include {path}")
    body = re.sub(r"(?m)^\.end\s*$", "", body)
    return "\n".join([title, f".include {netlist}", body.rstrip(), f".include {header}", ".end", ""])


def thermal_copy(thermal, netlist, top, folder):
    """The include that starts the self-heating nodes in a run of this netlist: thermal.inc itself where it names
    no node, or else a copy in folder with only the nodesets and the resistors to ground whose node the netlist
    holds under the top cell, walked with the first definition of each subcircuit, as ngspice takes it."""
    lines = Path(thermal).read_text().splitlines()
    if all(not line.strip() or line.lstrip().startswith("*") for line in lines):
        return Path(thermal)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"no netlist {netlist}")
    try:
        present = set(render.thermal_nodes(netlist.read_text(), top))
    except ValueError as error:
        raise BenchError(f"{netlist}: {error}") from None
    kept, named = [], 0
    for line in lines:
        if not line.strip() or line.lstrip().startswith("*"):
            kept.append(line)
            continue
        found = NODESET.match(line.strip()) or GROUNDED.match(line.strip())
        if not found:
            raise BenchError(f"{thermal}: {line.strip()!r} is neither one nodeset of a node voltage nor one "
                             f"resistor to ground")
        number(found[2])
        named += 1
        if found[1].lower() in present:
            kept.append(line)
    count = len(kept) - (len(lines) - named)
    if not count:
        raise BenchError(f"no line of {thermal} names a node of {netlist}")
    copy = Path(folder) / Path(thermal).name
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text("\n".join([f"* {count} of the {named} lines of {thermal}, on the nodes of {netlist}",
                               *kept, ""]))
    return copy


def ngspice(text, folder):
    """Run one deck in its own folder on one thread and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    # signoff's SPICE_USERINIT_DIR loads the kit's OSDI models
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 and not any(map(ABORTED.match, log.splitlines())):
        raise BenchError(f"ngspice exited with {done.returncode} in {folder}")
    return log


def attempt(text, folder, simulate=ngspice):
    """Run the deck in each way in turn until one goes to its end. Returns the way's number and its log."""
    stops, off_branch = [], None
    for way, name in enumerate(WAYS):
        if way and not applies(way, text, stops):
            continue
        log = simulate(with_way(text, way), Path(folder) / f"way{way}")
        kind = stopped(log)
        if kind is None:
            return way, log
        if kind == "branch":
            off_branch = way, log
        stops.append(kind)
    # the bench's own lines say why a run off one branch gives no figure
    if off_branch:
        return off_branch
    raise BenchError(f"ngspice stopped every way without a solution ({', '.join(stops)})")


def report(bench, way, log):
    """The lines that the run's figures and the bench's own messages stand on, and the way that gave them."""
    lines = [line.strip() for line in log.splitlines() if FIGURE.match(line.strip()) or ECHO.match(line.strip())]
    lines = [f"{FIGURE.match(line)[1]} = {FIGURE.match(line)[2]}" if FIGURE.match(line) else line for line in lines]
    return lines + [f"{bench}: run in way {way} ({WAYS[way]})", f"way = {way}"]


def main():
    parser = argparse.ArgumentParser(description="one run of a rendered bench for signoff, tried again in the "
                                                 "ways of WAYS while ngspice stops it without a solution "
                                                 "or its sweep ends off one branch")
    parser.add_argument("bench", help="the rendered deck, such as build/benches/sf/short/dc.sp")
    args = parser.parse_args()
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        sys.exit(f"attempts: {', '.join(missing)} unset; signoff sets them for a bench's command")
    bench = Path(args.bench).resolve()
    if not bench.is_file():
        sys.exit(f"attempts: {bench} is not built: run make benches first")
    names = sorted(set(THERMAL.findall(bench.read_text()))) or ["thermal.inc"]
    for path in [bench.parent / name for name in names]:
        if not path.is_file():
            sys.exit(f"attempts: {path} is not built: run make benches first")
    folder = Path(os.environ["SIGNOFF_DIR"])
    # the bench sits in build/benches/VARIANT/FORM
    try:
        thermal = {name: thermal_copy(bench.parent / name, os.environ["SIGNOFF_NETLIST"],
                                      f"bandgap_{bench.parents[1].name}", folder) for name in names}
        text = deck(bench, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], thermal)
        way, log = attempt(text, folder)
    except BenchError as error:
        sys.exit(f"attempts: {bench.stem}: {error}")
    print("\n".join(report(bench.stem, way, log)))


if __name__ == "__main__":
    main()
