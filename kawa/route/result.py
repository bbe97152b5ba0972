"""What routing a cell gives: its shapes, pins and counts, and the block tracks that its Metal2 takes."""

import dataclasses

from ..template import ROW_HEIGHT, SITE_WIDTH, TRACK_PITCH_Y


@dataclasses.dataclass
class Routing:
    cell: str
    width: int
    shapes: list  # (layer, Box, net)
    pins: dict  # net: [Box] of pin points
    counts: dict  # metal2 length, vias, second pin points, contacts, length
    deterministic_time: float
    limit: float
    rounds: int
    most: float  # the longest single net model, deterministic seconds
    trees: dict  # net: the grid resources that it draws
    joint: float = 0.0  # deterministic seconds of the joint models, where the repair needed them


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
