import json
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from kawa import probe
from kawa.probe import ProbeError

from conftest import CASES, ROOT

SUMMARY = ROOT / "flow" / "probe" / "summary.tcl"
NETLIST = ROOT / "flow" / "probe" / "probe.v"


def tcl(tmp_path, command):
    """Run one command after summary.tcl in OpenROAD's own Tcl, and give back (ok, result)."""
    script = tmp_path / "run.tcl"
    script.write_text(
        f"source {{{SUMMARY}}}\n"
        f"if {{[catch {{{command}}} result]}} {{ puts \"FAILED: $result\" }} else {{ puts \"PASSED: $result\" }}\n")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True)
    verdicts = [line for line in done.stdout.splitlines() if line.startswith(("PASSED: ", "FAILED: "))]
    assert done.returncode == 0 and len(verdicts) == 1, done.stdout + done.stderr
    ok, _, result = verdicts[0].partition(": ")
    return ok == "PASSED", result


# report counts
@pytest.mark.parametrize("case, count", [
    ("probe_drc_clean.rpt", 0),
    ("probe_drc_one.rpt", 1),
    ("probe_drc_two.rpt", 2),
])
def test_report_count(tmp_path, case, count):
    assert tcl(tmp_path, f"drc_report_count {{{CASES / case}}}") == (True, str(count))


@pytest.mark.parametrize("case, message", [
    ("probe_drc_garbled.rpt", "line 3 is not part of a violation entry"),
    ("probe_drc_cut.rpt", "ends inside a violation entry"),
    ("probe_drc_missing.rpt", "no detailed-routing report"),
])
def test_bad_report_fails(tmp_path, case, message):
    ok, result = tcl(tmp_path, f"drc_report_count {{{CASES / case}}}")
    assert not ok and message in result


# wire length from the router's log
def read_then(case, command):
    return f"set stream [open {{{CASES / case}}}]; set text [read $stream]; close $stream; {command} $text"


@pytest.mark.parametrize("case, length", [
    ("probe_route_rising.txt", "1133"),
    ("probe_route_falling.txt", "1133.5"),
])
def test_last_wire_length_wins(tmp_path, case, length):
    assert tcl(tmp_path, read_then(case, "drt_wire_length")) == (True, length)


@pytest.mark.parametrize("case, message", [
    ("probe_route_none.txt", "gives no total wire length"),
    ("probe_route_garbled.txt", "garbled wire length: Total wire length = 11x3 um."),
])
def test_bad_wire_length_fails(tmp_path, case, message):
    ok, result = tcl(tmp_path, read_then(case, "drt_wire_length"))
    assert not ok and message in result


# violations by iteration from the router's log
@pytest.mark.parametrize("case, counts", [
    ("probe_iterations_clean.txt", "12 4 7 0"),
    ("probe_iterations_one.txt", "6 2 1"),
])
def test_iteration_violations(tmp_path, case, counts):
    assert tcl(tmp_path, read_then(case, "drt_iteration_violations")) == (True, counts)


@pytest.mark.parametrize("case, message", [
    ("probe_iterations_garbled.txt", "garbled violation count: [INFO DRT-0199]   Number of violations = four."),
    ("probe_iterations_missing.txt", "iteration 2 of the router's log gives no violation count"),
    ("probe_iterations_order.txt", "names iteration 4 where 3 was due"),
    ("probe_iterations_start.txt", "garbled iteration start: [INFO DRT-0195] Start 2nd optimization iteration"),
    ("probe_route_none.txt", "shows no detailed-routing iteration"),
])
def test_bad_iterations_fail(tmp_path, case, message):
    ok, result = tcl(tmp_path, read_then(case, "drt_iteration_violations"))
    assert not ok and message in result


# verdict
def test_clean_route_passes(tmp_path):
    assert tcl(tmp_path, "routing_verdict 0 0 0") == (True, "0")


