import collections

import pytest

from kawa import extracted, netlist

CASES = "tests/cases"


def test_counts_match_schematic():
    found = extracted.devices(f"{CASES}/extracted_xor.spice")
    subckt = netlist.read("cells/kawa_xor2tg_1/kawa_xor2tg_1.cdl", "kawa_xor2tg_1")
    assert found == extracted.schematic_devices(subckt)
    assert sum(found.values()) == 6


def test_multiplier_and_fingers_count(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt c A VSS\nX0 A A VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=2 ng=3\n.ends\n")
    assert extracted.devices(path) == collections.Counter({("sg13_lv_nmos", 740, 130): 6})


def test_one_device_less_differs(tmp_path):
    text = open(f"{CASES}/extracted_xor.spice").read().replace("X4 Y B an VSS sg13_lv_nmos w=0.74u l=0.13u\n", "")
    path = tmp_path / "cell.spice"
    path.write_text(text)
    subckt = netlist.read("cells/kawa_xor2tg_1/kawa_xor2tg_1.cdl", "kawa_xor2tg_1")
    assert extracted.devices(path) != extracted.schematic_devices(subckt)


@pytest.mark.parametrize("body, message", [
    ("X0 A A VSS VSS sg13_lv_nmos w=0.74u\n", "no w or l"),
    ("X0 A A VSS VSS sg13_hv_nmos w=0.74u l=0.45u\n", "not one of our transistors"),
    ("Q0 A A VSS npn13G2\n", "unexpected element"),
    ("X0 A A VSS VSS sg13_lv_nmos w=0.74u l\n", "has no value"),
    ("X0 A A VSS VSS sg13_lv_nmos w=lots l=0.13u\n", "can't read the value"),
    ("R0 A B 10\n", "no transistor"),
])
def test_garbled_netlist_fails(tmp_path, body, message):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt c A VSS\n{body}.ends\n")
    with pytest.raises(netlist.NetlistError, match=message):
        extracted.devices(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="can't read"):
        extracted.devices(tmp_path / "absent.spice")


def test_cell_name(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* extracted\n.SUBCKT kawa_one A Y VDD VSS\nM0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n")
    assert extracted.cell_name(path) == "kawa_one"


def test_cell_name_without_subckt_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* extracted\nM0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(netlist.NetlistError, match="no .subckt"):
        extracted.cell_name(path)
    with pytest.raises(netlist.NetlistError, match="can't read"):
        extracted.cell_name(tmp_path / "missing.spice")
