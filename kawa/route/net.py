"""One net's tree: quick cheapest paths for the negotiation, exact CP-SAT models for the result."""

import collections
import heapq

import klayout.db as db
from ortools.sat.python import cp_model

from ..geometry import GRID
from ..template import ROW_HEIGHT
from .conflicts import notch, unbridged
from .costs import NOTCH_COST
from .errors import Infeasible, RouteError
from .grid import small_pieces


class NetModel:
    """One net, grown from its root one connection at a time. Each connection is an exact CP-SAT model of
    the cheapest path from the tree so far to one more terminal."""

    def __init__(self, grid, conflicts, net, columns):
        self.grid, self.net = grid, net
        self.allowed = {resource.index for resource in grid.resources if conflicts.allowed(resource, net)
                        and all(x in columns for _, x, _ in resource.nodes)}
        nodes = {index for index in self.allowed if grid.resources[index].kind in ("m1node", "m2node")}
        self.allowed = {index for index in self.allowed
                        if index in nodes or all(grid.node_index[node] in nodes for node in grid.resources[index].nodes)}
        self.notches = collections.defaultdict(list)
        for first, second, bridges in conflicts.same_net:
            if first in self.allowed and second in self.allowed:
                self.notches[first].append((second, bridges))
                self.notches[second].append((first, bridges))
        self.wires = [index for index in self.allowed if grid.resources[index].kind in ("m1edge", "m2edge", "via")]
        self.adjacency = None
        self.blocked = frozenset()
        self.last = False
        groups = grid.terminals[net]
        for label, options in groups:
            if not any(index in self.allowed for index in options):
                raise RouteError(f"{grid.subckt.name}: {label} has no usable contact")
        if net in ("VDD", "VSS"):
            y = ROW_HEIGHT if net == "VDD" else 0
            self.start = {grid.node_index["Metal1", x, y] for x in grid.columns} & self.allowed
            self.groups = list(groups)
        else:
            first = next((group for group in groups if group[0].startswith("gate")), groups[0])
            self.start = None
            self.groups = [first] + [group for group in groups if group is not first]

    def terms(self, values):
        grid = self.grid
        counts = {"metal2": 0, "vias": 0, "pins": 0, "contacts": 0, "length": 0}
        for index in values:
            resource = grid.resources[index]
            if resource.kind == "m2edge":
                counts["metal2"] += resource.cost
            if resource.kind in ("m1edge", "m2edge"):
                counts["length"] += resource.cost
            elif resource.kind == "via":
                counts["vias"] += 1
            elif resource.kind == "contact":
                counts["contacts"] += 1
        return counts

    def cost(self, index, penalty, weights):
        """What drawing one resource costs, in grid steps of Metal1 (see kawa.route.costs)."""
        resource = self.grid.resources[index]
        cost = penalty.get(index, 0)
        if resource.kind == "m2edge":
            extra = weights["metal2"]
            if resource.nodes[0][2] == resource.nodes[1][2]:
                extra += weights["across"]
            cost += extra * resource.cost // GRID + resource.cost // GRID
        elif resource.kind == "m1edge":
            cost += resource.cost // GRID
        elif resource.kind == "via":
            cost += weights["vias"]
        else:
            cost += 1  # a node or contact that no wire needs is left out
        return cost

    def root(self, penalty, weights, blocked):
        """Where a signal net's tree starts, and the terminals left to join. A gate's contact options all
        sit on its column's node, so the tree starts at that node and picks the contact last, beside
        what the other terminals brought; any other first terminal starts at its cheapest option."""
        grid = self.grid
        label, options = self.groups[0]
        usable = [index for index in options if index in self.allowed and index not in blocked
                  and grid.node_index[grid.resources[index].nodes[0]] not in blocked]
        if not usable:
            raise Infeasible(f"{grid.subckt.name}: net {self.net}, {label}: every option is taken")
        if label.startswith("gate"):
            return {grid.node_index[grid.resources[usable[0]].nodes[0]]}, self.groups[1:] + [self.groups[0]]
        node = {index: grid.node_index[grid.resources[index].nodes[0]] for index in usable}
        best = min(usable, key=lambda index: (self.cost(index, penalty, weights) + self.cost(node[index], penalty, weights), index))
        return {best, node[best]}, self.groups[1:]

    def begin(self, penalty, weights, blocked):
        """The tree a net grows from, and the terminals still to join: a supply starts from its rails."""
        if self.start is not None:
            return set(self.start), self.groups
        return self.root(penalty, weights, blocked)

    def trim(self, tree):
        """A supply keeps only the rail nodes that its wires reach."""
        if self.start is None:
            return tree
        grid = self.grid
        ends = {grid.node_index[node] for index in tree if grid.resources[index].kind.endswith("edge")
                for node in grid.resources[index].nodes}
        return tree - (self.start - ends)

    def sketch(self, penalty, weights):
        """A quick tree of cheapest paths for the negotiation; the exact models come after it."""
        tree, groups = self.begin(penalty, weights, frozenset())
        for label, options in groups:
            options = self.open_options(tree, options)
            if any(index in tree for index in options):
                continue
            tree |= self.cheapest(tree, options, self.notch_penalty(tree, penalty), weights, label)
        return self.trim(tree)

    def notch_penalty(self, tree, penalty):
        """The penalties, with a notch against the tree so far priced as a clash with another net."""
        extra = dict(penalty)
        for first in tree:
            for second, bridges in self.notches.get(first, ()):
                # second is not drawn yet: drawing it would make a notch unless the gap is bridged already
                if second not in tree and unbridged(bridges, tree):
                    extra[second] = extra.get(second, 0) + NOTCH_COST
        return extra

    def cheapest(self, tree, options, penalty, weights, label):
        """Dijkstra from every node of the tree to the cheapest option of one terminal."""
        grid = self.grid
        if self.adjacency is None:
            self.adjacency = collections.defaultdict(list)
            for index in self.wires:
                a, b = (grid.node_index[node] for node in grid.resources[index].nodes)
                self.adjacency[a].append((index, b))
                self.adjacency[b].append((index, a))
        targets = {}
        for index in options:
            if index in self.allowed:
                node = grid.node_index[grid.resources[index].nodes[0]]
                cost = self.cost(index, penalty, weights)
                if node not in targets or (cost, index) < targets[node]:
                    targets[node] = (cost, index)
        heap = [(0, index, -1) for index in sorted(tree) if grid.resources[index].kind.endswith("node")]
        heapq.heapify(heap)
        best, back, done = {}, {}, set()
        while heap:
            distance, node, sink = heapq.heappop(heap)
            if sink >= 0:
                path, at = {sink}, node
                while at in back:
                    at, wire = back[at]
                    path.add(wire)
                path.update(index for index in self.path_nodes(path) if index not in tree)
                return {index for index in path if index not in tree}
            if node in done:
                continue
            done.add(node)
            if node in targets:
                heapq.heappush(heap, (distance + targets[node][0], node, targets[node][1]))
            for wire, other in self.adjacency[node]:
                if other in done:
                    continue
                step = (0 if wire in tree else self.cost(wire, penalty, weights)) + (0 if other in tree else self.cost(other, penalty, weights))
                if distance + step < best.get(other, float("inf")):
                    best[other] = distance + step
                    back[other] = (node, wire)
                    heapq.heappush(heap, (distance + step, other, -1))
        raise Infeasible(f"{grid.subckt.name}: net {self.net}, {label}: no path")

    def open_options(self, tree, options):
        """A terminal's options, less the pin points on a vertical track where the tree has a pin point that
        is not one of them: a port's two points sit on two tracks. A pad drawn to fill a notch counts too,
        because its landing is as good as a terminal's."""
        crossing, own = self.grid.pin_crossing, set(options)
        taken = {crossing[index][0] for index in tree if index in crossing and index not in own}
        return [index for index in options if index not in crossing or crossing[index][0] not in taken]

    def path_nodes(self, path):
        return {self.grid.node_index[node] for index in path for node in self.grid.resources[index].nodes}

    def solve(self, penalty, weights, limit, seed, blocked=frozenset()):
        """The net's exact tree under the given costs, kept off the blocked resources, and the deterministic
        seconds spent."""
        spent = 0.0
        self.blocked = blocked
        tree, groups = self.begin(penalty, weights, blocked)
        for number, (label, options) in enumerate(groups):
            # The last terminal is joined even when the tree already reaches it, because its model is the one
            # that grows small pieces of metal to their least area.
            self.last = number == len(groups) - 1
            options = self.open_options(tree, options)
            if any(index in tree for index in options) and not self.last:
                continue
            path, time = self.connect(tree, options, penalty, weights, max(limit - spent, 0.0), seed, label)
            spent += time
            tree |= path
        return self.trim(tree), spent

    def connect(self, tree, options, penalty, weights, limit, seed, label):
        """The cheapest path from the tree to one of the options. A Metal1 path that costs less than two
        vias can't be beaten on Metal2, so the smaller Metal1 model is tried first."""
        inside = self.allowed - self.blocked
        reach = inside | tree
        inside = {index for index in inside if self.grid.resources[index].kind.endswith("node")
                  or all(self.grid.node_index[node] in reach for node in self.grid.resources[index].nodes)}
        metal1 = {index for index in inside if all(layer == "Metal1" for layer, _, _ in self.grid.resources[index].nodes)}
        spent = 0.0
        if metal1 != inside:
            try:
                path, cost, spent = self.path(tree, options, metal1, penalty, weights, limit, seed, label)
                if cost < 2 * weights["vias"]:
                    return path, spent
            except Infeasible:
                pass
        path, cost, time = self.path(tree, options, inside, penalty, weights, limit - spent, seed, label)
        return path, spent + time

    def path(self, tree, options, inside, penalty, weights, limit, seed, label):
        grid = self.grid
        model = cp_model.CpModel()
        used = {index: model.NewBoolVar("") for index in inside if index not in tree}

        def state(index):
            return 1 if index in tree else used[index]

        for index, variable in used.items():
            resource = grid.resources[index]
            if not resource.kind.endswith("node"):
                for node in resource.nodes:
                    if grid.node_index[node] not in tree:
                        model.Add(variable <= used[grid.node_index[node]])
        inflow, outflow = collections.defaultdict(list), collections.defaultdict(list)
        for index in self.wires:
            if index not in used and index not in tree:
                continue
            a, b = (grid.node_index[node] for node in grid.resources[index].nodes)
            forward, backward = model.NewBoolVar(""), model.NewBoolVar("")
            model.Add(forward + backward <= state(index))
            outflow[a].append(forward)
            inflow[b].append(forward)
            outflow[b].append(backward)
            inflow[a].append(backward)
        source = {index: model.NewBoolVar("") for index in tree if grid.resources[index].kind.endswith("node")}
        sink = collections.defaultdict(list)
        for index in options:
            if index in used or index in tree:
                arrive = model.NewBoolVar("")
                model.Add(arrive <= state(index))
                sink[grid.node_index[grid.resources[index].nodes[0]]].append(arrive)
        model.AddExactlyOne(source.values())
        model.AddExactlyOne(arrive for arrivals in sink.values() for arrive in arrivals)
        # one poly contact for each poly column, and the one that a shifted gate wire touches
        for pads in grid.gate_groups:
            drawn = [state(index) for index in pads if index in used or index in tree]
            if len(drawn) > 1:
                model.Add(sum(drawn) <= 1)
        for wire, pads in grid.needs.items():
            if wire in used or wire in tree:
                model.Add(sum(state(index) for index in pads if index in used or index in tree) >= state(wire))
        for node in set(inflow) | set(outflow) | set(source) | set(sink):
            model.Add(sum(inflow[node]) + (source[node] if node in source else 0) == sum(outflow[node]) + sum(sink[node]))
        model.Minimize(sum(self.cost(index, penalty, weights) * variable for index, variable in used.items()))

        spent = 0.0
        while True:
            solver = cp_model.CpSolver()
            solver.parameters.num_workers = 1
            solver.parameters.random_seed = seed
            solver.parameters.max_deterministic_time = limit - spent
            solver.parameters.cp_model_probing_level = 0
            status = solver.Solve(model)
            spent += solver.deterministic_time
            if status == cp_model.INFEASIBLE:
                raise Infeasible(f"{grid.subckt.name}: net {self.net}, {label}: no path around the blocked metal")
            if status != cp_model.OPTIMAL:
                raise RouteError(f"{grid.subckt.name}: net {self.net}, {label}: {solver.status_name(status)} after "
                                 f"{spent:.2f} of {limit:.2f} deterministic seconds; only OPTIMAL passes")
            path = {index for index, variable in used.items() if solver.Value(variable)}
            drawn = tree | path
            broken = [(first, second, bridges) for first in path for second, bridges in self.notches.get(first, ())
                      if notch(second, bridges, drawn)]
            broken = [(first, second, bridges) for first, second, bridges in broken
                      if (first in used or first in tree) and (second in used or second in tree)]
            small = self.small_metal(drawn, used) if self.last else []
            if not broken and not small:
                return path, round(solver.objective_value), spent
            for first, second, bridges in broken:
                pair = [] if first in tree else [used[first].Not()]
                pair += [] if second in tree else [used[second].Not()]
                fills = []
                for bridge in bridges or ():
                    missing = [index for index in bridge if index not in tree]
                    if any(index not in used for index in missing):
                        continue
                    if len(missing) == 1:
                        fills.append(used[missing[0]])
                    else:
                        drawn_all = model.NewBoolVar("")
                        for index in missing:
                            model.AddImplication(drawn_all, used[index])
                        fills.append(drawn_all)
                if not pair and not fills:
                    raise Infeasible(f"{grid.subckt.name}: net {self.net} holds a notch it can't fill")
                model.AddBoolOr(pair + fills)
            for members, border in small:
                model.AddBoolOr([used[index].Not() for index in members if index in used] + [used[index] for index in border])

    def small_metal(self, drawn, used):
        """Pieces of metal under the least area: (their resources, the wires that would grow them)."""
        grid, found = self.grid, []
        for layer, least in grid.least_area.items():
            for piece in small_pieces(grid, drawn, layer, least):
                members = {index for index in drawn for shape_layer, box in grid.resources[index].shapes
                           if shape_layer == layer and piece.inside(db.Point((box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2))}
                nodes = {node for index in members for node in grid.resources[index].nodes}
                border = [index for index in used if index not in drawn and grid.resources[index].kind.endswith("edge")
                          and grid.resources[index].nodes[0][0] == layer and set(grid.resources[index].nodes) & nodes]
                if not any(index in used for index in members) and not border:
                    raise Infeasible(f"{grid.subckt.name}: {layer} of net {self.net} at {piece.bbox()} is under the least area")
                found.append((sorted(members), border))
        return found