def test_one_violation_fails(tmp_path):
    ok, result = tcl(tmp_path, "routing_verdict 1 1 1")
    assert not ok and "1 detailed-routing violations remain" in result


@pytest.mark.parametrize("router, report", [(1, 0), (0, 1), (2, 1), (1, 2)])
def test_counts_that_disagree_fail(tmp_path, router, report):
    ok, result = tcl(tmp_path, f"routing_verdict {router} {report} {router}")
    assert not ok and f"router counts {router} violations and its report {report}" in result


@pytest.mark.parametrize("router, last", [(1, 0), (0, 1)])
def test_last_iteration_that_disagrees_fails(tmp_path, router, last):
    ok, result = tcl(tmp_path, f"routing_verdict {router} {router} {last}")
    assert not ok and f"router counts {router} violations and its last iteration {last}" in result


@pytest.mark.parametrize("router, report, last", [("", 0, 0), ("x", 0, 0), (0, "1.5", 0), (-1, -1, -1), (0, 0, "")])
def test_garbled_count_fails(tmp_path, router, report, last):
    ok, result = tcl(tmp_path, f"routing_verdict {{{router}}} {{{report}}} {{{last}}}")
    assert not ok and "gives no violation count" in result


# summary text
def test_summary_is_json(tmp_path):
    command = ('json_object [list name [json_string "a \\"b\\" c\\\\d"] count 3 '
               'cells [json_object [list kawa_fa_1 4 sg13g2_inv_1 4] "  "] none [json_object {}] '
               'counts [json_array {12 4 0}] one [json_array 0]]')
    script = tmp_path / "write.tcl"
    out = tmp_path / "summary.json"
    script.write_text(f"source {{{SUMMARY}}}\nset stream [open {{{out}}} w]\nputs $stream [{command}]\nclose $stream\n")
    subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], check=True,
                   capture_output=True)
    assert json.loads(out.read_text()) == {
        "name": 'a "b" c\\d', "count": 3, "cells": {"kawa_fa_1": 4, "sg13g2_inv_1": 4}, "none": {},
        "counts": [12, 4, 0], "one": [0]}


# kit-only netlist
def kit_netlist(tmp_path):
    out = tmp_path / "probe_kit.v"
    script = tmp_path / "kit.tcl"
    script.write_text(f"source {{{SUMMARY}}}\n"
                      f"set stream [open {{{NETLIST}}}]\nset text [read $stream]\nclose $stream\n"
                      f"set stream [open {{{out}}} w]\nputs $stream [kit_netlist $text]\nclose $stream\n")
    subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], check=True,
                   capture_output=True)
    return out


def instances(text):
    return re.findall(r"^\s*(\w+)\s+(\w+)\s*\(", text, re.MULTILINE)


def test_kit_netlist_keeps_ports_and_flops(tmp_path):
    ours, kit = NETLIST.read_text(), kit_netlist(tmp_path).read_text()
    for pattern in (r"^\s*module .*$", r"^\s*(?:input|output) .*$", r"^\s*sg13g2_\w+ \w+ \(.*$"):
        kept = re.findall(pattern, ours, re.MULTILINE)
        assert kept and all(line in kit.splitlines() for line in kept), pattern
    masters = [master for master, _ in instances(kit)]
    assert not [master for master in masters if master.startswith("kawa_")]
    assert masters.count("sg13g2_xor2_1") == 4 * 2 + 4 and masters.count("sg13g2_mux2_1") == 4
    assert masters.count("sg13g2_dfrbpq_1") == 26


def test_kit_adder_logic(tmp_path):
    kit = kit_netlist(tmp_path).read_text()
    assert "sg13g2_xor2_1 fa_1_p_xor (.A(a_q[1]), .B(b_q[1]), .X(fa_1_p));" in kit
    assert "sg13g2_xor2_1 fa_1_s_xor (.A(fa_1_p), .B(carry[1]), .X(sum[1]));" in kit
    assert "sg13g2_mux2_1 fa_1_co_mux (.A0(a_q[1]), .A1(carry[1]), .S(fa_1_p), .X(carry[2]));" in kit
    assert "sg13g2_xor2_1 xor_2 (.A(x_drive[2]), .B(y_drive[2]), .X(xor_y[2]));" in kit


