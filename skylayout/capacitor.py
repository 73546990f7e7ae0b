"""Kit MiM capacitors, alone or as matched arrays in common centroid, with a ring of dummies and one tap ring."""

from dataclasses import dataclass

from skylayout.devices import generate
from skylayout.pair import CENTROID_TOLERANCE, Array, LayoutError, Member, centroid, even_rows, labels, swapped
from skylayout.ring import substrate_ring
from skylayout.route import VIA2_PAD, VIA3_PAD, VIA4, VIA4_PAD, Rect, paint, port, snap, via1, via2, via3, via4

DEVICE = "cap_mim_m3_1"

# Offsets of the kit generator's single cap_mim_m3_1, relative to the instance box.
BOX_EXTRA_WIDTH = 1.86
BOX_EXTRA_HEIGHT = 0.4
CAPM_INSET = 0.2
TOP_INSET = 0.395
TOP_OVER = 0.005
STRIP_OFFSET = 1.36
STRIP_WIDTH = 0.48
STRIP_END = 0.06

# Keep unrelated metal3 1.34 um from capm (capm.11); capm sits 0.2 um inside the box.
METAL3_CLEAR = 1.2
GAP = 1.2
BAND = 1.2
BUS = 0.4
BUS_SPACE = 0.4
CHANNEL = snap(2 * METAL3_CLEAR + 2 * BUS + BUS_SPACE)
TOP_BUS_PITCH = 3.2
TRUNK = 1.2
TRUNK_PITCH = 2.0
TRUNK_CLEAR = 1.0
OVERLAP = 0.5
TIE = 1.0
TIE_INTO_BOX = 0.1

NETS = ("PA", "NA", "PB", "NB")
TRUNK_ORDER = ("PA", "NA", "NB", "PB")


@dataclass(frozen=True)
class Mim:
    name: str
    w: float
    l: float
    x: float
    y: float

    @property
    def box(self):
        return Rect(self.x, self.y, snap(self.x + self.w + BOX_EXTRA_WIDTH), snap(self.y + self.l + BOX_EXTRA_HEIGHT))

    @property
    def capm(self):
        return Rect(self.x + CAPM_INSET, self.y + CAPM_INSET, self.x + CAPM_INSET + self.w, self.y + CAPM_INSET + self.l)

    @property
    def top(self):
        """The top plate's fourth metal over the contact field."""
        return Rect(self.x + TOP_INSET, self.y + TOP_INSET, self.x + self.w + TOP_OVER, self.y + self.l + TOP_OVER)

    @property
    def strip(self):
        """The fourth metal strip over the bottom plate's vias, at the unit's right."""
        x0 = self.x + self.w + STRIP_OFFSET
        return Rect(x0, self.y + STRIP_END, x0 + STRIP_WIDTH, self.box.y1 - STRIP_END)


def place(script, name, w, l, x, y):
    """Draw one kit MiM capacitor with its box's lower left corner at (x, y)."""
    unit = Mim(name, w, l, snap(x), snap(y))
    generate(script, DEVICE, name, f"w {w:.3f} l {l:.3f} nx 1 ny 1 dummy 0 square 0", unit.box)
    return unit


def row_levels(count, height):
    """Lower edges of the rows, dummy rows included, lowest first.

    Each active row of the lower half has its bottom-plate channel below it and each of the upper half above it,
    so that the array is its own mirror image across the middle band.
    """
    half = count // 2
    levels = [0.0]
    y = height
    for index in range(count):
        if index < half:
            y += CHANNEL
        elif index == half:
            y += BAND
        levels.append(snap(y))
        y += height
        if index >= half:
            y += CHANNEL
    levels.append(snap(y))
    return levels


def place_rows(script, name, w, l, rows, x=0.0, y=0.0):
    """Rows of units named by letter, with a dummy at each row end and a dummy row below and above."""
    full = [rows[0]] + list(rows) + [rows[-1]]
    width = snap(w + BOX_EXTRA_WIDTH)
    levels = row_levels(len(rows), snap(l + BOX_EXTRA_HEIGHT))
    counts = {}
    drawn = []
    for row_index, letters in enumerate(full):
        letters = letters[0] + letters + letters[-1]
        members = []
        for column, letter in enumerate(letters):
            is_dummy = row_index in (0, len(full) - 1) or column in (0, len(letters) - 1)
            side = "dummy" if is_dummy else letter.lower()
            counts[side] = counts.get(side, 0) + 1
            unit = place(script, f"{name}__{side}{counts[side]}", w, l, x + column * (width + GAP), y + levels[row_index])
            members.append(Member(side, row_index, unit))
        drawn.append(members)

    array = Array(name, drawn)
    if not array.side("b"):
        return array
    first, second = centroid(array.side("a")), centroid(array.side("b"))
    distance = max(abs(first[0] - second[0]), abs(first[1] - second[1]))
    if distance > CENTROID_TOLERANCE:
        raise LayoutError(f"{name}: the centroids of the two halves lie {distance:.3f} um apart")
    return array


