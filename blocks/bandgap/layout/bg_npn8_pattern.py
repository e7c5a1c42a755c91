from sg13prims.pattern import Pattern

# Q2 is nine units on every other site about the centre, because the kit gives each npn13G2
# instance its own 10 % saturation-current draw and one Q2 unit alone spreads Vref by about 2 %
PATTERN = Pattern.parse("""
    Q1 Q1 Q1 Q1 Q1 Q1 Q1 Q1 Q1
    Q1 Q1 Q1 Q1 Q1 Q1 Q1 Q1 Q1
    Q1 Q1 Q2 Q1 Q2 Q1 Q2 Q1 Q1
    Q1 Q1 Q1 Q1 Q1 Q1 Q1 Q1 Q1
    Q1 Q1 Q2 Q1 Q2 Q1 Q2 Q1 Q1
    Q1 Q1 Q1 Q1 Q1 Q1 Q1 Q1 Q1
    Q1 Q1 Q2 Q1 Q2 Q1 Q2 Q1 Q1
    Q1 Q1 Q1 Q1 Q1 Q1 Q1 Q1 Q1
    Q1 Q1 Q1 Q1 Q1 Q1 Q1 Q1 Q1
""", ["Q1", "Q2"]).with_dummy_border()

NETS = {"Q1": ("BC1", "E1"), "Q2": ("BC2", "E2")}
