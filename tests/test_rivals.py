import math
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))

import rivals  # noqa: E402
from rivals import RivalsError  # noqa: E402

from kawa import extracted  # noqa: E402
from kawa.char import logic, spice  # noqa: E402

TYP = spice.CORNERS["typ_1p20V_25C"]
CELLS = CASES / "rivals_cells.spice"
DRIVER = "kawa_case_rival_drive"
INVERTING = logic.Function({"Y": "~A"}, ["A"])
PASSING = logic.Function({"Y": "A"}, ["A"])


def run(cell, function, folder, path=CELLS):
    """Both edges of A on one case cell behind the ideal driver, by output edge."""
    found = {DRIVER: (CELLS.resolve(), extracted.ports(CELLS, DRIVER)),
             cell: (path.resolve(), extracted.ports(path, cell))}
    bench = rivals.single(rivals.our_side(function, cell), function)
    events = rivals.simulate(bench, TYP, "A", [{}], found, folder, inverter=DRIVER)
    return {("rise" if event["outputs"]["Y"]["rising"] else "fall"): event for event in events}


# measurement on ngspice runs
def test_switch_into_rc(tmp_path):
    events = run("kawa_case_rival_rc", INVERTING, tmp_path)
    for edge, resistance in (("rise", 10e3), ("fall", 5e3)):
        tau = resistance * (15e-15 + rivals.WIRE) * 1e9
        output = events[edge]["outputs"]["Y"]
        assert output["delay"] == pytest.approx(math.log(2) * tau, rel=0.02)
        assert output["slew"] == pytest.approx(math.log(4) * tau, rel=0.02)
    assert events["rise"]["edge"] == "fall"


def on_currents(folder):
    """Saturation current of the n and p device of the schematic inverter, from one operating point."""
    vdd = TYP.vdd
    deck = "\n".join([spice.header(TYP, "on-currents of kawa_case_rival_inv"), f".include {CELLS.resolve()}",
                      f"vdd vdd 0 {vdd:g}", f"vhigh high 0 {vdd:g}", "vlow low 0 0",
                      "xn high vdd vdd 0 kawa_case_rival_inv", "xp low 0 vdd 0 kawa_case_rival_inv",
                      ".control", "op", "echo current 0 $&i(vhigh) $&i(vlow)", "quit", ".endc", ".end", ""])
    log = spice.run(folder, deck)
    return [abs(value) for value in spice.read_echo(log, "current", 2)[0]]


def test_one_stage_against_hand_calculation(tmp_path):
    n_current, p_current = on_currents(tmp_path / "op")
    events = run("kawa_case_rival_stage", INVERTING, tmp_path / "stage")
    load = 20e-15 + rivals.WIRE
    for edge, current in (("fall", n_current), ("rise", p_current)):
        hand = math.log(2) * TYP.vdd / current * load * 1e9
        assert 0.5 < events[edge]["outputs"]["Y"]["delay"] / hand < 2


def test_pass_load_counted_through_the_driver(tmp_path):
    events = run("kawa_case_rival_pass", PASSING, tmp_path)
    load = (30e-15 + rivals.WIRE) * TYP.vdd ** 2
    assert events["rise"]["energy"] == pytest.approx(load, rel=0.1)
    assert abs(events["rise"]["own_energy"]) < 0.1 * load


# failures
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RivalsError, match="sg13g2_inv_1.spice is missing; extract it"):
        rivals.netlist(tmp_path / "sg13g2_inv_1.spice", "sg13g2_inv_1", "extract it")


def test_netlist_without_resistor_fails(tmp_path):
    with pytest.raises(RivalsError, match="kawa_case_rival_rc has no resistor"):
        rivals.netlist(CELLS, "kawa_case_rival_rc", "")
    wired = tmp_path / "kawa_case_rival_rc.spice"
    wired.write_text(CELLS.read_text() + "\nRw0 A n 1\n")
    assert rivals.netlist(wired, "kawa_case_rival_rc", "")[1] == ("Y", "A", "VDD", "VSS")


def test_failed_run_fails(tmp_path):
    with pytest.raises(RivalsError, match="ngspice failed"):
        run("kawa_case_rival_broken", INVERTING, tmp_path, CASES / "rivals_broken.spice")


def edge_file(tmp_path, rows):
    path = tmp_path / "s0_rise.txt"
    path.write_text("".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))
    return path