def channel_levels(row_box, lower):
    """Centres of the far and near bottom-plate buses in a row's channel."""
    if lower:
        bottom = row_box.y0 - CHANNEL
        return snap(bottom + METAL3_CLEAR + BUS / 2), snap(row_box.y0 - METAL3_CLEAR - BUS / 2)
    top = row_box.y1 + CHANNEL
    return snap(top - METAL3_CLEAR - BUS / 2), snap(row_box.y1 + METAL3_CLEAR + BUS / 2)


def route(script, array):
    """Top plates on fifth-metal buses over their rows, bottom plates on third-metal buses in the channels.

    Every active unit has one via4 on its top plate under its half's bus, and one stub of fourth metal from its
    bottom-plate strip across the whole channel with one via3 onto its half's bus. In the lower rows half A
    takes the far bus and in the upper rows the near one, so the two halves are mirror images of each other.
    """
    wires = {net: [] for net in NETS}
    vias = {net: [] for net in NETS}
    top_levels = {net: [] for net in ("PA", "PB")}
    bottom_levels = {net: [] for net in ("NA", "NB")}
    rows = array.device_rows
    for index, row in enumerate(rows):
        lower = index < len(rows) // 2
        box = row[0].instance.box
        far, near = channel_levels(box, lower)
        level = {"NA": far, "NB": near} if lower else {"NA": near, "NB": far}
        top_level = {"PA": snap(box.cy - TOP_BUS_PITCH / 2), "PB": snap(box.cy + TOP_BUS_PITCH / 2)}
        for net, y in level.items():
            bottom_levels[net].append(y)
        for net, y in top_level.items():
            top_levels[net].append(y)

        for member in row:
            if member.dummy:
                continue
            unit = member.instance
            top_net, bottom_net = "P" + member.side.upper(), "N" + member.side.upper()
            x = snap(unit.top.cx)
            y = top_level[top_net]
            if not (unit.top.y0 <= y - VIA4 / 2 and y + VIA4 / 2 <= unit.top.y1):
                raise LayoutError(
                    f"{array.name}: the top plates of l = {unit.l} um are too short for two top-plate buses of "
                    f"{TOP_BUS_PITCH} um pitch"
                )
            via4(script, x, y)
            vias[top_net].append(("via4", x, y))

            # bottom plate stub
            strip = unit.strip
            if lower:
                stub = Rect(strip.x0, far - BUS / 2, strip.x1, strip.y0 + OVERLAP)
            else:
                stub = Rect(strip.x0, strip.y1 - OVERLAP, strip.x1, far + BUS / 2)
            wires[bottom_net].append(("metal4", paint(script, "metal4", stub)))
            via3(script, snap(strip.cx), level[bottom_net])
            vias[bottom_net].append(("via3", snap(strip.cx), level[bottom_net]))

    # buses and trunks
    outline = array.outline
    active = [member.instance for row in rows for member in row if not member.dummy]
    trunk_x = {net: snap(outline.x1 + TRUNK_CLEAR + TRUNK / 2 + index * TRUNK_PITCH) for index, net in enumerate(TRUNK_ORDER)}
    x_end = snap(max(trunk_x.values()) + VIA4_PAD / 2)
    top_start = snap(min(unit.top.cx for unit in active) - VIA4_PAD / 2)
    bottom_start = snap(min(unit.strip.x0 for unit in active))

    trunks = {}
    for net, levels in top_levels.items():
        for y in levels:
            wires[net].append(("metal5", paint(script, "metal5", Rect(top_start, y - VIA4_PAD / 2, x_end, y + VIA4_PAD / 2))))
            via4(script, trunk_x[net], y)
            vias[net].append(("via4", trunk_x[net], y))
        trunk = Rect(trunk_x[net] - TRUNK / 2, min(levels) - VIA4_PAD / 2, trunk_x[net] + TRUNK / 2, max(levels) + VIA4_PAD / 2)
        trunks[net] = paint(script, "metal4", trunk)
    for net, levels in bottom_levels.items():
        for y in levels:
            wires[net].append(("metal3", paint(script, "metal3", Rect(bottom_start, y - BUS / 2, x_end, y + BUS / 2))))
            via3(script, trunk_x[net], y)
            vias[net].append(("via3", trunk_x[net], y))
        trunk = Rect(trunk_x[net] - TRUNK / 2, min(levels) - VIA3_PAD, trunk_x[net] + TRUNK / 2, max(levels) + VIA3_PAD)
        trunks[net] = paint(script, "metal4", trunk)
    for net, trunk in trunks.items():
        wires[net].append(("metal4", trunk))
    return {net: trunks[net] for net in NETS}, wires, vias


