import argparse
import re
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
VALUES = HERE.parent / "analysis/values.toml"
TOKEN = re.compile(r"@(\w+)@")
PARTS = ("release", "nodeset", "settle_netlist", "held_netlist", "branch", "settle", "held_control")
STARTUP_PARTS = ("continuation", "ramp_end")
# nodes held after the continuation, vref first; the loop benches hold the far side of their breaks,
# which is a net of the bench
HELD = ("vref", "@gate@", "xdut.q3", "@pg@", "xdut.e1", "xdut.e2", "xdut.x", "xdut.vb", "xdut.a", "xdut.tap",
        "xdut.tail2", "xdut.nref", "xdut.comp", "xdut.xota1.mirror", "xdut.xota1.common", "xdut.xota2.first",
        "xdut.xota2.mirror")
# the benches that hold a point of their sweep with held_control.part, besides the two loops; a settled state
# there keeps the swept source at that point
HELD_BENCHES = ("psrr.sp", "noise.sp", "zout.sp")
# loop.sp is written twice, once for each loop
LOOPS = {"loop.sp": ("loop", "gate", "output loop", "the output device's gate"),
         "coreloop.sp": ("coreloop", "pg", "core loop", "the bank's gates")}
# startup.sp is written four times: (ramp, its end, its length in s, stop, ramp, loaded); the step of each
# ramp is the form's
STARTS = {"startup_fast.sp": ("1 us", "1u", "1e-6", "120u", "fast", 0),
          "startup_fast_loaded.sp": ("1 us", "1u", "1e-6", "120u", "fast", 1),
          "startup_slow.sp": ("10 ms", "10m", "10e-3", "10.2m", "slow", 0),
          "startup_slow_loaded.sp": ("10 ms", "10m", "10e-3", "10.2m", "slow", 1)}
# the full form is the characterisation bench; the short form, which CI runs, keeps every row, corner and
# sample with fewer points and larger steps; tempco keeps the full form's sweep in both (block description,
# Forms of the benches)
FORMS = {
    "full": {"tempco_start": "-60", "tempco_step": "0.25", "fast_step": "40n", "slow_step": "5u",
             "loadstep_step": "50n"},
    "short": {"tempco_start": "-60", "tempco_step": "0.25",
              "fast_step": "200n", "slow_step": "5u", "loadstep_step": "200n"},
}
# benches whose short form keeps the full form's self-heating nodesets: load at ss_cold found no solution
# in more than 20 minutes with the short form's resistors, where the nodesets end in way 2
NODESET_BENCHES = ("load.sp",)


def holds(gate, bank):
    nodes = [node.replace("@gate@", gate).replace("@pg@", bank) for node in HELD]
    settle = " ".join(f"v({node})={{settled{index}}}" for index, node in enumerate(nodes))
    settled = "\n".join(f"  let value = v({node})[branch_end]\n  alterparam settled{index} = $&value"
                        for index, node in enumerate(nodes))
    netlist = "\n".join(f"Rhold{index} {node} mhold{index} {{rhold}}\nLhold{index} mhold{index} nhold{index} 1e12\n"
                        f"Vhold{index} nhold{index} 0 {{hold{index}}}" for index, node in enumerate(nodes))
    values = "\n".join(f"let value = v({node})[held]\nalterparam hold{index} = $&value"
                       for index, node in enumerate(nodes))
    total = " + ".join(f"abs(i(vhold{index}))" for index in range(1, len(nodes)))
    return {"holds": netlist, "hold_params": " ".join(f"hold{index}=0" for index in range(len(nodes))),
            "hold_values": values, "hold_sum": total, "settle_ic": settle,
            "settle_params": " ".join(f"settled{index}=0" for index in range(len(nodes))), "settle_values": settled,
            "settle_clear": "\n".join(f"alterparam settled{index} = 0" for index in range(len(nodes)))}


