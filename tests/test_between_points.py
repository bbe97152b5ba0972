import math
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))

import between_points as bench  # noqa: E402
from between_points import BetweenPointsError, Cell, Table  # noqa: E402
from pass_capacitance import Corner  # noqa: E402
from test_pass_capacitance import TYPICAL, environment  # noqa: E402
from kawa.char import logic  # noqa: E402

SWITCH = Cell("kawa_case_switch", ("Y", "A", "VDD", "VSS"), logic.Function({"Y": "!A"}, ["A"]))
XOR = Cell("kawa_xor2tg_1", ("Y", "A", "B", "VDD", "VSS"), logic.Function({"Y": "A ^ B"}, ["A", "B"]))
SWITCH_LIBERTY = CASES / "between_points_switch.lib"
XOR_LIBERTY = CASES / "between_points_xor.lib"
GOOD = CASES / "between_points_good.txt"

# 10 kohm up and 4 kohm down into 20 fF, the one load that the switch's Liberty allows
SWITCH_LOAD = 0.02
HAND = {("rise", "delay"): math.log(2) * 10 * SWITCH_LOAD, ("rise", "transition"): math.log(4) * 10 * SWITCH_LOAD,
        ("fall", "delay"): math.log(2) * 4 * SWITCH_LOAD, ("fall", "transition"): math.log(4) * 4 * SWITCH_LOAD}


def switch_corner(folder):
    header = folder / "header.spice"
    header.write_text("* ideal switches need no models\n.temp 25\n")
    return Corner((CASES / "char_switch.spice").resolve(), header, TYPICAL, 1.2, 25.0, folder)


# the corner's numbers alone, for reading measures
BARE = Corner(None, None, TYPICAL, 1.2, 25.0, None)


def switch_measures():
    """The measures of the three points in the fixture log."""
    return {name for index in range(3) for edge in bench.EDGES
            for name in bench.measures_of(SWITCH, "A", (), index, edge)}


def run_bench(tmp_path, netlist=CASES / "extracted_xor.spice"):
    """The bench as signoff runs it at the typical corner, in tmp_path/run, on the fixture Liberty."""
    run, folder = tmp_path / "run", tmp_path / "lib"
    run.mkdir()
    folder.mkdir()
    shutil.copyfile(XOR_LIBERTY, folder / f"kawa_carry_{TYPICAL}.lib")
    return subprocess.run([sys.executable, "benches/between_points.py", "--liberty", str(folder)], cwd=ROOT,
                          env=environment(run, netlist=netlist), capture_output=True, text=True)


# lookup
SMALL = Table((0.1, 0.3, 0.7), (0.01, 0.03, 0.07), ((1.0, 2.0, 4.0), (3.0, 5.0, 9.0), (6.0, 10.0, 20.0)))


@pytest.mark.parametrize("transition, load, value", [
    (0.5, 0.05, (5 + 9 + 10 + 20) / 4),
    (0.2, 0.04, ((2 * 0.75 + 4 * 0.25) + (5 * 0.75 + 9 * 0.25)) / 2),
    (0.15, 0.015, 0.75 * 0.75 * 1 + 0.75 * 0.25 * 2 + 0.25 * 0.75 * 3 + 0.25 * 0.25 * 5),
])
def test_lookup_between_points(transition, load, value):
    assert bench.lookup(SMALL, transition, load) == pytest.approx(value, rel=1e-12)


def test_lookup_on_grid_points():
    for row, transition in enumerate(SMALL.transitions):
        for column, load in enumerate(SMALL.loads):
            assert bench.lookup(SMALL, transition, load) == SMALL.values[row][column]


@pytest.mark.parametrize("transition, load, message", [
    (0.8, 0.02, "input transition 0.8 lies outside"),
    (0.05, 0.02, "input transition 0.05 lies outside"),
    (0.2, 0.005, "load 0.005 lies outside"),
    (0.2, 0.09, "load 0.09 lies outside"),
])
def test_lookup_outside_the_index_fails(transition, load, message):
    with pytest.raises(BetweenPointsError, match=message):
        bench.lookup(SMALL, transition, load)


