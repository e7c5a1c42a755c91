import spice
from decks import OPTIONS

# the core's nodes that the startup touches, held at typical running values, which only set the drain
# voltages of devices that are off; opamp1's first stage sits one VSG below the supply
CORE_NODES = {"tail2": "0 1.2", "gate": "0 1.3", "comp": "vdd -0.9"}
CASES = ("run", "dead")


def rhigh_chain(name, top, bottom, count, startup):
    nodes = [top] + [f"{name}_{index}" for index in range(1, count)] + [bottom]
    geometry = f"w={startup['rhigh_w_um']:g}e-6 l={startup['rhigh_l_um']:g}e-6 b=0 m=1"
    return [f"X{name}{index} {nodes[index]} {nodes[index + 1]} 0 rhigh {geometry}" for index in range(count)]


def device(name, size, drain, gate, source, bulk):
    kind, width, length = size
    model = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}[kind]
    return f"X{name} {drain} {gate} {source} {bulk} {model} w={width:g}e-6 l={length:g}e-6 ng=1 m=1"


def netlist(design):
    """The startup with its sense current as a source and the core's nodes as sources, every supply-fed
    branch and every device that touches the core behind its own ammeter."""
    sizes = design.startup
    lines = ["Vfeed vdd feed 0"] + rhigh_chain("rf", "feed", "d", sizes["rf_units"], sizes)
    lines += ["Xqd d d 0 0 npn13G2 Nx=1"]
    lines += rhigh_chain("rt", "d", "vrs", sizes["rt_units"], sizes) + rhigh_chain("rb", "vrs", "0", sizes["rb_units"], sizes)
    lines += ["Isense 0 sense {isense}"] + rhigh_chain("rs", "sense", "0", sizes["rs_units"], sizes)
    lines += ["Vtail vdd tailsupply 0", device("tail", sizes["tail"], "ct", "0", "tailsupply", "vdd"),
              device("pair1", sizes["pair"], "dp1", "sense", "ct", "vdd"),
              device("pair2", sizes["pair"], "o1", "vrs", "ct", "vdd"),
              device("mirror1", sizes["mirror"], "dp1", "dp1", "0", "0"),
              device("mirror2", sizes["mirror"], "o1", "dp1", "0", "0"),
              "Vpullup vdd pullsupply 0", device("pullup", sizes["pullup"], "h", "0", "pullsupply", "vdd"),
              device("turn", sizes["turn"], "h", "o1", "0", "0"),
              device("inverter_p", sizes["inverter_p"], "g", "h", "vdd", "vdd"),
              device("inverter_n", sizes["inverter_n"], "g", "h", "0", "0")]
    lines += [f"V{node} {node} {value}" for node, value in CORE_NODES.items()]
    lines += ["Vq3 q3 0 {vq3}", "Vhold gate holddrain 0", device("hold", sizes["hold"], "holddrain", "h", "0", "0"),
              "Vholdcomp vdd holdcomp 0", device("comp_clamp", sizes["comp_clamp"], "comp", "g", "holdcomp", "vdd"),
              "Vinjq3 vdd injq3 0", device("inject_q3", sizes["inject_q3"], "q3", "g", "injq3", "vdd"),
              "Vinjtail vdd injtail 0", device("inject_tail", sizes["inject_tail"], "tail2", "g", "injtail", "vdd")]
    return lines


PROBES = {"feed": "i(Vfeed)", "tail": "i(Vtail)", "pullup": "i(Vpullup)", "sense": "v(sense)", "vrs": "v(vrs)",
          "h": "v(h)", "g": "v(g)", "inject_q3": "i(Vinjq3)", "inject_tail": "i(Vinjtail)", "hold": "i(Vhold)",
          "comp_clamp": "i(Vholdcomp)"}


def deck(design, corner, iunit, vbe3):
    lines = [f"bandgap startup at {corner.name}", *spice.model_lines(corner.mos, corner.res, corner.hbt), OPTIONS,
             f".temp {corner.temp:g}", f"Vdd vdd 0 {corner.vdd:g}", f".param isense={iunit:.6g} vq3={vbe3:.4f}"]
    lines += netlist(design)
    lines += [".control", "set numdgt=12"]
    for case in CASES:
        if case == "dead":
            # the zero state: no core current and Q3 at ground
            lines += ["alterparam isense=0", "alterparam vq3=0", "reset"]
        lines += ["op"] + [f"let {name}_{case} = {expression}\nprint {name}_{case}" for name, expression in PROBES.items()]
    return "\n".join(lines + [".endc", ".end", ""])


def run(design, corner, point, folder):
    """Supply currents, levels and the currents into the core, running and in the zero state."""
    names = [f"{name}_{case}" for name in PROBES for case in CASES]
    found = spice.figures(spice.run(deck(design, corner, point["iunit"], point["vbe3"]), folder), names)
    result = {case: {name: found[f"{name}_{case}"] for name in PROBES} for case in CASES}
    running = result["run"]
    # the sources report current into their positive node, so the branches fed from vdd come out positive
    result["vdd"] = corner.vdd
    result["residual"] = sum(abs(running[name]) for name in ("inject_q3", "inject_tail", "hold", "comp_clamp"))
    return result
