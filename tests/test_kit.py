import re

import pytest
from liberty.parser import parse_liberty

from kawa import cell, kit
from kawa.kit import KitError

from conftest import ROOT


@pytest.fixture
def case_liberty(monkeypatch):
    """The kit reader pointed at a small Liberty of our own."""
    def use(text):
        monkeypatch.setattr(kit, "typical", lambda: parse_liberty(text))
    return use


WIRE = """library (kawa_case) {{
  {default}
  wire_load ("small") {{
    capacitance : 0.0002;
    fanout_length (1, 10);
    fanout_length (5, 50);
  }}
  cell (kawa_case_inv) {{ pin (A) {{ direction : input; {capacitance} }} }}
}}
"""


# hand calculations on the kit's typical Liberty
def test_inverter_input_of_the_kit():
    assert kit.pin_capacitance("sg13g2_inv_1", "A") == pytest.approx(0.00286745)


def test_default_wire_load_at_fanout_four():
    # wire load 1k: 9.93 um at fanout 1, 59.59 um at 5, 0.0002 pF/um
    assert kit.wire_capacitance(4) == pytest.approx((9.93 + 0.75 * (59.59 - 9.93)) * 0.0002)


def test_pass_output_limit_against_the_kit():
    """Y of kawa_xor2tg_1: four sg13g2_inv_1 inputs and 47.2 um of 1k wire, 20.9 fF."""
    text = (kit.spice.pdk_root() / kit.LIBERTY).read_text()
    inverter = text[text.index("cell (sg13g2_inv_1)"):]
    inverter = inverter[inverter.index("pin (A)"):]
    pin = float(re.search(r"\bcapacitance : ([\d.]+);", inverter).group(1))
    model = re.search(r'default_wire_load : "([^"]+)";', text).group(1)
    wire = text[text.index(f'wire_load ("{model}")'):]
    wire = wire[:wire.index("}")]
    per_length = float(re.search(r"\bcapacitance : ([\d.]+);", wire).group(1))
    lengths = dict((int(count), float(length)) for count, length in re.findall(r"fanout_length \((\d+), ([\d.]+)\)", wire))
    expected = 4 * pin + (lengths[1] + 3 / 4 * (lengths[5] - lengths[1])) * per_length
    assert expected == pytest.approx(0.0209, abs=5e-5)
    limit = cell.source(ROOT, "kawa_xor2tg_1")["MAX_CAPACITANCE"]["Y"]
    assert limit == pytest.approx(expected, abs=5e-5)


# interpolation and refusals on our own Liberty
def test_wire_between_and_on_points(case_liberty):
    case_liberty(WIRE.format(default='default_wire_load : "small";', capacitance="capacitance : 0.003;"))
    assert kit.wire_capacitance(1) == pytest.approx(0.002)
    assert kit.wire_capacitance(3) == pytest.approx(0.006)
    assert kit.wire_capacitance(5) == pytest.approx(0.010)
    with pytest.raises(KitError, match="no fanout_length around a fanout of 6"):
        kit.wire_capacitance(6)
    with pytest.raises(KitError, match="around a fanout of 0"):
        kit.wire_capacitance(0)


def test_missing_default_wire_load_fails(case_liberty):
    case_liberty(WIRE.format(default="", capacitance="capacitance : 0.003;"))
    with pytest.raises(KitError, match="0 wire_load groups"):
        kit.wire_capacitance(4)


def test_garbled_fanout_length_fails(case_liberty):
    text = WIRE.format(default='default_wire_load : "small";', capacitance="capacitance : 0.003;")
    case_liberty(text.replace("fanout_length (5, 50);", "fanout_length (5);"))
    with pytest.raises(KitError, match="not a fanout and a length"):
        kit.wire_capacitance(4)


def test_pin_without_capacitance_fails(case_liberty):
    case_liberty(WIRE.format(default='default_wire_load : "small";', capacitance=""))
    with pytest.raises(KitError, match="kawa_case_inv/A: no number capacitance"):
        kit.pin_capacitance("kawa_case_inv", "A")
    with pytest.raises(KitError, match="0 cell groups sg13g2_inv_1"):
        kit.pin_capacitance("sg13g2_inv_1", "A")


def test_nokit_fails(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    kit.typical.cache_clear()
    try:
        with pytest.raises(KitError, match="holds no ihp-sg13g2"):
            kit.pin_capacitance("sg13g2_inv_1", "A")
    finally:
        kit.typical.cache_clear()
