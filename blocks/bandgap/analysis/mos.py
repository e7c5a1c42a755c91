import math

import spice
from decks import COARSE, OPTIONS, read_sweep, sweep

# drain-source steps of the copies that find each device's saturation voltage and output conductance
STEPS = tuple(round(0.05 * index, 3) for index in range(1, 21)) + tuple(round(0.1 * index, 3) for index in range(11, 35))
SATURATED = 0.95


def device_lines(name, kind, size, current, source=0.0, bulk=0.0):
    """A diode-connected device at its current, and copies at each drain step on the same gate."""
    model = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}[kind]
    width, length = size
    sign = 1 if kind == "n" else -1
    geometry = f"w={width:g}e-6 l={length:g}e-6 ng=1 m=1"
    lines = [f"V{name}s {name}_s 0 {sign * source:.4f}", f"V{name}b {name}_b 0 {sign * bulk:.4f}"]
    # a second diode at 10 % more current gives gm / I
    for suffix, drive in (("", current), ("h", 1.1 * current)):
        node = f"{name}_g" if not suffix else f"{name}_h"
        feed = f"0 {node}" if kind == "n" else f"{node} 0"
        lines += [f"I{name}{suffix} {feed} {drive:.6g}",
                  f"X{name}{suffix} {node} {node} {name}_s {name}_b {model} {geometry}"]
    for index, step in enumerate(STEPS):
        node = f"{name}_d{index}"
        lines += [f"V{name}d{index} {node} {name}_s {sign * step:.4f}",
                  f"X{name}c{index} {node} {name}_g {name}_s {name}_b {model} {geometry}"]
    return lines


def deck(corner_name, process, devices):
    """devices: name to (kind, (w, l), current, source, bulk)."""
    lines = [f"bandgap device voltages at {corner_name}", *spice.model_lines(mos=process), OPTIONS]
    probes = {}
    for name, (kind, size, current, source, bulk) in devices.items():
        lines += device_lines(name, kind, size, current, source, bulk)
        sign = "" if kind == "n" else "-"
        probes[f"{name}_vgs"] = f"{sign}(v({name}_g) - v({name}_s))"
        probes[f"{name}_gmi"] = f"{math.log(1.1):.9f} / ({sign}(v({name}_h) - v({name}_g)))"
        for index in range(len(STEPS)):
            probes[f"{name}_c{index}"] = f"abs(i(V{name}d{index})) / {current:.6g}"
    lines += sweep(probes, COARSE)
    return "\n".join(lines + [".end", ""]), probes


def saturation(ratios):
    """The lowest drain step from which the copy carries at least 95 % of the diode's current."""
    for step, ratio in zip(STEPS, ratios):
        if ratio >= SATURATED:
            return step
    raise spice.SpiceError(f"the copy never reached {SATURATED:.0%} of its reference up to {STEPS[-1]} V")


def characterise(corner_name, process, devices, folder):
    text, probes = deck(corner_name, process, devices)
    data = read_sweep(spice.run(text, folder), probes, COARSE)
    result = {}
    for name in devices:
        vgs = data[f"{name}_vgs"]
        ratios = [[data[f"{name}_c{index}"][point] for index in range(len(STEPS))] for point in range(len(COARSE))]
        result[name] = {"vgs": vgs, "vsat": [saturation(row) for row in ratios], "ratios": ratios,
                        "gm_over_i": data[f"{name}_gmi"]}
    return result


def copy_ratio(ratios, vds):
    """Current of a copy at a drain-source voltage over its diode's, between the drain steps."""
    if vds <= STEPS[0]:
        raise spice.SpiceError(f"a copy at {vds:.3f} V is below the first drain step, so it is out of saturation")
    if vds >= STEPS[-1]:
        raise spice.SpiceError(f"a copy at {vds:.3f} V is beyond the last drain step of {STEPS[-1]} V")
    for (low, high), (below, above) in zip(zip(STEPS, STEPS[1:]), zip(ratios, ratios[1:])):
        if low <= vds <= high:
            return below + (above - below) * (vds - low) / (high - low)
    raise spice.SpiceError(f"no drain step brackets {vds} V")
