import os
import sys

sys.path.insert(0, os.getcwd())

from sg13prims.kit import Kit
from sg13prims.mos import mirror_nets, mos_array, mos_netlist
from sg13prims.pattern import Pattern
from sg13prims.pcell import new_layout

# opamp2's input pair: its well sits on the tail, not on the supply
PAIR = dict(
    pattern=Pattern.parse("""
        D P1 P2 P2 P1 D
        D P2 P1 P1 P2 D
    """, ["P1", "P2"]),
    nets={"P1": ("INP", "TAIL", "OUTN"), "P2": ("INN", "TAIL", "OUTP")},
    kind="pmos", w=10.0, l=8.0, dummy_net="TAIL", well_net="TAIL")

# nMOS copies of one bias: a diode and two outputs of unequal size
MIRROR = dict(
    pattern=Pattern.parse("D B A R A B D", ["R", "A", "B"]),
    nets=mirror_nets("NREF", "VSS", {"A": "TAILN", "B": "SINK"}, "R"),
    kind="nmos", w=8.0, l=10.0, dummy_net="VSS", well_net="VSS")

CELLS = {"pmos_pair": PAIR, "nmos_mirror": MIRROR}

folder = globals().get("output") or "build/example"
os.makedirs(folder, exist_ok=True)
kit = Kit()
for name, case in CELLS.items():
    layout = new_layout(kit)
    pattern, nets = case["pattern"], case["nets"]
    counts = {device: pattern.count(device) for device in pattern.devices}
    sizes = {key: case[key] for key in ("kind", "w", "l", "dummy_net", "well_net")}
    array = mos_array(layout, kit, pattern, nets, counts, name=name, labels=True, **sizes)
    layout.write(os.path.join(folder, name + ".gds"))
    with open(os.path.join(folder, name + ".spice"), "w") as netlist:
        netlist.write(mos_netlist(name, pattern, nets, **sizes))
    print(f"{name}: {array.box.width():.2f} x {array.box.height():.2f} um, ports {', '.join(array.pins)}, "
          f"written to {folder}")
