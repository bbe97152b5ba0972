import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))

import chain  # noqa: E402
from chain import CHAIN, KIT, STAGE, ChainError, Row  # noqa: E402

GOOD = CASES / "chain_sta_good.txt"
KEYS = [("b01", "rise", "y2"), ("b01", "fall", "restored")]
STAGE_REPORT = CASES / "chain_sta_stage.txt"
STAGE_KEYS = [("b1", "fall", "y"), ("b0", "rise", "restored")]
BUFFER_ROW = "   0.10840    0.10840 v strong/X (sg13g2_buf_4)\n"
KIT_REPORT = CASES / "chain_sta_kit.txt"
KIT_INPUT_ROW = "   0.00000    0.00000 ^ kit_in (in)\n"


def expected(keys=KEYS, bench=CHAIN):
    every = chain.expected_reports(bench)
    return {key: every[key] for key in keys}


# OpenSTA reports
def test_good_report():
    assert chain.read_reports(CHAIN, GOOD.read_text(), expected()) == {KEYS[0]: 0.20870, KEYS[1]: 0.52427}


def test_stage_report_takes_y_from_a():
    found = chain.read_reports(STAGE, STAGE_REPORT.read_text(), expected(STAGE_KEYS, STAGE))
    assert found == pytest.approx({STAGE_KEYS[0]: 0.13834 - 0.10840, STAGE_KEYS[1]: 0.26543})


@pytest.mark.parametrize("name, message", [
    ("chain_sta_no_path.txt", "no path for b01 fall restored"),
    ("chain_sta_garbled.txt", "can't read '0.06255    0.14765 first/Y"),
])
def test_bad_report_fails(name, message):
    with pytest.raises(ChainError, match=message):
        chain.read_reports(CHAIN, (CASES / name).read_text(), expected())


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
        chain.read_reports(CHAIN, edit(GOOD.read_text()), expected())


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(BUFFER_ROW, ""), r"b1 fall y: the path does not pass strong/X \(\w+\) falling once"),
    (lambda text: text.replace("v strong/X", "^ strong/X"), "does not pass strong/X .* falling"),
    (lambda text: text.replace(BUFFER_ROW, BUFFER_ROW * 2), "falling once"),
    (lambda text: text.replace("kawa_xor2tg_1 stage,", "kawa_xor2tg_1 chain,"), "does not begin with"),
    (lambda text: text.replace("stage report b1", "chain report b1"), "missing: b1 fall y"),
], ids=["no_reference", "reference_edge", "reference_twice", "chain_header", "chain_marker"])
def test_edited_stage_report_fails(edit, message):
    with pytest.raises(ChainError, match=message):
        chain.read_reports(STAGE, edit(STAGE_REPORT.read_text()), expected(STAGE_KEYS, STAGE))


def test_kit_report():
    found = chain.read_reports(KIT, KIT_REPORT.read_text(), chain.expected_reports(KIT))
    assert found == {("b", "rise", "a"): 0.11444, ("b", "rise", "restored"): 0.16493,
                     ("b", "fall", "a"): 0.10143, ("b", "fall", "restored"): 0.15756}


def drop_report(text, marker):
    """text without the report under marker."""
    start = text.index(marker)
    end = text.index("kit report", start + len(marker))
    return text[:start] + text[end:]


@pytest.mark.parametrize("edit, message", [
    (lambda text: drop_report(text, "kit report b fall a\n"), "missing: b fall a; unexpected: none"),
    (lambda text: text.replace("0.16493 v restore/Y (sg13g2_inv_1)", "0.16493 v"), "can't read '0.05048    0.16493 v'"),
    (lambda text: text.replace(KIT_INPUT_ROW, ""), "b rise a: the path does not start with the input rise"),
    (lambda text: text.replace("^ restored (out)", "v restored (out)"),
     "falling at 0.15756, expected restored rising"),
    (lambda text: text.replace("kit report b rise a", "kit report b0 rise a"),
     "missing: b rise a; unexpected: b0 rise a"),
    (lambda text: text.replace("of the kit path,", "of the kawa_xor2tg_1 stage,"), "does not begin with"),
    (lambda text: text.replace("kit report b fall restored\n", "kit report b fall restored\nNo paths found.\n"),
     "no path for b fall restored"),
], ids=["missing", "garbled", "no_input", "edge", "side_state", "stage_header", "no_path"])
def test_edited_kit_report_fails(edit, message):
    with pytest.raises(ChainError, match=message):
        chain.read_reports(KIT, edit(KIT_REPORT.read_text()), chain.expected_reports(KIT))


