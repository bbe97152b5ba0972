import os
import subprocess
import sys

import pytest

from kawa import bench
from kawa.bench import BenchError
from kawa.netlist import NetlistError

from conftest import CASES, ROOT

FULL_ADDER = CASES / "extracted_fa.spice"
XOR = CASES / "extracted_xor.spice"


def one_less(path, line, tmp_path):
    text = path.read_text()
    assert line in text
    less = tmp_path / path.name
    less.write_text(text.replace(line, "", 1))
    return less


def run_bench(script, netlist=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, f"benches/{script}.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


# figures
def test_device_figure():
    assert bench.device_figure(ROOT, FULL_ADDER) == ("fa_mirror", 28)


def test_order_figure():
    assert bench.order_figure(ROOT, XOR) == ("xor2_gap", 0.0)


# A folded device shows as one line for each finger; a multiple is a device of its own.
@pytest.mark.parametrize("parameter, figure", [("w=1.48u l=130.00n ng=2", 28), ("w=740.00n l=130.00n m=2", 29)])
def test_device_figure_counts_multiples_not_fingers(tmp_path, parameter, figure):
    folder = tmp_path / "cells" / "kawa_fa_1"
    folder.mkdir(parents=True)
    schematic = (ROOT / "cells" / "kawa_fa_1" / "kawa_fa_1.cdl").read_text()
    first = "MN13 S SB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1"
    assert first in schematic
    (folder / "kawa_fa_1.cdl").write_text(schematic.replace(first, f"MN13 S SB VSS VSS sg13_lv_nmos {parameter}"))
    finger = "X26 S__label1xt0 sb VSS__label6xt21 VSS__label6xt22 sg13_lv_nmos w=0.74u l=0.13u\n"
    netlist = tmp_path / "cell.spice"
    netlist.write_text(FULL_ADDER.read_text().replace(finger, finger + finger.replace("X26 ", "X28 "), 1))
    assert bench.device_figure(tmp_path, netlist) == ("fa_mirror", figure)


# refusals
@pytest.mark.parametrize("figure, netlist, message", [
    (bench.device_figure, XOR, "no device-count figure for kawa_xor2tg_1"),
    (bench.order_figure, FULL_ADDER, "no order figure for kawa_fa_1"),
], ids=["devices", "order"])
def test_unknown_cell_fails(figure, netlist, message):
    with pytest.raises(BenchError, match=message):
        figure(ROOT, netlist)


@pytest.mark.parametrize("figure", [bench.device_figure, bench.order_figure])
def test_missing_netlist_fails(tmp_path, figure):
    with pytest.raises(NetlistError, match="can't read"):
        figure(ROOT, tmp_path / "absent.spice")


@pytest.mark.parametrize("figure, netlist, line, message", [
    (bench.device_figure, FULL_ADDER, "X27 S__label1xt1 sb VDD__label5xt21 VDD__label5xt22 sg13_lv_pmos w=1.12u l=0.13u\n",
     "sg13_lv_pmos w=1120 l=130: 9 extracted, 10 in the schematic"),
    (bench.order_figure, XOR, "X4 Y B an VSS sg13_lv_nmos w=0.74u l=0.13u\n",
     "sg13_lv_nmos w=740 l=130: 2 extracted, 3 in the schematic"),
], ids=["devices", "order"])
def test_one_device_less_fails(tmp_path, figure, netlist, line, message):
    with pytest.raises(BenchError, match=f"differ from the schematic's .*{message}"):
        figure(ROOT, one_less(netlist, line, tmp_path))


def test_second_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FULL_ADDER.read_text() + XOR.read_text())
    with pytest.raises(NetlistError, match="name one"):
        bench.device_figure(ROOT, netlist)


# SIGNOFF_NETLIST
def test_signoff_netlist(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(XOR))
    assert bench.signoff_netlist() == XOR


@pytest.mark.parametrize("value, message", [
    (None, "SIGNOFF_NETLIST is not set"),
    ("", "SIGNOFF_NETLIST is not set"),
    ("absent.spice", "SIGNOFF_NETLIST names absent.spice, which is not a file"),
    (str(CASES), "which is not a file"),
])
def test_signoff_netlist_fails(monkeypatch, value, message):
    if value is None:
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_NETLIST", value)
    with pytest.raises(SystemExit, match=message):
        bench.signoff_netlist()


# printed lines
@pytest.mark.parametrize("value, line", [(28, "fa_mirror = 28\n"), (0.0, "fa_mirror = 0.000\n"), (0.0004, "fa_mirror = 0.000\n")])
def test_printed_line(monkeypatch, capsys, value, line):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(FULL_ADDER))
    bench.main(ROOT, lambda root, path: ("fa_mirror", value))
    assert capsys.readouterr().out == line


def test_devices_script():
    result = run_bench("devices", FULL_ADDER)
    assert (result.returncode, result.stdout) == (0, "fa_mirror = 28\n")


@pytest.mark.parametrize("script", ["devices", "order"])
def test_script_without_netlist_fails(script):
    result = run_bench(script)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_NETLIST is not set" in result.stderr


def test_script_with_one_device_less_fails(tmp_path):
    line = "X26 S__label1xt0 sb VSS__label6xt21 VSS__label6xt22 sg13_lv_nmos w=0.74u l=0.13u\n"
    result = run_bench("devices", one_less(FULL_ADDER, line, tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "differ from the schematic's" in result.stderr
    assert "Traceback" not in result.stderr

