"""Nets that still clash after the negotiation and the exact repair, routed together in one CP-SAT model
over the window where they clash, with every other net's metal kept as it is."""

import collections

from ortools.sat.python import cp_model

from .errors import RouteError

WIRING = ("m1node", "m2node", "m1edge", "m2edge", "via")


class JointModel:
    """One model for several nets: a Boolean for each resource that each net may draw, and for each net a
    flow from its root to every other terminal, so that whatever the solver draws is connected."""

    def __init__(self, router, nets, fixed):
        self.router = router
        self.grid = router.grid
        self.nets = list(nets)
        self.fixed = fixed
        self.model = cp_model.CpModel()
        self.used = {}
        self.build()

    def free(self, net):
        """What the net may draw: its nodes, wires and vias and the options of its terminals, less the other
        nets' metal and what lies too close to it. The model has no objective, so a contact or pad that no
        terminal needs is left out rather than priced."""
        router, grid = self.router, self.grid
        taken = {index for tree in self.fixed.values() for index in tree}
        options = {index for _, group in grid.terminals[net] for index in group}
        return {index for index in router.models[net].allowed
                if (grid.resources[index].kind in WIRING or index in options) and index not in taken
                and not any(other in taken for other in router.conflicts.between.get(index, ()))}

    def build(self):
        model, conflicts = self.model, self.router.conflicts
        for net in self.nets:
            for index in sorted(self.free(net)):
                self.used[net, index] = model.NewBoolVar(f"{net} {index}")

        # one net on each resource, and nothing of another net beside it
        drawers = collections.defaultdict(list)
        for (net, index), variable in self.used.items():
            drawers[index].append((net, variable))
        for index, entries in sorted(drawers.items()):
            if len(entries) > 1:
                model.AddAtMostOne(variable for _, variable in entries)
            for other in sorted(conflicts.between.get(index, ())):
                if other <= index or other not in drawers:
                    continue
                for net, variable in entries:
                    others = [each for name, each in drawers[other] if name != net]
                    if others:
                        model.Add(variable + sum(others) <= 1)

        for net in self.nets:
            self.net(net)

    def own(self, net):
        return {index: variable for (name, index), variable in self.used.items() if name == net}

    def all_of(self, variables):
        if len(variables) == 1:
            return variables[0]
        every = self.model.NewBoolVar("")
        for variable in variables:
            self.model.AddImplication(every, variable)
        return every

    def net(self, net):
        grid, model = self.grid, self.model
        net_model = self.router.models[net]
        own = self.own(net)

        # a wire, via, contact or pin point needs its grid nodes
        for index, variable in own.items():
            resource = grid.resources[index]
            if resource.kind.endswith("node"):
                continue
            for node in resource.nodes:
                node_index = grid.node_index[node]
                if node_index in own:
                    model.AddImplication(variable, own[node_index])
                else:
                    model.Add(variable == 0)

        # notches inside the net, each filled by one of its bridges or not drawn
        for first, pairs in sorted(net_model.notches.items()):
            for second, bridges in pairs:
                if first not in own or second not in own or second < first:
                    continue
                fills = [self.all_of([own[index] for index in sorted(bridge)])
                         for bridge in bridges or () if all(index in own for index in bridge)]
                model.AddBoolOr([own[first].Not(), own[second].Not()] + fills)

        # one poly contact for each poly column, and the one that a shifted gate wire touches
        for pads in grid.gate_groups:
            drawn = [own[index] for index in pads if index in own]
            if len(drawn) > 1:
                model.AddAtMostOne(drawn)
        for wire, pads in grid.needs.items():
            if wire in own:
                model.Add(sum(own[index] for index in pads if index in own) >= own[wire])

        # exactly one option of each terminal, the first one the root of a signal net
        supply = net_model.start is not None
        sources, options_at = collections.defaultdict(list), collections.defaultdict(list)
        for number, (label, options) in enumerate(net_model.groups):
            drawn = [index for index in options if index in own]
            if not drawn:
                raise RouteError(f"{grid.subckt.name}: net {net}, {label}: every option is taken by the other nets")
            model.AddExactlyOne(own[index] for index in drawn)
            for index in drawn:
                node = grid.node_index[grid.resources[index].nodes[0]]
                options_at[node].append(own[index])
                if number == 0 and not supply:
                    sources[node].append(own[index])

        # a port's pin points on different vertical tracks
        tracks = collections.defaultdict(list)
        for label, options in net_model.groups:
            for index in options:
                if index in own and index in grid.pin_crossing:
                    tracks[grid.pin_crossing[index][0]].append(own[index])
        for variables in tracks.values():
            if len(variables) > 1:
                model.AddAtMostOne(variables)

        # A flow of its own for each terminal, from the root or from the rails of a supply. One Boolean per
        # wire and direction for each terminal searches several times faster than one integer flow of all
        # the terminals together, which left kawa_xor2tg_1 undecided at seven sites.
        arcs, incident = [], collections.defaultdict(list)
        for index in net_model.wires:
            if index not in own:
                continue
            a, b = (grid.node_index[node] for node in grid.resources[index].nodes)
            arcs.append((index, a, b))
            incident[a].append(own[index])
            incident[b].append(own[index])
        rails = sorted(index for index in net_model.start if index in own) if supply else []
        carried = collections.defaultdict(list)
        for number, (label, options) in enumerate(net_model.groups):
            if number == 0 and not supply:
                continue
            inflow, outflow = collections.defaultdict(list), collections.defaultdict(list)
            for index, a, b in arcs:
                forward, backward = model.NewBoolVar(""), model.NewBoolVar("")
                model.Add(forward + backward <= own[index])
                carried[index] += [forward, backward]
                outflow[a].append(forward)
                inflow[b].append(forward)
                outflow[b].append(backward)
                inflow[a].append(backward)
            arrive = collections.defaultdict(list)
            for index in options:
                if index in own:
                    arrive[grid.node_index[grid.resources[index].nodes[0]]].append(own[index])
            if supply:
                injection = {node: model.NewBoolVar("") for node in rails}
                for node, variable in injection.items():
                    model.AddImplication(variable, own[node])
                model.AddExactlyOne(injection.values())
            else:
                injection = {node: sum(variables) for node, variables in sources.items()}
            for node in sorted(set(inflow) | set(outflow) | set(injection) | set(arrive)):
                model.Add(sum(inflow[node]) + injection.get(node, 0) == sum(outflow[node]) + sum(arrive[node]))

        # every drawn wire carries some terminal's flow
        for index, _, _ in arcs:
            model.Add(sum(carried[index]) >= own[index])

        # a node is drawn only where a wire or a terminal needs it
        for index, variable in own.items():
            if grid.resources[index].kind.endswith("node") and not (supply and index in net_model.start):
                model.Add(variable <= sum(incident[index]) + sum(options_at[index]))

    def solve(self, limit, seed, hint=None):
        """Trees of the nets, or None when the model proves that they can't be drawn around the fixed metal.
        A net whose metal has a piece under the least area is solved again alone, around the others' trees,
        with that piece cut off; failing that, every net is solved again with the cut."""
        grid, model = self.grid, self.model
        if hint:
            for (net, index), variable in self.used.items():
                model.AddHint(variable, index in hint.get(net, ()))
        spent = 0.0
        while True:
            solver = cp_model.CpSolver()
            solver.parameters.num_workers = 1
            solver.parameters.random_seed = seed
            solver.parameters.max_deterministic_time = max(limit - spent, 0.0)
            # Without the LP relaxation the search finds a drawing several times sooner on our cells, and
            # a single presolve pass halves the time before the search starts.
            solver.parameters.linearization_level = 0
            solver.parameters.max_presolve_iterations = 1
            status = solver.Solve(model)
            spent += solver.deterministic_time
            if status == cp_model.INFEASIBLE:
                return None, spent
            if status != cp_model.OPTIMAL:
                raise RouteError(f"{grid.subckt.name}: the joint model of {', '.join(self.nets)} is "
                                 f"{solver.status_name(status)} after {spent:.2f} of {limit:.2f} deterministic seconds")
            trees = {net: {index for (name, index), variable in self.used.items()
                           if name == net and solver.Value(variable)} for net in self.nets}
            small = []
            for net in self.nets:
                net_model, own = self.router.models[net], self.own(net)
                net_model.last = True
                for members, border in net_model.small_metal(trees[net], own):
                    model.AddBoolOr([own[index].Not() for index in members if index in own] + [own[index] for index in border])
                    small.append(net)
            if not small:
                return trees, spent

            if len(set(small)) < len(self.nets):
                again = sorted(set(small), key=self.nets.index)
                fixed = {**self.fixed, **{net: tree for net, tree in trees.items() if net not in again}}
                alone = JointModel(self.router, again, fixed)
                found, time = alone.solve(limit - spent, seed, hint=trees)
                spent += time
                if found is not None:
                    return {**trees, **found}, spent

            # the next search starts from this drawing
            model.ClearHints()
            for variable in self.used.values():
                model.AddHint(variable, solver.Value(variable))