def test_report_left_out_fails():
    with pytest.raises(ChainError, match="missing: b11 rise y2"):
        chain.read_reports(CHAIN, GOOD.read_text(), expected(KEYS + [("b11", "rise", "y2")]))


@pytest.mark.parametrize("bench, count", [(CHAIN, 16), (STAGE, 8), (KIT, 4)])
def test_script_asks_for_every_report(bench, count):
    text = chain.script(bench, ["kit.lib", "ours.lib"], f"{bench.name}.v")
    marker = f'puts "{bench.name} report '
    asked = {tuple(line.split('"')[1].split()[2:]) for line in text.splitlines() if marker in line}
    assert asked == set(chain.expected_reports(bench))
    assert len(asked) == count


def test_stage_reference_is_the_buffer_output():
    every = chain.expected_reports(STAGE)
    assert every["b0", "rise", "y"] == ("strong/X (sg13g2_buf_4)", True, True)
    assert every["b1", "rise", "y"] == ("strong/X (sg13g2_buf_4)", True, False)
    assert every["b1", "fall", "restored"] == ("stage_in (in)", False, False)


def test_kit_references_are_the_input():
    assert chain.expected_reports(KIT) == {("b", "rise", "a"): ("kit_in (in)", True, True),
                                           ("b", "rise", "restored"): ("kit_in (in)", True, False),
                                           ("b", "fall", "a"): ("kit_in (in)", False, False),
                                           ("b", "fall", "restored"): ("kit_in (in)", False, True)}


def test_undriven_net_fails():
    with pytest.raises(ChainError, match="no instance of the stage drives b2"):
        chain.driven_at(STAGE, "b2")


# logic of the paths
@pytest.mark.parametrize("state, edge, y2", [((0, 0), "rise", 0), ((0, 1), "rise", 1), ((1, 0), "fall", 0),
                                             ((1, 1), "fall", 1)])
def test_levels(state, edge, y2):
    levels = chain.levels(CHAIN, state, edge)
    assert (levels["y2"], levels["restored"]) == (y2, 1 - y2)


@pytest.mark.parametrize("state, edge, y", [((0,), "rise", 1), ((1,), "rise", 0), ((0,), "fall", 0),
                                            ((1,), "fall", 1)])
def test_stage_levels(state, edge, y):
    levels = chain.levels(STAGE, state, edge)
    assert (levels["a"], levels["b1"], levels["y"], levels["restored"]) == (edge == "rise", state[0], y, 1 - y)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_kit_levels(edge):
    levels = chain.levels(KIT, (), edge)
    assert (levels["a"], levels["restored"], levels["spare4"]) == (edge == "rise", edge == "fall", edge == "rise")


# measurement
def waves(vdd, shift, bench=CHAIN, state=(0, 0), step=0.01, fall_step=0.02, late="restored"):
    """Straight ramps: the input at 0.2 and 4.2 ns, each later net step (rising input) or fall_step (falling input)
    after the one before, late shifted further."""
    time = np.arange(0, 8.2001, 0.005)
    columns = []
    for index, net in enumerate(bench.waves):
        rise_start, fall_start = 0.2 + step * index, 4.2 + fall_step * index
        if net == late:
            rise_start, fall_start = rise_start + shift, fall_start + shift
        up = np.clip((time - rise_start) / 0.1, 0, 1) - np.clip((time - fall_start) / 0.1, 0, 1)
        low_first = chain.levels(bench, state, "fall")[net] == 0
        columns.append(vdd * (up if low_first else 1 - up))
    return np.column_stack([time * 1e-9] + columns)


