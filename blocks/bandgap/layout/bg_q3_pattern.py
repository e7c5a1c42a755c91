from sg13prims.pattern import Pattern

PATTERN = Pattern.parse("""
    Q3 Q3
    Q3 Q3
""", ["Q3"]).with_dummy_border()

NETS = {"Q3": ("Q3", "VSS")}
COUNTS = {"Q3": 4}

# Q3 is the only device, so there is no second centroid for it to miss
CENTROID_BOUND = 0.0
