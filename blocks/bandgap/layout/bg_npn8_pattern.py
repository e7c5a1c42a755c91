from sg13prims.pattern import Pattern

PATTERN = Pattern.parse("""
    Q1 Q1 Q1
    Q1 Q2 Q1
    Q1 Q1 Q1
""", ["Q1", "Q2"]).with_dummy_border()

NETS = {"Q1": ("BC1", "E1"), "Q2": ("BC2", "E2")}
