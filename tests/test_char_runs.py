import shutil

import pytest

from kawa.char import logic, runs, spice
from kawa.char.runs import CharError

from conftest import CASES

TYPICAL = spice.CORNERS["typ_1p20V_25C"]
BUFFER = logic.Function({"Y": "A"}, ["A"])
AND = logic.Function({"Y": "A & B"}, ["A", "B"])

CAPACITOR = runs.Cell("kawa_case_capacitor", CASES / "char_capacitor.spice", ("Y", "A", "B", "VDD", "VSS"),
                      ("A", "B"), ("Y",))
RESISTOR = runs.Cell("kawa_case_resistor", CASES / "char_resistor.spice", ("Y", "A", "B", "VDD", "VSS"),
                     ("A", "B"), ("Y",))


def rc(name):
    return runs.Cell(f"kawa_case_rc_{name}", CASES / "char_rc.spice", ("Y", "A", "VDD", "VSS"), ("A",), ("Y",))


# pin capacitance
@pytest.fixture(scope="module")
def capacitor_run(tmp_path_factory):
    return runs.capacitance_run(CAPACITOR, AND, TYPICAL, tmp_path_factory.mktemp("capacitor"))


@pytest.mark.parametrize("pin, state, farads", [
    ("A", (("B", 0),), 10e-15), ("A", (("B", 1),), 10e-15),
    ("B", (("A", 0),), 4e-15), ("B", (("A", 1),), 4e-15),
])
def test_known_capacitor_on_both_edges(capacitor_run, pin, state, farads):
    found, _ = capacitor_run
    assert found[pin, state]["rise"] == pytest.approx(farads, rel=0.02)
    assert found[pin, state]["fall"] == pytest.approx(farads, rel=0.02)


def test_settled_pin_runs_once(capacitor_run):
    found, transients = capacitor_run
    assert len(found) == 4
    assert transients == 4 * len(runs.EDGES)


def test_tail_just_inside_settles_in_the_last_window(tmp_path):
    found, transients = runs.capacitance_run(rc("inside"), BUFFER, TYPICAL, tmp_path)
    assert transients == (runs.WIDENINGS + 1) * len(runs.EDGES)
    assert found["A", ()]["rise"] == pytest.approx(10e-15, rel=0.02)
    assert found["A", ()]["fall"] == pytest.approx(10e-15, rel=0.02)


def test_tail_just_past_fails(tmp_path):
    with pytest.raises(CharError, match=r"kawa_case_rc_past A with no side input: the tail of the rise still "
                                        r"moves by 0\.00\d+ of its charge in a window of 5\.84 ns after 3 widenings"):
        runs.capacitance_run(rc("past"), BUFFER, TYPICAL, tmp_path)


def test_steady_current_is_no_moving_tail(tmp_path):
    found, transients = runs.capacitance_run(rc("leaky"), BUFFER, TYPICAL, tmp_path)
    assert transients == len(runs.EDGES)
    assert found["A", ()]["rise"] == pytest.approx(10e-15, rel=0.02)
    assert found["A", ()]["fall"] == pytest.approx(10e-15, rel=0.02)


def test_one_widening_fewer_fails_the_inside_case(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "WIDENINGS", runs.WIDENINGS - 1)
    with pytest.raises(CharError, match="in a window of 2.92 ns after 2 widenings"):
        runs.capacitance_run(rc("inside"), BUFFER, TYPICAL, tmp_path)


@pytest.mark.parametrize("name, edge", [("slow_fall", "fall"), ("slow_rise", "rise")])
def test_either_edge_alone_fails(tmp_path, name, edge):
    with pytest.raises(CharError, match=f"the tail of the {edge} still moves by"):
        runs.capacitance_run(rc(name), BUFFER, TYPICAL, tmp_path)


def fake_run(waveform):
    """A stand-in for spice.run that leaves waveform, or nothing, as both edges' data."""
    def run(folder, deck, name="run"):
        folder.mkdir(parents=True, exist_ok=True)
        if waveform is not None:
            for edge in runs.EDGES:
                shutil.copy(waveform, folder / f"p0_{edge}.txt")
        return ""
    return run


@pytest.mark.parametrize("waveform, message", [
    (CASES / "char_capacitance_garbled.txt", r"A_B0/pass0: p0_rise\.txt:3: can't read"),
    (None, r"A_B0/pass0: ngspice wrote no p0_rise\.txt"),
    (CASES / "char_capacitance_reversed.txt",
     r"A_B0/pass0/p0_rise\.txt: the source of A delivered -7\.3e-16 C on the rise"),
], ids=["garbled", "missing", "reversed"])
def test_bad_waveform_fails(tmp_path, monkeypatch, waveform, message):
    monkeypatch.setattr(spice, "run", fake_run(waveform))
    with pytest.raises(CharError, match=message):
        runs.capacitance_run(CAPACITOR, AND, TYPICAL, tmp_path)


# leakage
def test_resistor_leakage_in_every_state(tmp_path):
    found, count = runs.leakage_run(RESISTOR, AND, TYPICAL, tmp_path)
    assert count == 4
    assert set(found) == set(AND.states())
    for power in found.values():
        assert power == pytest.approx(TYPICAL.vdd ** 2 / 100e3, rel=1e-5)


@pytest.mark.parametrize("dropped", [0, 3])
def test_leakage_state_missing_from_the_log_fails(tmp_path, monkeypatch, dropped):
    real = spice.run

    def run(folder, deck, name="run"):
        log = real(folder, deck, name)
        return "\n".join(line for line in log.splitlines() if not line.startswith(f"leakage {dropped} "))

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(CharError, match="kawa_case_resistor: the leakage run printed 3 of 4 states"):
        runs.leakage_run(RESISTOR, AND, TYPICAL, tmp_path)
