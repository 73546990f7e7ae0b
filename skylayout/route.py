"""Rectangles, straps, vias and port labels."""

from dataclasses import dataclass

GRID = 0.005

# Magic's via1 type carries its own 0.055 um border around the 0.15 um cut.
VIA1 = 0.26
VIA1_PAD = 0.32
MCON = 0.17
MCON_PAD = 0.23
STRAP = 0.4

# Magic's via2 type carries a 0.04 um border around the 0.2 um cut; the pads meet via2.4a and met3.4.
VIA2 = 0.28
VIA2_PAD = 0.4

# Magic's via3 type is the 0.2 um cut with a 0.06 um border; via4 is the 0.8 um cut with 0.19 um.
VIA3 = 0.32
VIA3_PAD = 0.4
VIA4 = 1.18
VIA4_PAD = 1.6


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    @classmethod
    def around(cls, x, y, width, height=None):
        height = width if height is None else height
        return cls(x - width / 2, y - height / 2, x + width / 2, y + height / 2)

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

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def snapped(self):
        return Rect(snap(self.x0), snap(self.y0), snap(self.x1), snap(self.y1))


def bounds(rects):
    rects = list(rects)
    total = rects[0]
    for rect in rects[1:]:
        total = total.union(rect)
    return total


def paint(script, layer, rect):
    rect = rect.snapped()
    if rect.width <= 0 or rect.height <= 0:
        raise ValueError(f"empty {layer} rectangle {rect}")
    script.paint(layer, rect.x0, rect.y0, rect.x1, rect.y1)
    return rect


def hstrap(script, layer, x0, x1, y, width=STRAP):
    return paint(script, layer, Rect(min(x0, x1), y - width / 2, max(x0, x1), y + width / 2))


def vstrap(script, layer, x, y0, y1, width=STRAP):
    return paint(script, layer, Rect(x - width / 2, min(y0, y1), x + width / 2, max(y0, y1)))


def via1(script, x, y):
    pad = Rect.around(x, y, VIA1_PAD)
    paint(script, "metal1", pad)
    paint(script, "metal2", pad)
    paint(script, "via1", Rect.around(x, y, VIA1))
    return pad


def via2(script, x, y):
    pad = Rect.around(x, y, VIA2_PAD)
    paint(script, "metal2", pad)
    paint(script, "metal3", pad)
    paint(script, "via2", Rect.around(x, y, VIA2))
    return pad


def via3(script, x, y):
    pad = Rect.around(x, y, VIA3_PAD)
    paint(script, "metal3", pad)
    paint(script, "metal4", pad)
    paint(script, "via3", Rect.around(x, y, VIA3))
    return pad


def via4(script, x, y):
    paint(script, "metal4", Rect.around(x, y, VIA4))
    pad = paint(script, "metal5", Rect.around(x, y, VIA4_PAD))
    paint(script, "via4", Rect.around(x, y, VIA4))
    return pad


def mcon(script, x, y):
    paint(script, "locali", Rect.around(x, y, MCON))
    paint(script, "metal1", Rect.around(x, y, MCON_PAD, MCON_PAD + 0.06))
    paint(script, "viali", Rect.around(x, y, MCON))
    return Rect.around(x, y, MCON_PAD)


def port(script, name, layer, rect, index, use="signal", direction="inout"):
    rect = rect.snapped()
    script.label(name, layer, rect.x0, rect.y0, rect.x1, rect.y1, port=index, use=use, direction=direction)
    return rect