def test_points_at_cell_centres_up_to_max_capacitance():
    table = Table((0.1, 0.3, 1.5), (0.001, 0.0234, 0.039, 0.0648), ((0.0,) * 4,) * 3)
    centres = [(0.2, 0.01095), (0.9, 0.01095)]
    spots = [(0.25, 0.005), (0.25, 0.01), (1.0, 0.005), (1.0, 0.01)]
    assert bench.points_of(table, 0.001, 0.0209) == sorted(centres + spots)
    found = bench.points_of(table, 0.001, 0.03)
    wanted = sorted([(0.2, 0.0122), (0.2, 0.0267), (0.9, 0.0122), (0.9, 0.0267)] + spots)
    assert [point for pair in found for point in pair] == pytest.approx([point for pair in wanted for point in pair])
    assert bench.points_of(table, 0.006, 0.0209) == sorted(centres + [(0.25, 0.01), (1.0, 0.01)])
    narrow = Table((0.1, 0.3), (0.001, 0.0234), ((0.0, 0.0),) * 2)
    assert bench.points_of(narrow, 0.001, 0.0234) == [(0.2, 0.0122), (0.25, 0.005), (0.25, 0.01)]


# allowance: 5% of ngspice or 2 ps, whichever is larger
@pytest.mark.parametrize("liberty, ngspice, within", [
    (104.99, 100.0, True), (105.01, 100.0, False), (95.01, 100.0, True), (94.99, 100.0, False),
    (21.99, 20.0, True), (22.01, 20.0, False), (18.01, 20.0, True), (17.99, 20.0, False),
])
def test_ratio(liberty, ngspice, within):
    assert (bench.ratio(liberty, ngspice) <= 1) == within


# picking the worst
def rows_of(errors):
    return [{"table": table, "ratio": ratio, "error_pct": error} for table, ratio, error in errors]


@pytest.mark.parametrize("errors", [
    [("cell_rise", 0.4, -8.0), ("cell_fall", 1.6, 3.0), ("rise_transition", 0.9, 6.0),
     ("fall_transition", 1.2, -2.0)],
    [("fall_transition", 1.2, -2.0), ("rise_transition", 0.9, 6.0), ("cell_fall", 1.6, 3.0),
     ("cell_rise", 0.4, -8.0)],
], ids=["first", "second"])
def test_figures_pick_the_worst(errors):
    assert bench.figures(rows_of(errors)) == [
        ("worst_ratio", "1.600"), ("misses", "2"), ("rows", "4"), ("worst_delay_error_pct", "-8.000"),
        ("worst_transition_error_pct", "6.000")]


def test_no_rows_fail():
    with pytest.raises(BetweenPointsError, match="no row"):
        bench.figures([])


def xor_measured(order, table):
    """A to Y in 30 ps with B=0 and in 50 ps with B=1, on either edge, at every point of the table."""
    delays = {(("B", 0),): 30e-12, (("B", 1),): 50e-12}
    return {("A", state): {point: {"Y": {edge: {"delay": delays[state], "transition": 20e-12}
                                         for edge in bench.EDGES}}
                           for point in bench.points_of(table, 0.004, 0.006)}
            for state in order}


@pytest.mark.parametrize("order", [[(("B", 0),), (("B", 1),)], [(("B", 1),), (("B", 0),)]], ids=["first", "second"])
def test_default_group_takes_the_greatest_state(order):
    table = Table((0.01, 2.0), (0.004, 0.006), ((0.04, 0.04), (0.04, 0.04)))
    groups = [bench.Group("Y", "A", when, dict.fromkeys(bench.TABLES, table)) for when in ("", "!B", "B")]
    rows = bench.compare(XOR, TYPICAL, groups, {"Y": (0.004, 0.006)}, xor_measured(order, table))
    delays = {row["when"]: row["ngspice"] for row in rows if row["table"] == "cell_fall"}
    assert delays == pytest.approx({"default": 50.0, "!B": 30.0, "B": 50.0})


def test_unusable_when_fails():
    with pytest.raises(BetweenPointsError, match="no value for pin A"):
        bench.states_of(XOR, bench.Group("Y", "A", "A&B", {}))
    with pytest.raises(BetweenPointsError, match="switches Y in no such state"):
        bench.states_of(XOR, bench.Group("Y", "A", "B&!B", {}))


