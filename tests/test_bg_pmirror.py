import math
from pathlib import Path

import klayout.db as kdb
import pytest

from bg_pmirror_pattern import CENTROID_BOUND, COUNTS, NETS, PATTERN
from sg13prims.mos import read_mos
from sg13prims.pattern import Pattern, PatternError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def units(kit):
    path = ROOT / "build/gds/bg_pmirror.gds"
    if not path.is_file():
        pytest.fail(f"{path} is not built: run make layouts first")
    layout = kdb.Layout()
    layout.read(str(path))
    return read_mos(layout, layout.cell("bg_pmirror"), kit)


def device_of(unit):
    for device, nets in NETS.items():
        if (unit.gate, unit.source, unit.drain) == nets:
            return device
    return "D" if (unit.gate, unit.source, unit.drain) == ("VDD",) * 3 else None


def test_every_unit_sits_where_the_pattern_places_it(units):
    xs, ys = sorted({unit.x for unit in units}), sorted({unit.y for unit in units})
    placed = {(xs.index(unit.x), ys.index(unit.y)): unit for unit in units}
    assert len(placed) == len(units) == 24
    for column, row, device in PATTERN.units():
        unit = placed[(column, row)]
        assert (device_of(unit), unit.device, unit.body) == (device, "sg13_hv_pmos", "VDD"), (column, row)


def test_measured_centroids_match_the_pattern(units):
    xs, ys = sorted({unit.x for unit in units}), sorted({unit.y for unit in units})
    pitch = (xs[1] - xs[0], ys[1] - ys[0])
    for device in PATTERN.devices:
        chosen = [unit for unit in units if device_of(unit) == device]
        measured = (sum(unit.x - xs[0] for unit in chosen) / len(chosen) / pitch[0],
                    sum(unit.y - ys[0] for unit in chosen) / len(chosen) / pitch[1])
        assert measured == pytest.approx(PATTERN.centroid(device), abs=1e-3), device


def test_centroid_error_is_held_to_its_bound():
    assert PATTERN.hold(COUNTS, CENTROID_BOUND) == pytest.approx(math.sqrt(2))
    for device in PATTERN.devices:
        distance = math.dist(PATTERN.centroid(device), PATTERN.center())
        assert distance == 0.0 if COUNTS[device] > 1 else distance == pytest.approx(math.sqrt(0.5))


def test_single_units_sit_next_to_the_centre():
    for device in ("P100", "P101", "GATE", "NREF"):
        column, row = PATTERN.centroid(device)
        assert abs(column - PATTERN.center()[0]) == 0.5 and abs(row - PATTERN.center()[1]) == 0.5, device


def test_a_unit_moved_off_the_centre_is_refused():
    rows = [list(row) for row in PATTERN.rows]
    rows[0][5], rows[0][1] = rows[0][1], rows[0][5]
    with pytest.raises(PatternError, match="above the bound"):
        Pattern(rows, PATTERN.devices).hold(COUNTS, CENTROID_BOUND)
