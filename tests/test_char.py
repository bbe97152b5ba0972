import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from kawa.char import driver, library, logic, measure, runs, spice, verilog
from kawa.char.logic import LogicError
from kawa.char.measure import MeasureError
from kawa.char.runs import CharError
from kawa.char.spice import SpiceError

from conftest import CASES, FAULTS, ROOT, patched_module

TYPICAL = spice.CORNERS["typ_1p20V_25C"]
KIT_LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")

SWITCH = runs.Cell("kawa_case_switch", CASES / "char_switch.spice", ("Y", "A", "VDD", "VSS"), ("A",), ("Y",))
PASS = runs.Cell("kawa_case_pass", CASES / "char_pass.spice", ("Y", "A", "B", "VDD", "VSS"), ("A", "B"), ("Y",),
                 ("Y",), ("A",), (("Y", 0.02),))


# function and arcs
def test_precedence_follows_python():
    expression = logic.parse("A | B & ~C ^ D")
    for values in range(16):
        state = {name: bool(values >> index & 1) for index, name in enumerate("ABCD")}
        expected = state["A"] | (state["B"] & (not state["C"])) ^ state["D"]
        assert expression.value(state) == expected


def test_liberty_and_verilog_forms():
    expression = logic.parse("(A & B) | ~CI")
    assert expression.liberty() == "((A*B)+!CI)"
    assert expression.verilog() == "((A & B) | ~CI)"


@pytest.mark.parametrize("text", ["A &", "(A | B", "A B", "A $ B", "", "& A"])
def test_garbled_function_fails(text):
    with pytest.raises(LogicError):
        logic.parse(text)


def test_function_with_an_unknown_pin_fails():
    with pytest.raises(LogicError, match="D is not an input"):
        logic.Function({"Y": "A ^ D"}, ["A", "B"])


def test_xor_arcs_and_senses():
    function = logic.Function({"Y": "A ^ B"}, ["A", "B"])
    arcs = function.arcs()
    assert len(arcs) == 4
    assert {(arc.pin, arc.when, arc.positive) for arc in arcs} == {
        ("A", "!B", True), ("A", "B", False), ("B", "!A", True), ("B", "A", False)}
    assert function.senses("Y", "A") == "non_unate"


def test_full_adder_arcs():
    function = logic.Function({"CO": "(A & B) | (A & CI) | (B & CI)", "S": "A ^ B ^ CI"}, ["A", "B", "CI"])
    arcs = function.arcs()
    assert sum(arc.output == "CO" for arc in arcs) == 6
    assert sum(arc.output == "S" for arc in arcs) == 12
    assert function.senses("CO", "A") == "positive_unate"
    assert function.senses("S", "CI") == "non_unate"


# waveform measurement
def test_crossing_takes_the_last_pass_of_a_glitch():
    time = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 1]
    assert measure.crossing(time, values, 0.5, True) == pytest.approx(2.5)


def test_crossing_missing_fails():
    with pytest.raises(MeasureError, match="no rise"):
        measure.crossing([0, 1, 2], [0, 0.4, 0.45], 0.5, True)


def test_settled_limit_on_both_sides():
    time = [0.0, 1.0]
    assert measure.settled(time, [1.2, 1.2 - 0.0119], 1.2, 1.2, 1.0)
    assert not measure.settled(time, [1.2, 1.2 - 0.0121], 1.2, 1.2, 1.0)


def test_charge_of_a_constant_current():
    time = np.linspace(0, 10, 11)
    assert measure.charge(time, np.full(11, 2.0), 2.5, 7.5) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        measure.charge(time, np.full(11, 2.0), 5, 11)


# ngspice output
def test_garbled_data_line_fails(tmp_path):
    path = tmp_path / "p0.txt"
    path.write_text(" 0.0 1.2 0.0\n 1e-12 1.2 nan-ish\n")
    with pytest.raises(SpiceError, match="can't read"):
        spice.read_data(path, 2)


