"""Spacing between resources: which ones no two nets may draw together, and which ones make a notch
when one net draws both."""

import bisect
import collections

from ..geometry import Box, clash

COVER_BIN = 1000  # nm, the buckets of the covering lookup


class Conflicts:
    """Which resources can't be drawn together, worked out once from their shapes."""

    def __init__(self, grid):
        self.grid = grid
        self.between = collections.defaultdict(set)  # resource: resources no other net may draw beside it
        self.same_net = []  # (a, b, bridges or None): one net drawing both needs one set of its bridges
        self.banned = collections.defaultdict(set)  # resource: nets that may not draw it
        self.everyone = set()
        by_layer = collections.defaultdict(list)
        for resource in grid.resources:
            for layer, box in resource.shapes:
                by_layer[layer].append((box, resource))
        for layer, box, net in grid.fixed:
            for shape_box, resource in by_layer.get(layer, []):
                kind = clash(box, shape_box, grid.space[layer])
                if kind == "close":
                    self.banned[resource.index].add("*")
                elif kind == "join":
                    self.banned[resource.index].update(other for other in resource.nets if other != net)
        cover = {layer: covering(items) for layer, items in by_layer.items() if layer in ("Metal1", "Metal2")}
        for layer, items in by_layer.items():
            items.sort(key=lambda item: item[0].x0)
            space = grid.space[layer]
            cut = layer in ("Via1", "Cont", "GatPoly")
            for i, (box, resource) in enumerate(items):
                for other_box, other in items[i + 1:]:
                    if other_box.x0 - box.x1 >= space:
                        break
                    if other.index == resource.index or related(resource, other):
                        continue
                    kind = clash(box, other_box, space)
                    if kind == "apart":
                        continue
                    self.between[resource.index].add(other.index)
                    self.between[other.index].add(resource.index)
                    if cut:
                        self.same_net.append((resource.index, other.index, None))
                    elif kind == "close":
                        gap = gap_box(box, other_box)
                        choices = [frozenset(wires)] if (wires := grid.bridges(layer, gap)) else []
                        choices += [frozenset([index]) for index in cover[layer](gap) if index not in (resource.index, other.index)]
                        self.same_net.append((resource.index, other.index, tuple(choices) or None))

        self.keep_out(by_layer)

    def keep_out(self, by_layer):
        """Resources whose keepout another net's metal comes within the layer's space of."""
        grid = self.grid
        for layer in {layer for resource in grid.resources for layer, _ in resource.keepout}:
            items = by_layer.get(layer, [])
            starts = [box.x0 for box, _ in items]
            space = grid.space[layer]
            reach = max((box.width for box, _ in items), default=0) + space
            for resource in grid.resources:
                for keep_layer, keep in resource.keepout:
                    if keep_layer != layer:
                        continue
                    low = bisect.bisect_left(starts, keep.x0 - reach)
                    high = bisect.bisect_right(starts, keep.x1 + space)
                    for box, other in items[low:high]:
                        if other.index == resource.index or related(resource, other):
                            continue
                        if clash(keep, box, space) != "apart":
                            self.between[resource.index].add(other.index)
                            self.between[other.index].add(resource.index)

    def allowed(self, resource, net):
        banned = self.banned.get(resource.index, ())
        return net in resource.nets and "*" not in banned and net not in banned


def unbridged(bridges, drawn):
    """Whether the gap between two close resources of one net stays open when the resources in drawn
    are drawn: a gap on a cut layer (bridges None) always does, a metal gap until every resource of
    one of its bridges is drawn. A bridge is the row of wires along the gap, or one resource whose
    metal covers the gap alone, such as a gate wire that leaves a shifted poly contact."""
    return bridges is None or not any(bridge <= drawn for bridge in bridges)


def notch(second, bridges, drawn):
    """Whether a drawn resource makes a notch with second, a resource of the same net too close to it
    (one of its Conflicts.same_net pairs, with that pair's bridges): second is drawn too, and the gap
    between them is open."""
    return second in drawn and unbridged(bridges, drawn)


def covering(items):
    """A lookup of the resources whose metal covers a whole gap, from (box, resource) pairs of one layer."""
    bins = collections.defaultdict(list)
    for box, resource in items:
        for column in range(box.x0 // COVER_BIN, box.x1 // COVER_BIN + 1):
            bins[column].append((box, resource.index))

    def find(gap):
        return sorted({index for box, index in bins.get(gap.x0 // COVER_BIN, ())
                       if box.x0 <= gap.x0 and gap.x1 <= box.x1 and box.y0 <= gap.y0 and gap.y1 <= box.y1})
    return find


def gap_box(a, b):
    """The region between two boxes that keeps them apart."""
    x0, x1 = (a.x1, b.x0) if a.x1 <= b.x0 else (b.x1, a.x0) if b.x1 <= a.x0 else (max(a.x0, b.x0), min(a.x1, b.x1))
    y0, y1 = (a.y1, b.y0) if a.y1 <= b.y0 else (b.y1, a.y0) if b.y1 <= a.y0 else (max(a.y0, b.y0), min(a.y1, b.y1))
    return Box(x0, y0, x1, y1)


def related(a, b):
    """Resources on one grid node or wire: their consistency is the structure's, not the spacing's."""
    return bool(set(a.nodes) & set(b.nodes))
