import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "blocks/bandgap/analysis"))

import spice  # noqa: E402

FIGURES = {"dc": ("vref_v", "iq_ua", "iptat_ua", "ictat_ua", "bias_ua"),
           "tempco": ("tc_ppm", "tilt_ppm", "curvature_ppm"), "line": ("line_mv_per_v",)}

# slow and cold, fast and hot at 1.8 V, and the MOS corners against the other resistor corner
CROSSINGS = (
    ("ss_cold_3v6", "ss", "wcs", "wcs", -40, 3.6),
    ("ff_hot_1v8", "ff", "bcs", "bcs", 125, 1.8),
    ("ss_bcs_cold", "ss", "bcs", "typ", -40, 1.8),
    ("ss_bcs_hot", "ss", "bcs", "typ", 125, 1.8),
    ("ff_wcs_cold", "ff", "wcs", "typ", -40, 3.6),
    ("ff_wcs_hot", "ff", "wcs", "typ", 125, 3.6),
)


def bench_text(bench, variant):
    """A rendered bench without its title, with release.inc written in."""
    folder = ROOT / "build/benches" / variant
    for path in (folder / f"{bench}.sp", folder / "release.inc"):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is not built: run make benches first")
    body = (folder / f"{bench}.sp").read_text().split("\n", 1)[1]
    return body.replace(".include release.inc", (folder / "release.inc").read_text())


def deck(bench, variant, mos, res, hbt, temp, vdd):
    """A rendered bench with the kit's models and the schematic, for ngspice without signoff."""
    netlist = ROOT / "build/netlist/sim" / f"bandgap_{variant}.spice"
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is not built: run make netlists first")
    return "\n".join([f"bandgap {variant} {bench} at {mos} {res} {hbt} {temp} C {vdd} V",
                      *spice.model_lines(mos, res, hbt), f".temp {temp}", f".param vdd={vdd}",
                      f".include {netlist}", bench_text(bench, variant)])


def measure(bench, variant, point, folder):
    name, *corner = point
    output = spice.run(deck(bench, variant, *corner), Path(folder) / f"{bench}_{name}")
    return spice.figures(output, FIGURES[bench])


def main():
    parser = argparse.ArgumentParser(description="the dc and tempco benches at the corner crossings")
    parser.add_argument("--variant", default="sf")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    jobs = [("dc", point) for point in CROSSINGS] + [("tempco", point) for point in CROSSINGS[2:]]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: measure(job[0], args.variant, job[1], args.out), jobs))
    print("| Crossing | MOS | res | hbt | Temperature | VDD | Vref (V) | iq (uA) | bias (uA) | tempco (ppm/°C) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    tempco = {job[1][0]: result for job, result in zip(jobs, results) if job[0] == "tempco"}
    for (bench, point), result in zip(jobs, results):
        if bench != "dc":
            continue
        name, mos, res, hbt, temp, vdd = point
        box = f"{tempco[name]['tc_ppm']:.1f}" if name in tempco else "not run"
        print(f"| {name} | {mos} | {res} | {hbt} | {temp} °C | {vdd} V | {result['vref_v']:.4f} | "
              f"{result['iq_ua']:.2f} | {result['bias_ua']:.3f} | {box} |")


if __name__ == "__main__":
    main()