def fields(variant, form="full"):
    if form not in FORMS:
        raise KeyError(f"no form {form}")
    values = tomllib.loads(VALUES.read_text())
    resistor = values["cells"]["bg_res"]
    table = {"variant": variant, "unit_w": f"{resistor['w_um']:g}", "unit_l": f"{resistor['l_um']:g}",
             "m": f"{values['core']['m']:g}"}
    table.update({name: str(count) for name, count in resistor.items() if name.endswith("_units")})
    table.update({name: f"{size:g}" for name, size in values["cells"]["bg_start"].items() if name.endswith("_um")})
    table.update(FORMS[form], form=form)
    # the sweep must land on -40 C and on 125 C
    step, span = float(table["tempco_step"]), -40 - float(table["tempco_start"])
    for length in (span, 165):
        if abs(length / step - round(length / step)) > 1e-9:
            raise ValueError(f"the tempco step of {step:g} C does not divide {length:g} C in the {form} form")
    table.update(tempco_points=f"{round(span / step)}", tempco_slope=f"{2.1 / span:g}")
    return table


def bench_table(name, table, folder=HERE):
    """The fields of one bench, with the nets its holds and clamps sit on and its parts written out, from the
    parts in folder."""
    local = dict(table, gate="xdut.gate", pg="xdut.pg", settle_source="", bend_scale="1")
    if name == "tempco.sp":
        local["bend_scale"] = f"{(float(table['tempco_step']) / 0.25) ** 2:g}"
    if name in LOOPS:
        loop, far, what, where = LOOPS[name]
        local.update({far: far}, loop=loop, far=far, loop_name=what, loop_break=where,
                     loop_subckt=table[f"{loop}_subckt"])
    if name in STARTS:
        what, ramp, seconds, stop, speed, loaded = STARTS[name]
        local.update(ramp_name=what, ramp=ramp, ramp_s=seconds, stop=stop, step=table[f"{speed}_step"],
                     loaded=str(loaded),
                     load_name=", loaded with 1 mA" if loaded else "")
        local["settle_source"] = "  let value = v(vdd)[branch_end]\n  alterparam vpin = $&value"
    elif name in HELD_BENCHES or name in LOOPS:
        local["settle_source"] = "  let value = v(vs)[branch_end]\n  alterparam vpin = $&value"
    local.update(holds(local["gate"], local["pg"]))
    # a part that the folder lacks is left out, so a bench that asks for it fails to render
    for part in PARTS + (STARTUP_PARTS if name in STARTS else ()):
        source = Path(folder) / f"{part}.part"
        if source.is_file():
            local[part] = render(source.read_text(), local)
    if name in NODESET_BENCHES and table.get("form") == "short":
        local["held_netlist"] = local["held_netlist"].replace(".include thermal.inc", ".include thermal_nodesets.inc")
    return local


def render(text, table):
    def swap(match):
        if match[1] not in table:
            raise KeyError(f"no value for @{match[1]}@")
        return table[match[1]]
    return TOKEN.sub(swap, text)


def thermal_nodes(netlist, top, drawn=()):
    """The self-heating node of every npn under the top cell, as ngspice names it below the instance xdut.
    Under a cell in drawn, which signoff takes from its extracted layout with the devices renumbered X0,
    X1, ..., the renumbered names are listed too, one for each device of a cell that holds an npn; in each run the names
    of the other form are not there, and attempts.py keeps only those of the netlist it runs. As in ngspice, the
    first definition of a subcircuit is the one walked."""
    cells, devices, npn = {}, {}, {}
    joined = re.sub(r"\n\+", " ", netlist)
    for block in re.findall(r"^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", joined, re.M | re.S | re.I):
        name = block[0].lower()
        if name in cells:
            continue
        lines = block[1].splitlines()
        cells[name] = [line for line in lines if line[:1].upper() in ("X", "Q")]
        devices[name] = sum(1 for line in lines if line.strip() and line[:1] not in "*.+")
        npn[name] = any(re.search(r"\snpn13g2(\s|$)", line, re.I) for line in lines)
    if top.lower() not in cells:
        raise ValueError(f"no subcircuit {top} in the netlist")
    drawn = {cell.lower() for cell in drawn}
    missing = drawn - set(cells)
    if missing:
        raise ValueError(f"no subcircuit {', '.join(sorted(missing))} in the netlist")
    nodes = []

    def walk(cell, path):
        for line in cells[cell]:
            words = [word for word in line.split() if "=" not in word]
            name, model = words[0].lower(), words[-1].lower()
            if model == "npn13g2":
                # a Q line becomes an X instance of the kit's npn subcircuit
                nodes.append(f"{path}.{name if name.startswith('x') else 'x' + name}.t")
            elif model in cells:
                walk(model, f"{path}.{name}")
                if model in drawn and npn[model]:
                    nodes.extend(f"{path}.{name}.x{index}.t" for index in range(devices[model]))
    walk(top.lower(), "xdut")
    if not nodes:
        raise ValueError(f"no npn13G2 under {top}")
    return nodes


