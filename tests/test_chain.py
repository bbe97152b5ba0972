import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))

import chain  # noqa: E402
from chain import ChainError, Row  # noqa: E402

GOOD = CASES / "chain_sta_good.txt"
KEYS = [("b01", "rise", "y2"), ("b01", "fall", "restored")]


def expected(keys=KEYS):
    every = chain.expected_reports()
    return {key: every[key] for key in keys}


# OpenSTA reports
def test_good_report():
    assert chain.read_reports(GOOD.read_text(), expected()) == {KEYS[0]: 0.20870, KEYS[1]: 0.52427}


@pytest.mark.parametrize("name, message", [
    ("chain_sta_no_path.txt", "no path for b01 fall restored"),
    ("chain_sta_garbled.txt", "can't read '0.06255    0.14765 first/Y"),
])
def test_bad_report_fails(name, message):
    with pytest.raises(ChainError, match=message):
        chain.read_reports((CASES / name).read_text(), expected())


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("chain reports done\n", ""), "ends before the last report"),
    (lambda text: text.replace("chain report b01 fall", "Error: sta.tcl line 9, unknown pin\nchain report b01 fall"),
     "OpenSTA: Error: sta.tcl line 9"),
    (lambda text: text.replace("# OpenSTA reports", "# Other reports"), "does not begin with"),
    (lambda text: text.replace("chain report b01 fall restored", "chain report b01 rise y2"), "appears twice"),
    (lambda text: text.replace("^ y2 (out)", "v y2 (out)"), "falling at 0.2087, expected y2 rising"),
    (lambda text: text + "Warning: late line\n", "OpenSTA: Warning"),
], ids=["truncated", "error", "header", "twice", "edge", "after"])
def test_edited_report_fails(edit, message):
    with pytest.raises(ChainError, match=message):
        chain.read_reports(edit(GOOD.read_text()), expected())


def test_report_left_out_fails():
    with pytest.raises(ChainError, match="missing: b11 rise y2"):
        chain.read_reports(GOOD.read_text(), expected(KEYS + [("b11", "rise", "y2")]))


def test_script_asks_for_every_report():
    text = chain.script(["kit.lib", "ours.lib"], "chain.v")
    asked = {tuple(line.split('"')[1].split()[2:]) for line in text.splitlines() if 'puts "chain report ' in line}
    assert asked == set(chain.expected_reports())
    assert len(asked) == 16


# logic of the path
@pytest.mark.parametrize("state, edge, y2", [((0, 0), "rise", 0), ((0, 1), "rise", 1), ((1, 0), "fall", 0),
                                             ((1, 1), "fall", 1)])
def test_levels(state, edge, y2):
    levels = chain.levels(state, edge)
    assert (levels["y2"], levels["restored"]) == (y2, 1 - y2)


# measurement
def waves(vdd, shift):
    """Straight ramps: the input at 0.2 ns, each later net 10 ps after the one before, the last shifted."""
    time = np.arange(0, 8.2001, 0.005)
    columns = []
    for index, net in enumerate(chain.WAVES):
        rise_start, fall_start = 0.2 + 0.01 * index, 4.2 + 0.01 * index
        if net == "restored":
            rise_start, fall_start = rise_start + shift, fall_start + shift
        up = np.clip((time - rise_start) / 0.1, 0, 1) - np.clip((time - fall_start) / 0.1, 0, 1)
        low_first = chain.levels((0, 0), "fall")[net] == 0
        columns.append(vdd * (up if low_first else 1 - up))
    return np.column_stack([time * 1e-9] + columns)


def test_delays_interpolate():
    found = chain.delays(waves(1.2, 0.0), 1.2, (0, 0))
    assert found == pytest.approx({("rise", "y2"): 0.03, ("rise", "restored"): 0.04,
                                   ("fall", "y2"): 0.03, ("fall", "restored"): 0.04})


def test_unsettled_output_fails():
    with pytest.raises(ChainError, match="restored has not settled"):
        chain.delays(waves(1.2, 3.95), 1.2, (0, 0))


# gaps
def test_gap():
    assert chain.gap_pct(0.3, 0.2) == pytest.approx(50)
    assert chain.gap_pct(0.2, 0.3) == pytest.approx(-100 / 3)
    assert chain.gap_pct(0.2, 1e-6) > 0


@pytest.mark.parametrize("spice_delay, sta_delay", [(0.2, 0.0), (0.2, -0.1), (0.0, 0.2), (0.2, float("nan"))])
def test_gap_fails(spice_delay, sta_delay):
    with pytest.raises(ChainError, match="can't compare"):
        chain.gap_pct(spice_delay, sta_delay)


@pytest.mark.parametrize("delays, worst", [((0.25, 0.22), 0.25), ((0.22, 0.25), 0.25),
                                           ((0.15, 0.18), 0.18), ((0.18, 0.15), 0.18)])
def test_worst_is_the_greatest_gap(delays, worst):
    rows = [Row("typ_1p20V_25C", (0, n), "rise", "y2", delay, 0.2) for n, delay in enumerate(delays)]
    rows.append(Row("typ_1p20V_25C", (1, 1), "rise", "restored", 0.9, 0.2))
    assert chain.worst(rows, "y2").spice == worst


def test_worst_without_rows_fails():
    with pytest.raises(ChainError, match="no delays at y2"):
        chain.worst([Row("typ_1p20V_25C", (0, 0), "rise", "restored", 0.3, 0.2)], "y2")


# inputs
def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SystemExit, match="kawa_carry_typ_1p20V_25C.lib is missing; characterise the library first"):
        chain.main(tmp_path)


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "sg13g2_inv_1.spice").write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    with pytest.raises(ChainError, match="kawa_xor2tg_1.spice is missing; signoff extract"):
        chain.netlists(tmp_path)


def test_netlist_without_subcircuit_fails(tmp_path):
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True)
    (folder / "kawa_xor2tg_1.spice").write_text(".subckt other Y A B VDD VSS\n.ends\n")
    with pytest.raises(ChainError, match="holds no subcircuit kawa_xor2tg_1"):
        chain.netlists(tmp_path)