def test_short_data_line_fails(tmp_path):
    path = tmp_path / "p0.txt"
    path.write_text(" 0.0 1.2 0.0\n 1e-12 1.2\n")
    with pytest.raises(SpiceError, match="columns"):
        spice.read_data(path, 2)


def test_missing_data_fails(tmp_path):
    with pytest.raises(SpiceError, match="no p0.txt"):
        spice.read_data(tmp_path / "p0.txt", 2)


def test_garbled_echo_line_fails():
    with pytest.raises(SpiceError):
        spice.read_echo("leakage 0 1e-9 2e-9\nleakage 1 oops 3e-9\n", "leakage", 2)
    with pytest.raises(SpiceError):
        spice.read_echo("leakage 0 1e-9 2e-9\nleakage 0 1e-9 2e-9\n", "leakage", 2)


def test_failed_ngspice_run_fails(tmp_path):
    deck = "\n".join([spice.header(TYPICAL, "broken"), ".include no_such_netlist.spice", "x0 a b no_such_cell",
                      ".tran 1p 10p", ".end", ""])
    with pytest.raises(SpiceError, match="ngspice failed"):
        spice.run(tmp_path / "broken", deck)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="no extracted netlist"):
        driver.description(ROOT, "kawa_xor2tg_1", tmp_path)


def test_nokit_pdk_root_fails(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError, match="holds no ihp-sg13g2"):
        spice.header(TYPICAL, "nokit")


def indexed(cell, *loads):
    """The cell with every output on the given load index."""
    return dataclasses.replace(cell, load_indices=tuple((output, loads) for output in cell.outputs))


# hand calculation: an ideal switch into R and C, 10 kohm up and 4 kohm down
@pytest.fixture(scope="module")
def switch_run(tmp_path_factory):
    function = logic.Function({"Y": "~A"}, ["A"])
    return runs.table_run(indexed(SWITCH, 0.001, 0.0234, 0.108), function, TYPICAL, "A", (),
                          tmp_path_factory.mktemp("switch"), slews=(0.0186,))


@pytest.mark.parametrize("load_index", [1, 2])
def test_switch_delay_is_0693_rc_for_each_edge(switch_run, load_index):
    point = switch_run["points"][0, load_index]
    load = point["loads"]["Y"]
    rising_output = point["edges"]["fall"]["outputs"]["Y"]
    falling_output = point["edges"]["rise"]["outputs"]["Y"]
    assert rising_output["rising"] and not falling_output["rising"]
    assert rising_output["delay"] == pytest.approx(math.log(2) * 10 * load, rel=0.02)
    assert falling_output["delay"] == pytest.approx(math.log(2) * 4 * load, rel=0.02)
    assert rising_output["transition"] == pytest.approx(math.log(4) * 10 * load, rel=0.02)
    assert falling_output["transition"] == pytest.approx(math.log(4) * 4 * load, rel=0.02)


def test_switch_tables_put_each_edge_in_its_place(switch_run):
    tables = library.arc_tables(switch_run, "Y", (1, 3))
    rise, fall = tables["rise"][0][0], tables["fall"][0][0]
    assert rise[2] == pytest.approx(math.log(2) * 10 * 0.108, rel=0.02)
    assert fall[2] == pytest.approx(math.log(2) * 4 * 0.108, rel=0.02)


def test_output_that_never_settles_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "RESISTANCE", 0.001)
    monkeypatch.setattr(runs, "WIDENINGS", 1)
    function = logic.Function({"Y": "~A"}, ["A"])
    with pytest.raises(CharError, match="not settled at slew 0.0186 ns, load 0.3 pF after 1 widenings"):
        runs.table_run(indexed(SWITCH, 0.001, 0.3), function, TYPICAL, "A", (), tmp_path, slews=(0.0186,))