def subckt(netlist, name):
    """One subcircuit's own lines, without the cells it instantiates."""
    found = re.search(rf"^\.subckt {name}\b.*?^\.ends\b", netlist, re.M | re.S | re.I)
    if not found:
        raise ValueError(f"the netlist holds no subcircuit {name}")
    return "\n".join(line for line in found[0].splitlines() if not line.startswith("*"))


def drawn_cells():
    """The cells that signoff's configuration takes from their layouts."""
    return tomllib.loads((ROOT / "signoff/bandgap.toml").read_text())["library"]["cells"]


def thermal_text(netlist, top, drawn=None):
    drawn = drawn_cells() if drawn is None else drawn
    return "".join(f".nodeset v({node})=0\n" for node in thermal_nodes(netlist, top, drawn))


def thermal_file(form, netlist, top, drawn=None):
    """The include that starts the npn self-heating nodes in one form. ngspice applies a nodeset in every
    Newton step of an operating point by clearing its row against every node of the circuit, so the 256
    nodesets of the full form cost about 20 s in each operating point of the extracted cells. The short form
    puts 1 Gohm from each of those nodes to ground instead, a hundred thousandth of the npn's own thermal
    conductance, with which psrr at ff_hot found its operating point, where it stopped with the nodes unset."""
    drawn = drawn_cells() if drawn is None else drawn
    if form == "short":
        return "".join(f"Rheat{index} {node} 0 1e9\n" for index, node in enumerate(thermal_nodes(netlist, top, drawn)))
    return thermal_text(netlist, top, drawn)


def main():
    parser = argparse.ArgumentParser(description="bench decks for one variant of the bandgap, in each form")
    parser.add_argument("variant")
    parser.add_argument("out", help="the folder that gets one subfolder for each form")
    args = parser.parse_args()
    netlist = ROOT / f"build/netlist/bandgap_{args.variant}.spice"
    loops = {}
    for loop in ("loop", "coreloop"):
        name = f"bandgap_{args.variant}_{loop}"
        loops[f"{loop}_subckt"] = subckt((ROOT / f"build/netlist/sim/{name}.spice").read_text(), name)
    sources = {source.name: source for source in [*HERE.glob("*.sp"), *HERE.glob("*.inc")]}
    del sources["startup.sp"]
    sources.update({name: HERE / "loop.sp" for name in LOOPS})
    sources.update({name: HERE / "startup.sp" for name in STARTS})
    for form in FORMS:
        out = Path(args.out) / form
        out.mkdir(parents=True, exist_ok=True)
        table = dict(fields(args.variant, form), **loops)
        for name, source in sorted(sources.items()):
            text = render(source.read_text(), bench_table(name, table))
            (out / name).write_text(f"{text.splitlines()[0]}\n* rendered by render.py from {source.name}, "
                                    f"{form} form\n" + "\n".join(text.splitlines()[1:]) + "\n")
        (out / "thermal.inc").write_text(f"* written by render.py from {netlist.name}, {form} form\n"
                                         + thermal_file(form, netlist.read_text(), f"bandgap_{args.variant}"))
        if form == "short":
            (out / "thermal_nodesets.inc").write_text(f"* written by render.py from {netlist.name}, for the "
                                                      f"short form of {', '.join(NODESET_BENCHES)}\n"
                                                      + thermal_file("full", netlist.read_text(),
                                                                     f"bandgap_{args.variant}"))


if __name__ == "__main__":
    main()