# Rise and fall delays differ, so an exchanged edge fails.
def test_delays_interpolate():
    found = chain.delays(CHAIN, waves(1.2, 0.0), 1.2, (0, 0))
    assert found == pytest.approx({("rise", "y2"): 0.03, ("rise", "restored"): 0.04,
                                   ("fall", "y2"): 0.06, ("fall", "restored"): 0.08})


@pytest.mark.parametrize("state", [(0,), (1,)])
def test_stage_delays_take_y_from_a(state):
    found = chain.delays(STAGE, waves(1.08, 0.05, STAGE, state, late="a"), 1.08, state)
    assert found == pytest.approx({("rise", "y"): 0.01 - 0.05, ("rise", "restored"): 0.03,
                                   ("fall", "y"): 0.02 - 0.05, ("fall", "restored"): 0.06})


def test_kit_delays():
    found = chain.delays(KIT, waves(1.2, 0.05, KIT, ()), 1.2, ())
    assert found == pytest.approx({("rise", "a"): 0.01, ("rise", "restored"): 0.02 + 0.05,
                                   ("fall", "a"): 0.02, ("fall", "restored"): 0.04 + 0.05})


def test_unsettled_output_fails():
    with pytest.raises(ChainError, match="restored has not settled"):
        chain.delays(CHAIN, waves(1.2, 3.95), 1.2, (0, 0))


def test_unsettled_stage_output_fails():
    with pytest.raises(ChainError, match="y has not settled"):
        chain.delays(STAGE, waves(1.2, 3.95, STAGE, (0,), late="y"), 1.2, (0,))


def test_unsettled_kit_output_fails():
    with pytest.raises(ChainError, match="restored has not settled at 0 by 4.2 ns after the input rises"):
        chain.delays(KIT, waves(1.2, 3.95, KIT, ()), 1.2, ())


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


@pytest.mark.parametrize("gaps, worst", [((2.9, -13.0), 2.9), ((-13.0, 2.9), 2.9), ((-13.0, -11.7), -11.7),
                                         ((-11.7, -13.0), -11.7)])
def test_stage_worst_is_the_greatest_gap(gaps, worst):
    rows = [Row("slow_1p08V_125C", (n,), "fall", "y", 0.1 * (1 + gap / 100), 0.1) for n, gap in enumerate(gaps)]
    rows.append(Row("slow_1p08V_125C", (0,), "rise", "restored", 0.5, 0.1))
    assert chain.worst(rows, "y").gap == pytest.approx(worst)


def test_worst_without_rows_fails():
    with pytest.raises(ChainError, match="no delays at y2"):
        chain.worst([Row("typ_1p20V_25C", (0, 0), "rise", "restored", 0.3, 0.2)], "y2")


def test_stage_table():
    rows = [Row("typ_1p20V_25C", (1,), "fall", "y", 0.0326, 0.0299),
            Row("typ_1p20V_25C", (1,), "fall", "restored", 0.1741, 0.2229)]
    header, line = chain.table(STAGE, rows).splitlines()
    assert header.split()[:3] == ["corner", "B", "edge"]
    assert line.split() == ["typ_1p20V_25C", "1", "fall", "32.6", "29.9", "9.0", "174.1", "222.9", "-21.9"]


def test_kit_table():
    rows = [Row("slow_1p08V_125C", (), "rise", "a", 0.1100, 0.1000),
            Row("slow_1p08V_125C", (), "rise", "restored", 0.1500, 0.2000)]
    header, line = chain.table(KIT, rows).splitlines()
    assert header.split()[:3] == ["corner", "edge", "ngspice"]
    assert line.split() == ["slow_1p08V_125C", "rise", "110.0", "100.0", "10.0", "150.0", "200.0", "-25.0"]