def test_one_widening_more_settles(tmp_path, monkeypatch):
    # 3 ns pull-up constant: 12.2 ns is short of the 13.8 ns to 1%, twice that is enough; the 1 fF
    # point settles at once
    monkeypatch.setattr(runs, "RESISTANCE", 40.0)
    function = logic.Function({"Y": "~A"}, ["A"])
    result = runs.table_run(indexed(SWITCH, 0.001, 0.3), function, TYPICAL, "A", (), tmp_path, slews=(0.0186,))
    assert result["transients"] == 6


# energy of a pass transition
@pytest.fixture(scope="module")
def pass_point(tmp_path_factory):
    function = logic.Function({"Y": "A & B"}, ["A", "B"])
    result = runs.table_run(indexed(PASS, 0.001, 0.0234), function, TYPICAL, "A", (("B", 1),),
                            tmp_path_factory.mktemp("pass"), slews=(0.0186,))
    return result["points"][0, 1]


def test_pass_output_load_is_not_taken_from_the_supplies(pass_point):
    load_energy = 0.0234 * TYPICAL.vdd ** 2  # pJ
    rise = library.internal_energy(pass_point, "rise", TYPICAL.vdd, PASS.pass_outputs)
    fall = library.internal_energy(pass_point, "fall", TYPICAL.vdd, PASS.pass_outputs)
    assert sum(pass_point["edges"]["rise"]["input_charge"].values()) > 0.9 * 0.0234e-12 * TYPICAL.vdd
    assert abs(rise) < 0.1 * load_energy
    assert abs(rise + fall) < 0.05 * load_energy


def point(supply, inputs, load=0.01, rising=True):
    return {"loads": {"Y": load}, "edges": {"rise": {"supply_charge": supply, "input_charge": inputs,
                                             "outputs": {"Y": {"rising": rising}}}}}


def test_driven_rise_takes_off_the_load():
    energy = library.internal_energy(point(30e-15, {"A": 2e-15}), "rise", 1.2, ())
    assert energy == pytest.approx((30e-15 * 1.2 - 10e-15 * 1.44) * 1e12)


def test_pass_rise_keeps_the_supply_energy():
    inputs = {"A": 15e-15, "B": 0.0}
    assert library.internal_energy(point(2e-15, inputs), "rise", 1.2, ("Y",)) == pytest.approx(2.4e-3)
    assert library.internal_energy(point(16e-15, inputs), "rise", 1.2, ("Y",)) == pytest.approx(
        (16e-15 * 1.2 - 10e-15 * 1.44) * 1e12)


def test_falling_output_keeps_the_supply_energy():
    energy = library.internal_energy(point(5e-15, {"A": 1e-15}, rising=False), "rise", 1.2, ())
    assert energy == pytest.approx(6e-3)


# slowest side state
def test_worst_takes_each_point_from_either_state():
    first = [[1.0, 5.0], [3.0, 2.0]]
    second = [[2.0, 4.0], [1.0, 6.0]]
    assert library.worst([first, second]) == [[2.0, 5.0], [3.0, 6.0]]
    assert library.worst([second, first]) == [[2.0, 5.0], [3.0, 6.0]]
    with pytest.raises(library.LibraryError):
        library.worst([])


def synthetic_point(positive, delays, step=0.0):
    edges = {}
    for edge, delay in zip(("rise", "fall"), delays):
        rising = positive == (edge == "rise")
        edges[edge] = {"outputs": {"Y": {"rising": rising, "delay": delay + step, "transition": (delay + step) / 2}},
                       "supply_charge": 1e-15, "input_charge": {"A": 0.0, "B": 0.0}}
    return {"slew": 0.1, "loads": {"Y": 0.01}, "edges": edges}


def synthetic_run(pin, state, positive, delays, shape=(1, 1)):
    """A table run whose rise and fall delays are given at the first point and grow by 10 ps a slew
    step and 1 ps a load step, so that every point of a 7 by 7 table has its own value."""
    rows, columns = shape
    points = {(i, j): synthetic_point(positive, delays, 0.01 * i + 0.001 * j)
              for i in range(rows) for j in range(columns)}
    return {"pin": pin, "state": state, "senses": {"Y": positive}, "points": points}


