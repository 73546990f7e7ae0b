"""Single-finger kit transistors drawn without a guard ring, and dummies."""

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


@dataclass(frozen=True)
class Unit:
    device: str
    w: float
    l: float

    @classmethod
    def of(cls, device):
        return cls(device.device, device.w, device.l)

    @property
    def family(self):
        return "p" if self.device.startswith("pfet") else "n"

    @property
    def frame(self):
        return FRAME[self.family]

    @property
    def width(self):
        return snap(self.l + 2 * self.frame["side"])

    @property
    def height(self):
        return snap(self.w + 2 * self.frame["end"])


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
        return Rect(x0, y0, x0 + STRIP_WIDTH, y0 + self.unit.w)

    @property
    def left(self):
        side = self.unit.frame["side"]
        return self._strip(self.x + side - STRIP_INSET - STRIP_WIDTH)

    @property
    def right(self):
        side = self.unit.frame["side"]
        return self._strip(self.x + side + self.unit.l + STRIP_INSET)

    def _pad(self, y0):
        half = max(self.unit.l / 2 - 0.02, PAD_HALF_MIN)
        cx = self.box.cx
        return Rect(cx - half, y0, cx + half, y0 + PAD_HEIGHT)

    @property
    def top(self):
        end, pad = self.unit.frame["end"], self.unit.frame["pad"]
        return self._pad(self.y + end + self.unit.w + pad)

    @property
    def bottom(self):
        end, pad = self.unit.frame["end"], self.unit.frame["pad"]
        return self._pad(self.y + end - pad - PAD_HEIGHT)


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
    """Draw a kit transistor with its box's lower left corner at (x, y)."""
    instance = Instance(name, unit, snap(x), snap(y))
    generate(script, unit.device, name, f"w {unit.w:.3f} l {unit.l:.3f} nf 1 guard 0", instance.box)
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