def tie_dummies(script, array):
    """Join both plates of every dummy on fourth metal, then its bottom plate to the nearest side of the ring."""
    ring = array.ring
    last = len(array.rows) - 1
    for row_index, row in enumerate(array.rows):
        for column, member in enumerate(row):
            if not member.dummy:
                continue
            unit = member.instance
            box, top, strip = unit.box, unit.top, unit.strip
            paint(script, "metal4", Rect(top.x1 - OVERLAP, top.y0, strip.x0 + OVERLAP / 2, top.y1))

            if row_index in (0, last):
                x = snap(box.cx)
                y = snap(ring.bottom.cy if row_index == 0 else ring.top.cy)
                edge = box.y0 + TIE_INTO_BOX if row_index == 0 else box.y1 - TIE_INTO_BOX
                tab = Rect(x - TIE / 2, min(y - VIA2_PAD / 2, edge), x + TIE / 2, max(y + VIA2_PAD / 2, edge))
            else:
                y = snap(box.cy)
                x = snap(ring.left.cx if column == 0 else ring.right.cx)
                edge = box.x0 + TIE_INTO_BOX if column == 0 else box.x1 - TIE_INTO_BOX
                tab = Rect(min(x - VIA2_PAD / 2, edge), y - TIE / 2, max(x + VIA2_PAD / 2, edge), y + TIE / 2)
            paint(script, "metal3", tab)
            via2(script, x, y)
            via1(script, x, y)


@dataclass(frozen=True)
class Capacitors:
    array: Array
    ports: dict
    wires: dict
    vias: dict

    @property
    def ring(self):
        return self.array.ring


