import collections
import itertools

import klayout.db as db
import pytest

from kawa import draw, route
from kawa.__main__ import cell_names
from kawa.draw import LAYERS
from kawa.route import Infeasible, RouteError
from kawa.geometry import Box
from kawa.template import ROW_HEIGHT, SITE_WIDTH, TRACK_PITCH_Y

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


@pytest.mark.parametrize("name", cell_names(ROOT))
def test_library_nets_do_not_touch(name, library_cell):
    assert_apart(library_cell(name)[1])


@pytest.mark.parametrize("name", cell_names(ROOT))
def test_library_metal2_on_tracks(name, library_cell, rules):
    """Every piece of Metal2 lies inside the wire of one block track, vertical or horizontal."""
    half = rules.nm("Mn_a") // 2
    routing = library_cell(name)[1]
    pieces = [box for layer, box, _ in routing.shapes if layer == "Metal2"]
    assert pieces
    for box in pieces:
        vertical = any(x - half <= box.x0 and box.x1 <= x + half for x in range(SITE_WIDTH, routing.width, SITE_WIDTH))
        horizontal = any(y - half <= box.y0 and box.y1 <= y + half for y in range(TRACK_PITCH_Y, ROW_HEIGHT, TRACK_PITCH_Y))
        assert vertical or horizontal, box


# Every pin point covers a track crossing in a pin row with a Via1 landing; a second point sits at another
# crossing, and the build report counts the ports that have one.
@pytest.mark.parametrize("name", cell_names(ROOT))
def test_library_pin_points_on_crossings(name, library_cell, rules, template):
    subckt, routing, _, _ = library_cell(name)
    landing = rules.nm("V1_a") // 2 + rules.nm("V1_c")
    second = 0
    for port in (port for port in subckt.ports if port not in ("VDD", "VSS")):
        crossings = set()
        for box in routing.pins[port]:
            found = [(x, y) for x in range(SITE_WIDTH, routing.width, SITE_WIDTH) for y in template.pin_rows
                     if box.x0 <= x - landing and x + landing <= box.x1 and box.y0 <= y - landing and y + landing <= box.y1]
            assert found, (port, box)
            crossings.update(found)
        assert len(routing.pins[port]) <= 2
        assert len(crossings) >= len(routing.pins[port]), port
        second += len(routing.pins[port]) == 2
    assert routing.counts["pins"] == second


# The reported Metal2 length against the drawn Metal2: every merged piece is a wire as wide as Mn.a,
# whose two ends reach half a width past their nodes, and a via's pad adds at most its two end caps.
@pytest.mark.parametrize("name", cell_names(ROOT))
def test_library_metal2_length(name, library_cell, rules):
    width, caps = rules.nm("Mn_a"), 2 * rules.nm("Vn_c1")
    routing = library_cell(name)[1]
    drawn = db.Region()
    for layer, box, _ in routing.shapes:
        if layer == "Metal2":
            drawn.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    drawn.merge()
    length, vias = routing.counts["metal2"], routing.counts["vias"]
    assert length > 0
    assert 0 <= drawn.area() / width - length <= drawn.count() * width + vias * caps


# tracks that a cell's Metal2 takes
def metal2(*boxes):
    return [("Metal2", Box(*box), "N") for box in boxes]


def test_covered_vertical_track_edges():
    # A 200 nm wire on a track needs 210 nm of space, so a track is lost to Metal2 within 310 nm of it.
    assert route.covered_tracks(metal2((790, 1500, 1130, 1700)), 1920, 200, 210)[0] == [960]
    assert route.covered_tracks(metal2((789, 1500, 1130, 1700)), 1920, 200, 210)[0] == [480, 960]
    assert route.covered_tracks(metal2((790, 1500, 1131, 1700)), 1920, 200, 210)[0] == [960, 1440]
    assert route.covered_tracks(metal2((1700, 1500, 1800, 1700)), 1920, 200, 210)[0] == [1440, 1920]


