import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "blocks/bandgap/benches"
SPEC = importlib.util.spec_from_file_location("render", BENCHES / "render.py")
render = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(render)


def test_every_field_of_the_benches_has_a_value():
    table = dict(render.fields("sf"), loop_subckt="", coreloop_subckt="")
    for source in [*BENCHES.glob("*.sp"), *BENCHES.glob("*.inc")]:
        for name in render.STARTS if source.name == "startup.sp" else [source.name]:
            text = render.render(source.read_text(), render.bench_table(name, table))
            assert not re.search(r"@\w+@", text), name
    core = render.render((BENCHES / "loop.sp").read_text(), render.bench_table("coreloop.sp", table))
    assert not re.search(r"@\w+@", core)


def test_loop_benches_hold_and_clamp_the_far_side_of_their_breaks():
    table = dict(render.fields("sf"), loop_subckt="", coreloop_subckt="")
    loop = render.render((BENCHES / "loop.sp").read_text(), render.bench_table("loop.sp", table))
    core = render.render((BENCHES / "loop.sp").read_text(), render.bench_table("coreloop.sp", table))
    assert "Bclampgate gate 0" in loop and "Rhold1 gate " in loop and "xdut.gate" not in loop
    assert "xdut vdd 0 vref drive pg bandgap_sf_coreloop" in core and "Vi pg drive" in core
    assert "Bclamppg pg 0" in core and "Rhold3 pg " in core and "xdut.pg" not in core
    assert "Bclampgate xdut.gate 0" in core


NETLIST = """.subckt top VDD VSS VREF
xa VDD a VSS pair
QQ3_1 q3 q3 VSS VSS npn13G2 le=900e-9 we=70.0n m=1
.ends
.subckt pair VDD A VSS
XQ1_1 A A VSS VSS npn13G2 le=900e-9 we=70.0n m=1
R1 A VSS 1k
.ends
"""


def test_thermal_nodes_follow_the_hierarchy_and_both_prefixes():
    assert sorted(render.thermal_nodes(NETLIST, "top")) == ["xdut.xa.xq1_1.t", "xdut.xqq3_1.t"]


def test_a_drawn_cell_adds_one_renumbered_name_for_each_of_its_devices():
    # signoff's extraction of a drawn cell renumbers its devices X0, X1, ...; pair holds two
    assert sorted(render.thermal_nodes(NETLIST, "top", ["pair"])) == [
        "xdut.xa.x0.t", "xdut.xa.x1.t", "xdut.xa.xq1_1.t", "xdut.xqq3_1.t"]
    assert sorted(render.thermal_nodes(NETLIST, "top", ["PAIR"])) == sorted(render.thermal_nodes(NETLIST, "top", ["pair"]))


def test_the_drawn_cells_of_the_configuration_are_in_the_rendered_thermal_nodes():
    assert render.drawn_cells() == ["bg_npn8", "bg_res", "bg_q3", "bg_pmirror"]
    netlist = (NETLIST.replace("pair", "bg_npn8")
               + ".subckt bg_res A VSS\nR1 A VSS VSS rppd w=0.5u l=2.8u\n.ends\n"
               + ".subckt bg_q3 Q3 VSS\nQQ3_1 Q3 Q3 VSS VSS npn13G2 le=900e-9 we=70.0n m=1\n"
               + "QQD1 VSS VSS VSS VSS npn13G2 le=900e-9 we=70.0n m=1\n.ends\n"
               + ".subckt bg_pmirror VDD PG\nMGATE_1 PG PG VDD VDD sg13_hv_pmos w=8u l=10u ng=1 m=1\n.ends\n")
    instances = "xa VDD a VSS bg_npn8\nxr a VSS bg_res\nxq a VSS bg_q3\nxm VDD a bg_pmirror"
    text = render.thermal_text(netlist.replace("xa VDD a VSS bg_npn8", instances), "top")
    assert "xdut.xr." not in text and "xdut.xm." not in text, "a drawn cell without an npn has no self-heating node"
    assert ".nodeset v(xdut.xa.x1.t)=0\n" in text and ".nodeset v(xdut.xa.x2.t)=0" not in text
    assert ".nodeset v(xdut.xq.x1.t)=0\n" in text and ".nodeset v(xdut.xq.x2.t)=0" not in text


def test_a_drawn_cell_missing_from_the_netlist_fails():
    with pytest.raises(ValueError):
        render.thermal_nodes(NETLIST, "top", ["nokit_cell"])


def test_thermal_nodes_of_a_missing_top_or_of_no_npn_fail():
    with pytest.raises(ValueError):
        render.thermal_nodes(NETLIST, "nothere")
    with pytest.raises(ValueError):
        render.thermal_nodes(".subckt top A\nR1 A 0 1k\n.ends\n", "top")


