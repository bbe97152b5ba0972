"""Transistor placement with Z3: row, position, flip and poly contact of every device."""

import dataclasses
import itertools

import z3

from .geometry import GRID
from .netlist import NetlistError
from .template import PSD_OVERHANG, SITE_WIDTH


class PlaceError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Spacing:
    """Centre-to-centre distances in nm, all from the rule table."""

    end: int  # gate centre to the end of its Activ, with a contact
    contacted: int  # two gates around a shared, contacted diffusion
    uncontacted: int  # two gates around a shared diffusion without contact
    broken: int  # two gates of separate diffusions
    stepped: int  # two gates around a shared diffusion whose widths differ
    margin: int  # Activ to the cell edge
    pad: int  # half size of a poly contact's poly square
    pad_to_pad: int  # between the centres of two poly pads
    pad_to_line: int  # from a poly pad's centre to another gate's centre line
    reach: int  # how far a pad may sit from its gate's centre line

    @classmethod
    def from_rules(cls, rules, length):
        gat_b, cnt_a, cnt_c = rules.nm("Gat_b"), rules.nm("Cnt_a"), rules.nm("Cnt_c")
        cnt_f, cnt_d, act_b = rules.nm("Cnt_f"), rules.nm("Cnt_d"), rules.nm("Act_b")
        act_c, gat_d = rules.nm("Act_c"), rules.nm("Gat_d")
        if length < rules.nm("Gat_a"):
            raise PlaceError(f"gate length {length} nm is under Gat.a")
        end = length // 2 + cnt_f + cnt_a + cnt_c
        pad = cnt_a // 2 + cnt_d
        return cls(
            end=end,
            contacted=length + 2 * cnt_f + cnt_a,
            uncontacted=length + gat_b,
            broken=2 * end + act_b,
            stepped=length + act_c + gat_d,
            margin=max(-(-act_b // (2 * GRID)) * GRID, rules.nm("pSD_c") - PSD_OVERHANG),
            pad=pad,
            pad_to_pad=2 * pad + gat_b,
            pad_to_line=pad + gat_b + length // 2,
            reach=pad - length // 2,
        )

    def shared(self, contacted, left_width, right_width):
        """Gate pitch around a shared diffusion. A width step needs Act.c beside the wider gate and
        Gat.d beside the narrower one, which the uncontacted pitch does not leave."""
        pitch = self.contacted if contacted else self.uncontacted
        return pitch if left_width == right_width else max(pitch, self.stepped)


@dataclasses.dataclass(frozen=True)
class Placed:
    name: str
    kind: str
    x: int  # gate centre, nm from the cell's left edge
    flip: bool  # False: source on the left
    width: int
    length: int
    gate: str
    left: str
    right: str
    pad: int  # centre of its poly contact, nm
    column: int  # poly column; an aligned NMOS and PMOS share one


@dataclasses.dataclass(frozen=True)
class Junction:
    kind: str
    x: int  # contact column, nm
    net: str
    contacted: bool
    left: str | None  # device names
    right: str | None


@dataclasses.dataclass
class Placement:
    cell: str
    devices: list
    junctions: list
    width: int  # whole sites, nm
    extent: int  # Activ extent plus margins before rounding, nm
    breaks: int
    columns: int
    rlimit: int
    limit: int

    def device(self, name):
        return next(device for device in self.devices if device.name == name)

    def row(self, kind):
        return sorted((device for device in self.devices if device.kind == kind), key=lambda device: device.x)


def sides(device, flip):
    """(left net, right net) of a device with the given flip."""
    return (device.drain, device.source) if flip else (device.source, device.drain)


def eligible_nets(subckt):
    """Nets that may be shared without a contact: two diffusion terminals and nothing else."""
    counts = {}
    for device in subckt.devices:
        for net in (device.drain, device.source):
            counts[net] = counts.get(net, 0) + 1
        counts[device.gate] = counts.get(device.gate, 0) + 100
    return {net for net, count in counts.items() if count == 2 and net not in subckt.ports}


def check_devices(subckt, template):
    for device in subckt.devices:
        if device.ng != 1 or device.m != 1:
            raise PlaceError(f"{subckt.name}: {device.name} has ng={device.ng} m={device.m}; "
                             "the placer takes single fingers, and a multiple must be a device of its own")
        template.activ(device.kind, device.w)
    lengths = {device.l for device in subckt.devices}
    if len(lengths) != 1:
        raise PlaceError(f"{subckt.name}: all gates must have one length")
    return lengths.pop()


def fold(subckt):
    try:
        return subckt.fingers(GRID)
    except NetlistError as error:
        raise PlaceError(str(error)) from None


def euler_breaks(devices):
    """Fewest diffusion breaks of one row: a row of k trails through its net graph has k - 1 breaks."""
    graph = {}
    for device in devices:
        graph.setdefault(device.drain, []).append(device.source)
        graph.setdefault(device.source, []).append(device.drain)
    seen, trails = set(), 0
    for start in graph:
        if start in seen:
            continue
        stack, odd = [start], 0
        seen.add(start)
        while stack:
            net = stack.pop()
            odd += len(graph[net]) % 2
            for other in graph[net]:
                if other not in seen:
                    seen.add(other)
                    stack.append(other)
        trails += max(1, odd // 2)
    return max(trails - 1, 0)


class Model:
    """The Z3 model of one cell. Positions are in units of the 5 nm grid."""

    def __init__(self, name, devices, eligible, spacing, seed=1):
        self.name = name
        self.devices = devices
        self.spacing = spacing
        self.eligible = eligible
        self.rows = {kind: [device for device in devices if device.kind == kind] for kind in ("n", "p")}
        # A context of its own, so that the rlimit count is this model's alone.
        self.context = z3.Context()
        self.optimizer = z3.Optimize(ctx=self.context)
        self.optimizer.set("random_seed", seed)
        self.build()

    def unit(self, nm):
        return nm // GRID

    def build(self):
        spacing, optimizer = self.spacing, self.optimizer
        self.position, self.flip, self.x, self.pad = {}, {}, {}, {}
        devices = self.devices
        for device in devices:
            name = device.name
            self.position[name] = z3.Int(f"pos_{name}", self.context)
            self.flip[name] = z3.Bool(f"flip_{name}", self.context)
            self.x[name] = z3.Int(f"x_{name}", self.context)
            self.pad[name] = z3.Int(f"pad_{name}", self.context)
            optimizer.add(self.x[name] >= self.unit(spacing.end + spacing.margin))
            optimizer.add(self.pad[name] - self.x[name] <= self.unit(spacing.reach),
                          self.x[name] - self.pad[name] <= self.unit(spacing.reach))

        self.extent = z3.Int("extent", self.context)
        self.breaks_terms = []
        for kind, row in self.rows.items():
            if row:
                self.row(row)
        # A mirrored placement costs the same: keep the first NMOS in the left half.
        first = self.rows["n"][0] if self.rows["n"] else self.rows["p"][0]
        optimizer.add(2 * self.position[first.name] <= len(self.rows[first.kind]) - 1)

        self.aligned = {}
        for a, b in itertools.combinations(devices, 2):
            self.separate(a, b)

        self.breaks = z3.Int("breaks", self.context)
        optimizer.add(self.breaks == z3.Sum(self.breaks_terms) if self.breaks_terms else self.breaks == 0)
        self.columns = z3.Int("columns", self.context)
        aligned = [z3.If(flag, 1, 0) for flag in self.aligned.values()]
        optimizer.add(self.columns == len(devices) - (z3.Sum(aligned) if aligned else 0))
        self.objectives = [optimizer.minimize(self.breaks), optimizer.minimize(self.extent),
                           optimizer.minimize(self.columns)]

    def row(self, row):
        """Successor variables chain the row; the bounds below only tell the solver what the chain implies."""
        spacing, optimizer = self.spacing, self.optimizer
        count = len(row)
        self.successor = getattr(self, "successor", {})
        first = {device.name: z3.Bool(f"first_{device.name}", self.context) for device in row}
        last = {device.name: z3.Bool(f"last_{device.name}", self.context) for device in row}
        for a, b in itertools.permutations(row, 2):
            self.successor[a.name, b.name] = z3.Bool(f"succ_{a.name}_{b.name}", self.context)
        for device in row:
            name = device.name
            outgoing = [(self.successor[name, other.name], 1) for other in row if other is not device]
            incoming = [(self.successor[other.name, name], 1) for other in row if other is not device]
            optimizer.add(z3.PbEq(outgoing + [(last[name], 1)], 1))
            optimizer.add(z3.PbEq(incoming + [(first[name], 1)], 1))
            optimizer.add(self.position[name] >= 0, self.position[name] < count)
            optimizer.add(z3.Implies(first[name], self.position[name] == 0))
            optimizer.add(z3.Implies(last[name], self.position[name] == count - 1))
            optimizer.add(self.extent >= self.x[name] + self.unit(spacing.end + spacing.margin))
        optimizer.add(z3.PbEq([(flag, 1) for flag in first.values()], 1))
        optimizer.add(z3.PbEq([(flag, 1) for flag in last.values()], 1))
        if count > 1:
            optimizer.add(z3.Distinct([self.position[device.name] for device in row]))

        gaps, breaks = [], []
        for left, right in itertools.permutations(row, 2):
            gap, broken = self.junction(left, right)
            gaps.append(gap)
            breaks.append(broken)
        self.breaks_terms += breaks
        optimizer.add(z3.Sum(breaks) >= euler_breaks(row))
        optimizer.add(self.extent >= self.unit(2 * (spacing.end + spacing.margin)) + z3.Sum(gaps))

    def junction(self, left, right):
        spacing, optimizer = self.spacing, self.optimizer
        adjacent = self.successor[left.name, right.name]
        shared, bare = [], []
        for left_flip, right_flip in itertools.product((False, True), repeat=2):
            net = sides(left, left_flip)[1]
            if net == sides(right, right_flip)[0]:
                flips = z3.And(self.flip[left.name] == left_flip, self.flip[right.name] == right_flip)
                shared.append(flips)
                if net in self.eligible:
                    bare.append(flips)
        is_shared = z3.Or(shared) if shared else z3.BoolVal(False, self.context)
        uncontacted = z3.Or(bare) if bare else z3.BoolVal(False, self.context)
        bare_pitch = spacing.shared(False, left.w, right.w)
        contacted_pitch = spacing.shared(True, left.w, right.w)
        gap = z3.If(z3.Not(is_shared), self.unit(spacing.broken),
                    z3.If(uncontacted, self.unit(bare_pitch), self.unit(contacted_pitch)))
        optimizer.add(z3.Implies(adjacent, z3.And(self.x[right.name] - self.x[left.name] >= gap,
                                                  self.position[right.name] == self.position[left.name] + 1)))
        optimizer.add(z3.Implies(self.position[left.name] < self.position[right.name],
                                 self.x[right.name] - self.x[left.name] >= self.unit(spacing.uncontacted)))
        return z3.If(adjacent, gap, 0), z3.If(z3.And(adjacent, z3.Not(is_shared)), 1, 0)

    def separate(self, a, b):
        """Poly pads and gate lines of two devices keep apart, unless the two share one poly column."""
        spacing, optimizer = self.spacing, self.optimizer
        a_x, b_x, a_pad, b_pad = self.x[a.name], self.x[b.name], self.pad[a.name], self.pad[b.name]

        def ordered(first_x, first_pad, second_x, second_pad):
            return z3.And(second_pad - first_pad >= self.unit(spacing.pad_to_pad),
                          second_x - first_pad >= self.unit(spacing.pad_to_line),
                          second_pad - first_x >= self.unit(spacing.pad_to_line))

        if a.kind == b.kind:
            optimizer.add(z3.If(self.position[a.name] < self.position[b.name],
                                ordered(a_x, a_pad, b_x, b_pad), ordered(b_x, b_pad, a_x, a_pad)))
            return
        apart = z3.Or(ordered(a_x, a_pad, b_x, b_pad), ordered(b_x, b_pad, a_x, a_pad))
        if a.gate == b.gate:
            flag = z3.Bool(f"aligned_{a.name}_{b.name}", self.context)
            self.aligned[a.name, b.name] = flag
            optimizer.add(z3.If(flag, z3.And(a_x == b_x, a_pad == b_pad), apart))
        else:
            optimizer.add(apart)

    def positions(self, solution):
        """name: (x, pad, flip, column) in nm with the leftmost gate at 0 for a group, and the extent."""
        value = lambda term: solution.eval(term, model_completion=True).as_long() * GRID
        columns = {}
        for (a, b), flag in self.aligned.items():
            if z3.is_true(solution.eval(flag, model_completion=True)):
                columns[b] = a
        result = {}
        for device in self.devices:
            flip = z3.is_true(solution.eval(self.flip[device.name], model_completion=True))
            result[device.name] = (value(self.x[device.name]), value(self.pad[device.name]), flip,
                                   columns.get(device.name, device.name))
        return result, value(self.extent)

    def solve(self, limit):
        if limit <= 0:
            raise PlaceError(f"{self.name}: no rlimit counts left")
        self.optimizer.set("rlimit", limit)
        result = self.optimizer.check()
        used = self.rlimit_used()
        if result != z3.sat:
            reason = self.optimizer.reason_unknown() if result == z3.unknown else "the constraints have no solution"
            raise PlaceError(f"{self.name}: Z3 placement {result} after {used} of {limit} rlimit counts: {reason}")
        return self.optimizer.model(), used

    def rlimit_used(self):
        statistics = self.optimizer.statistics()
        for key in statistics.keys():
            if key == "rlimit count":
                return int(statistics.get_key_value(key))
        return 0


def place(subckt, template, limit, groups=None, seed=1):
    """Flat placement, or two levels where the cell names groups: each group alone, then the groups as blocks.
    A folded device is placed as its fingers, and a group that names it takes all of them."""
    schematic, subckt = subckt, fold(subckt)
    spacing = Spacing.from_rules(template.rules, check_devices(subckt, template))
    eligible = eligible_nets(subckt)
    if not groups:
        model = Model(subckt.name, subckt.devices, eligible, spacing, seed)
        solution, used = model.solve(limit)
        positions = model.positions(solution)
    else:
        groups = {group: [finger for name in members for finger in schematic.finger_names(name)]
                  for group, members in groups.items()}
        named = [name for members in groups.values() for name in members]
        devices = {device.name: device for device in subckt.devices}
        missing = sorted(set(devices) - set(named))
        unknown = sorted(set(named) - set(devices))
        if missing or unknown or len(named) != len(set(named)):
            raise PlaceError(f"{subckt.name}: groups must name every device once "
                             f"(missing {missing}, unknown {unknown})")
        used, blocks = 0, []
        for group, members in groups.items():
            model = Model(f"{subckt.name} group {group}", [devices[name] for name in members], eligible, spacing, seed)
            solution, count = model.solve(limit - used)
            used += count
            local, _ = model.positions(solution)
            first = min(x for x, _, _, _ in local.values())
            local = {name: (x - first, pad - first, flip, column) for name, (x, pad, flip, column) in local.items()}
            blocks.append(Block(group, [devices[name] for name in members], local))
        model = BlockModel(subckt.name, blocks, eligible, spacing, seed)
        solution, count = model.solve(limit - used)
        used += count
        positions = model.positions(solution)
    return placement_from_positions(subckt, positions, eligible, spacing, used, limit)


@dataclasses.dataclass
class Block:
    """A group placed alone: x, pad (nm), flip and poly column of each device, leftmost gate at x = 0."""

    name: str
    devices: list
    local: dict  # name: (x, pad, flip, column)

    @property
    def span(self):
        return max(x for x, _, _, _ in self.local.values())

    def has(self, kind):
        return any(device.kind == kind for device in self.devices)

    def ends(self, kind, mirrored):
        """(left net, right net, left device, right device) of one row, or None."""
        row = sorted((device for device in self.devices if device.kind == kind), key=lambda device: self.local[device.name][0])
        if not row:
            return None
        if mirrored:
            row = row[::-1]
        first, last = row[0], row[-1]
        first_flip = self.local[first.name][2] != mirrored
        last_flip = self.local[last.name][2] != mirrored
        return sides(first, first_flip)[0], sides(last, last_flip)[1], first, last


class BlockModel(Model):
    """Groups as rigid blocks: their order, mirroring and offsets."""

    def __init__(self, name, blocks, eligible, spacing, seed=1):
        self.name = name
        self.blocks = blocks
        self.spacing = spacing
        self.eligible = eligible
        self.context = z3.Context()
        self.optimizer = z3.Optimize(ctx=self.context)
        self.optimizer.set("random_seed", seed)
        self.build_blocks()

    def build_blocks(self):
        spacing, optimizer = self.spacing, self.optimizer
        count = len(self.blocks)
        self.order = {block.name: z3.Int(f"order_{block.name}", self.context) for block in self.blocks}
        self.mirror = {block.name: z3.Bool(f"mirror_{block.name}", self.context) for block in self.blocks}
        self.offset = {block.name: z3.Int(f"offset_{block.name}", self.context) for block in self.blocks}
        self.extent = z3.Int("extent", self.context)
        for block in self.blocks:
            optimizer.add(self.order[block.name] >= 0, self.order[block.name] < count)
            optimizer.add(self.offset[block.name] >= self.unit(spacing.end + spacing.margin))
            optimizer.add(self.extent >= self.offset[block.name] + self.unit(block.span + spacing.end + spacing.margin))
        if count > 1:
            optimizer.add(z3.Distinct(list(self.order.values())))
        optimizer.add(z3.Not(self.mirror[self.blocks[0].name]))

        breaks = []
        for left, right in itertools.permutations(self.blocks, 2):
            before = self.order[left.name] < self.order[right.name]
            for kind in ("n", "p"):
                # Diffusion spacing holds between row neighbours, also across a block with no device in
                # that row.
                between = [z3.And(self.order[left.name] < self.order[block.name], self.order[block.name] < self.order[right.name])
                           for block in self.blocks if block not in (left, right) and block.has(kind)]
                neighbours = z3.And(before, z3.Not(z3.Or(between))) if between else before
                for left_mirror, right_mirror in itertools.product((False, True), repeat=2):
                    left_end, right_end = left.ends(kind, left_mirror), right.ends(kind, right_mirror)
                    if not left_end or not right_end:
                        continue
                    net, other = left_end[1], right_end[0]
                    if net != other:
                        gap = spacing.broken
                    else:
                        gap = spacing.shared(net not in self.eligible, left_end[3].w, right_end[2].w)
                    state = z3.And(neighbours, self.mirror[left.name] == left_mirror, self.mirror[right.name] == right_mirror)
                    last_x = self.device_x(left, left_end[3], left_mirror)
                    first_x = self.device_x(right, right_end[2], right_mirror)
                    optimizer.add(z3.Implies(state, first_x - last_x >= self.unit(gap)))
                    if net != other:
                        breaks.append(z3.If(state, 1, 0))
            # Blocks don't interleave: every gate of the later block keeps clear of every gate of the earlier.
            for a in left.devices:
                for b in right.devices:
                    for left_mirror, right_mirror in itertools.product((False, True), repeat=2):
                        state = z3.And(before, self.mirror[left.name] == left_mirror, self.mirror[right.name] == right_mirror)
                        a_x, a_pad = self.device_x(left, a, left_mirror), self.device_pad(left, a, left_mirror)
                        b_x, b_pad = self.device_x(right, b, right_mirror), self.device_pad(right, b, right_mirror)
                        optimizer.add(z3.Implies(state, z3.And(b_pad - a_pad >= self.unit(spacing.pad_to_pad),
                                                               b_x - a_pad >= self.unit(spacing.pad_to_line),
                                                               b_pad - a_x >= self.unit(spacing.pad_to_line))))
        self.breaks = z3.Int("breaks", self.context)
        optimizer.add(self.breaks == (z3.Sum(breaks) if breaks else 0)
                      + sum(self.internal_breaks(block) for block in self.blocks))
        self.columns = z3.IntVal(len({(block.name, local[3]) for block in self.blocks for local in block.local.values()}),
                                 self.context)
        # After breaks and width, the shortest spans of the nets shared between blocks, so that the
        # router is not left to carry a block's output across the whole cell.
        self.objectives = [optimizer.minimize(self.breaks), optimizer.minimize(self.extent),
                           optimizer.minimize(self.wiring())]

    def wiring(self):
        """Sum over the nets that reach into more than one block of their spans, from device centres."""
        touching = {}
        for block in self.blocks:
            for device in block.devices:
                for net in {device.gate, device.drain, device.source} - {"VDD", "VSS"}:
                    touching.setdefault(net, []).append((block, device))
        total = []
        for net, members in sorted(touching.items()):
            if len({block.name for block, _ in members}) < 2:
                continue
            high, low = z3.Int(f"high_{net}", self.context), z3.Int(f"low_{net}", self.context)
            for block, device in members:
                x = z3.If(self.mirror[block.name], self.device_x(block, device, True), self.device_x(block, device, False))
                self.optimizer.add(high >= x, low <= x)
            total.append(high - low)
        return z3.Sum(total) if total else z3.IntVal(0, self.context)

    def internal_breaks(self, block):
        total = 0
        for kind in ("n", "p"):
            row = sorted((device for device in block.devices if device.kind == kind), key=lambda device: block.local[device.name][0])
            for left, right in zip(row, row[1:]):
                if sides(left, block.local[left.name][2])[1] != sides(right, block.local[right.name][2])[0]:
                    total += 1
        return total

    def device_x(self, block, device, mirrored):
        x = block.local[device.name][0]
        return self.offset[block.name] + self.unit(block.span - x if mirrored else x)

    def device_pad(self, block, device, mirrored):
        pad = block.local[device.name][1]
        return self.offset[block.name] + self.unit(block.span - pad if mirrored else pad)

    def positions(self, solution):
        result = {}
        for block in self.blocks:
            mirrored = z3.is_true(solution.eval(self.mirror[block.name], model_completion=True))
            offset = solution.eval(self.offset[block.name], model_completion=True).as_long() * GRID
            for device in block.devices:
                x, pad, flip, column = block.local[device.name]
                if mirrored:
                    x, pad, flip = block.span - x, block.span - pad, not flip
                result[device.name] = (offset + x, offset + pad, flip, (block.name, column))
        extent = solution.eval(self.extent, model_completion=True).as_long() * GRID
        return result, extent


def placement_from_positions(subckt, positions, eligible, spacing, used, limit):
    """The Placement of the solved positions: centred in whole sites, its poly columns numbered from
    the left, and the junctions of each row with their contacts and breaks."""
    positions, extent = positions
    left = min(x for x, _, _, _ in positions.values()) - spacing.end - spacing.margin
    extent -= left
    width = -(-extent // SITE_WIDTH) * SITE_WIDTH
    shift = (width - extent) // 2 // GRID * GRID - left

    numbered = {}
    for name, (x, _, _, column) in sorted(positions.items(), key=lambda item: (item[1][0], item[0])):
        numbered.setdefault(column, len(numbered))
    placed = []
    for device in subckt.devices:
        x, pad, flip, column = positions[device.name]
        left_net, right_net = sides(device, flip)
        placed.append(Placed(device.name, device.kind, x + shift, flip, device.w, device.l, device.gate,
                             left_net, right_net, pad + shift, numbered[column]))

    junctions = []
    breaks = 0
    for kind in ("n", "p"):
        row = sorted((device for device in placed if device.kind == kind), key=lambda device: device.x)
        if not row:
            continue
        junctions.append(Junction(kind, row[0].x - spacing.contacted // 2, row[0].left, True, None, row[0].name))
        for left_device, right_device in zip(row, row[1:]):
            if left_device.right == right_device.left:
                contacted = left_device.right not in eligible
                middle = (left_device.x + right_device.x) // 2 // GRID * GRID
                junctions.append(Junction(kind, middle, left_device.right, contacted, left_device.name, right_device.name))
            else:
                breaks += 1
                junctions.append(Junction(kind, left_device.x + spacing.contacted // 2, left_device.right, True,
                                          left_device.name, None))
                junctions.append(Junction(kind, right_device.x - spacing.contacted // 2, right_device.left, True,
                                          None, right_device.name))
        junctions.append(Junction(kind, row[-1].x + spacing.contacted // 2, row[-1].right, True, row[-1].name, None))
    return Placement(subckt.name, placed, junctions, width, extent, breaks, len(numbered), used, limit)


def spread(placement, spare_sites):
    """Widen a placement by whole sites and share the room out between its poly columns.

    Every distance between two columns only grows, so every spacing the placer proved still holds.
    """
    if isinstance(spare_sites, bool) or not isinstance(spare_sites, int) or spare_sites < 0:
        raise PlaceError(f"{placement.cell}: spare sites must be a whole number, 0 or more, not {spare_sites!r}")
    width = placement.width + spare_sites * SITE_WIDTH
    xs = sorted({device.x for device in placement.devices})
    step = (width - placement.extent) // max(len(xs) - 1, 1) // GRID * GRID
    grown = placement.extent + step * (len(xs) - 1)
    old_start = (placement.width - placement.extent) // 2 // GRID * GRID
    new_start = (width - grown) // 2 // GRID * GRID
    moved = {x: x - old_start + new_start + rank * step for rank, x in enumerate(xs)}
    devices = [dataclasses.replace(device, x=moved[device.x], pad=device.pad - device.x + moved[device.x])
               for device in placement.devices]
    before = {device.name: device.x for device in placement.devices}
    after = {device.name: device.x for device in devices}
    junctions = []
    for junction in placement.junctions:
        if junction.left and junction.right:
            x = (after[junction.left] + after[junction.right]) // 2 // GRID * GRID
        else:
            name = junction.left or junction.right
            x = junction.x - before[name] + after[name]
        junctions.append(dataclasses.replace(junction, x=x))
    return dataclasses.replace(placement, devices=devices, junctions=junctions, width=width)
