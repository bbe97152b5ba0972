import pytest

from kawa import netlist
from kawa.netlist import NetlistError

from conftest import CASES, ROOT

INVERTER = (CASES / "inv.cdl").read_text()


@pytest.fixture(scope="module")
def inverter():
    return netlist.read(CASES / "inv.cdl")


def test_inverter(inverter):
    assert inverter.name == "inv"
    assert inverter.ports == ["Y", "A", "VDD", "VSS"]
    assert inverter.count() == 2
    assert inverter.nets == ["Y", "A", "VSS", "VDD"]
    assert inverter.directions == {"A": "input", "Y": "output", "VDD": "inout", "VSS": "inout"}

    nmos, pmos = inverter.devices
    assert (nmos.name, nmos.kind, nmos.drain, nmos.gate, nmos.source, nmos.bulk) == ("MN0", "n", "Y", "A", "VSS", "VSS")
    assert (nmos.w, nmos.l, nmos.ng, nmos.m) == (740, 130, 1, 1)
    assert (pmos.name, pmos.kind, pmos.source, pmos.bulk) == ("MP0", "p", "VDD", "VDD")
    assert (pmos.w, pmos.l) == (1120, 130)


def test_continuation_lines(inverter):
    text = INVERTER.replace("MN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n",
                            "MN0 Y A VSS VSS\n+ sg13_lv_nmos\n+ w=740.00n l=130.00n")
    subckt = netlist.parse(text, "split.cdl")
    assert subckt.devices == inverter.devices


@pytest.mark.parametrize("width, nm", [
    ("740n", 740),
    ("0.74u", 740),
    ("740e-9", 740),
    ("7.4E-7", 740),
    ("1.12u", 1120),
    ("1120.00n", 1120),
    ("0.00112m", 1120),
    ("2u", 2000),
])
def test_si_suffixes(width, nm):
    text = INVERTER.replace("w=740.00n", f"w={width}")
    assert netlist.parse(text).devices[0].w == nm


@pytest.mark.parametrize("old, new, sizes", [
    ("w=740.00n", "w=1n", (1, 130, 1, 1)),
    ("w=740.00n", "w=0.6n", (1, 130, 1, 1)),
    ("l=130.00n", "l=1n", (740, 1, 1, 1)),
    ("l=130.00n", "l=130.00n ng=1 m=1", (740, 130, 1, 1)),
])
def test_smallest_accepted(old, new, sizes):
    device = netlist.parse(INVERTER.replace(old, new, 1)).devices[0]
    assert (device.w, device.l, device.ng, device.m) == sizes


def test_multipliers_counted():
    text = INVERTER.replace("w=740.00n l=130.00n", "w=740.00n l=130.00n ng=2 m=3")
    assert netlist.parse(text).count() == 7


def test_garbled_line_located():
    with pytest.raises(NetlistError, match=r"garbled\.cdl:5"):
        netlist.read(CASES / "garbled.cdl")


def test_continuation_error_points_at_first_line():
    text = INVERTER.replace("MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n", "MP0 Y A VDD VDD sg13_lv_pmos\n+ w=wide l=130.00n")
    with pytest.raises(NetlistError, match=r"split\.cdl:5"):
        netlist.parse(text, "split.cdl")


# schematic faults
@pytest.mark.parametrize("old, new, message", [
    ("sg13_lv_pmos", "mystery_pmos", "unknown model mystery_pmos"),
    ("w=1.12u ", "", "MP0 has no w"),
    (".ENDS", "", "no .ENDS"),
    ("A:I Y:O", "A:I", "port Y has no PININFO"),
    ("MN0 Y A VSS VSS", "MN0 Y A VSS VDD", "MN0 bulk is VDD"),
    ("MP0 ", "MN0 ", "names MN0 twice"),
    ("Y A VDD VSS\n*.PININFO A:I", "Y A B VDD VSS\n*.PININFO A:I B:I", "port B reaches no device"),
    ("w=740.00n", "w=0", "w of MN0 must be at least 1 nm"),
    ("w=740.00n", "w=-740n", "w of MN0 must be at least 1 nm"),
    ("w=740.00n", "w=0.4n", "w of MN0 must be at least 1 nm"),
    ("l=130.00n", "l=0", "l of MN0 must be at least 1 nm"),
    ("w=1.12u l=130.00n", "w=1.12u l=-1n", "l of MP0 must be at least 1 nm"),
    ("l=130.00n", "l=130.00n ng=0", "ng of MN0 must be a positive whole number"),
    ("l=130.00n", "l=130.00n m=1.5", "m of MN0 must be a positive whole number"),
    ("l=130.00n", "l=130.00n m=0", "m of MN0 must be a positive whole number"),
])
def test_fault(old, new, message):
    text = INVERTER.replace(old, new, 1)
    assert text != INVERTER
    with pytest.raises(NetlistError, match=message):
        netlist.parse(text, "fault.cdl")


# library cells
@pytest.mark.parametrize("name, count", [("kawa_fa_1", 28), ("kawa_xor2tg_1", 6)])
def test_library_counts(name, count):
    subckt = netlist.read(ROOT / "cells" / name / f"{name}.cdl", name)
    assert subckt.name == name
    assert subckt.transistors() == count
    assert subckt.count() >= count


# a folded device is one transistor, a multiple is two
def test_transistors_and_fingers():
    devices = [netlist.Mos("M0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", 1480, 130, ng=2),
               netlist.Mos("M1", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", 740, 130, m=2)]
    subckt = netlist.Subckt("c", ["Y", "A", "VSS"], {}, devices)
    assert (subckt.transistors(), subckt.count()) == (3, 4)