def pattern(units, rows=2):
    """Rows of half letters, lowest row first, without dummies, each row the mirror of its opposite with the halves swapped."""
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise LayoutError(f"a capacitor array needs at least one unit a half, not {units!r}")
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise LayoutError(f"a capacitor array needs at least one row, not {rows!r}")
    fitting = ", ".join(str(count) for count in range(2, units + 1, 2) if units % count == 0)
    advice = f"rows of {fitting} would" if fitting else "an even count a half would"
    if rows < 2 or units % rows:
        raise LayoutError(f"{units} units a half do not share evenly among {rows} rows in common centroid; {advice}")
    letters = even_rows(units // rows, units // rows, rows)
    if letters is None or len(letters) % 2:
        raise LayoutError(f"the halves are wired as mirror images across the middle, which needs an even row count, not {rows}; {advice}")
    return letters


def capacitor_array(script, name, w, l, units, rows=2, body="SUB", x=0.0, y=0.0, nets=None):
    """Two matched halves of units cap_mim_m3_1 each, w by l um, in common centroid over rows rows.

    Ports are PA and PB on the top plates, NA and NB on the bottom plates, all on trunks at the right,
    and the body on the ring. The lowest dummy row starts at (x, y), and nets renames the port labels.
    """
    if w <= 0 or l <= 0:
        raise LayoutError(f"{name}: a capacitor needs a positive w and l, not {w} and {l}")
    named = labels(nets, list(NETS) + [body])
    try:
        letters = pattern(units, rows)
    except LayoutError as error:
        raise LayoutError(f"{name}: {error}") from None
    if any(letters[index] != swapped(letters[-1 - index]) for index in range(len(letters))):
        raise LayoutError(f"{name}: rows {' '.join(letters)} are not mirror images of each other with the halves swapped")

    array = place_rows(script, name, w, l, letters, snap(x), snap(y))
    trunks, wires, vias = route(script, array)

    # ring, dummy ties and ports
    extra = list(trunks.values()) + [shape for net in NETS for _, shape in wires[net]]
    base = script.ports
    array.ring = substrate_ring(script, [array.outline] + extra, name=named[body], index=base + len(NETS) + 1, use="ground")
    tie_dummies(script, array)

    ports = {}
    index = base
    for net in NETS:
        trunk = trunks[net]
        rect = Rect(trunk.x0, trunk.cy - 0.2, trunk.x1, trunk.cy + 0.2)
        if named[net] is None:
            ports[net] = rect.snapped()
            continue
        index += 1
        ports[net] = port(script, named[net], "metal4", rect, index)
    ports[body] = array.ring.label.snapped()
    frozen_wires = {net: tuple(shapes) for net, shapes in wires.items()}
    frozen_vias = {net: tuple(points) for net, points in vias.items()}
    return Capacitors(array, ports, frozen_wires, frozen_vias)


@dataclass(frozen=True)
class Capacitor:
    array: Array
    ports: dict
    wires: dict

    @property
    def ring(self):
        return self.array.ring

    @property
    def unit(self):
        return self.array.side("a")[0]


def capacitor(script, name, w, l, body="SUB", label=False, x=0.0, y=0.0):
    """One cap_mim_m3_1 of w by l um, inside a ring of eight dummies of its size and a substrate tap ring.

    Ports are P on the top plate and N on the bottom plate, each a fourth-metal trunk at the right that runs
    the array's full height, and the body on the ring. The ports are labelled only where label is set, so
    that a cell that places the capacitor names its own nets. The lower left dummy starts at (x, y).
    """
    if w <= 0 or l <= 0:
        raise LayoutError(f"{name}: a capacitor needs a positive w and l, not {w} and {l}")
    array = place_rows(script, name, w, l, ["A"], snap(x), snap(y))
    unit = array.side("a")[0]
    if not (unit.top.y0 <= unit.box.cy - VIA4 / 2 and unit.box.cy + VIA4 / 2 <= unit.top.y1 and unit.top.width >= VIA4):
        raise LayoutError(f"{name}: a top plate of {w} by {l} um is too small for its via4 of {VIA4} um")
    wires = {"P": [], "N": []}

    # top plate onto fifth metal
    y_top = snap(unit.box.cy)
    via4(script, snap(unit.top.cx), y_top)

    # bottom plate into the channel above
    strip = unit.strip
    _, y_bottom = channel_levels(unit.box, lower=False)
    stub = Rect(strip.x0, strip.y1 - OVERLAP, strip.x1, y_bottom + BUS / 2)
    wires["N"].append(("metal4", paint(script, "metal4", stub)))
    via3(script, snap(strip.cx), y_bottom)

    # buses and trunks
    outline = array.outline
    trunk_x = {net: snap(outline.x1 + TRUNK_CLEAR + TRUNK / 2 + index * TRUNK_PITCH) for index, net in enumerate(("N", "P"))}
    start = snap(unit.top.cx - VIA4_PAD / 2)
    bus = Rect(start, y_top - VIA4_PAD / 2, snap(trunk_x["P"] + VIA4_PAD / 2), y_top + VIA4_PAD / 2)
    wires["P"].append(("metal5", paint(script, "metal5", bus)))
    via4(script, trunk_x["P"], y_top)
    bus = Rect(strip.x0, y_bottom - BUS / 2, snap(trunk_x["N"] + VIA3_PAD / 2), y_bottom + BUS / 2)
    wires["N"].append(("metal3", paint(script, "metal3", bus)))
    via3(script, trunk_x["N"], y_bottom)
    trunks = {}
    for net, x in trunk_x.items():
        trunks[net] = paint(script, "metal4", Rect(x - TRUNK / 2, outline.y0, x + TRUNK / 2, outline.y1))
        wires[net].append(("metal4", trunks[net]))

    # ring, dummy ties and ports
    extra = [shape for net in wires for _, shape in wires[net]]
    array.ring = substrate_ring(script, [outline] + extra, name=body if label else None, index=3, use="ground")
    tie_dummies(script, array)
    ports = {}
    for index, net in enumerate(("P", "N"), start=1):
        trunk = trunks[net]
        ports[net] = Rect(trunk.x0, trunk.cy - 0.2, trunk.x1, trunk.cy + 0.2).snapped()
        if label:
            port(script, net, "metal4", ports[net], index)
    ports[body] = array.ring.label.snapped()
    return Capacitor(array, ports, {net: tuple(shapes) for net, shapes in wires.items()})
