"""Brute-force search over every row order and flip, with its own width function."""

import dataclasses
import itertools

from .place import Spacing, check_devices, eligible_nets, fold, sides


@dataclasses.dataclass(frozen=True)
class Best:
    breaks: int
    extent: int  # nm, Activ extent plus both margins
    orders: tuple  # per row: ((device name, flip), ...)


def row_options(devices, eligible, spacing):
    """Every order and flip of one row: (breaks, gates as (name, gate net), gaps between neighbours)."""
    for order in itertools.permutations(devices):
        for flips in itertools.product((False, True), repeat=len(order)):
            nets = [sides(device, flip) for device, flip in zip(order, flips)]
            gaps, breaks = [], 0
            for (_, right), (left, _), first, second in zip(nets, nets[1:], order, order[1:]):
                if right != left:
                    breaks += 1
                    gaps.append(spacing.broken)
                else:
                    gaps.append(spacing.shared(right not in eligible, first.w, second.w))
            yield breaks, tuple((device.name, device.gate) for device in order), tuple(gaps), tuple(zip(
                (device.name for device in order), flips))


def merges(first, second):
    """Interleavings of two gate sequences; a tie puts two gates of one net in one poly column."""
    if not first:
        yield [(None, gate) for gate in second]
        return
    if not second:
        yield [(gate, None) for gate in first]
        return
    for rest in merges(first[1:], second):
        yield [(first[0], None)] + rest
    for rest in merges(first, second[1:]):
        yield [(None, second[0])] + rest
    if first[0][1] == second[0][1]:
        for rest in merges(first[1:], second[1:]):
            yield [(first[0], second[0])] + rest


def least_extent(columns, gaps, spacing):
    """Least extent of one interleaving, or None. Columns are in x order; each holds one or two gates.

    The constraints are differences, so the least solution found by relaxing longest paths is least in
    every variable at once, and in particular in the rightmost gate.
    """
    index = {}
    for number, column in enumerate(columns):
        for gate in column:
            if gate is not None:
                index[gate[0]] = number
    count = len(columns)
    # variables: x of column k is 2k, its pad 2k + 1
    edges = []  # (u, v, w): value[v] >= value[u] + w
    for k in range(count):
        edges.append((2 * k, 2 * k + 1, -spacing.reach))
        edges.append((2 * k + 1, 2 * k, -spacing.reach))
        for later in range(k + 1, count):
            edges.append((2 * k + 1, 2 * later + 1, spacing.pad_to_pad))
            edges.append((2 * k + 1, 2 * later, spacing.pad_to_line))
            edges.append((2 * k, 2 * later + 1, spacing.pad_to_line))
    for row_gaps, row_names in gaps:
        for gap, (left, right) in zip(row_gaps, zip(row_names, row_names[1:])):
            edges.append((2 * index[left], 2 * index[right], gap))
    value = [spacing.end + spacing.margin if variable % 2 == 0 else spacing.end + spacing.margin - spacing.reach
             for variable in range(2 * count)]
    for _ in range(2 * count + 1):
        changed = False
        for u, v, w in edges:
            if value[u] + w > value[v]:
                value[v] = value[u] + w
                changed = True
        if not changed:
            return max(value[2 * k] for k in range(count)) + spacing.end + spacing.margin
    return None


def search(subckt, template):
    """The least (breaks, extent) over every order and flip of both rows."""
    subckt = fold(subckt)
    spacing = Spacing.from_rules(template.rules, check_devices(subckt, template))
    eligible = eligible_nets(subckt)
    rows = [[device for device in subckt.devices if device.kind == kind] for kind in ("n", "p")]
    options = [list(row_options(row, eligible, spacing)) for row in rows]
    best = None
    for n_breaks, n_gates, n_gaps, n_order in options[0]:
        for p_breaks, p_gates, p_gaps, p_order in options[1]:
            breaks = n_breaks + p_breaks
            if best and breaks > best.breaks:
                continue
            gaps = [(n_gaps, [name for name, _ in n_gates]), (p_gaps, [name for name, _ in p_gates])]
            for columns in merges(list(n_gates), list(p_gates)):
                extent = least_extent(columns, gaps, spacing)
                if extent is None:
                    continue
                if best is None or (breaks, extent) < (best.breaks, best.extent):
                    best = Best(breaks, extent, (n_order, p_order))
    return best
