from dataclasses import dataclass

GRID = 0.005


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 6)


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"inverted rectangle {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, d):
        return Rect(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def flipped_y(self, height):
        """Mirror about the horizontal line y = height / 2."""
        return Rect(self.x0, height - self.y1, self.x1, height - self.y0)

    def flipped_x(self, width):
        return Rect(width - self.x1, self.y0, width - self.x0, self.y1)

    def snapped(self):
        return Rect(snap(self.x0), snap(self.y0), snap(self.x1), snap(self.y1))


def centred(x, y, width, height):
    return Rect(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def bound(rects):
    rects = list(rects)
    return Rect(min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))
