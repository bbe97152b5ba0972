import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))

import pass_capacitance as bench  # noqa: E402
from pass_capacitance import PassCapacitanceError  # noqa: E402

GOOD = CASES / "pass_capacitance_good.txt"
LIBERTY = CASES / "pass_capacitance.lib"
XOR = CASES / "extracted_xor.spice"
WANTED = bench.asked(2.0)
TYPICAL = "typ_1p20V_25C"


def xor_cell():
    return bench.describe(ROOT, XOR)


def environment(tmp_path, corner=TYPICAL, netlist=XOR):
    """SIGNOFF_* as signoff sets them at the typical corner, with the models line of our characteriser."""
    header = tmp_path / "header.spice"
    models = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    header.write_text(f"* typical corner\n.lib {models} mos_tt\n.temp 25\n.param vdd=1.2\n")
    values = {"SIGNOFF_HEADER": header, "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
              "SIGNOFF_DIR": tmp_path}
    if netlist is not None:
        values["SIGNOFF_NETLIST"] = netlist
    kept = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return kept | {key: str(value) for key, value in values.items()}


def run_bench(environ):
    return subprocess.run([sys.executable, "benches/pass_capacitance.py"], cwd=ROOT, env=environ,
                          capture_output=True, text=True)


# measure lines
def test_good_log():
    assert bench.read_measures(GOOD.read_text(), WANTED) == {
        "q_rise": -3.17288e-14, "tail_rise": -5.65774e-20, "q_fall": 1.57651e-14, "tail_fall": 7.91518e-21}


@pytest.mark.parametrize("name, message", [
    ("pass_capacitance_garbled.txt", "can't read the measure line 'q_fall"),
    ("pass_capacitance_missing.txt", "printed no measure q_fall"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(PassCapacitanceError, match=message):
        bench.read_measures((CASES / name).read_text(), WANTED)


RISE_LINE = "q_rise              =   -3.17288e-14 from=  5.00000e-11 to=  2.05000e-09"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(RISE_LINE, "Error: measure  q_rise  integ(TRIG) : no such vector as 'i(vin)'"),
     "ngspice: Error: measure"),
    (lambda text: text.replace(RISE_LINE, ".meas tran q_rise integ i(vin) from=5e-11 to=2.05e-09 failed!"), "failed!"),
    (lambda text: text.replace("Note:", "Warning: can't parse 'vin#branch': ignored\nNote:"), "ngspice: Warning"),
    (lambda text: text.replace("to=  4.05000e-09", "to=  4.05005e-09", 1), "q_fall was taken from 2.05e-09 to 4.05005e-09"),
    (lambda text: text.replace("from=  2.05000e-09", "from=  nan", 1), "can't read the measure line 'q_fall"),
    (lambda text: text + RISE_LINE + "\n", "q_rise is printed twice"),
], ids=["error", "failed", "warning", "window", "nan", "twice"])
def test_edited_log_fails(edit, message):
    with pytest.raises(PassCapacitanceError, match=message):
        bench.read_measures(edit(GOOD.read_text()), WANTED)


def test_window_just_inside():
    edited = GOOD.read_text().replace("to=  4.05000e-09", "to=  4.05002e-09", 1)
    assert bench.read_measures(edited, WANTED)["q_fall"] == 1.57651e-14


def test_temperature():
    bench.check_temperature(GOOD.read_text(), 25.005)
    with pytest.raises(PassCapacitanceError, match="ran at 25 C, not at the corner's 25.02 C"):
        bench.check_temperature(GOOD.read_text(), 25.02)
    with pytest.raises(PassCapacitanceError, match="ran no analysis"):
        bench.check_temperature(GOOD.read_text().replace("Doing analysis", "Skipped"), 25)


# settling and charge
def measures(tail_share):
    charge = 1.2e-14
    return {"q_rise": -charge, "tail_rise": -tail_share * charge, "q_fall": charge, "tail_fall": 0.0}


def test_tail_just_inside_settles():
    found = bench.capacitances(measures(bench.SETTLED * 0.999), 1.2)
    assert found == pytest.approx({"rise": 0.01, "fall": 0.01, "tail": bench.SETTLED * 0.999})


def test_tail_just_past_does_not_settle():
    assert bench.capacitances(measures(bench.SETTLED * 1.001), 1.2) is None


@pytest.mark.parametrize("key, value, message", [
    ("q_rise", 1e-18, "delivered -1e-18 C on the rise"),
    ("q_fall", 0.0, "delivered 0 C on the fall"),
])
def test_charge_the_wrong_way_fails(key, value, message):
    with pytest.raises(PassCapacitanceError, match=message):
        bench.capacitances(measures(0.0) | {key: value}, 1.2)


def unsettled_runs(count):
    windows = []

    def run(window):
        windows.append(window)
        return None if len(windows) <= count else {"rise": 0.01, "fall": 0.01}

    return run, windows