# measure lines
def test_good_log():
    values = bench.read_measures(GOOD.read_text(), switch_measures())
    assert values["p0_rise_y_delay"] == 5.559627e-11
    assert values["p2_fall_y_final"] == 1.2
    assert len(values) == 18


DELAY_LINE = "p1_fall_y_delay     =  1.391051e-10 targ=  3.974384e-10 trig=  2.583334e-10"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(DELAY_LINE, "p1_fall_y_delay     =  1.391051e-10 targ=  nan trig= 0"),
     "can't read the measure line 'p1_fall_y_delay"),
    (lambda text: text.replace(DELAY_LINE, ""), "printed no measure p1_fall_y_delay"),
    (lambda text: text + DELAY_LINE + "\n", "p1_fall_y_delay is printed twice"),
    (lambda text: text.replace("Note:", "Warning: singular matrix\nNote:"), "ngspice: Warning"),
    (lambda text: text.replace("Doing analysis", "Error: no such vector v(y)\nDoing analysis", 1), "ngspice: Error"),
], ids=["garbled", "missing", "twice", "warning", "error"])
def test_bad_log_fails(edit, message):
    with pytest.raises(BetweenPointsError, match=message):
        bench.read_measures(edit(GOOD.read_text()), switch_measures())


def test_failed_measure_at_a_settled_point_fails():
    failed = GOOD.read_text().replace(
        DELAY_LINE, " meas tran p1_fall_y_delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=last failed!")
    values = bench.read_measures(failed, switch_measures())
    assert values["p1_fall_y_delay"] is None
    with pytest.raises(BetweenPointsError, match="the measure p1_fall_y_delay failed"):
        bench.timings(SWITCH, BARE, "A", (), 1, values)


def test_unsettled_point_runs_again():
    values = bench.read_measures(GOOD.read_text(), switch_measures())
    assert bench.timings(SWITCH, BARE, "A", (), 0, values) is not None
    values["p0_fall_y_final"] = 1.2 * (1 - bench.SETTLED) - 1e-6
    assert bench.timings(SWITCH, BARE, "A", (), 0, values) is None
    values["p0_fall_y_final"] = 1.2 * (1 - bench.SETTLED) + 1e-6
    assert bench.timings(SWITCH, BARE, "A", (), 0, values) is not None


# Liberty
def test_switch_liberty():
    groups, limits = bench.read_liberty(SWITCH_LIBERTY, SWITCH, 1.2)
    assert limits == {"Y": (0.018, 0.022)}
    assert [(group.output, group.pin, group.when) for group in groups] == [("Y", "A", "")]
    assert groups[0].tables["cell_fall"].values == ((0.049907, 0.060997), (0.049907, 0.060997))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(BetweenPointsError, match="no Liberty"):
        bench.read_liberty(tmp_path / "none.lib", SWITCH, 1.2)


FALL_TABLE = """        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.09");
          index_2 ("0.018, 0.022");
          values ("0.049907, 0.060997", "0.049907, 0.060997");
        }
"""


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("pin (Y) {", "pin (Y) {{"), "can't read"),
    (lambda text: text.replace(FALL_TABLE, ""), "0 cell_fall tables"),
    (lambda text: text.replace(FALL_TABLE, FALL_TABLE.replace('          index_2 ("0.018, 0.022");\n', "")),
     "cell_fall: no index_2"),
    (lambda text: text.replace(FALL_TABLE, FALL_TABLE.replace("0.018, 0.022", "0.022, 0.018")),
     "index_2 is not one increasing row"),
    (lambda text: text.replace(FALL_TABLE, FALL_TABLE.replace('"0.049907, 0.060997", ', "")),
     "values are not 2 rows of 2"),
    (lambda text: text.replace(FALL_TABLE, FALL_TABLE.replace("0.049907", "0.049q07", 1)), "can't read values"),
    (lambda text: text.replace('"1ns"', '"1ps"'), "time_unit is 1ps"),
    (lambda text: text.replace("(1,pf)", "(1,ff)"), "capacitive_load_unit"),
    (lambda text: text.replace("nom_voltage : 1.2", "nom_voltage : 1.08"), "nom_voltage 1.08 is not the corner's 1.2"),
    (lambda text: text.replace("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 90"),
     "slew_upper_threshold_pct_rise is 90"),
    (lambda text: text.replace("variable_2 : total_output_net_capacitance", "variable_2 : input_net_transition"),
     "the template's variables"),
    (lambda text: text.replace("cell (kawa_case_switch)", "cell (kawa_case_other)"), "0 cells kawa_case_switch"),
    (lambda text: text.replace('related_pin : "A"', 'related_pin : "B"'), "related_pin B"),
], ids=["garbled", "table", "index", "order", "rows", "number", "time", "load", "voltage", "threshold", "template",
        "cell", "pin"])
