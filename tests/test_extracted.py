import collections

import pytest

from kawa import extracted, netlist

CASES = "tests/cases"


def test_counts_match_schematic():
    found = extracted.devices(f"{CASES}/extracted_xor.spice")
    subckt = netlist.read("cells/kawa_xor2tg_1/kawa_xor2tg_1.cdl", "kawa_xor2tg_1")
    assert found == extracted.schematic_devices(subckt)
    assert sum(found.values()) == 6


# w is the total over the fingers, as the kit writes it
def test_multiplier_and_fingers_count(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt c A VSS\nX0 A A VSS VSS sg13_lv_nmos w=2.22u l=0.13u m=2 ng=3\n.ends\n")
    assert extracted.devices(path) == collections.Counter({("sg13_lv_nmos", 740, 130): 6})


def test_nf_counts_as_fingers(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt c A VSS\nX0 A A VSS VSS sg13_lv_nmos w=1.48u l=0.13u nf=2\n.ends\n")
    assert extracted.devices(path) == collections.Counter({("sg13_lv_nmos", 740, 130): 2})


def test_folded_schematic_device_counts_its_fingers():
    subckt = netlist.Subckt("c", ["A", "VSS"], {}, [netlist.Mos("M0", "A", "A", "VSS", "VSS", "sg13_lv_nmos", 1400, 130, 2)])
    assert extracted.schematic_devices(subckt) == collections.Counter({("sg13_lv_nmos", 700, 130): 2})


@pytest.mark.parametrize("count, expected", [("m=1", 1), ("ng=1", 1), ("m=1e0", 1), ("m=3 nf=1", 3)])
def test_smallest_counts_accepted(tmp_path, count, expected):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt c A VSS\nX0 A A VSS VSS sg13_lv_nmos w=0.74u l=0.13u {count}\n.ends\n")
    assert extracted.devices(path) == collections.Counter({("sg13_lv_nmos", 740, 130): expected})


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
    ("R0 A B 10\n", "c has no transistor"),
    ("X0 A A VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=0.5\n", "m of X0 must be a positive whole number"),
    ("X0 A A VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=2.9\n", "m of X0 must be a positive whole number"),
    ("X0 A A VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=0\n", "m of X0 must be a positive whole number"),
    ("X0 A A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=0\n", "ng of X0 must be a positive whole number"),
    ("X0 A A VSS VSS sg13_lv_nmos w=0.74u l=0.13u nf=1.5\n", "nf of X0 must be a positive whole number"),
    ("X0 A A VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=two\n", "can't read the value"),
])
def test_garbled_netlist_fails(tmp_path, body, message):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt c A VSS\n{body}.ends\n")
    with pytest.raises(netlist.NetlistError, match=message):
        extracted.devices(path)


TWO_CELLS = """* two cells
.subckt kawa_one A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends kawa_one
.subckt kawa_two A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=2
.ends kawa_two
"""


def test_two_subcircuits_need_a_name(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(TWO_CELLS)
    with pytest.raises(netlist.NetlistError, match="2 subcircuits .*name one"):
        extracted.devices(path)


@pytest.mark.parametrize("name, expected", [
    ("kawa_one", {("sg13_lv_nmos", 740, 130): 1, ("sg13_lv_pmos", 1120, 130): 1}),
    ("kawa_two", {("sg13_lv_nmos", 740, 130): 2}),
])
def test_named_subcircuit_counted_alone(tmp_path, name, expected):
    path = tmp_path / "cells.spice"
    path.write_text(TWO_CELLS)
    assert extracted.devices(path, name) == collections.Counter(expected)


@pytest.mark.parametrize("text, message", [
    ("X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.subckt c Y A VSS\n.ends\n", "device X0 outside a subcircuit"),
    (".subckt c Y A VSS\n.ends\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n", "device X0 outside a subcircuit"),
    (".subckt c Y A VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n", "c has no .ends"),
    (".subckt c Y A VSS\n.subckt d Y\n.ends\n.ends\n", ".subckt inside c"),
    (".ends\n", ".ends without .subckt"),
    ("* nothing\n", "no subcircuit"),
])
def test_subcircuit_structure_checked(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match=message):
        extracted.devices(path)


def test_unknown_subcircuit_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(TWO_CELLS)
    with pytest.raises(netlist.NetlistError, match="no subcircuit kawa_three"):
        extracted.devices(path, "kawa_three")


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


def test_ports_of_a_named_subcircuit(tmp_path):
    path = tmp_path / "two.spice"
    path.write_text(".subckt first A Y VDD VSS\n.ends\n.subckt second Y A B VDD VSS\n.ends\n")
    assert extracted.ports(path, "second") == ("Y", "A", "B", "VDD", "VSS")
    with pytest.raises(netlist.NetlistError, match="no subcircuit third"):
        extracted.ports(path, "third")


def test_ports_continued_on_plus_lines(tmp_path):
    path = tmp_path / "continued.spice"
    path.write_text("* extracted\n.subckt kawa_case_fa CO S\n+ A B\n+ CI VDD VSS\nM0 CO A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert extracted.ports(path, "kawa_case_fa") == ("CO", "S", "A", "B", "CI", "VDD", "VSS")


# the signoff extract runner
def test_extract_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(extracted.ExtractError, match="signoff is not on PATH"):
        extracted.signoff_extract(tmp_path, "signoff/absent.toml", [], tmp_path / "logs")


def test_extract_of_missing_config_fails(tmp_path):
    with pytest.raises(extracted.ExtractError, match="signoff extract signoff/absent.toml .* failed"):
        extracted.signoff_extract(tmp_path, "signoff/absent.toml", ["kawa_fa_1"], tmp_path / "logs")
