# LEF abstract writer tests

import re
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import lef  # noqa: E402

PINS = [("rfin", "INPUT", "ANALOG", [("TopMetal2", (0.0, 10.0, 30.0, 40.0))]),
        ("trim0", "INPUT", "SIGNAL", [("Metal2", (50.0, 0.0, 51.5, 1.0))]),
        ("vdd", "INOUT", "POWER", [("TopMetal2", (60.0, 60.0, 90.0, 90.0)), ("Metal5", (0.0, 95.0, 100.0, 99.5))])]
OBSTRUCTIONS = {"Metal1": [(5.0, 5.0, 20.0, 20.0)], "TopMetal2": [(40.0, 40.0, 45.0, 80.0)]}


def sections(text):
    """Each PIN's body by name, and the OBS body."""
    pins = dict(re.findall(r"(?ms)^  PIN (\S+)\n(.*?)^  END \1$", text))
    obstruction = re.search(r"(?ms)^  OBS\n(.*?)^  END$", text)
    return pins, obstruction.group(1) if obstruction else ""


def test_macro_has_class_size_and_origin():
    text = lef.macro_text("etavolt_lna", 285.6, 278.8, PINS, OBSTRUCTIONS)
    print(text.splitlines()[4:10])
    assert "MACRO etavolt_lna" in text
    assert "  CLASS BLOCK ;" in text
    assert "  SIZE 285.6 BY 278.8 ;" in text
    assert "  ORIGIN 0 0 ;" in text
    assert text.rstrip().endswith("END LIBRARY")


def test_every_pin_keeps_its_layers_direction_and_use():
    pins, _ = sections(lef.macro_text("etavolt_lna", 100, 100, PINS, OBSTRUCTIONS))
    assert list(pins) == ["rfin", "trim0", "vdd"]
    assert "DIRECTION INPUT ;" in pins["trim0"] and "USE SIGNAL ;" in pins["trim0"]
    assert re.search(r"LAYER Metal2 ;\s+RECT 50 0 51.5 1 ;", pins["trim0"])
    # layers are listed from the bottom up, each rectangle under its own layer
    assert pins["vdd"].index("LAYER Metal5") < pins["vdd"].index("LAYER TopMetal2")
    assert re.search(r"LAYER TopMetal2 ;\s+RECT 60 60 90 90 ;", pins["vdd"])
    assert "USE POWER ;" in pins["vdd"]


def test_obstructions_list_every_layer_given():
    _, obstruction = sections(lef.macro_text("etavolt_lna", 100, 100, PINS, OBSTRUCTIONS))
    assert re.search(r"LAYER Metal1 ;\s+RECT 5 5 20 20 ;", obstruction)
    assert re.search(r"LAYER TopMetal2 ;\s+RECT 40 40 45 80 ;", obstruction)


def test_numbers_are_rounded_to_the_grid():
    pins = [("rfin", "INPUT", "ANALOG", [("TopMetal2", (0.0, 10.00049999, 30.1234, 40.0))])]
    text = lef.macro_text("etavolt_lna", 100, 100, pins, {})
    assert "RECT 0 10 30.123 40 ;" in text
    assert "OBS" not in text


@pytest.mark.parametrize("pins, obstructions, message", [
    ([("rfin", "INPUT", "ANALOG", [("TopMetal2", (90.0, 90.0, 110.0, 100.0))])], {}, "outside the macro"),
    ([("rfin", "INPUT", "ANALOG", [("Poly", (0.0, 0.0, 1.0, 1.0))])], {}, "no routing layer Poly"),
    ([("rfin", "INPUT", "ANALOG", [])], {}, "has no shape"),
    ([("rfin", "INPUT", "ANALOG", [("Metal2", (0.0, 0.0, 1.0, 1.0))])] * 2, {}, "given twice"),
    ([("rfin", "IN", "ANALOG", [("Metal2", (0.0, 0.0, 1.0, 1.0))])], {}, "direction IN"),
    ([], {"Metal9": [(0.0, 0.0, 1.0, 1.0)]}, "no routing layer Metal9"),
    ([], {"Metal1": [(5.0, 5.0, 5.0, 8.0)]}, "is empty"),
])
def test_bad_abstract_is_refused(pins, obstructions, message):
    with pytest.raises(lef.LefError, match=message):
        lef.macro_text("etavolt_lna", 100, 100, pins, obstructions)
