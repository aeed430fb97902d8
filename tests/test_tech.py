# Technology table

import pytest

from agotile import tech


def test_rule_by_name():
    assert tech.rule("poly.2") == 210
    assert tech.rule("licon.14") == 190


def test_unknown_rule_is_named():
    with pytest.raises(ValueError, match="unknown rule poly.99"):
        tech.rule("poly.99")


def test_unknown_model_is_named():
    with pytest.raises(ValueError, match="unknown model nokit_nfet"):
        tech.recipe("nokit_nfet")


def test_unknown_layer_is_named():
    with pytest.raises(ValueError, match="unknown layer nokit_metal"):
        tech.layer("nokit_metal")


def test_recipes_carry_their_layers():
    assert tech.recipe("nfet_01v8_lvt").threshold == "lvtn"
    assert tech.recipe("nfet_01v8_lvt").min_w == 420
    hvt = tech.recipe("pfet_01v8_hvt")
    assert (hvt.threshold, hvt.well, hvt.implant) == ("hvtp", "nwell", "psdm")
    assert tech.recipe("nfet_01v8").threshold is None


@pytest.mark.parametrize("value", [151, 152.5, 3])
def test_off_grid_raises(value):
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        tech.on_grid(value, "test edge")


def test_on_grid_passes_integers_and_whole_floats():
    assert tech.on_grid(150, "x") == 150
    assert tech.on_grid(150.0, "x") == 150


def test_at_least_just_under_and_at_the_rule():
    with pytest.raises(ValueError, match=r"under li.1 \(170 nm\)"):
        tech.at_least(165, "li.1", "li width")
    assert tech.at_least(170, "li.1", "li width") == 170
