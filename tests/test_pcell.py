import json
from pathlib import Path

import pytest
from conftest import run_klayout

from sg13prims import pcell
from sg13prims.kit import KitError

CASES = Path(__file__).parent / "cases"
STEP = {pcell.LENGTH: 0.001, pcell.COUNT: 1}


@pytest.fixture(scope="module")
def tech(kit):
    return pcell.read_tech(pcell.tech_file(kit))


@pytest.fixture(scope="module")
def found(kit, tech):
    return {name: pcell.limits(name, tech, pcell.tech_file(kit)) for name in pcell.PARAMETERS}


def ranges():
    return [(name, parameter) for name, table in pcell.PARAMETERS.items() for parameter in table]


def test_lengths_reach_the_kit_in_um_without_float_noise():
    assert pcell.length_text(0.9) == "0.9u"
    assert pcell.length_text(0.07) == "0.07u"
    assert pcell.length_text(0.1 + 0.2) == "0.3u"
    assert pcell.length_text(1000) == "1000u"


@pytest.mark.parametrize("text, value", [("0.9u", 0.9), ("0.07u", 0.07), ("600n", 0.6), ("1m", 1000.0),
                                         ("10000m", 1e7), ("1e-6", 1.0)])
def test_kit_notation_reads_in_um(text, value):
    assert pcell.micrometres(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["wide", "0.5x", "", "1.2.3u", 0.5, None])
def test_garbled_kit_length_reads_as_none(text):
    assert pcell.micrometres(text) is None


def test_ranges_come_from_the_pcells_tech_file(kit, found):
    assert pcell.tech_file(kit).name == "sg13g2_tech.json"
    npn = found["npn13G2"]
    assert (npn["le"].low, npn["le"].high) == pytest.approx((0.9, 0.9))
    assert (npn["we"].low, npn["we"].high) == pytest.approx((0.07, 0.07))
    assert (npn["Nx"].low, npn["Nx"].high) == (1, 10)
    assert (found["rhigh"]["l"].low, found["rppd"]["ps"].high) == pytest.approx((0.96, 9.99))
    assert (found["nmosHV"]["l"].low, found["pmosHV"]["l"].low) == pytest.approx((0.45, 0.4))
    assert (found["nmosHV"]["ng"].low, found["nmosHV"]["ng"].high) == (1, 100)


def test_npn_le_is_bounded_by_the_kits_we_keys(found):
    assert found["npn13G2"]["le"].low_key == "npn13G2_minWE"
    assert found["npn13G2"]["we"].high_key == "npn13G2_maxLE"


@pytest.mark.parametrize("name, parameter", ranges())
def test_each_end_of_each_range(found, name, parameter):
    limit = found[name][parameter]
    step = STEP[limit.kind]
    for value in (limit.low, limit.high):
        assert parameter in pcell.kit_values(name, {parameter: value}, found[name])
    for value in (limit.low - step, limit.high + step):
        with pytest.raises(pcell.PcellError, match=f"^{name}: {parameter} = "):
            pcell.kit_values(name, {parameter: value}, found[name])


@pytest.mark.parametrize("parameter, value", [("le", 0.07), ("le", 1.0), ("we", 0.9), ("we", 0.1)])
def test_fixed_npn_sizes_refuse_any_other_value(found, parameter, value):
    with pytest.raises(pcell.PcellError, match=f"npn13G2: {parameter} = .*fixes it"):
        pcell.kit_values("npn13G2", {parameter: value}, found["npn13G2"])


def test_numbers_go_out_in_the_kits_form(found):
    values = pcell.kit_values("npn13G2", {"Nx": 2, "le": 0.9, "we": 0.07}, found["npn13G2"])
    assert values == {"Nx": "2", "le": "0.9u", "we": "0.07u"}
    values = pcell.kit_values("rppd", {"w": 0.5, "l": 0.2 + 0.4, "b": 0}, found["rppd"])
    assert values == {"w": "0.5u", "l": "0.6u", "b": "0"}


@pytest.mark.parametrize("name, parameters, message", [
    ("npn13G2", {"le": "0.9u"}, "npn13G2: le must be a number in um, not '0.9u'"),
    ("ptap1", {"w": "1"}, "ptap1: w must be a number in um"),
    ("nmosHV", {"ng": "2"}, "nmosHV: ng must be a number, not '2'"),
    ("npn13G2", {"Nx": True}, "npn13G2: Nx must be a number, not True"),
    ("rhigh", {"w": False}, "rhigh: w must be a number in um, not False"),
    ("npn13G2", {"Nx": 1.0}, "npn13G2: Nx is a count"),
    ("rppd", {"b": 2.0}, "rppd: b is a count"),
    ("pmosHV", {"l": float("nan")}, "pmosHV: l must be finite"),
    ("npn13G2", {"Ny": 1}, "npn13G2 has no parameter Ny"),
    ("nmosHV", {"m": 2}, "nmosHV has no parameter m"),
])
def test_bad_values_are_refused_by_name(found, name, parameters, message):
    with pytest.raises(pcell.PcellError, match=message):
        pcell.kit_values(name, parameters, found[name])


def test_pcell_without_a_table_is_refused(kit, tech):
    with pytest.raises(pcell.PcellError, match="cmim has no parameter table"):
        pcell.limits("cmim", tech, pcell.tech_file(kit))


