import os
import sys

sys.path.insert(0, os.getcwd())

from sg13prims import pcell
from sg13prims.kit import Kit

kit = Kit()
layout = pcell.new_layout(kit)
unit = pcell.place(layout, kit, "ptap1", w="1u", l="2u")
print(f"placed {unit.name}")
try:
    pcell.place(layout, kit, "nopcell")
except pcell.PcellError as error:
    print(f"refused: {error}")
