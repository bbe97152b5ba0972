"""The routing grid: every resource that the router may draw, with its shapes, cost and nets."""

import collections
import dataclasses

import klayout.db as db

from ..geometry import GRID, Box
from ..netlist import folded_parent
from ..template import RAIL_HALF, ROW_HEIGHT, SITE_WIDTH, TRACK_PITCH_Y
from .errors import RouteError


@dataclasses.dataclass(frozen=True)
class Resource:
    """One thing the router may use: a node, a wire between two nodes, a contact, a via or a pin point."""

    index: int
    kind: str  # m1node m1edge m2node m2edge via contact gate pin
    nodes: tuple  # grid nodes it sits on: (layer, column, row)
    shapes: tuple  # (layer, Box)
    cost: int  # length in nm for wires
    nets: frozenset  # nets allowed to use it
    keepout: tuple = ()  # (layer, Box) that other nets' metal on that layer keeps its space from, undrawn


class Grid:
    """Columns from the placed devices and the pin tracks, rows from the template."""

    def __init__(self, placement, subckt, template, metal2=True, metal2_tracks=None):
        self.metal2 = metal2
        self.placement = placement
        self.subckt = subckt
        self.template = template
        self.rules = template.rules
        rules = self.rules
        self.m1_width = rules.nm("M1_a")
        self.m2_width = rules.nm("Mn_a")
        self.contact_size = rules.nm("Cnt_a")
        self.via_size = rules.nm("V1_a")
        self.space = {"Metal1": rules.nm("M1_b"), "Metal2": rules.nm("Mn_b"), "Via1": rules.nm("V1_b"),
                      "Cont": rules.nm("Cnt_b"), "GatPoly": rules.nm("Gat_b")}
        cap_m1_contact = rules.nm("M1_c1")
        cap_m1_via, side_m1_via = rules.nm("V1_c1"), rules.nm("V1_c")
        cap_m2_via, side_m2_via = rules.nm("Vn_c1"), rules.nm("Mn_c")
        # Diffusion contacts take their Metal1 end caps along x or along y, whichever leaves the neighbours
        # room. Poly contacts take theirs along y, which leaves the contact columns beside a gate free.
        self.contact_pad = (self.contact_size + 2 * cap_m1_contact, self.contact_size)
        self.poly_contact_pad = (self.contact_size, self.contact_size + 2 * cap_m1_contact)
        self.least_area = {"Metal1": round(rules["M1_d"] * 1e6), "Metal2": round(rules["Mn_d"] * 1e6)}
        self.via_m1_pad = (self.via_size + 2 * cap_m1_via, self.via_size + 2 * side_m1_via)
        # Metal2 keeps inside its track's wire: a via under a vertical track takes its Metal2 end caps along y,
        # and one under a horizontal track along x, with its Metal1 end caps the other way.
        vertical = (max(self.via_size + 2 * side_m2_via, self.m2_width), self.via_size + 2 * cap_m2_via)
        self.via_pads = {"vertical": (self.via_m1_pad, vertical), "horizontal": (self.via_m1_pad[::-1], vertical[::-1])}

        width = placement.width
        self.width = width
        self.rows = template.rows()
        # Metal2 runs only on the block's tracks: horizontal ones every TRACK_PITCH_Y, and vertical ones on
        # the sites' edges inside the cell (below). A via needs a Metal1 row too.
        # The block's power grid may drop a via stack anywhere on the rails, so Metal2 keeps Mn.b from the
        # Metal2 pad of such a via, whose reach past the rail's centre line is the same as our vias'.
        reach = self.via_size // 2 + cap_m2_via
        clear = 2 * reach + self.space["Metal2"]
        self.track_rows = [y for y in range(TRACK_PITCH_Y, ROW_HEIGHT, TRACK_PITCH_Y)
                           if clear <= y <= ROW_HEIGHT - clear]
        metal2_rows = [y for y in self.rows if clear <= y <= ROW_HEIGHT - clear]
        self.layer_rows = {"Metal1": self.rows, "Metal2": sorted(set(metal2_rows) | set(self.track_rows))}
        self.rail_rows = {0: "VSS", ROW_HEIGHT: "VDD"}
        ports = [port for port in subckt.ports if port not in ("VDD", "VSS")]
        self.ports = ports
        contact_columns = [junction.x for junction in placement.junctions if junction.contacted]
        self.pad_shift = template.poly_pad() - placement.devices[0].length // 2
        self.pad_options = self.poly_options()
        self.gate_columns = {device.x: device.gate for device in placement.devices}
        # A diffusion contact or pin point may sit off its column by what its pad overhangs the wire.
        # Gates sit on their columns, and a poly contact's pad may sit beside its gate's column.
        points = {(x, (self.contact_pad[0] - self.m1_width) // 2) for x in contact_columns}
        points |= {(x, 0) for x in self.gate_columns}
        self.column_of = cluster(points)
        self.columns = sorted(set(self.column_of.values()))
        # A pin reaches from a column to the nearest track crossing, at most half a site away, so the
        # crossings add no columns of their own.
        self.pin_points = {}
        for column in self.columns:
            point = min(range(SITE_WIDTH, width, SITE_WIDTH), key=lambda x: (abs(x - column), x))
            if abs(point - column) <= SITE_WIDTH // 2:
                self.pin_points[column] = point
        # Metal2 runs on the interior vertical tracks next to the device columns, and a via's Metal1 pad reaches
        # over to the nearest from its column. A cell may name the tracks instead, and then its Metal2 runs
        # along a track row only between two neighbouring ones, so that it takes no other track from the block.
        interior = list(range(SITE_WIDTH, width, SITE_WIDTH))
        self.named_tracks = metal2_tracks is not None
        if self.named_tracks:
            wrong = [number for number in metal2_tracks
                     if isinstance(number, bool) or not isinstance(number, int) or not 1 <= number <= len(interior)]
            if wrong:
                raise RouteError(f"{subckt.name}: Metal2 tracks {wrong} are not interior tracks 1 to {len(interior)}")
            allowed = [interior[number - 1] for number in metal2_tracks]
            self.via_tracks = {}
            for column in self.columns if allowed else []:
                track = min(allowed, key=lambda x: (abs(x - column), x))
                if abs(track - column) <= SITE_WIDTH:
                    self.via_tracks[column] = track
            metal2_columns = allowed if self.via_tracks else []
        else:
            self.via_tracks = dict(self.pin_points)
            metal2_columns = sorted(set(self.via_tracks.values()))
        self.layer_columns = {"Metal1": self.columns, "Metal2": metal2_columns}
        self.resources = []
        self.fixed = []  # (layer, Box, net)
        self.terminals = collections.defaultdict(list)  # net: [(label, [resource index])]
        self.gate_groups = []  # pad options of each poly column
        self.build()

    # resources
    def add(self, kind, nodes, shapes, cost, nets, keepout=()):
        resource = Resource(len(self.resources), kind, tuple(nodes), tuple(shapes), cost, frozenset(nets), tuple(keepout))
        self.resources.append(resource)
        return resource.index

    def node_box(self, layer, x, y):
        size = self.m1_width if layer == "Metal1" else self.m2_width
        return Box.around(x, y, size, size)

    def wire_box(self, layer, a, b):
        half = (self.m1_width if layer == "Metal1" else self.m2_width) // 2
        (x0, y0), (x1, y1) = sorted([a, b])
        return Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def build(self):
        signal_nets = [net for net in self.subckt.nets if net not in ("VDD", "VSS")]
        everyone = set(signal_nets)
        self.node_index = {}
        layers = ("Metal1", "Metal2") if self.metal2 else ("Metal1",)
        gates = {self.column_of[x]: net for x, net in self.gate_columns.items()}
        for layer in layers:
            kind = "m1node" if layer == "Metal1" else "m2node"
            for x in self.layer_columns[layer]:
                for y in self.layer_rows[layer]:
                    nets = everyone | {"VDD", "VSS"} if layer == "Metal1" else everyone
                    shapes = [(layer, self.node_box(layer, x, y))]
                    if layer == "Metal1" and y == self.template.channel and x in gates:
                        # The poly contact's pad is this node's metal, so the node belongs to the gate's net.
                        nets, shapes = {gates[x]}, []
                    self.node_index[layer, x, y] = self.add(kind, [(layer, x, y)], shapes, 0, nets)
        for y, net in self.rail_rows.items():
            for x in self.columns:
                self.node_index["Metal1", x, y] = self.add("m1node", [("Metal1", x, y)], [], 0, {net})
        self.fixed.append(("Metal1", Box(0, -RAIL_HALF, self.width, RAIL_HALF), "VSS"))
        self.fixed.append(("Metal1", Box(0, ROW_HEIGHT - RAIL_HALF, self.width, ROW_HEIGHT + RAIL_HALF), "VDD"))

        self.edge_index = {}
        for layer in layers:
            kind = "m1edge" if layer == "Metal1" else "m2edge"
            nets = everyone | {"VDD", "VSS"} if layer == "Metal1" else everyone
            rows = self.layer_rows[layer]
            columns = self.layer_columns[layer]
            for y in rows if layer == "Metal1" else self.track_rows:
                for a, b in zip(columns, columns[1:]):
                    if layer == "Metal2" and self.named_tracks and b - a != SITE_WIDTH:
                        continue
                    self.edge_index[layer, (a, y), (b, y)] = self.add(
                        kind, [(layer, a, y), (layer, b, y)], [(layer, self.wire_box(layer, (a, y), (b, y)))], b - a, nets)
            for x in columns:
                for a, b in zip(rows, rows[1:]):
                    self.edge_index[layer, (x, a), (x, b)] = self.add(
                        kind, [(layer, x, a), (layer, x, b)], [(layer, self.wire_box(layer, (x, a), (x, b)))], b - a, nets)
        # Supply drops: from the outer rows straight into the rails.
        for x in self.columns:
            low, high = self.rows[0], self.rows[-1]
            self.edge_index["Metal1", (x, 0), (x, low)] = self.add(
                "m1edge", [("Metal1", x, 0), ("Metal1", x, low)], [("Metal1", self.wire_box("Metal1", (x, 0), (x, low)))],
                low, {"VSS"})
            self.edge_index["Metal1", (x, high), (x, ROW_HEIGHT)] = self.add(
                "m1edge", [("Metal1", x, high), ("Metal1", x, ROW_HEIGHT)],
                [("Metal1", self.wire_box("Metal1", (x, high), (x, ROW_HEIGHT)))], ROW_HEIGHT - high, {"VDD"})

        # A gate contact shifted off its column leaves the column itself free of Metal1, so the channel
        # row also has wires that leave the gate from the shifted contact's far edge.
        # Such a wire touches only the contact shifted its way, so it needs that contact (self.needs).
        channel, half, shift = self.template.channel, self.m1_width // 2, self.pad_shift
        shifted = []
        # Each such wire comes in the Metal1 row's width and in the poly contact pad's height. The tall one
        # fills the corner between the pad and a wire that leaves the gate's neighbour column along y,
        # which the thin one leaves as a notch.
        for tall in (half, self.poly_contact_pad[1] // 2):
            extra = 0 if tall == half else GRID
            for left, right in zip(self.columns, self.columns[1:]):
                if left in gates:
                    box = Box(left + shift - half, channel - tall, right + half, channel + tall)
                    shifted.append((self.add("m1edge", [("Metal1", left, channel), ("Metal1", right, channel)],
                                             [("Metal1", box)], right - left + extra, {gates[left]}), left))
                if right in gates:
                    box = Box(left - half, channel - tall, right - shift + half, channel + tall)
                    shifted.append((self.add("m1edge", [("Metal1", left, channel), ("Metal1", right, channel)],
                                             [("Metal1", box)], right - left + extra, {gates[right]}), right))

        self.row_wires, self.column_wires = collections.defaultdict(list), collections.defaultdict(list)
        for (layer, a, b), index in self.edge_index.items():
            if a[1] == b[1]:
                self.row_wires[layer, a[1]].append((a[0], b[0], index))
            else:
                self.column_wires[layer, a[0]].append((a[1], b[1], index))

        # A via sits on a track crossing, and its Metal1 pad reaches over to the column that it serves.
        for column, x in sorted(self.via_tracks.items()) if self.metal2 else []:
            for y in (row for row in self.rows if row in self.layer_rows["Metal2"]):
                for direction, (m1_pad, m2_pad) in self.via_pads.items():
                    if direction == "horizontal" and y not in self.track_rows:
                        continue
                    pad = Box.around(x, y, *m1_pad)
                    pad = Box(min(pad.x0, column - self.m1_width // 2), pad.y0, max(pad.x1, column + self.m1_width // 2), pad.y1)
                    shapes = [("Via1", Box.around(x, y, self.via_size, self.via_size)), ("Metal1", pad),
                              ("Metal2", Box.around(x, y, *m2_pad))]
                    self.add("via", [("Metal1", column, y), ("Metal2", x, y)], shapes, 0, everyone)

        self.contacts()
        self.gate_pads()
        self.pins()

        self.needs = {}  # wire: the poly contacts, one of which it needs
        for wire, column in shifted:
            node = self.node_index["Metal1", column, channel]
            box = self.resources[wire].shapes[0][1]
            self.needs[wire] = [pad for pads in self.gate_groups for pad in pads
                                if self.node_index[self.resources[pad].nodes[0]] == node
                                and any(layer == "Metal1" and box.joins(shape) for layer, shape in self.resources[pad].shapes)]

    def bridges(self, layer, gap):
        """Wires whose metal fills a gap along one row or column, or None."""
        half = (self.m1_width if layer == "Metal1" else self.m2_width) // 2
        for y in self.layer_rows[layer]:
            if y - half <= gap.y0 and gap.y1 <= y + half:
                wires = [index for a, b, index in self.row_wires.get((layer, y), []) if a < gap.x1 and b > gap.x0]
                return wires or None
        for x in self.layer_columns[layer]:
            if x - half <= gap.x0 and gap.x1 <= x + half:
                wires = [index for a, b, index in self.column_wires.get((layer, x), []) if a < gap.y1 and b > gap.y0]
                return wires or None
        return None

    def contacts(self):
        devices = {device.name: device for device in self.placement.devices}
        for junction in self.placement.junctions:
            if not junction.contacted:
                continue
            widths = [devices[name].width for name in (junction.left, junction.right) if name]
            options = []
            column = self.column_of[junction.x]
            for y in self.template.slots(junction.kind):
                if all(self.template.slot_fits(junction.kind, y, width) for width in widths):
                    for pad in (self.contact_pad, self.contact_pad[::-1]):
                        shapes = [("Cont", Box.around(junction.x, y, self.contact_size, self.contact_size)),
                                  ("Metal1", Box.around(junction.x, y, *pad))]
                        options.append(self.add("contact", [("Metal1", column, y)], shapes, 0, {junction.net}))
            if not options:
                raise RouteError(f"{self.subckt.name}: no contact fits the diffusion at x={junction.x} nm")
            label = f"diffusion {junction.net} at x={junction.x}"
            self.terminals[junction.net].append((label, options))

    def poly_options(self):
        """Where each poly column may put its contact: centred on the gate or shifted either way."""
        reach = self.pad_shift
        options = {}
        for device in self.placement.devices:
            choices = {device.pad, device.x - reach, device.x, device.x + reach}
            options.setdefault(device.column, set()).update(choices)
        return {column: sorted(choices) for column, choices in options.items()}

    def strapped(self):
        """Poly columns joined into one gate: the fingers of a folded device that are row neighbours."""
        joined = {}
        xs = sorted({device.x for device in self.placement.devices})
        for kind in ("n", "p"):
            row = self.placement.row(kind)
            for left, right in zip(row, row[1:]):
                between = [x for x in xs if left.x < x < right.x]
                if (folded_parent(left.name) and folded_parent(left.name) == folded_parent(right.name)
                        and left.right == right.left and not between):
                    first = joined.get(left.column, left.column)
                    joined[right.column] = first
                    joined.setdefault(left.column, first)
        return joined

    def gate_pads(self):
        """One poly contact per gate, at one of its options; gate lines are fixed poly. Row neighbours that
        are fingers of one device share one contact, and a poly strap along the channel row joins their lines."""
        y = self.template.channel
        half = self.template.poly_pad()
        columns = {}
        for device in self.placement.devices:
            columns.setdefault(device.column, []).append(device)
        joined = self.strapped()
        gates = {}
        for column, members in columns.items():
            gates.setdefault(joined.get(column, column), []).append(column)
        for group in gates.values():
            gate = columns[group[0]][0].gate
            indices = []
            for column in group:
                members = columns[column]
                low = min(self.template.poly_span(device.kind, device.width)[0] for device in members)
                high = max(self.template.poly_span(device.kind, device.width)[1] for device in members)
                line_half = members[0].length // 2
                line = Box(members[0].x - line_half, min(low, y - half), members[0].x + line_half, max(high, y + half))
                self.fixed.append(("GatPoly", line, gate))
                for x in self.pad_options[column]:
                    shapes = [("Metal1", Box.around(x, y, *self.poly_contact_pad)),
                              ("GatPoly", Box.around(x, y, 2 * half, 2 * half)),
                              ("Cont", Box.around(x, y, self.contact_size, self.contact_size))]
                    indices.append(self.add("gate", [("Metal1", self.column_of[members[0].x], y)], shapes, 0, {gate}))
            if len(group) > 1:
                xs = [columns[column][0].x for column in group]
                line_half = columns[group[0]][0].length // 2
                self.fixed.append(("GatPoly", Box(min(xs) - line_half, y - line_half, max(xs) + line_half, y + line_half), gate))
            self.terminals[gate].append((f"gate {gate} at x={columns[group[0]][0].x}", indices))
            self.gate_groups.append(indices)

    def pins(self):
        """Two pin points for each port, each a Metal1 pad over a track crossing in a pin row that reaches over
        from a column, so that the block's router lands a via wholly on the pin. The first sits at the crossing
        nearest a column, the second at any crossing less than a site from one, and the two on different
        vertical tracks (NetModel and JointModel keep that). The block's via needs its Metal2 clear too, so
        every pin point keeps other nets' Metal2 a space away from the via's Metal2 pad."""
        crossings = range(SITE_WIDTH, self.width, SITE_WIDTH)
        self.pin_crossing = {}
        for net in self.ports:
            first, second = [], []
            for column in self.columns:
                for x in crossings:
                    if abs(x - column) >= SITE_WIDTH:
                        continue
                    groups = [first, second] if x == self.pin_points.get(column) else [second]
                    for y in self.template.pin_rows:
                        landing = ("Metal2", Box.around(x, y, *self.via_pads["vertical"][1]))
                        for pad in (self.via_m1_pad, self.via_m1_pad[::-1]):
                            box = Box.around(x, y, *pad)
                            box = Box(min(box.x0, column - self.m1_width // 2), box.y0,
                                      max(box.x1, column + self.m1_width // 2), box.y1)
                            for group in groups:
                                index = self.add("pin", [("Metal1", column, y)], [("Metal1", box)], 0, {net}, [landing])
                                group.append(index)
                                self.pin_crossing[index] = (x, y)
            self.terminals[net].append((f"pin {net}", first))
            self.terminals[net].append((f"pin {net} second", second))


def small_pieces(grid, indices, layer, least):
    region = db.Region()
    for index in indices:
        for shape_layer, box in grid.resources[index].shapes:
            if shape_layer == layer:
                region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return [db.Polygon(polygon) for polygon in region.merged().each() if polygon.area() < least]


def cluster(points):
    """Map each x to a grid column. Points are (x, tolerance); a column sits within every member's tolerance."""
    mapping, low, high, group = {}, None, None, []

    def close_group():
        if group:
            centre = (low + high) // 2 // GRID * GRID
            for point in group:
                mapping[point] = centre

    for x, tolerance in sorted(points):
        if group and (x - tolerance > high or x + tolerance < low):
            close_group()
            group, low, high = [], None, None
        low = x - tolerance if low is None else max(low, x - tolerance)
        high = x + tolerance if high is None else min(high, x + tolerance)
        group.append(x)
    close_group()
    return mapping
