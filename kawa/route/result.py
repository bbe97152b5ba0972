"""What routing a cell gives: its shapes, pins and counts, and the block tracks that its Metal2 takes."""

import dataclasses

import klayout.db as db

from ..template import ROW_HEIGHT, SITE_WIDTH, TRACK_PITCH_Y


@dataclasses.dataclass
class Routing:
    cell: str
    width: int
    shapes: list  # (layer, Box, net)
    pins: dict  # net: [Box] of pin points
    counts: dict  # metal2 length, vias, ports with two pin points, contacts, length
    deterministic_time: float
    limit: float
    rounds: int
    most: float  # the longest single net model, deterministic seconds
    trees: dict  # net: the grid resources that it draws
    joint: float = 0.0  # deterministic seconds of the joint models, where the repair needed them
    landings: dict = dataclasses.field(default_factory=dict)  # net: [(x, y)] track crossings of its pin points


def covered_tracks(shapes, width, wire, space):
    """Block tracks that a cell's Metal2 takes: a track is lost where a wire on it would come closer than
    the space to the cell's Metal2. Returns the vertical tracks' x and the horizontal tracks' y, in nm."""
    boxes = [box for layer, box, _ in shapes if layer == "Metal2"]
    reach = wire // 2 + space
    vertical = [x for x in range(0, width + 1, SITE_WIDTH)
                if any(box.x0 < x + reach and x - reach < box.x1 for box in boxes)]
    horizontal = [y for y in range(0, ROW_HEIGHT + 1, TRACK_PITCH_Y)
                  if any(box.y0 < y + reach and y - reach < box.y1 for box in boxes)]
    return vertical, horizontal


def boxed_pins(shapes, ports, width, wire, space):
    """Pins with a piece of Metal2 that the block can't reach along a vertical track: wherever the piece
    covers a track's wire, other nets' Metal2 comes within the space of a wire running from it to the cell's
    top edge, and of one running to its bottom edge. Returns {pin: [(x0, y0, x1, y1) of each such piece]}."""
    found = {}
    for pin in ports:
        own = db.Region([db.Box(box.x0, box.y0, box.x1, box.y1) for layer, box, net in shapes
                         if layer == "Metal2" and net == pin])
        others = [box for layer, box, net in shapes if layer == "Metal2" and net != pin]
        for piece in own.merged().each():
            reached = False
            for x in range(SITE_WIDTH, width, SITE_WIDTH):
                strip = db.Region(piece) & db.Region(db.Box(x - wire // 2, -ROW_HEIGHT, x + wire // 2, 2 * ROW_HEIGHT))
                spans = [box for box in (polygon.bbox() for polygon in strip.each()) if box.width() == wire]
                if any(free(x, span.top, ROW_HEIGHT, others, wire, space) or free(x, 0, span.bottom, others, wire, space)
                       for span in spans):
                    reached = True
                    break
            if not reached:
                box = piece.bbox()
                found.setdefault(pin, []).append((box.left, box.bottom, box.right, box.top))
    return found


def free(x, low, high, others, wire, space):
    """Whether a wire on the track at x from low to high keeps the space from every box."""
    reach = wire // 2 + space
    return not any(box.x0 < x + reach and x - reach < box.x1 and box.y0 < high + space and low - space < box.y1
                   for box in others)
