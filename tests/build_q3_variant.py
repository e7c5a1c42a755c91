import os
import sys

sys.path[:0] = [os.getcwd(), os.path.join(os.getcwd(), "blocks/bandgap/layout")]

import bg_q3

from sg13prims.kit import Kit
from sg13prims.pattern import Pattern

pattern = Pattern.parse(rows.replace("/", "\n"), ["Q3"])  # noqa: F821
if border == "yes":  # noqa: F821
    pattern = pattern.with_dummy_border()
layout, _ = bg_q3.build(Kit(), pattern, counts={"Q3": pattern.count("Q3")})
layout.write(output)  # noqa: F821