def test_subckt_is_taken_alone_and_a_missing_one_fails():
    text = render.subckt(NETLIST, "pair")
    assert text.startswith(".subckt pair") and text.endswith(".ends") and "QQ3_1" not in text
    with pytest.raises(ValueError):
        render.subckt(NETLIST, "nothere")


def test_fields_come_from_the_values_file():
    table = render.fields("sf")
    assert table["variant"] == "sf"
    resistors = tomllib.loads(render.VALUES.read_text())["cells"]["bg_res"]
    assert table["r1_units"] == str(resistors["r1_units"]) and table["rb_units"] == str(resistors["rb_units"])
    assert render.render("xdut vdd 0 vref bandgap_@variant@", table) == "xdut vdd 0 vref bandgap_sf"


def test_an_unknown_field_is_an_error():
    with pytest.raises(KeyError):
        render.render("@colour@", render.fields("sf"))


@pytest.mark.parametrize("form", sorted(render.FORMS))
def test_every_field_of_both_forms_has_a_value(form):
    table = dict(render.fields("sf", form), loop_subckt="", coreloop_subckt="")
    for source in [*BENCHES.glob("*.sp"), *BENCHES.glob("*.inc")]:
        for name in render.STARTS if source.name == "startup.sp" else [source.name]:
            text = render.render(source.read_text(), render.bench_table(name, table))
            assert not re.search(r"@\w+@", text), (form, name)


def test_the_temperature_sweep_lands_on_both_ends(monkeypatch):
    for form in render.FORMS:
        table = render.fields("sf", form)
        start, step = float(table["tempco_start"]), float(table["tempco_step"])
        assert (-40 - start) / step == int(table["tempco_points"])
        assert float(table["tempco_slope"]) * (-40 - start) == pytest.approx(2.1)
    # 2 C steps from -120 C land on -40 C but miss 125 C, and 3 C steps from -120 C miss -40 C
    for start, step in (("-120", "2"), ("-120", "3")):
        monkeypatch.setitem(render.FORMS, "short", dict(render.FORMS["short"], tempco_start=start, tempco_step=step))
        with pytest.raises(ValueError):
            render.fields("sf", "short")


def test_an_unknown_form_is_refused():
    with pytest.raises(KeyError):
        render.fields("sf", "nokit")


def test_the_short_form_grounds_the_self_heating_nodes_through_resistors_and_the_full_form_sets_them():
    short = render.thermal_file("short", NETLIST, "top", drawn=())
    assert ".nodeset" not in short
    assert sorted(line.split()[1] for line in short.splitlines()) == ["xdut.xa.xq1_1.t", "xdut.xqq3_1.t"]
    assert all(line.split()[2:] == ["0", "1e9"] for line in short.splitlines())
    assert render.thermal_file("full", NETLIST, "top", drawn=()).count(".nodeset") == 2


def test_the_first_definition_of_a_subcircuit_is_walked():
    # signoff's netlist holds the extracted cell first and the schematic's later, and ngspice keeps the first
    extracted = ".subckt pair VDD A VSS\nX0 A A VSS VSS npn13g2 nx=1\nX1 A VSS VSS rppd w=0.5u l=2.8u\n.ends\n"
    assert sorted(render.thermal_nodes(extracted + NETLIST, "top")) == ["xdut.xa.x0.t", "xdut.xqq3_1.t"]
    assert sorted(render.thermal_nodes(NETLIST + extracted, "top")) == ["xdut.xa.xq1_1.t", "xdut.xqq3_1.t"]
    assert sorted(render.thermal_nodes(extracted.upper() + NETLIST, "top")) == ["xdut.xa.x0.t", "xdut.xqq3_1.t"]


def test_an_instance_continued_on_the_next_line_is_walked():
    continued = NETLIST.replace("xa VDD a VSS pair", "xa VDD a\n+ VSS pair").replace(
        "XQ1_1 A A VSS VSS npn13G2", "XQ1_1 A A VSS\n+ VSS npn13G2")
    assert sorted(render.thermal_nodes(continued, "top")) == ["xdut.xa.xq1_1.t", "xdut.xqq3_1.t"]


def test_only_the_short_load_bench_names_the_nodesets():
    for form in render.FORMS:
        table = dict(render.fields("sf", form), loop_subckt="", coreloop_subckt="")
        for name in ("load.sp", "psrr.sp"):
            text = render.render((BENCHES / name).read_text(), render.bench_table(name, table))
            special = form == "short" and name in render.NODESET_BENCHES
            assert (".include thermal_nodesets.inc" in text) == special, (form, name)
            assert (".include thermal.inc" in text) != special, (form, name)
