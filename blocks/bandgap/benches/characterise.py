import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
COMMAND = "signoff run signoff/bandgap.toml -D form=full --only spec --out build/characterise"


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode != 0:
        sys.exit("characterise: git cannot name the commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return found.stdout.strip() + (" with uncommitted changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser(description="the full-form table of a characterisation run as a report")
    parser.add_argument("run", help="the run's folder, such as build/characterise")
    parser.add_argument("report", help="the report's path without a suffix; .md and .csv are written")
    args = parser.parse_args()
    spec = Path(args.run) / "spec"
    table, values = spec / "table.md", spec / "values.csv"
    for path in (table, values):
        if not path.is_file() or not path.read_text().strip():
            sys.exit(f"characterise: {path} is missing or empty")
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    text = ["# Bandgap characterisation", "",
            f"Every row of the specification at every corner, from the full form of the benches, written by "
            f"`blocks/bandgap/benches/characterise.py` after `{COMMAND}` (`make characterise`) at {commit()}. "
            f"The figures per corner are in `{report.name}.csv`.", "", table.read_text().strip(), ""]
    report.with_suffix(".md").write_text("\n".join(text))
    report.with_suffix(".csv").write_text(values.read_text())
    print(f"characterise: wrote {report.with_suffix('.md')} and {report.with_suffix('.csv')}")


if __name__ == "__main__":
    main()
