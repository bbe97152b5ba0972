import concurrent.futures

import pytest

from kawa import cell, order, place, route
from kawa.__main__ import CASES, cell_names, first_words, main, narrower_widths
from kawa.place import Spacing
from kawa.template import SITE_WIDTH

from conftest import ROOT, placed_cell

FOLDER = ROOT / "tests" / "cases"


def build(name, template, spare_sites=None):
    return placed_cell(name, template, FOLDER, spare_sites)


def test_cases_listed():
    names = cell_names(ROOT, CASES, FOLDER)
    assert {"kawa_case_and2_step", "kawa_case_or4_step", "kawa_case_stack_taper", "kawa_case_gap_block", "kawa_case_gap_pass",
            "kawa_case_inv_wide", "kawa_case_aoi21", "kawa_case_oai21", "kawa_case_xnor_pass",
            "kawa_case_mux_select", "kawa_case_and4", "kawa_case_fold_inv", "kawa_case_fold_carry"} <= set(names)


# the placer keeps row neighbours apart across a block with no device in their row
@pytest.mark.parametrize("name", ["kawa_case_gap_block", "kawa_case_gap_pass"])
def test_gap_block_rows_spaced(template, rules, name):
    _, subckt, placement, _ = build(name, template)
    spacing = Spacing.from_rules(rules, 130)
    eligible = place.eligible_nets(subckt)
    for kind in ("n", "p"):
        row = placement.row(kind)
        for left, right in zip(row, row[1:]):
            if left.right == right.left:
                least = spacing.shared(left.right not in eligible, left.width, right.width)
            else:
                least = spacing.broken
            assert right.x - left.x >= least, (left.name, right.name)


# a width step at the uncontacted pitch: a hand calculation from the rule table
def test_stack_taper_width(rules, template):
    _, subckt, placement, _ = build("kawa_case_stack_taper", template)
    length = 130
    end = length // 2 + rules.nm("Cnt_f") + rules.nm("Cnt_a") + rules.nm("Cnt_c")
    stepped = length + rules.nm("Act_c") + rules.nm("Gat_d")
    margin = 110
    # MN1, MN2 and MN3 share X1 and X2 without contacts, and every width differs: 2 (110 + 405) + 2 * 430
    assert 2 * (margin + end) + 2 * stepped == 1890
    assert placement.extent == 1890
    best = order.search(subckt, template)
    assert (best.breaks, best.extent) == (0, 1890)


# Expected failures of python -m kawa cases
def test_cases_list_narrower_widths():
    for name in cell_names(ROOT, CASES, FOLDER):
        values = cell.source(ROOT, name, FOLDER)
        assert narrower_widths(name, values) == values["FAILS_WITH_SPARE_SITES"]


@pytest.mark.parametrize("spare, listed", [(2, ()), (2, (0,)), (2, (1, 0)), (1, (0,))])
def test_narrower_widths_below_spare_sites(spare, listed):
    values = {"SPARE_SITES": spare, "FAILS_WITH_SPARE_SITES": listed}
    assert narrower_widths("kawa_case_x", values) == listed


@pytest.mark.parametrize("spare, listed, words", [
    (2, (2,), "below SPARE_SITES"),
    (2, (0, 3), "below SPARE_SITES"),
    (0, (0,), "below SPARE_SITES"),
    (2, [0, 1], "tuple of whole numbers"),
    (2, 1, "tuple of whole numbers"),
    (2, (-1,), "tuple of whole numbers"),
    (2, (0.0,), "tuple of whole numbers"),
    (2, (True,), "tuple of whole numbers"),
    (2, ("0",), "tuple of whole numbers"),
    (2, (1, 1), "twice"),
    ("2", (1,), "SPARE_SITES must be a whole number"),
])
def test_garbled_narrower_widths_refused(spare, listed, words):
    values = {"SPARE_SITES": spare, "FAILS_WITH_SPARE_SITES": listed}
    with pytest.raises(SystemExit, match=words):
        narrower_widths("kawa_case_x", values)


def test_missing_narrower_widths_refused():
    with pytest.raises(SystemExit, match="has no FAILS_WITH_SPARE_SITES"):
        narrower_widths("kawa_case_x", {"SPARE_SITES": 1})


# a garbled source stops the command before any case is built
def test_cases_command_refuses_garbled_source(monkeypatch, tmp_path):
    source = cell.source

    def garbled(root, name, folder=None):
        return {**source(root, name, folder), "FAILS_WITH_SPARE_SITES": (1,)}

    monkeypatch.setattr(cell, "source", garbled)
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit, match="below SPARE_SITES"):
        main(["cases", "kawa_case_inv_wide", "--jobs", "1", "--out", str(tmp_path)])
    assert not (tmp_path / "cases").exists()


def test_cases_command_passes_listed_failure(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["cases", "kawa_case_inv_wide", "--jobs", "2", "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "kawa_case_inv_wide: 4 sites" in printed
    assert "kawa_case_inv_wide with 0 spare sites: fails as expected, INFEASIBLE" in printed


def test_cases_command_fails_when_listed_width_routes(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    assert main(["cases", "kawa_case_inv_spare", "--jobs", "2", "--out", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "kawa_case_inv_spare: 5 sites" in printed.out
    assert "kawa_case_inv_spare at 4 sites (0 spare): ROUTED" in printed.err


# Another exception than RouteError is a crash. The pool runs in threads here, so that the patched
# router reaches its workers, and it fails only at the narrower width.
def test_cases_command_fails_on_crash(monkeypatch, tmp_path, capsys):
    original = route.route

    def crashing(placement, *args, **kwargs):
        if placement.width == 3 * SITE_WIDTH:
            raise ValueError("planted crash")
        return original(placement, *args, **kwargs)

    monkeypatch.setattr(route, "route", crashing)
    monkeypatch.setattr(concurrent.futures, "ProcessPoolExecutor", concurrent.futures.ThreadPoolExecutor)
    monkeypatch.chdir(ROOT)
    assert main(["cases", "kawa_case_inv_wide", "--jobs", "2", "--out", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "kawa_case_inv_wide: 4 sites" in printed.out
    assert "kawa_case_inv_wide with 0 spare sites: CRASHED: ValueError: planted crash" in printed.err


@pytest.mark.parametrize("message, words", [
    ("kawa_case_x: no routing exists on the grid; after 60 rounds and the exact repair, the joint model of all "
     "nets is INFEASIBLE", "INFEASIBLE (no routing exists on the grid)"),
    ("kawa_case_x: the joint model of VDD, VSS, A, B is UNKNOWN after 30.00 of 30.00 deterministic seconds",
     "UNKNOWN (the joint model of VDD, VSS, A, B ...)"),
    ("kawa_case_x: net A: no path around the blocked metal", "RouteError (net A: no path around the blocked metal)"),
])
def test_first_words(message, words):
    assert first_words("kawa_case_x", message) == words