def test_non_unate_groups_and_default():
    function = logic.Function({"Y": "A ^ B"}, ["A", "B"])
    cell = runs.Cell("kawa_case_xor", Path("none"), ("Y", "A", "B", "VDD", "VSS"), ("A", "B"), ("Y",))
    made = [synthetic_run("A", (("B", 0),), True, (0.10, 0.30)), synthetic_run("A", (("B", 1),), False, (0.20, 0.25)),
            synthetic_run("B", (("A", 0),), True, (0.11, 0.12)), synthetic_run("B", (("A", 1),), False, (0.13, 0.14))]
    for order in (made, made[::-1]):
        timing, power = library.groups(function, cell, order, 1.2, (1, 1))
        by_when = {(group.pin, group.when): group for group in timing["Y"]}
        assert set(by_when) == {("A", "!B"), ("A", "B"), ("A", ""), ("B", "!A"), ("B", "A"), ("B", "")}
        assert by_when["A", "!B"].sense == "positive_unate" and by_when["A", "B"].sense == "negative_unate"
        # A rising with B=0 raises Y in 0.10; A falling with B=1 raises Y in 0.25
        assert by_when["A", "!B"].delay.rise == [[0.10]] and by_when["A", "B"].delay.rise == [[0.25]]
        assert by_when["A", ""].delay.rise == [[0.25]] and by_when["A", ""].delay.fall == [[0.30]]
        assert by_when["A", ""].sense == "non_unate"
        assert len(power["Y"]) == 6


def test_missing_state_run_fails():
    function = logic.Function({"Y": "A ^ B"}, ["A", "B"])
    cell = runs.Cell("kawa_case_xor", Path("none"), ("Y", "A", "B", "VDD", "VSS"), ("A", "B"), ("Y",))
    made = [synthetic_run("A", (("B", 0),), True, (0.1, 0.3))]
    with pytest.raises(library.LibraryError, match="no run of A with B"):
        library.groups(function, cell, made, 1.2, (1, 1))


def test_capacitance_takes_the_greatest_state_in_either_order():
    cell = runs.Cell("kawa_case_xor", Path("none"), ("Y", "A", "B", "VDD", "VSS"), ("A",), ("Y",))
    low, high = {"rise": 5e-15, "fall": 7e-15}, {"rise": 9e-15, "fall": 6e-15}
    for measured in ({("A", (("B", 0),)): low, ("A", (("B", 1),)): high},
                     {("A", (("B", 1),)): high, ("A", (("B", 0),)): low}):
        pins = library.capacitances(cell, measured)
        assert pins["A"]["rise"] == pytest.approx(0.009) and pins["A"]["fall"] == pytest.approx(0.007)
        assert pins["A"]["rise_range"] == pytest.approx((0.005, 0.009))
        assert pins["A"]["capacitance"] == pytest.approx(0.008)


# Liberty and Verilog
def test_grids_and_units_follow_the_kit():
    text = (spice.pdk_root().parent / KIT_LIBERTY).read_text()
    template = text[text.index("lu_table_template (TIMING_DELAY_7x7ds1)"):]
    template = template[:template.index("}")]
    assert 'index_1 ("' + ", ".join(f"{value:g}" for value in runs.SLEWS) + '");' in template
    kit_loads = template[template.index('index_2 ("') + 10:]
    kit_loads = [float(value) for value in kit_loads[:kit_loads.index('"')].split(",")]
    assert set(kit_loads) < set(runs.LOADS) and max(runs.LOADS) == max(kit_loads)
    ours = driver.render(TYPICAL, [])
    for line in ("capacitive_load_unit (1,pf);", 'time_unit : "1ns";', 'leakage_power_unit : "1pW";',
                 "slew_lower_threshold_pct_rise : 20;", "slew_upper_threshold_pct_fall : 80;",
                 "input_threshold_pct_rise : 50;", "output_threshold_pct_fall : 50;"):
        assert line in text and line in ours


SYNTHETIC_LOADS = (0.001, 0.005, 0.01, 0.017)


