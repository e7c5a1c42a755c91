import os
import sys

sys.path[:0] = [os.getcwd(), os.path.join(os.getcwd(), "blocks/bandgap/layout")]

import bg_npn8

from sg13prims.kit import Kit
from sg13prims.pattern import Pattern

pattern = Pattern.parse(rows.replace("/", "\n"), ["Q1", "Q2"]).with_dummy_border()  # noqa: F821
layout, _ = bg_npn8.build(Kit(), pattern, name="bg_npn8_variant")
layout.write(output)  # noqa: F821
