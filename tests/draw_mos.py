import json
import os
import sys

sys.path.insert(0, os.getcwd())

from sg13prims.kit import Kit
from sg13prims.mos import mirror_nets, mos_array, mos_netlist
from sg13prims.pattern import Pattern
from sg13prims.pcell import new_layout

CASES = {
    "nmos_pair": dict(
        rows="D M1 M2 M2 M1 D/D M2 M1 M1 M2 D", kind="nmos", dummy_net="TAILN", well_net="VSS",
        nets={"M1": ("INP", "TAILN", "OUTN"), "M2": ("INN", "TAILN", "OUTP")}),
    "pmos_mirror": dict(
        rows="D B A B R B A B D", kind="pmos", dummy_net="VDD", well_net="VDD",
        nets=mirror_nets("PG", "VDD", {"A": "OUTA", "B": "OUTB"}, "R")),
    "pmos_pair": dict(
        rows="D P1 P2 P2 P1 D", kind="pmos", dummy_net="TAIL", well_net="TAIL",
        nets={"P1": ("INP", "TAIL", "OUTN"), "P2": ("INN", "TAIL", "OUTP")}),
}

case = CASES[name]  # noqa: F821
nets = case["nets"]
pattern = Pattern.parse(case["rows"].replace("/", "\n"), list(nets))
counts = {device: pattern.count(device) for device in nets}
kit = Kit()
layout = new_layout(kit)
array = mos_array(layout, kit, pattern, nets, counts, kind=case["kind"], w=4.0, l=5.0, dummy_net=case["dummy_net"],
                  well_net=case["well_net"], name=name, labels=True)  # noqa: F821
layout.write(output)  # noqa: F821
with open(output.replace(".gds", ".spice"), "w") as netlist:  # noqa: F821
    netlist.write(mos_netlist(name, pattern, nets, kind=case["kind"], w=4.0, l=5.0,  # noqa: F821
                              dummy_net=case["dummy_net"], well_net=case["well_net"]))
print(json.dumps({"pitch": list(array.pitch), "ring_net": array.ring_net,
                  "pins": {net: metal for net, (metal, _) in array.pins.items()}}))