def synthetic_view():
    function = logic.Function({"Y": "A ^ B"}, ["A", "B"])
    cell = runs.Cell("kawa_case_xor", Path("none"), ("Y", "A", "B", "VDD", "VSS"), ("A", "B"), ("Y",),
                     ("Y",), ("A", "B"), (("Y", 0.017),), 0, (("Y", SYNTHETIC_LOADS),))
    shape = (len(runs.SLEWS), len(SYNTHETIC_LOADS))
    made = [synthetic_run("A", (("B", 0),), True, (0.10, 0.30), shape),
            synthetic_run("A", (("B", 1),), False, (0.20, 0.25), shape),
            synthetic_run("B", (("A", 0),), True, (0.11, 0.12), shape),
            synthetic_run("B", (("A", 1),), False, (0.13, 0.14), shape)]
    entry = {"table": made,
             "capacitance": {(pin, state): {"rise": 6e-15, "fall": 5e-15} for pin, state in
                             [("A", (("B", 0),)), ("A", (("B", 1),)), ("B", (("A", 0),)), ("B", (("A", 1),))]},
             "leakage": {state: 1e-10 for state in function.states()}}
    return driver.cell_view(cell, function, TYPICAL, entry, 10.8864)


def test_rendered_liberty_reads_back():
    text = driver.render(TYPICAL, [synthetic_view()])
    assert text.startswith("/* Generated by make liberty")
    parsed = parse_liberty(text)
    cell = parsed.get_groups("cell")[0]
    pins = {library.text_value(pin.args[0]): pin for pin in cell.get_groups("pin")}
    assert float(pins["Y"]["max_capacitance"]) == pytest.approx(0.017)
    assert float(pins["A"]["capacitance"]) == pytest.approx(0.0055)
    assert len(pins["Y"].get_groups("timing")) == 6
    assert len(cell.get_groups("leakage_power")) == 4
    table = pins["Y"].get_groups("timing")[0].get_groups("cell_rise")[0]
    assert library.text_value(table.args[0]) == "delay_7x4"
    assert list(table.get_array("index_2")[0]) == pytest.approx(SYNTHETIC_LOADS)
    assert text.count("lu_table_template") == 1 and "lu_table_template (delay_7x4)" in text
    lines = verilog.specify_lines(cell, "kawa_case_xor")
    assert "    if (!B) (A +=> Y) = (0.1120, 0.3120);" in lines
    assert "    if (B) (A -=> Y) = (0.2620, 0.2120);" in lines
    assert "    ifnone (A => Y) = (0.2620, 0.3120);" in lines


def test_templates_are_named_by_size():
    slews = (0.0186, 0.0966, 2.5074)
    views = [{"outputs": [{"slews": runs.SLEWS, "loads": (0.001, 0.01, 0.02)},
                          {"slews": runs.SLEWS, "loads": runs.LOADS}]},
             {"outputs": [{"slews": runs.SLEWS, "loads": (0.001, 0.01, 0.03)}, {"slews": slews, "loads": runs.LOADS}]}]
    size, loads = len(runs.SLEWS), len(runs.LOADS)
    assert driver.templates(views) == {
        (runs.SLEWS, (0.001, 0.01, 0.02)): f"{size}x3", (runs.SLEWS, runs.LOADS): f"{size}x{loads}",
        (runs.SLEWS, (0.001, 0.01, 0.03)): f"{size}x3_2", (slews, runs.LOADS): f"3x{loads}"}


@pytest.mark.parametrize("loads, message", [
    ((0.001, 0.01, 0.0169), "ends at 0.0169 pF, below its max_capacitance of 0.017 pF"),
    ((0.0011, 0.01, 0.017), "starts at 0.0011 pF"),
    ((0.001, 0.01, 0.01, 0.017), "does not rise"),
    ((0.001, 0.02, 0.01, 0.017), "does not rise"),
])
def test_bad_load_index_fails(loads, message):
    cell = indexed(PASS, *loads)
    cell = dataclasses.replace(cell, max_capacitance=(("Y", 0.017),))
    with pytest.raises(CharError, match=message):
        runs.load_grid(cell)


