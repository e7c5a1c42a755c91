import klayout.db as kdb
import pytest

from sg13prims.ring import guard_ring, inspect_ring

INSIDE = kdb.DBox(0, 0, 10, 6)


def drawn_ring(kit, kind="ptap"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring_case")
    guard_ring(cell, kit, INSIDE.enlarged(0.5, 0.5), kind=kind, net="VSS")
    return layout, cell


def cut(layout, cell, kit, box, names=("activ_drw", "psd_drw", "nwell_drw", "metal1_drw", "cont_drw")):
    for name in names:
        index = layout.find_layer(*kit.layer(name))
        if index is None:
            continue
        region = kdb.Region(cell.begin_shapes_rec(index)) - kdb.Region(box.to_itype(layout.dbu))
        layout.clear_layer(index)
        cell.shapes(index).insert(region)


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_drawn_ring_is_closed_and_contacted(kit, kind):
    layout, cell = drawn_ring(kit, kind)
    report = inspect_ring(cell, kit, INSIDE, kind=kind)
    assert report.ok, report.faults()
    assert set(report.contacts) == {"left", "right", "bottom", "top"}


def test_ring_with_a_gap_is_open(kit):
    layout, cell = drawn_ring(kit)
    cut(layout, cell, kit, kdb.DBox(-2, 2.5, 0.2, 3.0))
    report = inspect_ring(cell, kit, INSIDE)
    assert not report.ok
    assert not report.diffusion_closed and not report.metal_closed


def test_gap_in_metal_alone_is_open(kit):
    layout, cell = drawn_ring(kit)
    cut(layout, cell, kit, kdb.DBox(4, 6.2, 4.3, 8), names=("metal1_drw",))
    report = inspect_ring(cell, kit, INSIDE)
    assert report.diffusion_closed and not report.metal_closed
    assert not report.ok


def test_side_without_contacts_is_found(kit):
    layout, cell = drawn_ring(kit)
    cut(layout, cell, kit, kdb.DBox(10.4, -3, 12, 9), names=("cont_drw",))
    report = inspect_ring(cell, kit, INSIDE)
    assert report.diffusion_closed and report.metal_closed
    assert report.contacts["right"] == 0 and report.contacts["left"] > 0
    assert report.faults() == ["no contact on the right side of the ring"]


def test_ring_of_the_wrong_kind_is_not_found(kit):
    layout, cell = drawn_ring(kit, "ntap")
    assert not inspect_ring(cell, kit, INSIDE, kind="ptap").ok


def test_empty_cell_has_no_ring(kit):
    layout = kdb.Layout()
    cell = layout.create_cell("empty")
    report = inspect_ring(cell, kit, INSIDE)
    assert not report.ok and len(report.faults()) == 6


def test_ring_too_narrow_for_a_contact_is_an_error(kit):
    layout = kdb.Layout()
    cell = layout.create_cell("narrow")
    with pytest.raises(ValueError, match="cannot hold a contact"):
        guard_ring(cell, kit, INSIDE, width=0.29)
    with pytest.raises(ValueError, match="ring kind"):
        guard_ring(cell, kit, INSIDE, kind="nokind")


def emitter_area(layout, cell, kit):
    windows = kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("emwind_drw"))))
    return windows.bbox().to_dtype(layout.dbu)


def test_built_npn8_ring_is_closed(kit, built_npn8):
    layout = kdb.Layout()
    layout.read(str(built_npn8))
    cell = layout.top_cell()
    report = inspect_ring(cell, kit, emitter_area(layout, cell, kit))
    assert report.ok, report.faults()


def test_built_npn8_with_a_gap_cut_is_open(kit, built_npn8):
    layout = kdb.Layout()
    layout.read(str(built_npn8))
    cell = layout.top_cell()
    area = emitter_area(layout, cell, kit)
    cell.flatten(True)
    middle = area.center().y
    cut(layout, cell, kit, kdb.DBox(area.left - 10, middle - 0.5, area.left - 2, middle + 0.5))
    report = inspect_ring(cell, kit, area)
    assert not report.diffusion_closed and not report.metal_closed
