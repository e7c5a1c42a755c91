import math

from sg13prims.pattern import Pattern

# Every device of more than one unit is placed point-symmetric about the bank's centre, so its
# centroid sits on the centre. The four single units take the central 2 x 2 block, with P100 and
# P101 one above the other because their ratio sets the PTAT voltage most directly. Each row ends in
# a dummy.
PATTERN = Pattern.parse("""
    D P107 P01 P107 TAIL P100 GATE P02  P107 P01 P107 D
    D P107 P01 P107 P02  P101 NREF TAIL P107 P01 P107 D
""", ["P01", "P02", "P107", "P100", "P101", "TAIL", "GATE", "NREF"])

NETS = {
    "P01": ("PG", "VDD", "Q3"),
    "P02": ("PG", "VDD", "A"),
    "P107": ("PG", "VDD", "VB"),
    "P100": ("PG", "VDD", "E1"),
    "P101": ("PG", "VDD", "E2"),
    "TAIL": ("PG", "VDD", "TAIL"),
    "GATE": ("PG", "VDD", "PG"),
    "NREF": ("PG", "VDD", "NREF"),
}
COUNTS = {"P01": 4, "P02": 2, "P107": 8, "P100": 1, "P101": 1, "TAIL": 2, "GATE": 1, "NREF": 1}

# single units on opposite corners of the central block lie one diagonal pitch apart
CENTROID_BOUND = math.sqrt(2)