# inputs
def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SystemExit, match="kawa_carry_typ_1p20V_25C.lib is missing; characterise the library first"):
        chain.main(tmp_path)


TYP = chain.spice.CORNERS["typ_1p20V_25C"]


def test_kit_path_reads_the_kit_liberty_alone(tmp_path):
    assert [path.name for path in chain.libraries(KIT, tmp_path, TYP)] == ["sg13g2_stdcell_typ_1p20V_25C.lib"]


def test_stage_reads_both_libraries(tmp_path):
    ours = tmp_path / "build" / "lib" / "kawa_carry_typ_1p20V_25C.lib"
    ours.parent.mkdir(parents=True)
    ours.write_text("library (kawa_carry_typ_1p20V_25C) {}\n")
    found = chain.libraries(STAGE, tmp_path, TYP)
    assert [path.name for path in found] == ["sg13g2_stdcell_typ_1p20V_25C.lib", ours.name]


def test_stage_without_our_liberty_fails(tmp_path):
    with pytest.raises(ChainError, match="kawa_carry_typ_1p20V_25C.lib is missing; characterise the library first"):
        chain.libraries(STAGE, tmp_path, TYP)


def test_kit_path_without_the_kit_liberty_fails(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ChainError, match="sg13g2_stdcell_typ_1p20V_25C.lib is missing; PDK_ROOT must hold"):
        chain.libraries(KIT, tmp_path, TYP)


def test_kit_deck_holds_the_kit_cells_alone():
    cells = {chain.CELL: ("xor.spice", ["Y", "A", "B", "VDD", "VSS"]),
             chain.INVERTER: ("inv.spice", ["Y", "A", "VDD", "VSS"]),
             chain.BUFFER: ("buf.spice", ["A", "X", "VDD", "VSS"])}
    lines = chain.deck(KIT, TYP, (), cells).splitlines()
    assert lines[0] == "* Generated by benches/chain.py, kit path at typ_1p20V_25C"
    assert [line for line in lines if line.startswith(".include")] == [".include inv.spice", ".include buf.spice"]
    assert "xstrong kit_in a VDD VSS sg13g2_buf_4" in lines
    assert "xrestore restored a VDD VSS sg13g2_inv_1" in lines
    assert not any(chain.CELL in line for line in lines)


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "sg13g2_inv_1.spice").write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    with pytest.raises(ChainError, match="kawa_xor2tg_1.spice is missing; signoff extract"):
        chain.netlists(tmp_path)


def write_netlists(folder, cells):
    folder.mkdir(parents=True, exist_ok=True)
    for name, ports in cells.items():
        (folder / f"{name}.spice").write_text(f".subckt {name} {ports}\n.ends\n")


def test_missing_buffer_netlist_fails(tmp_path):
    write_netlists(tmp_path / "build" / "extracted",
                   {"kawa_xor2tg_1": "Y A B VDD VSS", "sg13g2_inv_1": "Y A VDD VSS"})
    with pytest.raises(ChainError, match="sg13g2_buf_4.spice is missing; signoff extract .* sg13g2_buf_4 writes it"):
        chain.netlists(tmp_path)


def test_buffer_with_wrong_ports_fails(tmp_path):
    write_netlists(tmp_path / "build" / "extracted",
                   {"kawa_xor2tg_1": "Y A B VDD VSS", "sg13g2_inv_1": "Y A VDD VSS", "sg13g2_buf_4": "Y A VDD VSS"})
    with pytest.raises(ChainError, match="sg13g2_buf_4 has the ports Y A VDD VSS, expected A VDD VSS X"):
        chain.netlists(tmp_path)


def test_netlist_without_subcircuit_fails(tmp_path):
    folder = tmp_path / "build" / "extracted"
    folder.mkdir(parents=True)
    (folder / "kawa_xor2tg_1.spice").write_text(".subckt other Y A B VDD VSS\n.ends\n")
    with pytest.raises(ChainError, match="no subcircuit kawa_xor2tg_1"):
        chain.netlists(tmp_path)
