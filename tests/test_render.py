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
    table = render.fields("sf")
    for source in [*BENCHES.glob("*.sp"), *BENCHES.glob("*.inc")]:
        text = render.render(source.read_text(), table)
        assert not re.search(r"@\w+@", text), source.name


def test_fields_come_from_the_values_file():
    table = render.fields("sf")
    assert table["variant"] == "sf"
    resistors = tomllib.loads(render.VALUES.read_text())["cells"]["bg_res"]
    assert table["r1_units"] == str(resistors["r1_units"]) and table["rb_units"] == str(resistors["rb_units"])
    assert render.render("xdut vdd 0 vref bandgap_@variant@", table) == "xdut vdd 0 vref bandgap_sf"


def test_an_unknown_field_is_an_error():
    with pytest.raises(KeyError):
        render.render("@colour@", render.fields("sf"))
