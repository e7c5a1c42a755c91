import os
import sys

sys.path[:0] = [os.getcwd(), os.path.join(os.getcwd(), "blocks/bandgap/layout")]

from sg13prims.bjt import npn_array
from sg13prims.kit import Kit
from sg13prims.pcell import new_layout
from bg_q3_pattern import CENTROID_BOUND, COUNTS, NETS, PATTERN


def build(kit, pattern=PATTERN, name="bg_q3", counts=COUNTS, centroid_bound=CENTROID_BOUND):
    layout = new_layout(kit)
    array = npn_array(layout, kit, pattern, NETS, counts, dummy_net="VSS", name=name,
                      centroid_bound=centroid_bound, labels=True)
    return layout, array


if __name__ == "__main__":
    output = globals().get("output") or "build/gds/bg_q3.gds"
    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout, array = build(Kit())
    layout.write(output)
    print(f"bg_q3: {output}, centroid error {PATTERN.centroid_error():.4f} pitches")
