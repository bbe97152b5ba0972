import collections
import itertools

import klayout.db as db
import pytest

from kawa import cell, draw, route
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


# Every port offers the block two Via1 landings at track crossings in pin rows, on two vertical tracks. The
# via's Metal1 (in one of its two directions) lies wholly on the port's own Metal1, and its Metal2 pad keeps
# Mn.b from the other nets' Metal2.
@pytest.mark.parametrize("name", cell_names(ROOT))
def test_library_pins_offer_two_landings(name, library_cell, rules, template):
    subckt, routing, _, _ = library_cell(name)
    cut, cap, side = rules.nm("V1_a"), rules.nm("V1_c1"), rules.nm("V1_c")
    enclosures = [(cut + 2 * cap, cut + 2 * side), (cut + 2 * side, cut + 2 * cap)]
    metal2_pad = (max(cut + 2 * rules.nm("Mn_c"), rules.nm("Mn_a")), cut + 2 * rules.nm("Vn_c1"))
    for port in (port for port in subckt.ports if port not in ("VDD", "VSS")):
        landings = routing.landings[port]
        assert len({x for x, _ in landings}) >= 2, (port, landings)
        metal1 = region(*(box for layer, box, net in routing.shapes if layer == "Metal1" and net == port)).merged()
        others = [box for layer, box, net in routing.shapes if layer == "Metal2" and net != port]
        for x, y in landings:
            assert x % SITE_WIDTH == 0 and 0 < x < routing.width and y in template.pin_rows, (port, x, y)
            assert any((region(Box.around(x, y, *size)) - metal1).is_empty() for size in enclosures), (port, x, y)
            pad = Box.around(x, y, *metal2_pad)
            assert all(pad.distance(box) >= rules.nm("Mn_b") for box in others), (port, x, y)
    assert routing.counts["pins"] == len([port for port in subckt.ports if port not in ("VDD", "VSS")])


def region(*boxes):
    return db.Region([db.Box(box.x0, box.y0, box.x1, box.y1) for box in boxes])


