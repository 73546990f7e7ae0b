"""Substrate and well taps: straight strips and closed guard rings."""

from dataclasses import dataclass

from skylayout.route import MCON, Rect, bounds, paint, port

WIDTH = 0.57
CONTACT_END = 0.8
CLEARANCE = 1.0
WELL_OVER_TAP = 0.3

TAPS = {
    "p": ("psubdiff", "psubdiffcont"),
    "n": ("nsubdiff", "nsubdiffcont"),
}


def strip(script, rect, kind="p", contacts=True):
    """One tap bar with diffusion, local interconnect and first metal over the whole bar."""
    diffusion, contact = TAPS[kind]
    paint(script, diffusion, rect)
    paint(script, "locali", rect)
    paint(script, "metal1", rect)
    if not contacts:
        return rect

    # Stop the contact rows short of the bar's ends, where a ring's sides cross.
    if rect.width >= rect.height:
        cut = Rect(rect.x0 + CONTACT_END, rect.cy - MCON / 2, rect.x1 - CONTACT_END, rect.cy + MCON / 2)
    else:
        cut = Rect(rect.cx - MCON / 2, rect.y0 + CONTACT_END, rect.cx + MCON / 2, rect.y1 - CONTACT_END)
    paint(script, contact, cut)
    paint(script, "viali", cut)
    return rect


@dataclass(frozen=True)
class Ring:
    inner: Rect
    width: float

    @property
    def outer(self):
        return self.inner.grow(self.width)

    @property
    def left(self):
        return Rect(self.outer.x0, self.outer.y0, self.inner.x0, self.outer.y1)

    @property
    def right(self):
        return Rect(self.inner.x1, self.outer.y0, self.outer.x1, self.outer.y1)

    @property
    def bottom(self):
        return Rect(self.outer.x0, self.outer.y0, self.outer.x1, self.inner.y0)

    @property
    def top(self):
        return Rect(self.outer.x0, self.inner.y1, self.outer.x1, self.outer.y1)

    @property
    def label(self):
        """Where the ring's port label sits, on the middle of its left side."""
        return Rect(self.outer.x0, self.left.cy - 0.25, self.inner.x0, self.left.cy + 0.25)


def guard_ring(script, inner, kind="p", width=WIDTH):
    """A closed tap ring whose inside edge is the rectangle inner."""
    ring = Ring(inner, width)
    for side in (ring.bottom, ring.top, ring.left, ring.right):
        strip(script, side, kind)
    return ring


def _labelled(script, ring, name, index, use):
    if name is not None:
        port(script, name, "metal1", ring.label, index, use=use)
    return ring


def substrate_ring(script, shapes, clearance=CLEARANCE, name=None, index=None, use="ground"):
    """A closed p-tap ring around the shapes, with its own port where a name is given."""
    inner = bounds(shapes).grow(clearance).snapped()
    return _labelled(script, guard_ring(script, inner, "p"), name, index, use)


def well_ring(script, shapes, clearance=CLEARANCE, name=None, index=None, use="power"):
    """A closed n-tap ring in an n-well that covers the shapes and the ring."""
    inner = bounds(shapes).grow(clearance).snapped()
    ring = guard_ring(script, inner, "n")
    paint(script, "nwell", ring.outer.grow(WELL_OVER_TAP))
    return _labelled(script, ring, name, index, use)