def bench():
    return rivals.single(rivals.our_side(INVERTING, "kawa_case_rival_rc"), INVERTING)


def test_garbled_data_fails(tmp_path):
    path = edge_file(tmp_path, [[0, 0, 1.2, 0, 0, 0, 0], [1e-9, 1.2, 0, 0, 0, 0, 0]])
    path.write_text(path.read_text() + "1.5e-9 0.6 nan? 0 0 0 0\n")
    with pytest.raises(RivalsError, match="s0_rise.txt.*can't read"):
        rivals.read_edge(bench(), "A", {}, "rise", TYP.vdd, path)


def test_stuck_output_fails(tmp_path):
    rows = [[time * 1e-9, 1.2 * min(max((time - 0.1) / 0.04, 0), 1), 1.2, 0, 0, 0, 0]
            for time in (0, 0.1, 0.12, 0.14, 1.0, 2.1)]
    with pytest.raises(RivalsError, match="Y has not settled at 0 by 2.1 ns after A rises"):
        rivals.read_edge(bench(), "A", {}, "rise", TYP.vdd, edge_file(tmp_path, rows))


def test_ratio_fails_on_nothing():
    with pytest.raises(RivalsError, match="can't compare"):
        rivals.ratio(1.0, 0.0)


# figures
def event(pin, state, edge, delay, energy=1e-15, rising=True):
    return {"pin": pin, "state": state, "edge": edge, "energy": energy, "own_energy": energy, "capacitance": 1e-15,
            "outputs": {"Y": {"rising": rising, "delay": delay, "slew": 0.05}}}


@pytest.mark.parametrize("first, second", [(0.150, 0.210), (0.210, 0.150)])
def test_worst_state(first, second):
    events = [event("A", {"B": 0}, "rise", first), event("A", {"B": 1}, "rise", second)]
    found = rivals.spread(events, lambda item: item["outputs"]["Y"]["delay"], 1e3)
    assert found == {"worst": 210.0, "mean": 180.0, "worst_at": f"B={int(second > first)}, A rise"}


def test_figures_keep_edges_apart():
    events = [event("A", {"B": 0}, "rise", 0.120, 2e-15), event("A", {"B": 0}, "fall", 0.180, 4e-15, False),
              event("A", {"B": 1}, "rise", 0.200, 6e-15, False), event("A", {"B": 1}, "fall", 0.100, 8e-15)]
    arcs, capacitances = rivals.figures(events, str)
    arc = arcs["A to Y"]
    assert (arc["delay"]["worst"], arc["delay"]["mean"]) == (200.0, 150.0)
    assert (arc["delay_rise"]["worst"], arc["delay_fall"]["worst"]) == (120.0, 200.0)
    assert (arc["energy"]["mean"], arc["energy"]["worst"]) == (5.0, 8.0)
    assert capacitances["A"]["worst"] == 1.0


# logic of the benches
def test_chain_propagates():
    function = logic.Function({"CO": "(A & B) | (A & CI) | (B & CI)", "S": "A ^ B ^ CI"}, ["A", "B", "CI"])
    chain = rivals.chain(rivals.KIT_ADDER, function, ("CI", "CO"))
    assert rivals.propagating(function, ("CI", "CO")) == [{"A": 0, "B": 1}, {"A": 1, "B": 0}]
    assert "CI1" in chain.inputs and "CI2" not in chain.inputs
    assert chain.measured == ("CO4", "S4")
    state = rivals.chain_states(chain, ("CI", "CO"))[0]
    assert rivals.levels(chain, {**state, "CI1": 1})["CO4"] == 1
    assert ("carry2", "sg13g2_mux2_1", {"S": "p2", "A0": "A2", "A1": "CO1", "X": "CO2"}) in chain.parts()


# the run's commit
def test_commit_ignores_the_report_alone(tmp_path):
    def git(*words):
        subprocess.run(["git", "-c", "user.name=kawa-carry", "-c", "user.email=dev@kawa-carry.invalid", *words],
                       cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "README.md").write_text("kawa\n")
    git("add", "README.md")
    git("commit", "-q", "-m", "first")
    (tmp_path / "doc").mkdir()
    (tmp_path / rivals.DOC).write_text("report\n")
    assert not rivals.commit(tmp_path).endswith("with uncommitted changes")
    (tmp_path / "README.md").write_text("kawa-carry\n")
    assert rivals.commit(tmp_path).endswith(" with uncommitted changes")