# Metal2 takes only the tracks that the cell's source names, all interior ones where it names none
@pytest.mark.parametrize("name", cell_names(ROOT))
def test_library_metal2_on_named_tracks(name, library_cell, rules):
    routing = library_cell(name)[1]
    interior = range(1, routing.width // SITE_WIDTH)
    allowed = cell.source(ROOT, name).get("METAL2_TRACKS") or interior
    vertical, _ = route.covered_tracks(routing.shapes, routing.width, rules.nm("Mn_a"), rules.nm("Mn_b"))
    assert vertical and {x // SITE_WIDTH for x in vertical} <= set(allowed)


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


# named Metal2 tracks on a small cell: Metal2 only there, and along a row only between neighbours
@pytest.mark.parametrize("tracks", [[1, 2], [1, 3], [3]])
def test_grid_metal2_on_named_tracks(routed, template, tracks):
    subckt, placement, _ = routed("nand2")
    grid = route.Grid(placement, subckt, template, metal2_tracks=tracks)
    allowed = {SITE_WIDTH * number for number in tracks}
    metal2 = [resource for resource in grid.resources if resource.kind in ("m2node", "m2edge", "via")]
    assert metal2
    for resource in metal2:
        xs = {x for layer, x, _ in resource.nodes if layer == "Metal2"}
        assert xs <= allowed, resource
        if resource.kind == "m2edge" and len(xs) == 2:
            assert max(xs) - min(xs) == SITE_WIDTH, resource


def test_grid_metal2_track_outside_the_cell_fails(routed, template):
    subckt, placement, _ = routed("nand2")
    last = placement.width // SITE_WIDTH - 1
    route.Grid(placement, subckt, template, metal2_tracks=[1, last])
    for wrong in ([last + 1], [0], [1, -1], [1.0], [True]):
        with pytest.raises(RouteError, match="not interior tracks"):
            route.Grid(placement, subckt, template, metal2_tracks=wrong)


# pin points: two terminals for each port, and a Metal2 keepout over each landing
def test_pin_terminals(routed, template, rules):
    subckt, placement, _ = routed("inv")
    grid = route.Grid(placement, subckt, template)
    labels = [label for label, _ in grid.terminals["A"] if label.startswith("pin")]
    assert labels == ["pin A", "pin A second"]
    first, second = (options for label, options in grid.terminals["A"] if label.startswith("pin"))
    assert not set(first) & set(second)
    assert {grid.pin_crossing[index] for index in first} <= {grid.pin_crossing[index] for index in second}
    for index in first + second:
        (layer, keep), = grid.resources[index].keepout
        assert layer == "Metal2" and (keep.x0 + keep.x1) // 2 == grid.pin_crossing[index][0]


def keepout_pair(space, gap):
    """A pin point whose landing keeps out Metal2, and a Metal2 node gap nm from the landing."""
    landing = Box(1000, 1000, 1200, 1290)
    pin = route.Resource(0, "pin", (("Metal1", 900, 1145),), (("Metal1", Box(900, 1040, 1245, 1250)),), 0,
                         frozenset({"A"}), (("Metal2", landing),))
    node = route.Resource(1, "m2node", (("Metal2", 1440, 1680),), (("Metal2", Box(1200 + gap, 1000, 1400 + gap, 1200)),),
                          0, frozenset({"A", "B"}))
    return pin, node


@pytest.mark.parametrize("gap, close", [(210, False), (205, True), (0, True)])
@pytest.mark.parametrize("reverse", [False, True])
def test_keepout_conflicts(rules, gap, close, reverse):
    space = rules.nm("Mn_b")
    assert space == 210
    pin, node = keepout_pair(space, gap)
    resources = [pin, node][::-1] if reverse else [pin, node]
    grid = type("Grid", (), {"resources": [pin, node], "space": {"Metal2": space}})()
    conflicts = route.Conflicts.__new__(route.Conflicts)
    conflicts.grid = grid
    conflicts.between = collections.defaultdict(set)
    by_layer = {"Metal2": sorted(((box, resource) for resource in resources for layer, box in resource.shapes
                                  if layer == "Metal2"), key=lambda item: item[0].x0)}
    conflicts.keep_out(by_layer)
    assert (1 in conflicts.between[0]) == close
    assert (0 in conflicts.between[1]) == close


# A port's second pin point never sits on the first one's track
def test_open_options_leave_the_taken_track(routed, template):
    subckt, placement, _ = routed("inv")
    router = route.Router(route.Grid(placement, subckt, template), ROUTE_LIMIT, ROUTE_ROUNDS)
    grid, model = router.grid, router.models["A"]
    first, second = (options for label, options in grid.terminals["A"] if label.startswith("pin"))
    taken = first[0]
    tree = {taken, grid.node_index[grid.resources[taken].nodes[0]]}
    x = grid.pin_crossing[taken][0]
    left = model.open_options(tree, second)
    assert left and all(grid.pin_crossing[index][0] != x for index in left)
    assert set(second) - set(left) == {index for index in second if grid.pin_crossing[index][0] == x}
    # the group that holds the tree's own point keeps it
    assert taken in model.open_options(tree, first)


def test_joint_pins_on_two_tracks(routed, template):
    subckt, placement, _ = routed("inv")
    router = route.Router(route.Grid(placement, subckt, template), ROUTE_LIMIT, 1)
    trees, _ = route.JointModel(router, router.nets, {}).solve(ROUTE_LIMIT, 1)
    grid = router.grid
    for port in grid.ports:
        xs = [grid.pin_crossing[index][0] for index in trees[port] if index in grid.pin_crossing]
        assert len(xs) == 2 and len(set(xs)) == 2, (port, xs)


# The router's own guard on the finished routing
def landing_router(routed, template):
    subckt, placement, routing = routed("inv")
    return route.Router(route.Grid(placement, subckt, template), ROUTE_LIMIT, ROUTE_ROUNDS), routing


def test_landings_pass(routed, template):
    router, routing = landing_router(routed, template)
    router.check_landings(routing.shapes, routing.landings)


@pytest.mark.parametrize("change, message", [
    (lambda points: points[:1], "not two on two tracks"),
    (lambda points: [points[0], (points[0][0], points[0][1] + 420)], "not two on two tracks"),
])
def test_landings_short_fail(routed, template, change, message):
    router, routing = landing_router(routed, template)
    landings = dict(routing.landings, A=change(routing.landings["A"]))
    with pytest.raises(RouteError, match=message):
        router.check_landings(routing.shapes, landings)


@pytest.mark.parametrize("gap, fails", [(210, False), (205, True)])
def test_landing_near_other_metal2(routed, template, gap, fails):
    router, routing = landing_router(routed, template)
    x, y = routing.landings["A"][0]
    top = y + 145
    shapes = routing.shapes + [("Metal2", Box(x - 100, top + gap, x + 100, top + gap + 400), "Y")]
    if fails:
        with pytest.raises(RouteError, match="within Mn.b"):
            router.check_landings(shapes, routing.landings)
    else:
        router.check_landings(shapes, routing.landings)


# pins whose Metal2 the block can't reach along a track
def pin_metal2(*boxes, net="P"):
    return [("Metal2", Box(*box), net) for box in boxes]


def test_boxed_pin_found():
    shapes = pin_metal2((860, 1500, 1060, 2000)) + pin_metal2((860, 500, 1060, 1200), (860, 2300, 1060, 3000), net="Q")
    assert route.boxed_pins(shapes, ["P"], 1920, 200, 210) == {"P": [(860, 1500, 1060, 2000)]}
    assert route.boxed_pins(shapes[::-1], ["P"], 1920, 200, 210) == {"P": [(860, 1500, 1060, 2000)]}


@pytest.mark.parametrize("left, boxed", [(1270, False), (1265, True)])
@pytest.mark.parametrize("reverse", [False, True])
def test_boxed_pin_space_edge(left, boxed, reverse):
    # The track below is taken; above, a wire beside the track keeps the space or comes 5 nm closer.
    shapes = pin_metal2((860, 1500, 1060, 2000))
    shapes += pin_metal2((860, 300, 1060, 1200), (left, 2300, left + 200, 3000), net="Q")
    shapes = shapes[::-1] if reverse else shapes
    assert bool(route.boxed_pins(shapes, ["P"], 1920, 200, 210)) == boxed


def test_pin_on_two_tracks_needs_one_free():
    # a strap across tracks 480 and 960, blocked above and below on 480 only
    strap = pin_metal2((380, 1580, 1060, 1780))
    blocked = pin_metal2((380, 2000, 580, 2600), (380, 800, 580, 1300), net="Q")
    assert route.boxed_pins(strap + blocked, ["P"], 1920, 200, 210) == {}
    both = blocked + pin_metal2((860, 2000, 1060, 2600), (860, 800, 1060, 1300), net="Q")
    assert route.boxed_pins(strap + both, ["P"], 1920, 200, 210) == {"P": [(380, 1580, 1060, 1780)]}