def test_load_index_just_reaching_the_limit():
    cell = dataclasses.replace(indexed(PASS, 0.001, 0.01, 0.017), max_capacitance=(("Y", 0.017),))
    assert runs.load_grid(cell) == {"Y": (0.001, 0.01, 0.017)}


def test_outputs_with_indices_of_other_lengths_fail():
    cell = runs.Cell("kawa_case_two", Path("none"), ("Y", "Z", "A", "VDD", "VSS"), ("A",), ("Y", "Z"),
                     load_indices=(("Y", (0.001, 0.01)),))
    with pytest.raises(CharError, match="load indices differ in length"):
        runs.load_grid(cell)


# the table entry of each specify delay
@pytest.fixture(scope="module")
def rendered_cell():
    return parse_liberty(driver.render(TYPICAL, [synthetic_view()])).get_groups("cell")[0]


def missed_entries(module, cell, pairs, monkeypatch):
    """The (slew, load) pairs at which the module's specify line of A with B low is not the synthetic
    table's entry; None takes the module's own point, which must be the documented one."""
    missed = []
    for pair in pairs:
        if pair is not None:
            monkeypatch.setattr(module, "SPECIFY_SLEW", pair[0])
            monkeypatch.setattr(module, "SPECIFY_LOAD", pair[1])
        slew, load = pair or (0.0966, 0.01)
        step = 0.01 * runs.SLEWS.index(slew) + 0.001 * SYNTHETIC_LOADS.index(load)
        wanted = f"    if (!B) (A +=> Y) = ({0.10 + step:.4f}, {0.30 + step:.4f});"
        try:
            lines = module.specify_lines(cell, "kawa_case_xor")
        except verilog.VerilogError:
            lines = []
        if wanted not in lines:
            missed.append(pair)
        monkeypatch.undo()
    return missed


POINT_PAIRS = [None, (0.174, 0.005), (0.0186, 0.017), (0.3294, 0.001)]


def test_specify_delay_is_the_named_entry(rendered_cell, monkeypatch):
    assert missed_entries(verilog, rendered_cell, POINT_PAIRS, monkeypatch) == []
    assert (verilog.SPECIFY_SLEW, verilog.SPECIFY_LOAD) == (0.0966, 0.01)


@pytest.mark.parametrize("patch, missed", [
    ("verilog_index_swapped.patch", POINT_PAIRS),
    ("verilog_index_off.patch", [None]),
])
def test_wrong_entry_is_caught(rendered_cell, monkeypatch, tmp_path, patch, missed):
    broken = patched_module(FAULTS / patch, "kawa.char.verilog", tmp_path)
    assert missed_entries(broken, rendered_cell, POINT_PAIRS, monkeypatch) == missed


def test_specify_point_off_the_index_fails(rendered_cell, monkeypatch):
    monkeypatch.setattr(verilog, "SPECIFY_LOAD", 0.0234)
    with pytest.raises(verilog.VerilogError, match="index_2 does not hold 0.0234"):
        verilog.specify_lines(rendered_cell, "kawa_case_xor")


def test_verilog_without_liberty_fails(tmp_path):
    with pytest.raises(verilog.VerilogError, match="no Liberty .*make liberty writes it"):
        verilog.write(ROOT, ["kawa_xor2tg_1"], tmp_path, driver.LIBRARY)


def test_garbled_liberty_fails(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / f"{driver.LIBRARY}_{verilog.CORNER}.lib").write_text("library (x) { cell (y) { ")
    with pytest.raises(verilog.VerilogError, match="can't read"):
        verilog.write(ROOT, ["kawa_xor2tg_1"], tmp_path, driver.LIBRARY)


