import pytest

from kawa import route
from kawa.geometry import Box
from kawa.route import RouteError
from kawa.route.conflicts import covering, unbridged
from kawa.route.joint import JointModel

from conftest import ROOT, ROUTE_LIMIT, placed_cell

CASES = ROOT / "tests" / "cases"


class Item:
    def __init__(self, index):
        self.index = index


# notch bridges
def test_cut_gap_never_bridged():
    assert unbridged(None, {1, 2, 3})


@pytest.mark.parametrize("bridges", [(frozenset({1, 2}), frozenset({3})), (frozenset({3}), frozenset({1, 2}))])
def test_either_bridge_fills_the_gap(bridges):
    assert unbridged(bridges, set())
    assert unbridged(bridges, {1})
    assert unbridged(bridges, {2, 4})
    assert not unbridged(bridges, {1, 2})
    assert not unbridged(bridges, {3})


def test_covering_box_edges():
    gap = Box(1000, 1600, 1025, 1760)
    items = [(Box(900, 1550, 1100, 1810), Item(0)),
             (Box(1000, 1600, 1025, 1760), Item(1)),
             (Box(1005, 1600, 1100, 1760), Item(2)),
             (Box(900, 1600, 1020, 1760), Item(3)),
             (Box(900, 1605, 1100, 1760), Item(4)),
             (Box(900, 1600, 1100, 1755), Item(5))]
    assert covering(items)(gap) == [0, 1]
    assert covering(items[::-1])(gap) == [0, 1]


def test_covering_across_bins():
    # a box that starts one bin before the gap
    assert covering([(Box(990, 0, 2100, 100), Item(7))])(Box(2040, 20, 2060, 80)) == [7]
    assert covering([(Box(990, 0, 2100, 100), Item(7))])(Box(2090, 20, 2110, 80)) == []


# The joint model on a case packed as tight as the pin rule lets it route. The router's own clash and notch tests judge
# its trees, so a fault of the model in either shows here.
@pytest.fixture(scope="module")
def and4(template):
    values, subckt, _, placement = placed_cell("kawa_case_and4", template, CASES, spare_sites=1)
    return route.Router(route.Grid(placement, subckt, template), values["ROUTE_LIMIT"], 1)


def test_joint_trees_are_clean(and4):
    router = and4
    trees, spent = JointModel(router, router.nets, {}).solve(ROUTE_LIMIT, 1)
    assert trees is not None and 0 < spent <= ROUTE_LIMIT
    owner = router.owners(trees)
    assert not router.clashes(owner)
    assert not router.notched(trees)
    grid = router.grid
    for net in router.nets:
        for label, options in grid.terminals[net]:
            assert sum(index in trees[net] for index in options) == 1, (net, label)


def test_joint_limit_too_small_fails(and4):
    with pytest.raises(RouteError, match="UNKNOWN|FEASIBLE"):
        JointModel(and4, and4.nets, {}).solve(1e-6, 1)


# kawa_case_mux_select one site over its placed width: the model proves that the grid holds no routing
# (the pending row generator:case_one_spare_site).
def test_joint_proves_no_routing(template):
    values, subckt, _, placement = placed_cell("kawa_case_mux_select", template, CASES, spare_sites=1)
    router = route.Router(route.Grid(placement, subckt, template), values["ROUTE_LIMIT"], 1)
    trees, spent = JointModel(router, router.nets, {}).solve(values["ROUTE_LIMIT"], 1)
    assert trees is None and spent > 0


def test_joint_fixed_net_takes_every_option(and4):
    router = and4
    net = "Y"
    _, options = next(group for group in router.grid.terminals[net] if group[0].startswith("pin"))
    with pytest.raises(RouteError, match="every option is taken"):
        JointModel(router, [net], {"A": set(options)})
