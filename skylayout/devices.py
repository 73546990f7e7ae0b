"""Kit transistors of one or two fingers drawn without a guard ring, and dummies."""

import math
from dataclasses import dataclass

from skylayout.route import GRID, Rect, paint, snap

KIT_PREFIX = "sky130_fd_pr__"

# Offsets of the kit generator's nf = 1 drawing, relative to the instance box, for guard 0.
# The nfet box is its diffusion plus the poly contacts; the pfet box is its n-well.
FRAME = {
    "n": {"side": 0.29, "end": 0.44, "pad": 0.16},
    "p": {"side": 0.47, "end": 0.50, "pad": 0.205},
}
STRIP_INSET = 0.03
STRIP_WIDTH = 0.23
PAD_HEIGHT = 0.23
PAD_HALF_MIN = 0.145

# The kit's nf = 2 drawing puts its fingers 0.29 um apart around one shared strip, with the nf = 1 frame
# around both. Its w is the width of one finger, and it leaves the two gates apart.
FINGER_SPACE = 0.29
FINGERS = (1, 2)


@dataclass(frozen=True)
class Unit:
    device: str
    w: float
    l: float
    fingers: int = 1

    def __post_init__(self):
        if self.fingers not in FINGERS:
            raise ValueError(f"{self.device}: {self.fingers} fingers is not one of {FINGERS}")
        if abs(snap(self.finger) - self.finger) > 1e-9:
            raise ValueError(f"{self.device}: w {self.w} um in {self.fingers} fingers is off the {GRID} um grid")

    @classmethod
    def of(cls, device):
        return cls(device.device, device.w, device.l, getattr(device, "fingers", 1))

    @property
    def finger(self):
        """Width of one finger, which the kit generator takes as its w."""
        return self.w / self.fingers

    @property
    def drawn(self):
        """The finger's diffusion as the kit draws it, centred on the grid, so half of it rounds up to the grid."""
        return round(2 * GRID * math.ceil(round(self.finger / (2 * GRID), 6)), 3)

    @property
    def family(self):
        return "p" if self.device.startswith("pfet") else "n"

    @property
    def frame(self):
        return FRAME[self.family]

    @property
    def width(self):
        return snap(self.fingers * self.l + (self.fingers - 1) * FINGER_SPACE + 2 * self.frame["side"])

    @property
    def height(self):
        return snap(self.drawn + 2 * self.frame["end"])


@dataclass(frozen=True)
class Instance:
    name: str
    unit: Unit
    x: float
    y: float

    @property
    def box(self):
        return Rect(self.x, self.y, self.x + self.unit.width, self.y + self.unit.height)

    @property
    def center(self):
        return self.box.cx, self.box.cy

    def _strip(self, x0):
        y0 = self.y + self.unit.frame["end"]
        return Rect(x0, y0, x0 + STRIP_WIDTH, y0 + self.unit.drawn)

    def _gate_x(self, finger):
        """Left edge of a finger's gate."""
        return self.x + self.unit.frame["side"] + finger * (self.unit.l + FINGER_SPACE)

    @property
    def left(self):
        return self._strip(self._gate_x(0) - STRIP_INSET - STRIP_WIDTH)

    @property
    def right(self):
        return self._strip(self._gate_x(self.unit.fingers - 1) + self.unit.l + STRIP_INSET)

    @property
    def middle(self):
        """The strip that two fingers share."""
        if self.unit.fingers != 2:
            raise ValueError(f"{self.name}: a unit of {self.unit.fingers} finger has no middle strip")
        return self._strip(self._gate_x(0) + self.unit.l + STRIP_INSET)

    def pads(self, y0):
        """One gate pad a finger at height y0."""
        half = max(self.unit.l / 2 - 0.02, PAD_HALF_MIN)
        return [Rect(cx - half, y0, cx + half, y0 + PAD_HEIGHT) for cx in (self._gate_x(finger) + self.unit.l / 2 for finger in range(self.unit.fingers))]

    def _pad(self, y0):
        pads = self.pads(y0)
        return Rect(pads[0].x0, y0, pads[-1].x1, y0 + PAD_HEIGHT)

    @property
    def top_y(self):
        end, pad = self.unit.frame["end"], self.unit.frame["pad"]
        return self.y + end + self.unit.drawn + pad

    @property
    def bottom_y(self):
        end, pad = self.unit.frame["end"], self.unit.frame["pad"]
        return self.y + end - pad - PAD_HEIGHT

    @property
    def top(self):
        """The gate pad above, across every finger."""
        return self._pad(self.top_y)

    @property
    def bottom(self):
        return self._pad(self.bottom_y)


def internal(value):
    return int(round(value / GRID))


def generate(script, device, name, parameters, box):
    """Call the kit generator with the box's lower left corner as origin.

    The script fails with a Tcl error when the kit's drawing has another box than the one that routing assumes.
    """
    expected = " ".join(str(internal(value)) for value in (box.x0, box.y0, box.x1, box.y1))
    script.add(f"box {box.x0:.3f}um {box.y0:.3f}um {box.x0:.3f}um {box.y0:.3f}um")
    script.add(f"magic::gencell sky130::{KIT_PREFIX}{device} {name} {parameters}")
    script.add(
        f'if {{[box values] ne "{expected}"}} '
        f'{{error "{name}: kit device box is [box values], expected {expected}"}}'
    )


def place(script, name, unit, x, y):
    """Draw a kit transistor with its box's lower left corner at (x, y).

    The gate pads of two fingers are joined on first metal above and below, across the shared strip's ends.
    """
    instance = Instance(name, unit, snap(x), snap(y))
    generate(script, unit.device, name, f"w {unit.finger:.3f} l {unit.l:.3f} nf {unit.fingers} guard 0", instance.box)
    if unit.fingers > 1:
        paint(script, "metal1", instance.top)
        paint(script, "metal1", instance.bottom)
    return instance


def cover(instance):
    """First metal over a unit's strips and gate pads."""
    return Rect(instance.left.x0, instance.bottom.y0, instance.right.x1, instance.top.y1)


def dummy(script, name, unit, x, y):
    """A unit with gate, source and drain joined on first metal; its body is the substrate or well."""
    instance = place(script, name, unit, x, y)
    paint(script, "metal1", cover(instance))
    return instance


def row(script, names, unit, x, y, gap, dummies=(0, -1)):
    """Units left to right at a fixed gap; the indices in dummies are drawn as dummies."""
    pitch = unit.width + gap
    marked = {index % len(names) for index in dummies}
    draw = [dummy if index in marked else place for index in range(len(names))]
    return [draw[index](script, name, unit, x + index * pitch, y) for index, name in enumerate(names)]


def row_width(unit, count, gap):
    return snap(count * unit.width + (count - 1) * gap)