def test_kit_netlist_links(tmp_path):
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lef"
    netlist = kit_netlist(tmp_path)
    script = tmp_path / "link.tcl"
    script.write_text(f"read_lef {{{platform / 'sg13g2_tech.lef'}}}\nread_lef {{{platform / 'sg13g2_stdcell.lef'}}}\n"
                      f"read_verilog {{{netlist}}}\nlink_design kawa_probe\n"
                      "foreach inst [[ord::get_db_block] getInsts] { puts \"kit-master [[$inst getMaster] getName]\" }\n")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    masters = re.findall(r"^kit-master (\S+)$", done.stdout, re.MULTILINE)
    assert len(masters) == 26 + 8 + 4 + 12 + 4


def test_garbled_instance_fails(tmp_path):
    ok, result = tcl(tmp_path, read_then("probe_kit_garbled.v", "kit_netlist"))
    assert not ok and "line 5 does not connect exactly the pins A B CI S CO of kawa_fa_1" in result


def test_netlist_without_our_cells_fails(tmp_path):
    ok, result = tcl(tmp_path, read_then("probe_route_none.txt", "kit_netlist"))
    assert not ok and "has no instance of our cells" in result


# off-pin check
TECH = CASES / "probe_offpin_tech.lef"
CELL = CASES / "probe_offpin_cell.lef"


def accesses(case, cell=CELL, tech=TECH):
    findings, count = probe.off_pin_accesses(CASES / case, tech, [cell])
    return [(finding.instance, finding.pin, finding.shape.split()[0]) for finding in findings], count


@pytest.mark.parametrize("case", ["probe_offpin_clean.txt", "probe_offpin_straddle.txt"])
def test_vias_on_the_pin_pass(case):
    # The clean vias touch the pin's edge, and the straddling ones lie across both rectangles of the L.
    assert accesses(case) == ([], 2)


def test_via_10_nm_off_the_pin_fails():
    assert accesses("probe_offpin_near.txt") == ([("u_n", "A", "Via1_XY"), ("u_fs", "A", "via1_case")], 2)


def test_metal1_stub_fails():
    assert accesses("probe_offpin_stub.txt") == ([("u_fs", "A", "Metal1")], 2)


def test_mirrored_instance_is_judged_mirrored():
    # u_fs's via sits where pin A would be if FS were read as N.
    assert accesses("probe_offpin_flipped.txt") == ([("u_fs", "A", "via1_case")], 2)


def test_report_names_instance_pin_and_shape():
    findings, count = probe.off_pin_accesses(CASES / "probe_offpin_stub.txt", TECH, [CELL])
    report = probe.off_pin_report(findings, count)
    assert report.splitlines() == [
        "off-pin access: u_fs A (net a_fs): Metal1 wire (0.365 6.480 0.615 6.640)",
        "off-pin accesses: 1 shapes at 1 pins of 2 instances of our cells"]


@pytest.mark.parametrize("case, cell, message", [
    ("probe_offpin_garbled.txt", CELL, "net a_n has a garbled route near '( 445 ) Via1_XY'"),
    ("probe_offpin_missing.txt", CELL, "cannot read"),
    ("probe_offpin_none.txt", CELL, "has no instance of our cells"),
    ("probe_offpin_clean.txt", CASES / "probe_offpin_garbled.lef", "pin A: a garbled RECT 0.6 1.6 1.4"),
    ("probe_offpin_clean.txt", CASES / "probe_offpin_missing.lef", "cannot read"),
    ("probe_offpin_clean.txt", TECH, "u_n is a kawa_case_pin, which no cell LEF defines"),
])
def test_bad_input_fails(case, cell, message):
    with pytest.raises(ProbeError, match=re.escape(message)):
        accesses(case, cell)


