import pytest

from kawa import order, place, route
from kawa.__main__ import CASES, cell_names
from kawa.place import Spacing
from kawa.route import RouteError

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


# Cases that the router does not close at the width that the placer proves. Each is listed in
# signoff/pending, and a strict expected failure flags the day that it routes.
@pytest.mark.xfail(raises=RouteError, strict=True, reason="listed in signoff/pending: generator:case_without_spare_sites")
@pytest.mark.parametrize("name", ["kawa_case_domino_taper", "kawa_case_gap_block", "kawa_case_gap_pass",
                                  "kawa_case_mux_select"])
def test_case_routes_without_spare_sites(name, template):
    values, subckt, _, placement = build(name, template, spare_sites=0)
    route.route(placement, subckt, template, values["ROUTE_LIMIT"], values["ROUTE_ROUNDS"])


# Cases that the router does not close with one site more than the placer proves, the target of its
# density work. Each is listed in signoff/pending like those above.
@pytest.mark.xfail(raises=RouteError, strict=True, reason="listed in signoff/pending: generator:case_one_spare_site")
@pytest.mark.parametrize("name", ["kawa_case_mux_select", "kawa_case_domino_taper", "kawa_case_gap_pass"])
def test_case_routes_with_one_spare_site(name, template):
    values, subckt, _, placement = build(name, template, spare_sites=1)
    route.route(placement, subckt, template, values["ROUTE_LIMIT"], values["ROUTE_ROUNDS"])
