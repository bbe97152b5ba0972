"""Rectangles in nm and the distances that the spacing rules measure."""

import dataclasses
import math

GRID = 5  # nm, the kit's manufacturing grid: every coordinate that we draw is a multiple of it


@dataclasses.dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    @classmethod
    def around(cls, x, y, width, height):
        return cls(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def gaps(self, other):
        dx = max(0, other.x0 - self.x1, self.x0 - other.x1)
        dy = max(0, other.y0 - self.y1, self.y0 - other.y1)
        return dx, dy

    def distance(self, other):
        """Euclidean, as KLayout's space checks measure."""
        return math.hypot(*self.gaps(other))

    def joins(self, other):
        """The two merge into one polygon: they overlap or share a stretch of edge, not only a corner."""
        overlap_x = min(self.x1, other.x1) - max(self.x0, other.x0)
        overlap_y = min(self.y1, other.y1) - max(self.y0, other.y0)
        return overlap_x >= 0 and overlap_y >= 0 and (overlap_x > 0 or overlap_y > 0) and not (overlap_x == 0 and overlap_y == 0)

    def shifted(self, dx, dy=0):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def area(self):
        return self.width * self.height


def clash(a, b, space):
    """'join', 'apart' or 'close' for two boxes on one layer with the given least space."""
    if a.joins(b):
        return "join"
    if a.distance(b) >= space:
        return "apart"
    return "close"