def test_missing_tech_lef_fails():
    with pytest.raises(ProbeError, match="cannot read"):
        accesses("probe_offpin_clean.txt", tech=CASES / "probe_offpin_missing.lef")


def test_command_fails_on_accesses_and_on_errors(tmp_path):
    def run(case):
        return probe.main(["off-pin", str(CASES / case), "--tech", str(TECH), "--output", str(tmp_path / "off_pin.txt"),
                           str(CELL)])

    assert run("probe_offpin_clean.txt") == 0
    assert run("probe_offpin_stub.txt") == 1
    assert (tmp_path / "off_pin.txt").read_text().splitlines()[-1].startswith("off-pin accesses: 1 shapes")
    assert run("probe_offpin_garbled.txt") == 2


# A point of an asymmetric 3 x 2 macro, at (1, 0) in its own coordinates, placed at (10, 20).
@pytest.mark.parametrize("orientation, point", [
    ("N", (11, 20)), ("FS", (11, 22)), ("FN", (12, 20)), ("S", (12, 22)),
    ("W", (12, 21)), ("E", (10, 22)), ("FW", (10, 21)), ("FE", (12, 22)),
])
def test_placement_orientations(orientation, point):
    macro = probe.Macro("kawa_case", 3, 2, (0, 0), {})
    placed = probe.placement(macro, orientation, 10, 20) * db.Point(1, 0)
    assert (placed.x, placed.y) == point


def test_platform_vias_read():
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
    widths, vias, _ = probe.read_lef(platform, 1000)
    assert widths["Metal1"] == 160
    assert vias["Via1_XY"]["Metal1"].bbox() == db.Box(-145, -105, 145, 105)
    assert vias["Via1_YY"]["Metal1"].bbox() == db.Box(-105, -145, 105, 145)


# comparison table
SUMMARIES = [CASES / f"probe_summary_{cells}_{target}.json" for target in (64, 85) for cells in ("kawa", "kit")]


def test_table_compares_each_utilisation(tmp_path):
    rows = probe.comparison(reversed(SUMMARIES))
    assert [row["target_utilisation"] for row in rows] == [64, 85]
    assert rows[0]["wire_length_ratio"] == pytest.approx(1218 / 1215)
    assert rows[0]["place_to_route_ratio"] == pytest.approx(18.0 / 4.8)
    assert rows[1]["wire_length_ratio"] == pytest.approx(1395 / 1546)
    assert rows[1]["violations_by_iteration"] == ([6, 11, 8, 1], [3, 0])
    text = probe.table(rows).splitlines()
    assert text[2].split() == ["64%", "0.638", "/", "0.634", "1218", "/", "1215", "1.00", "18.0", "/", "4.8", "3.75",
                               "12", "4", "7", "0", "/", "1", "0"]


def test_long_runs_of_counts_are_shortened():
    assert probe.iterations([6, 2, 2, 1, 1, 1, 1, 0]) == "6 2 2 1*4 0"


@pytest.mark.parametrize("summaries, message", [
    (SUMMARIES[:3], "no run of kit cells at 85%"),
    (SUMMARIES + SUMMARIES[:1], "two runs of kawa cells at 64%"),
    (SUMMARIES[:2] + [CASES / "probe_summary_garbled.json", SUMMARIES[3]], "garbled drt_iteration_violations"),
    (SUMMARIES[:3] + [CASES / "probe_summary_missing.json"], "cannot read"),
    (SUMMARIES[:2] + [CASES / "probe_iterations_clean.txt"], "cannot read"),
])
def test_bad_summaries_fail(summaries, message):
    with pytest.raises(ProbeError, match=re.escape(message)):
        probe.comparison(summaries)
