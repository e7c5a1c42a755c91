from pathlib import Path

import pytest

from sg13prims.kit import Kit, KitError

CASES = Path(__file__).parent / "cases"


def test_layers_and_rules_come_from_the_kit(kit):
    assert kit.layer("metal1_drw") == (8, 0)
    assert kit.layer("metal1_text") == (8, 25)
    assert kit.layer("emwind_drw") == (33, 0)
    assert kit.rule("Cnt_a") == pytest.approx(0.16)
    assert kit.rule("LU_b") == pytest.approx(20.0)
    assert kit.grid == pytest.approx(0.005)


def test_snap_rounds_to_the_grid(kit):
    assert kit.snap(0.1234) == pytest.approx(0.125)
    assert kit.snap(-0.0074) == pytest.approx(-0.005)


def test_unknown_kit_name_is_an_error():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Kit("nokit")


@pytest.mark.parametrize("value", [None, ""])
def test_unset_or_empty_pdk_root_is_an_error(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(KitError, match="PDK_ROOT is unset or empty"):
        Kit()


def test_kit_missing_under_pdk_root_is_an_error(tmp_path):
    with pytest.raises(KitError, match="not installed under PDK_ROOT"):
        Kit(pdk_root=str(tmp_path))


def test_garbled_rule_table_is_an_error():
    with pytest.raises(KitError, match="garbled"):
        Kit(rules_file=CASES / "garbled_rules.json")


def test_rule_table_without_rules_is_an_error():
    with pytest.raises(KitError, match="no drc_rules section"):
        Kit(rules_file=CASES / "no_rule_section.json")


def test_missing_rule_table_is_an_error(tmp_path):
    with pytest.raises(KitError, match="cannot read"):
        Kit(rules_file=tmp_path / "absent.json")


def test_garbled_layer_table_is_an_error():
    with pytest.raises(KitError, match="lacks .*metal1_drw"):
        Kit(layers_file=CASES / "garbled_layers.drc")


def test_unknown_rule_and_layer_are_errors(kit):
    with pytest.raises(KitError, match="not in the kit's rule table"):
        kit.rule("Nothing_z")
    with pytest.raises(KitError, match="not in the kit's layer table"):
        kit.layer("nothing_drw")


def test_rule_that_is_no_number_is_an_error(kit):
    textual = [name for name, value in kit.rules.items() if isinstance(value, str)]
    assert textual, "the kit's table was expected to hold some textual entries"
    with pytest.raises(KitError, match="not a number"):
        kit.rule(textual[0])
