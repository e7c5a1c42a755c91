import os
import sys

sys.path.insert(0, os.getcwd())

from sg13prims import pcell
from sg13prims.kit import Kit

kit = Kit()
layout = pcell.new_layout(kit)
for name, parameters in (("ptap1", {"w": "1u", "l": "2u"}), ("ntap1", {"w": "1u", "l": "2u"}),
                         ("npn13G2", {"Nx": 1, "le": "0.9u", "we": "0.07u"})):
    unit = pcell.place(layout, kit, name, **parameters)
    print(f"placed {name} as {unit.name}, {unit.dbbox().width():.2f} um wide")
try:
    pcell.place(layout, kit, "nopcell")
except pcell.PcellError as error:
    print(f"refused: {error}")