def test_covered_horizontal_track_edges():
    assert route.covered_tracks(metal2((500, 1570, 700, 1790)), 960, 200, 210)[1] == [1680]
    assert route.covered_tracks(metal2((500, 1569, 700, 1790)), 960, 200, 210)[1] == [1260, 1680]
    assert route.covered_tracks(metal2((500, 1570, 700, 1791)), 960, 200, 210)[1] == [1680, 2100]


def test_covered_tracks_ignore_metal1_and_order():
    shapes = metal2((860, 100, 1060, 3600)) + [("Metal1", Box(0, 0, 1920, 3780), "N")]
    first = route.covered_tracks(shapes, 1920, 200, 210)
    assert first == route.covered_tracks(shapes[::-1], 1920, 200, 210)
    assert first[0] == [960]
    assert route.covered_tracks([], 1920, 200, 210) == ([], [])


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


# A gate wire that leaves a shifted poly contact from its far edge touches only that contact, so the
# router must take the contact with the wire. kawa_case_gap_block once drew an open here, which the
# kit's LVS found; kawa_case_gap_pass uses such a wire today.
def test_shifted_gate_wires_take_their_contact(template):
    values, subckt, _, placement = placed_cell("kawa_case_gap_pass", template, ROOT / "tests" / "cases")
    grid = route.Grid(placement, subckt, template)
    assert grid.needs
    for wire, pads in grid.needs.items():
        box = grid.resources[wire].shapes[0][1]
        assert pads, wire
        for pad in pads:
            assert grid.resources[pad].nodes[0] in grid.resources[wire].nodes
            assert any(layer == "Metal1" and box.joins(shape) for layer, shape in grid.resources[pad].shapes)

    trees = route.Router(grid, values["ROUTE_LIMIT"], values["ROUTE_ROUNDS"]).run().trees
    used = [(wire, net) for net, tree in trees.items() for wire in tree if wire in grid.needs]
    assert used
    for wire, net in used:
        assert set(grid.needs[wire]) & set(trees[net]), (net, grid.resources[wire].shapes)


# folded devices: row neighbours of one device share a poly contact, other fingers keep their own
def poly_contacts(routing, template):
    return [box for layer, box, net in routing.shapes if layer == "Cont" and (box.y0 + box.y1) // 2 == template.channel]


def test_neighbour_fingers_share_one_contact(template):
    _, subckt, _, placement = placed_cell("kawa_case_fold_inv", template, ROOT / "tests" / "cases")
    routing = route.route(placement, subckt, template, ROUTE_LIMIT, ROUTE_ROUNDS)
    assert len(poly_contacts(routing, template)) == 1
    lines = [box for layer, box, net in routing.shapes if layer == "GatPoly" and net == "A"]
    region = db.Region([db.Box(box.x0, box.y0, box.x1, box.y1) for box in lines]).merged()
    assert region.count() == 1


def test_parted_fingers_keep_their_contacts(template):
    _, subckt, _, placement = placed_cell("kawa_case_fold_carry", template, ROOT / "tests" / "cases")
    grid = route.Grid(placement, subckt, template)
    columns = {device.name: device.column for device in placement.devices}
    joined = grid.strapped()
    neighbours = {(left.name, right.name) for kind in ("n", "p") for left, right in zip(placement.row(kind), placement.row(kind)[1:])}
    seen = set()
    for parent in ("MN2", "MP2", "MN5", "MP5"):
        first, second = columns[f"{parent}.1"], columns[f"{parent}.2"]
        together = (f"{parent}.1", f"{parent}.2") in neighbours or (f"{parent}.2", f"{parent}.1") in neighbours
        assert (joined.get(first, first) == joined.get(second, second)) == together, parent
        seen.add(together)
    assert seen == {True, False}
    assert len(grid.gate_groups) == len({joined.get(column, column) for column in columns.values()})
