import os
import sys

sys.path[:0] = [os.getcwd(), os.path.join(os.getcwd(), "blocks/bandgap/layout")]

import klayout.db as kdb

from sg13prims.bjt import npn_array
from sg13prims.kit import Kit
from sg13prims.pcell import new_layout
from sg13prims.ring import guard_ring
from sg13prims.route import label, pad_size, rect, via
from bg_npn8_pattern import NETS, PATTERN

CLEARANCE = 0.6
RING_WIDTH = 0.6


def build(kit, pattern=PATTERN, name="bg_npn8"):
    layout = new_layout(kit)
    top = layout.create_cell(name)
    array = npn_array(layout, kit, pattern, NETS, dummy_net="VSS", name=name + "_array")
    top.insert(kdb.DCellInstArray(array.cell.cell_index(), kdb.DTrans()))

    inner = array.box.enlarged(CLEARANCE, CLEARANCE)
    guard_ring(top, kit, inner, kind="ptap", net="VSS", width=RING_WIDTH)

    # dummy and substrate ties to the ring
    half = pad_size(kit, "metal3", "via2") / 2
    for x in array.ties:
        for edge, centre in ((array.box.bottom, inner.bottom - RING_WIDTH / 2),
                             (array.box.top, inner.top + RING_WIDTH / 2)):
            rect(top, kit, "metal3_drw", x - half, edge, x + half, centre)
            via(top, kit, x, centre, "metal1", "metal3")

    for net, (metal, box) in array.pins.items():
        label(top, kit, metal, net, box)
    return layout, array


if __name__ == "__main__":
    output = globals().get("output") or "build/gds/bg_npn8.gds"
    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout, _ = build(Kit())
    layout.write(output)
    print(f"bg_npn8: {output}")
