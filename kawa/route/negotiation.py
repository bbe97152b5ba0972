"""All nets together: the negotiation for room, the exact trees, the repair, the contact fill and the
Routing that comes out."""

import collections

from ..geometry import Box, clash
from ..template import SITE_WIDTH
from .conflicts import Conflicts, notch
from .costs import CLASH_COST, HISTORY_WEIGHTS, METAL2_ACROSS, METAL2_EXTRA, PRESSURE_CAP, VIA_COST
from .errors import Infeasible, RouteError
from .grid import small_pieces
from .joint import JointModel
from .net import NetModel
from .result import Routing


class Router:
    """Negotiated routing: each net's tree is an exact CP-SAT model, and nets pay for the room they take
    from each other, more each round, until no two nets clash."""

    def __init__(self, grid, limit, rounds, seed=1):
        self.grid = grid
        self.limit = limit
        self.rounds = rounds
        self.seed = seed
        self.conflicts = Conflicts(grid)
        self.trace = False
        self.nets = sorted((net for net in grid.terminals if grid.terminals[net]), key=lambda net: self.order(net))
        self.models = {net: NetModel(grid, self.conflicts, net, self.region(net)) for net in self.nets}
        # Costs in grid steps (5 nm) of Metal1: Metal2 is dearer by METAL2_EXTRA times its length (and METAL2_ACROSS more
        # where it runs along x), and a via costs VIA_COST.
        # Two vias cost as much as 20 um of Metal1, more than any Metal1 path inside a cell of our widths, so
        # an exact connection that Metal1 can make never takes Metal2 (NetModel.connect tries Metal1 first).
        self.weights = {"vias": VIA_COST, "metal2": METAL2_EXTRA, "across": METAL2_ACROSS}
        # Taking room from another net starts cheap and doubles each round up to a cap, while every place
        # that stays contested grows dearer for good. A net that can't move away from a supply, say, then
        # pushes the net that holds its way out.
        self.clash_cost = CLASH_COST
        self.from_joint = set()
        self.joint_time = 0.0

    def order(self, net):
        """The supplies first, since they can only drop straight to their rails, then the widest nets;
        ties by name, so every run is the same."""
        grid = self.grid
        xs = [x for _, options in grid.terminals[net] for index in options
              if grid.resources[index].kind != "pin" for _, x, _ in grid.resources[index].nodes]
        return (net not in ("VDD", "VSS"), -(max(xs) - min(xs)) if xs else 0, net)

    def region(self, net):
        """Columns a net may use: its terminals' span and one and a half sites more each side."""
        grid = self.grid
        xs = [x for _, options in grid.terminals[net] for index in options
              if grid.resources[index].kind != "pin" for _, x, _ in grid.resources[index].nodes]
        if net in ("VDD", "VSS"):
            return set(xs)
        reach = 3 * SITE_WIDTH // 2
        return {x for x in grid.columns + grid.layer_columns["Metal2"] if min(xs) - reach <= x <= max(xs) + reach}

    def run(self):
        """Negotiate with quick trees until no two nets clash, then solve each net exactly with the other
        nets' metal as obstacles."""
        if self.rounds < 1:
            raise RouteError(f"{self.grid.subckt.name}: the router needs at least one round")
        best, self.rounds_used = None, 0
        for weight in HISTORY_WEIGHTS:
            settled, result, used = self.negotiate(weight)
            self.rounds_used += used
            if settled:
                chosen = result
                break
            if best is None or len(result[0]) < len(best[0]):
                best = result
        else:
            _, trees, self.history_weight, self.history = best
            chosen = self.repair(trees)

        spent, self.most = 0.0, 0.0
        for net in self.nets:
            try:
                chosen[net], time = self.models[net].solve({}, self.weights, self.limit, self.seed, self.blocked(net, chosen))
            except Infeasible:
                # A net's connections are solved one after another, and an early one may block a later one.
                # A tree of the joint model is connected and clear of the others, so it stands, and any other
                # net goes to the joint model around the rest.
                if net not in self.from_joint:
                    chosen = self.joint(chosen, [net])
                continue
            spent += time
            self.most = max(self.most, time)
        clashes = self.clashes(self.owners(chosen))
        if clashes:
            raise RouteError(f"{self.grid.subckt.name}: the exact trees clash at {len(clashes)} places")
        self.fill_contacts(chosen)
        self.check_area(chosen)
        return self.result(chosen, self.rounds_used, spent)

    def negotiate(self, weight):
        """One negotiation from scratch: (settled, trees, rounds used). Unsettled, the trees are the round
        with the fewest clashes, as (clashes, trees, weight, history)."""
        owner = collections.defaultdict(set)  # resource: nets drawing it
        chosen = {net: set() for net in self.nets}
        history = self.history = collections.defaultdict(int)
        self.history_weight = weight
        pressure, best = 1, None
        for round_number in range(1, self.rounds + 1):
            for net in self.nets:
                for index in chosen[net]:
                    owner[index].discard(net)
                chosen[net] = self.models[net].sketch(self.penalties(net, owner, history, pressure), self.weights)
                for index in chosen[net]:
                    owner[index].add(net)
            clashes = self.clashes(owner) | self.notched(chosen)
            if self.trace:
                print(f"weight {weight}, round {round_number}: {len(clashes)} clashes", flush=True)
            if not clashes:
                return True, chosen, round_number
            if best is None or len(clashes) < len(best[0]):
                best = (clashes, {net: set(tree) for net, tree in chosen.items()}, weight, dict(history))
            for index in clashes:
                history[index] += 1
            pressure = min(2 * pressure, PRESSURE_CAP)
        return False, best, self.rounds

    def repair(self, chosen):
        """The negotiation ended with clashes. The nets in them are ripped up together and solved exactly
        around the others' metal, in routing order and then in reverse; failing that, one at a time, and
        the nets that still clash go to the joint model."""
        clashing = self.clashing(chosen)
        signals = [net for net in self.nets if net not in ("VDD", "VSS")]
        for order in (clashing, clashing[::-1], signals, signals[::-1]):
            trial = {net: set(tree) for net, tree in chosen.items()}
            for net in order:
                trial[net] = set()
            try:
                for net in order:
                    trial[net] = self.exact(net, trial)
            except Infeasible:
                continue
            if not self.clashing(trial):
                return trial
        for net in clashing:
            try:
                chosen[net] = self.exact(net, chosen)
            except Infeasible:
                pass
        left = self.clashing(chosen)
        if left:
            return self.joint(chosen, left)
        return chosen

    def joint(self, chosen, clashing):
        """The nets that still clash, solved together around the others' metal: first alone, then with every
        net that draws inside the window where they clash, then all nets. A proof that all nets together
        can't be drawn fails the cell, and so does any model that reaches its limit undecided."""
        grid = self.grid
        owner = self.owners(chosen)
        places = self.clashes(owner) | self.notched(chosen) or {index for net in clashing for index in chosen[net]}
        xs = [x for index in places for _, x, _ in grid.resources[index].nodes]
        low, high = min(xs) - 3 * SITE_WIDTH // 2, max(xs) + 3 * SITE_WIDTH // 2
        window = [net for net in self.nets if net in clashing or any(
            low <= x <= high for index in chosen[net] for _, x, _ in grid.resources[index].nodes)]
        stages = []
        for nets in (clashing, window, self.nets):
            if nets in stages:
                continue
            stages.append(nets)
            fixed = {net: tree for net, tree in chosen.items() if net not in nets}
            trees, spent = JointModel(self, nets, fixed).solve(self.limit, self.seed, hint=chosen)
            self.joint_time += spent
            if trees is not None:
                self.from_joint |= set(nets)
                return {**chosen, **trees}
        raise RouteError(f"{grid.subckt.name}: no routing exists on the grid; after {self.rounds_used} rounds and "
                         f"the exact repair, the joint model of all nets is INFEASIBLE")

    def contested(self, net):
        """What the negotiation's history charges the net, so that exact trees keep off fought-over places."""
        return {index: self.clash_cost * self.history_weight * self.history[index]
                for index in self.models[net].allowed if self.history.get(index)}

    def clashing(self, chosen):
        """Nets drawing a clash or a notch, in routing order."""
        owner = self.owners(chosen)
        clashes = self.clashes(owner) | self.notched(chosen)
        return [net for net in self.nets if any(net in owner.get(index, ()) for index in clashes)]

    def owners(self, chosen, leave=None):
        owner = collections.defaultdict(set)
        for net, tree in chosen.items():
            if net != leave:
                for index in tree:
                    owner[index].add(net)
        return owner

    def blocked(self, net, chosen):
        """Every other net's metal and what lies too close to it."""
        owner = self.owners(chosen, leave=net)
        return {index for index in self.models[net].allowed
                if owner.get(index) or any(owner.get(other) for other in self.conflicts.between.get(index, ()))}

    def exact(self, net, chosen):
        """The net's exact tree around the others, kept off the places the negotiation fought over."""
        tree, _ = self.models[net].solve(self.contested(net), self.weights, self.limit, self.seed, self.blocked(net, chosen))
        return tree

    def notched(self, chosen):
        """Resources of a quick tree that make a notch with others of their own net: the quick trees
        don't see the notch rules, so these count as clashes too, and grow dearer."""
        found = set()
        for net, tree in chosen.items():
            notches = self.models[net].notches
            for first in tree:
                for second, bridges in notches.get(first, ()):
                    if notch(second, bridges, tree):
                        found.update((first, second))
        return found

    def penalties(self, net, owner, history, pressure):
        penalty = {}
        for index in self.models[net].allowed:
            present = len(owner[index]) + sum(1 for other in self.conflicts.between.get(index, ()) if owner[other])
            if present or history[index]:
                penalty[index] = self.clash_cost * (self.history_weight * history[index] + pressure * present)
        return penalty

    def fill_contacts(self, chosen):
        """Add each contact that fits beside the finished routing, joined straight along its column to a
        contact of the same diffusion. The router itself takes only the contacts that its wires need."""
        grid = self.grid
        drawn = {index: net for net, indices in chosen.items() for index in indices}
        fits = self.fitter(chosen, drawn)

        for net in self.nets:
            for label, options in grid.terminals[net]:
                if not label.startswith("diffusion"):
                    continue
                anchors = [grid.resources[index].nodes[0] for index in options if index in chosen[net]]
                for index in options:
                    if index in chosen[net] or grid.resources[index].nodes[0] in anchors:
                        continue
                    layer, x, y = grid.resources[index].nodes[0]
                    anchor = min(anchors, key=lambda node: abs(node[2] - y))
                    low, high = sorted((anchor[2], y))
                    path = [index, grid.node_index[layer, x, y]]
                    wires = [wire for a, b, wire in grid.column_wires.get((layer, x), []) if low <= a and b <= high]
                    # The nodes between the wires count too: another net may cross the column there.
                    path += wires + [grid.node_index[node] for wire in wires for node in grid.resources[wire].nodes]
                    extra = [item for item in path if item not in chosen[net]]
                    if fits(net, extra):
                        chosen[net].update(extra)
                        drawn.update((item, net) for item in extra)
                        anchors.append((layer, x, y))

    def fitter(self, chosen, drawn):
        """A test that resources can join a net's finished routing without a clash or a notch."""
        grid, conflicts = self.grid, self.conflicts
        same = collections.defaultdict(list)
        for first, second, bridges in conflicts.same_net:
            same[first].append((second, bridges))
            same[second].append((first, bridges))

        def fits(net, extra):
            mine = chosen[net] | set(extra)
            for index in extra:
                if not conflicts.allowed(grid.resources[index], net) or drawn.get(index, net) != net:
                    return False
                if any(drawn.get(other, net) != net for other in conflicts.between.get(index, ())):
                    return False
                for other, bridges in same[index]:
                    if notch(other, bridges, mine):
                        return False
            return True
        return fits

    def check_area(self, chosen):
        grid = self.grid
        for net in self.nets:
            for layer, least in grid.least_area.items():
                for piece in small_pieces(grid, chosen[net], layer, least):
                    raise RouteError(f"{grid.subckt.name}: {layer} of net {net} at {piece.bbox()} is under the least area")

    def clashes(self, owner):
        found = set()
        for index, nets in owner.items():
            if len(nets) > 1:
                found.add(index)
            for other in self.conflicts.between.get(index, ()):
                others = owner.get(other, set())
                if others and (others - nets or nets - others) and nets:
                    found.update((index, other))
        return found

    def result(self, chosen, rounds, spent):
        grid = self.grid
        shapes, pins, landings, pads = [], {}, {}, 0
        totals = {"metal2": 0, "vias": 0, "pins": 0, "contacts": 0, "length": 0}
        for net, indices in chosen.items():
            for index in sorted(indices):
                resource = grid.resources[index]
                for layer, box in resource.shapes:
                    shapes.append((layer, box, net))
                if resource.kind == "pin":
                    pins.setdefault(net, []).extend(box for _, box in resource.shapes)
                    landings.setdefault(net, []).append(grid.pin_crossing[index])
                pads += resource.kind == "gate"
            for name, value in self.models[net].terms(indices).items():
                totals[name] += value
            totals["pins"] += len(pins.get(net, [])) >= 2
        for layer, box, net in grid.fixed:
            shapes.append((layer, box, net))
        if pads != len(grid.gate_groups):
            raise RouteError(f"{grid.subckt.name}: {pads} poly contacts for {len(grid.gate_groups)} poly columns")
        self.check_landings(shapes, landings)
        trees = {net: sorted(indices) for net, indices in chosen.items()}
        return Routing(grid.subckt.name, grid.width, shapes, pins, totals, spent, self.limit, rounds, self.most, trees,
                       self.joint_time, {net: sorted(points) for net, points in landings.items()})

    def check_landings(self, shapes, landings):
        """Every port offers the block two via landings on two vertical tracks, each clear of the other nets'
        Metal2. The models keep this, so a miss here is a fault of the router itself."""
        grid = self.grid
        for port in grid.ports:
            points = landings.get(port, [])
            if len({x for x, _ in points}) < 2:
                raise RouteError(f"{grid.subckt.name}: pin {port} has landings {points}, not two on two tracks")
            for x, y in points:
                landing = Box.around(x, y, *grid.via_pads["vertical"][1])
                near = [box for layer, box, net in shapes if layer == "Metal2" and net != port
                        and clash(landing, box, grid.space["Metal2"]) != "apart"]
                if near:
                    raise RouteError(f"{grid.subckt.name}: the landing of pin {port} at ({x}, {y}) is within Mn.b of "
                                     f"other nets' Metal2 at {near[0]}")