def test_edited_liberty_fails(tmp_path, edit, message):
    path = tmp_path / SWITCH_LIBERTY.name
    path.write_text(edit(SWITCH_LIBERTY.read_text()))
    with pytest.raises(BetweenPointsError, match=message):
        bench.read_liberty(path, SWITCH, 1.2)


# hand calculation: an ideal switch into 20 fF, through the bench's own decks and measures
@pytest.fixture(scope="module")
def switch_rows(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch")
    return bench.judge(switch_corner(folder), SWITCH, SWITCH_LIBERTY)


def test_switch_delay_and_transition(switch_rows):
    # the centre of the 2 by 2 table alone, at 0.05 ns, since the spot cases lie outside it
    assert len(switch_rows) == len(bench.TABLES)
    for row in switch_rows:
        assert row["load"] == SWITCH_LOAD
        hand = HAND[bench.TABLES[row["table"]]] * 1e3
        assert row["ngspice"] == pytest.approx(hand, rel=0.02), row
        assert row["liberty"] == pytest.approx(hand, rel=1e-5), row
        assert row["ratio"] < 1


def test_widened_window_settles(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "RESISTANCE", 0.0)
    points = [bench.Point(0.05, SWITCH_LOAD, bench.first_window(0.05, SWITCH_LOAD))]
    found = bench.run_state(switch_corner(tmp_path), SWITCH, "A", (), points, tmp_path / "A")
    assert sorted(path.name for path in (tmp_path / "A").iterdir()) == ["pass0", "pass1", "pass2"]
    assert found[0.05, SWITCH_LOAD]["Y"]["rise"]["delay"] == pytest.approx(HAND["rise", "delay"] * 1e-9, rel=0.02)


def test_window_that_never_settles_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "RESISTANCE", 0.0)
    monkeypatch.setattr(bench, "WIDENINGS", 1)
    points = [bench.Point(0.05, SWITCH_LOAD, bench.first_window(0.05, SWITCH_LOAD))]
    with pytest.raises(BetweenPointsError, match="not settled at 0.05 ns and 0.02 pF in a 0.533333 ns window"):
        bench.run_state(switch_corner(tmp_path), SWITCH, "A", (), points, tmp_path / "A")


# the whole bench
def test_bench_on_extracted_xor(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["worst_ratio", "misses", "rows", "worst_delay_error_pct", "worst_transition_error_pct"]
    table = (tmp_path / "run" / "between_points.txt").read_text().splitlines()
    assert table[0].startswith("# Generated by benches/between_points.py")
    rows = [line.split() for line in table[2:]]
    # six groups and four tables, each at the centres of the kit's six transition gaps with 10.95 fF and at
    # the four spot cases
    assert len(rows) == int(figures["rows"]) == 6 * 4 * (6 + 4)
    assert float(figures["worst_ratio"]) == pytest.approx(max(float(row[-1]) for row in rows), abs=1e-3)
    assert int(figures["misses"]) == sum(float(row[-1]) > 1 for row in rows)
    # the fixture's tables have the kit's load index, whose first gap, 1 to 23.4 fF, holds every legal load
    # on Y, and between those points they read the XOR fast
    assert int(figures["misses"]) > 0
    assert float(figures["worst_delay_error_pct"]) < -5
    assert sorted(path.name for path in (tmp_path / "run").iterdir() if path.is_dir()) == [
        "A_B0", "A_B1", "B_A0", "B_A1"]


def test_missing_netlist_fails(tmp_path):
    result = run_bench(tmp_path, netlist=None)
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST is not set" in result.stderr
    assert result.stdout == ""
