import klayout.db as kdb
import pytest

from sg13prims import pcell
from sg13prims.route import label, pad_size, tie_to_ring, track_buses, via


def shapes(cell, kit, name):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*kit.layer(name))))


def test_pads_meet_enclosure_and_area_rules(kit):
    for metal, rule, cut in (("metal1", "M1_d", "V1"), ("metal2", "Mn_d", "Vn")):
        side = pad_size(kit, metal, "via1" if metal == "metal1" else "via2")
        assert side * side >= kit.rule(rule) - 1e-9
        assert side >= kit.rule(cut + "_a") + 2 * kit.rule(cut + "_c1") - 1e-9
        assert abs(side / kit.grid - round(side / kit.grid)) < 1e-6


def test_via_stack_places_one_cut_a_level_on_the_grid(kit):
    layout = kdb.Layout()
    cell = layout.create_cell("stack")
    via(cell, kit, 1.0023, 2.0, "metal1", "metal4")
    for name in ("via1_drw", "via2_drw", "via3_drw"):
        cuts = shapes(cell, kit, name)
        assert cuts.count() == 1
        box = cuts.bbox().to_dtype(layout.dbu)
        assert box.width() == pytest.approx(kit.rule("V1_a" if name == "via1_drw" else "Vn_a"))
        assert box.center().x == pytest.approx(kit.snap(1.0023))
    assert shapes(cell, kit, "via4_drw").is_empty()
    for name in ("metal1_drw", "metal2_drw", "metal3_drw", "metal4_drw"):
        assert not shapes(cell, kit, name).is_empty()


def test_via_stack_downward_is_an_error(kit):
    layout = kdb.Layout()
    cell = layout.create_cell("stack")
    with pytest.raises(ValueError, match="runs upward"):
        via(cell, kit, 0, 0, "metal3", "metal1")


def test_label_puts_pin_and_text_on_the_metal(kit):
    layout = kdb.Layout()
    cell = layout.create_cell("port")
    label(cell, kit, "metal4", "VREF", kdb.DBox(0, 0, 2, 1))
    assert not shapes(cell, kit, "metal4_pin").is_empty()
    texts = list(cell.shapes(layout.layer(*kit.layer("metal4_text"))).each())
    assert [text.text_string for text in texts] == ["VREF"]


def test_pcell_outside_klayout_application_is_an_error(kit):
    layout = pcell.new_layout(kit)
    assert layout.technology_name == kit.technology
    if kdb.Library.library_by_name(kit.library, kit.technology) is not None:
        pytest.fail("SG13_dev is loaded in this interpreter, so the error case cannot be shown here")
    with pytest.raises(pcell.PcellError, match="not loaded"):
        pcell.place(layout, kit, "npn13G2", Nx=1)


def test_pcell_inside_klayout_places_known_and_refuses_unknown(kit, placed_pcells):
    for name in ("ptap1", "ntap1", "npn13G2"):
        assert f"placed {name} as" in placed_pcells
    assert "refused: SG13_dev has no PCell nopcell" in placed_pcells


def test_track_buses_join_each_net_and_leave_the_ring_net_to_the_ring(kit):
    layout = pcell.new_layout(kit)
    cell = layout.create_cell("buses")
    box = kdb.DBox(0, 0, 20, 10)
    tracks = [(2.0, "A"), (4.0, "B"), (6.0, "VSS"), (12.0, "A"), (14.0, "VSS")]
    pins, grown, ties = track_buses(cell, kit, box, tracks, ["A"], ["B"], "VSS")
    assert set(pins) == {"A", "B"} and ties == [6.0, 14.0]

    # one bus pitch of 0.5 um of metal and the wide-metal spacing, rounded up to 0.1 um
    pitch = 0.8
    assert (grown.bottom, grown.top) == pytest.approx((-pitch, 10 + pitch))
    a, b = pins["A"][1], pins["B"][1]
    assert (a.left, a.right, a.center().y) == pytest.approx((1.75, 12.25, -pitch / 2))
    assert (b.left, b.right, b.center().y) == pytest.approx((3.75, 4.25, 10 + pitch / 2))
    metal3 = shapes(cell, kit, "metal3_drw").merged()
    assert metal3.count() == 5 and all(piece.bbox().height() == round(grown.height() / layout.dbu)
                                       for piece in metal3.each())

    tie_to_ring(cell, kit, ties, grown, grown.enlarged(0.6, 0.6), 0.6)
    reach = shapes(cell, kit, "metal3_drw").merged()
    tall = sorted(piece.bbox().height() * layout.dbu for piece in reach.each())
    # to the ring's middle, 0.9 um out, and over the pad of the via stack there
    assert tall[-2:] == pytest.approx([grown.height() + 2 * 0.9 + pad_size(kit, "metal3", "via2")] * 2)
    assert shapes(cell, kit, "via1_drw").count() == shapes(cell, kit, "via2_drw").count() == 4
    assert shapes(cell, kit, "via3_drw").count() == 3