def test_place_checks_values_before_it_needs_klayout(kit):
    layout = pcell.new_layout(kit)
    with pytest.raises(pcell.PcellError, match="npn13G2: le must be a number"):
        pcell.place(layout, kit, "npn13G2", Nx=1, le="0.9u", we="0.07u")
    with pytest.raises(pcell.PcellError, match="nopcell has no parameter table"):
        pcell.place(layout, kit, "nopcell")


def test_missing_tech_file_is_an_error(tmp_path):
    with pytest.raises(KitError, match="cannot read the PCells' tech file .*absent.json"):
        pcell.read_tech(tmp_path / "absent.json")


def test_garbled_tech_file_is_an_error():
    with pytest.raises(KitError, match="garbled_pcell_tech.json is garbled"):
        pcell.read_tech(CASES / "garbled_pcell_tech.json")


def test_tech_file_without_tech_params_is_an_error(tmp_path):
    path = tmp_path / "layers_only.json"
    path.write_text('{"Layers": {"Activ": "1, 0"}}')
    with pytest.raises(KitError, match="layers_only.json has no techParams section"):
        pcell.read_tech(path)


@pytest.mark.parametrize("name, message", [
    ("npn13G2", "pcell_tech_gaps.json gives npn13G2_maxWE as 'wide', which is not a length"),
    ("ptap1", "pcell_tech_gaps.json has no ptap1_maxLW"),
    ("ntap1", "pcell_tech_gaps.json has no ntap1_minLW"),
    ("rppd", "pcell_tech_gaps.json gives rppd_minB as '0.5', which is not a count"),
    ("nmosHV", r"pcell_tech_gaps.json puts nmosHV_minL \(10.0\) above nmosHV_maxL \(0.45\)"),
])
def test_gaps_in_the_tech_file_are_errors(name, message):
    path = CASES / "pcell_tech_gaps.json"
    with pytest.raises(KitError, match=message):
        pcell.limits(name, pcell.read_tech(path), path)


def test_equal_bounds_fix_the_value():
    table = {"nmosHV_minW": "0.30u", "nmosHV_maxW": "0.30u", "nmosHV_minL": "0.45u", "nmosHV_maxL": "10u",
             "nmosHV_maxNG": "100"}
    found = pcell.limits("nmosHV", table, "a hand-made table")
    assert pcell.kit_values("nmosHV", {"w": 0.3}, found) == {"w": "0.3u"}
    with pytest.raises(pcell.PcellError, match=r"w = 0.4 um, but the kit fixes it at 0.3 um \(nmosHV_minW\)"):
        pcell.kit_values("nmosHV", {"w": 0.4}, found)


def test_pcell_defaults_sit_inside_the_ranges_read_from_the_kit(found, monkeypatch, kit):
    result = run_klayout(Path(__file__).with_name("pcell_defaults.py"))
    defaults = json.loads(result.stdout.splitlines()[-1])
    assert set(defaults) == set(pcell.PARAMETERS)
    numbers = {}
    for name, declared in defaults.items():
        assert declared is not None, f"{name} is not a PCell of the kit's library"
        numbers[name] = {}
        for parameter, text in declared.items():
            kind = found[name][parameter].kind
            number = (pcell.micrometres if kind == pcell.LENGTH else pcell.whole_number)(text)
            assert number is not None, f"{name} declares {parameter} as {text!r}"
            numbers[name][parameter] = number
        pcell.kit_values(name, numbers[name], found[name])

    # the same defaults must fail against a read that does not exchange le and we
    swapped = dict(pcell.PARAMETERS["npn13G2"], le=pcell.PARAMETERS["npn13G2"]["we"],
                   we=pcell.PARAMETERS["npn13G2"]["le"])
    monkeypatch.setitem(pcell.PARAMETERS, "npn13G2", swapped)
    tech = pcell.read_tech(pcell.tech_file(kit))
    with pytest.raises(pcell.PcellError, match="fixes it"):
        pcell.kit_values("npn13G2", numbers["npn13G2"], pcell.limits("npn13G2", tech, pcell.tech_file(kit)))


def test_pcells_are_placed_from_numbers_and_bad_ones_refused(placed_pcells):
    lines = placed_pcells.splitlines()
    for name in pcell.PARAMETERS:
        assert any(line.startswith(f"placed {name} as") for line in lines), name
    assert "placed npn13G2 as npn13G2, 6.70 um wide, with Nx=1, le=0.9u, we=0.07u" in lines
    assert "emitters of npn13G2: 1 of 0.07x0.90 um" in lines
    assert "emitters of npn13G2$1: 3 of 0.07x0.90 um" in lines
    assert "placed rppd as rppd, 1.58 um wide, with b=1, l=1u, ps=0.18u, w=0.5u" in lines
    for message in ("SG13_dev has no PCell nopcell", "SG13_dev has no PCell sg13_hv_nmos",
                    "npn13G2: le must be a number in um, not '0.9u'",
                    "npn13G2: le = 0.07 um, but the kit fixes it at 0.9 um (npn13G2_minWE)",
                    "rppd: b is a count and must be an int, not 1.0",
                    "cmim has no parameter table"):
        assert any(line.startswith(f"refused: {message}") for line in lines), message
    assert not any(line.startswith("accepted") for line in lines)