def test_last_widening_settles():
    run, windows = unsettled_runs(bench.WIDENINGS)
    assert bench.settle(run) == ({"rise": 0.01, "fall": 0.01}, 16.0)
    assert windows == [2.0, 4.0, 8.0, 16.0]


def test_one_widening_too_many_fails():
    run, _ = unsettled_runs(bench.WIDENINGS + 1)
    with pytest.raises(PassCapacitanceError, match="not settled in a window of 16 ns"):
        bench.settle(run)


# greatest and worst
@pytest.mark.parametrize("states", [
    {(("B", 0),): {"rise": 0.026, "fall": 0.006}, (("B", 1),): {"rise": 0.007, "fall": 0.013}},
    {(("B", 1),): {"rise": 0.007, "fall": 0.013}, (("B", 0),): {"rise": 0.026, "fall": 0.006}},
], ids=["first", "second"])
def test_greatest_over_side_states(states):
    assert bench.greatest(states) == {"rise": 0.026, "fall": 0.013}


@pytest.mark.parametrize("errors", [
    {"a_rise_error_pct": 0.5, "b_fall_error_pct": -1.5},
    {"b_fall_error_pct": -1.5, "a_rise_error_pct": 0.5},
], ids=["first", "second"])
def test_worst_error(errors):
    assert bench.worst(errors) == ("b_fall_error_pct", -1.5)


def test_nothing_to_pick_fails():
    with pytest.raises(PassCapacitanceError):
        bench.greatest({})
    with pytest.raises(PassCapacitanceError):
        bench.worst({})


# Liberty
def test_liberty_values():
    assert bench.liberty_values(LIBERTY, xor_cell(), 1.2) == (
        {"A": {"rise": 0.0264177, "fall": 0.0131469}, "B": {"rise": 0.0227966, "fall": 0.0228202}}, {"Y": 0.017})


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("pin (B)", "pin (C)"), "0 pin groups B"),
    (lambda text: text.replace("      fall_capacitance : 0.0131469;\n", ""), "pin A: no number fall_capacitance"),
    (lambda text: text.replace("max_capacitance : 0.017", "max_capacitance : 0"), "pin Y: max_capacitance 0"),
    (lambda text: text.replace("(1,pf)", "(1,ff)"), "capacitive_load_unit"),
    (lambda text: text.replace("nom_voltage : 1.2", "nom_voltage : 1.08"), "nom_voltage 1.08 is not the corner's 1.2 V"),
    (lambda text: text.replace("cell (kawa_xor2tg_1)", "cell (kawa_fa_1)"), "0 cells kawa_xor2tg_1"),
    (lambda text: text.replace("    pin (A) {", "    pin (A) {{"), "can't read"),
], ids=["pin", "fall", "limit", "unit", "voltage", "cell", "garbled"])
def test_edited_liberty_fails(tmp_path, edit, message):
    path = tmp_path / LIBERTY.name
    path.write_text(edit(LIBERTY.read_text()))
    with pytest.raises(PassCapacitanceError, match=message):
        bench.liberty_values(path, xor_cell(), 1.2)


# the whole bench
def test_missing_netlist_fails(tmp_path):
    result = run_bench(environment(tmp_path, netlist=None))
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST is not set" in result.stderr
    assert result.stdout == ""


def test_missing_liberty_fails(tmp_path):
    result = run_bench(environment(tmp_path, corner="fast_1p32V_m40C"))
    assert result.returncode != 0
    assert "no Liberty" in result.stderr and "kawa_carry_fast_1p32V_m40C.lib" in result.stderr
    assert result.stdout == ""


def test_failed_simulation_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(XOR.read_text().replace("sg13_lv_nmos", "sg13_lv_nmos_unknown"))
    result = run_bench(environment(tmp_path, netlist=netlist))
    assert result.returncode != 0
    assert "ngspice stopped with status 1" in result.stderr and "unknown subckt" in result.stderr
    assert result.stdout == ""


def test_bench_on_extracted_xor(tmp_path):
    result = run_bench(environment(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    errors = [f"{pin}_{edge}_error_pct" for pin in "ab" for edge in ("rise", "fall")]
    assert list(figures) == errors + ["worst_error_pct"]
    assert figures["worst_error_pct"] == max(abs(figures[name]) for name in errors)
    assert sorted(path.name for path in tmp_path.iterdir() if path.is_dir()) == ["A_B0", "A_B1", "B_A0", "B_A1"]
    table = (tmp_path / "pass_capacitance.txt").read_text()
    assert table.startswith("# Generated by benches/pass_capacitance.py")
    shares = [float(line.rsplit(" ", 1)[1]) for line in table.splitlines() if "tail share" in line]
    assert len(shares) == 4 and all(0 <= share <= bench.SETTLED for share in shares)