def test_committed_liberty_holds_the_pass_output_limit():
    for corner in spice.CORNERS:
        parsed = library.read(ROOT / "lib" / f"{driver.LIBRARY}_{corner}.lib")
        cells = {library.text_value(group.args[0]): group for group in parsed.get_groups("cell")}
        limits = {}
        for name, cell in cells.items():
            for pin in cell.get_groups("pin"):
                if library.text_value(pin["direction"]) == "output":
                    limits[name, library.text_value(pin.args[0])] = float(pin["max_capacitance"])
        xor = driver.cells.source(ROOT, "kawa_xor2tg_1")["MAX_CAPACITANCE"]["Y"]
        assert limits == {("kawa_xor2tg_1", "Y"): xor, ("kawa_fa_1", "CO"): 0.3, ("kawa_fa_1", "S"): 0.3}


def test_transient_budget_on_both_sides():
    driver.within_budget("kawa_case_switch", "typ_1p20V_25C", 250, 250)
    with pytest.raises(CharError, match="251 transients, over its TRANSIENT_LIMIT of 250"):
        driver.within_budget("kawa_case_switch", "typ_1p20V_25C", 251, 250)


def test_library_cells_set_a_budget():
    for name in ("kawa_xor2tg_1", "kawa_fa_1"):
        values = driver.cells.source(ROOT, name)
        assert isinstance(values["TRANSIENT_LIMIT"], int) and values["TRANSIENT_LIMIT"] > 0


@pytest.mark.parametrize("slews, message", [
    ((0.0186, 0.0966, 0.0966, 2.5074), "does not rise"),
    ((0.0186, 0.174, 0.0966, 2.5074), "does not rise"),
    ((0.02, 0.0966, 2.5074), "runs from 0.02 to 2.5074 ns"),
    ((0.0186, 0.0966, 2.5), "runs from 0.0186 to 2.5 ns"),
])
def test_bad_slew_index_fails(slews, message):
    with pytest.raises(CharError, match=message):
        runs.slew_grid(dataclasses.replace(SWITCH, slew_index=slews))


def test_slew_index_of_the_cell_or_the_kit():
    assert runs.slew_grid(SWITCH) == runs.SLEWS
    assert runs.slew_grid(dataclasses.replace(SWITCH, slew_index=(0.0186, 0.05, 2.5074))) == (0.0186, 0.05, 2.5074)


@pytest.fixture
def xor_source(tmp_path, monkeypatch):
    """The extracted XOR where driver.description looks for it, and its generator source to edit."""
    (tmp_path / "kawa_xor2tg_1.spice").write_text((CASES / "extracted_xor.spice").read_text())
    values = dict(driver.cells.source(ROOT, "kawa_xor2tg_1"))
    monkeypatch.setattr(driver.cells, "source", lambda root, name: values)
    return tmp_path, values


def test_source_indices_reach_the_cell(xor_source):
    folder, values = xor_source
    described, _ = driver.description(ROOT, "kawa_xor2tg_1", folder)
    assert described.loads("Y") == tuple(values["LOAD_INDEX"]["Y"])
    assert described.slews() == tuple(values["SLEW_INDEX"])


@pytest.mark.parametrize("edit, message", [
    (lambda values: values.pop("LOAD_INDEX"), "pass output Y has no LOAD_INDEX"),
    (lambda values: values["LOAD_INDEX"].update(Z=(0.001, 0.3)), "LOAD_INDEX names Z, which is no output"),
    (lambda values: values.update(LOAD_INDEX={"Y": (0.001, 0.01)}), "ends at 0.01 pF, below its max_capacitance"),
    (lambda values: values.update(SLEW_INDEX=(0.0966, 2.5074)), "runs from 0.0966 to 2.5074 ns"),
], ids=["no index", "unknown output", "short", "slews"])
def test_bad_source_index_fails(xor_source, edit, message):
    folder, values = xor_source
    values["LOAD_INDEX"] = dict(values.get("LOAD_INDEX", {}))
    edit(values)
    with pytest.raises(CharError, match=message):
        driver.description(ROOT, "kawa_xor2tg_1", folder)
