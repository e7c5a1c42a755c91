import math
import os
import sys

sys.path[:0] = [os.getcwd(), os.path.join(os.getcwd(), "blocks/bandgap/layout")]

from sg13prims.kit import Kit
from sg13prims.mos import mos_array
from sg13prims.pcell import new_layout
from bg_pmirror_pattern import CENTROID_BOUND, COUNTS, NETS, PATTERN

W_UM, L_UM = 8.0, 10.0


def build(kit, pattern=PATTERN, name="bg_pmirror", counts=COUNTS, centroid_bound=CENTROID_BOUND):
    layout = new_layout(kit)
    array = mos_array(layout, kit, pattern, NETS, counts, kind="pmos", w=W_UM, l=L_UM, dummy_net="VDD",
                      well_net="VDD", name=name, centroid_bound=centroid_bound, labels=True)
    return layout, array


if __name__ == "__main__":
    output = globals().get("output") or "build/gds/bg_pmirror.gds"
    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout, array = build(Kit())
    layout.write(output)
    centre = PATTERN.center()
    errors = ", ".join(f"{device} {math.dist(PATTERN.centroid(device), centre):.4f}" for device in PATTERN.devices)
    print(f"bg_pmirror: {output}, {array.box.width():.2f} x {array.box.height():.2f} um, "
          f"centroid error {PATTERN.centroid_error():.4f} pitches; from the centre: {errors}")
