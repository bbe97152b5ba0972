import collections
import itertools

import klayout.db as db
import pytest

from kawa import draw, route
from kawa.__main__ import cell_names
from kawa.draw import LAYERS
from kawa.route import Infeasible, RouteError
from kawa.template import ROW_HEIGHT

from conftest import ROOT, ROUTE_LIMIT, ROUTE_ROUNDS, placed_cell


@pytest.fixture(params=["inv", "nand2"])
def case(request, routed):
    return routed(request.param)


def metal1_by_net(routing):
    boxes = collections.defaultdict(list)
    for layer, box, net in routing.shapes:
        if layer == "Metal1":
            boxes[net].append(box)
    return boxes


def test_every_net_routed(case):
    subckt, placement, routing = case
    boxes = metal1_by_net(routing)

    # A diffusion shared without a contact (X of the NAND stack) is the only net that needs no metal.
    contacted = {junction.net for junction in placement.junctions if junction.contacted}
    wired = contacted | {device.gate for device in placement.devices} | set(subckt.ports)
    assert set(subckt.nets) - wired == ({"X"} if subckt.name == "nand2" else set())
    for net in wired:
        assert boxes[net], net
    for port in subckt.ports:
        if port not in ("VDD", "VSS"):
            assert routing.pins.get(port), port


def assert_apart(routing):
    boxes = metal1_by_net(routing)
    for first, second in itertools.combinations(sorted(boxes), 2):
        for a in boxes[first]:
            for b in boxes[second]:
                # Shared edges and corners count, because they would merge the two nets.
                touching = min(a.x1, b.x1) >= max(a.x0, b.x0) and min(a.y1, b.y1) >= max(a.y0, b.y0)
                assert not touching, (first, a, second, b)


def test_nets_do_not_touch(case):
    assert_apart(case[2])


# The library cells as make cells routes them, with the contacts filled in after routing
@pytest.mark.parametrize("name", cell_names(ROOT))
def test_library_nets_do_not_touch(name, template):
    values, subckt, _, placement = placed_cell(name, template)
    assert_apart(route.route(placement, subckt, template, values["ROUTE_LIMIT"], values["ROUTE_ROUNDS"]))


def test_draw(case, template, tmp_path):
    subckt, placement, routing = case
    path = tmp_path / f"{subckt.name}.gds"
    draw.draw(placement, routing, template, subckt, path)

    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(subckt.name)
    assert cell is not None
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"]))).bbox()
    assert (boundary.width(), boundary.height()) == (placement.width, ROW_HEIGHT)
    labels = {shape.text_string for shape in cell.shapes(layout.layer(*LAYERS["Metal1.text"])).each()}
    assert labels == set(subckt.ports)
    assert not cell.shapes(layout.layer(*LAYERS["Metal1"])).is_empty()


def test_same_routing_twice(routed, template):
    subckt, placement, routing = routed("inv")
    again = route.route(placement, subckt, template, ROUTE_LIMIT, ROUTE_ROUNDS)
    assert again.shapes == routing.shapes
    assert again.pins == routing.pins


# limits
def test_tiny_limit_fails(routed, template):
    subckt, placement, _ = routed("nand2")
    with pytest.raises(RouteError, match="OPTIMAL"):
        route.route(placement, subckt, template, 1e-4, ROUTE_ROUNDS)


def test_limit_just_short_fails(routed, template):
    subckt, placement, routing = routed("nand2")
    assert 0 < routing.most <= ROUTE_LIMIT
    with pytest.raises(RouteError, match="OPTIMAL"):
        route.route(placement, subckt, template, routing.most * 0.99, ROUTE_ROUNDS)


# One round leaves both negotiations unsettled, so the exact repair has to close the cell.
def repair_run(placement, subckt, template, limit):
    router = route.Router(route.Grid(placement, subckt, template), limit, 1)
    repair, clashing = router.repair, []

    def spy(trees):
        clashing.extend(router.clashing(trees))
        return repair(trees)

    router.repair = spy
    return router, clashing


@pytest.mark.parametrize("name", ["inv", "nand2"])
def test_repair_closes_unsettled_negotiation(routed, template, name):
    subckt, placement, _ = routed(name)
    router, clashing = repair_run(placement, subckt, template, ROUTE_LIMIT)
    routing = router.run()
    assert clashing
    assert_apart(routing)


@pytest.mark.parametrize("name", ["inv", "nand2"])
def test_repair_stops_at_unproved_net(routed, template, name):
    subckt, placement, _ = routed(name)
    router, clashing = repair_run(placement, subckt, template, 1e-4)
    with pytest.raises(RouteError, match="only OPTIMAL passes") as error:
        router.run()
    assert clashing
    assert not isinstance(error.value, Infeasible)
    assert "still clash" not in str(error.value)
    assert any(entry.name == "repair" for entry in error.traceback)


def test_no_room_is_infeasible(routed, template):
    subckt, placement, _ = routed("inv")
    router = route.Router(route.Grid(placement, subckt, template), ROUTE_LIMIT, ROUTE_ROUNDS)
    model = router.models["Y"]
    label, options = model.groups[0]
    with pytest.raises(Infeasible, match="every option is taken"):
        model.root({}, router.weights, frozenset(options))
    with pytest.raises(Infeasible, match="no path"):
        model.cheapest(model.root({}, router.weights, frozenset())[0], [], {}, router.weights, label)


def test_no_rounds_fails(routed, template):
    subckt, placement, _ = routed("inv")
    with pytest.raises(RouteError):
        route.route(placement, subckt, template, ROUTE_LIMIT, 0)


# grid columns
def test_cluster_order_free():
    points = [(100, 20), (130, 20), (500, 10), (480, 30), (1000, 0)]
    assert route.cluster(points) == route.cluster(points[::-1])
    assert route.cluster(points) == {100: 115, 130: 115, 480: 500, 500: 500, 1000: 1000}


def test_cluster_window():
    # The first point's window is -50..50.
    assert route.cluster([(0, 50), (90, 45)]) == {0: 45, 90: 45}
    assert route.cluster([(0, 50), (90, 30)]) == {0: 0, 90: 90}
