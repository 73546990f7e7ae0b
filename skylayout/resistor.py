"""Matched halves of kit poly resistors in interleaved rows, with dummies and one ring."""

from dataclasses import dataclass

from skylayout.devices import generate
from skylayout.arrange import centroid_choice, misfit, unreachable
from skylayout.pair import Array, LayoutError, Member, arranged, counted, labels, label_ports, spread, swapped, told
from skylayout.params import CONNECTIONS, RESISTOR_LENGTH_MIN, RESISTOR_WIDTH
from skylayout.ring import substrate_ring
from skylayout.route import STRAP, VIA2_PAD, Rect, hstrap, port, snap, via1, via2, vstrap

# Poly of the kit drawing beyond each end of the resistor marker, with l_delta and the end contact.
END = 2.08

# Space the bars so that each implant of a bar either merges with its neighbour's or clears its own
# spacing rule (psdm.1 0.38, npc.2 0.27, urpm.2 0.84 um). The kit widens urpm to 1.27 um on the
# narrow bars, so only the 0.35 um bar can sit close enough for its urpm to merge.
GAP = {
    "res_xhigh_po_0p35": 0.65,
    "res_xhigh_po_0p69": 1.45,
    "res_xhigh_po_1p41": 1.25,
    "res_xhigh_po_2p85": 1.25,
    "res_xhigh_po_5p73": 1.25,
}
BAND = 1.3
LENGTH_GRID = 0.01

# Depths below a bar's end of the second-metal tracks and the dummy ties, on the kit's metal over the end contact.
OUTER = 0.25
INNER = 0.85
TIE = 1.08
TRACK = {("a", "top"): OUTER, ("b", "top"): INNER, ("a", "bottom"): INNER, ("b", "bottom"): OUTER}

UNITS = (1, 8)
SIDE_CLEAR = 1.0
COLUMN_PITCH = 0.8
ENDS = ("top", "bottom")


@dataclass(frozen=True)
class Bar:
    name: str
    device: str
    l: float
    x: float
    y: float

    @property
    def w(self):
        return RESISTOR_WIDTH[self.device]

    @property
    def box(self):
        return Rect(self.x, self.y, snap(self.x + self.w), snap(self.y + self.l + 2 * END))

    @property
    def cx(self):
        return snap(self.x + self.w / 2)

    def level(self, end, depth):
        """A height on the first metal of the top or bottom end, depth below the poly's end."""
        box = self.box
        return snap(box.y1 - depth) if end == "top" else snap(box.y0 + depth)


def place(script, name, device, l, x, y):
    """Draw one kit resistor bar with its box's lower left corner at (x, y)."""
    bar = Bar(name, device, l, snap(x), snap(y))
    generate(script, device, name, f"w {bar.w:.3f} l {l:.3f} nx 1 guard 0", bar.box)
    return bar


def pattern(units, rows=1, centroid="exact", pitch=None):
    """Rows of half letters, lowest row first, without dummies, each row holding as many units of A as of B."""
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise LayoutError(f"a resistor array needs at least one unit a half, not {units!r}")
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise LayoutError(f"a resistor array needs at least one row, not {rows!r}")
    centroid_choice(centroid)
    if units % rows:
        if units % 2:
            raise misfit(units, units, f"{units} units a half do not share evenly among {rows} rows", "rows=1", pitch, balanced=True)
        fitting = ", ".join(str(count) for count in range(1, units + 1) if units % count == 0)
        raise LayoutError(f"{units} units a half do not share evenly among {rows} rows; rows of {fitting} would")
    per_row = units // rows
    if per_row % 2 == 0:
        base = "ABBA" * (per_row // 2)
    elif rows % 2 == 0:
        base = spread(per_row, per_row)
    else:
        return unreachable(units, units, rows, centroid, pitch, balanced=True)
    return [base if index % 2 == 0 else swapped(base) for index in range(rows)]


def pitch_of(device, l):
    return (snap(RESISTOR_WIDTH[device] + GAP[device]), snap(l + 2 * END + BAND))


def place_rows(script, name, device, l, rows, x=0.0, y=0.0):
    """Draw rows of bars named by letter, with a dummy bar at each row end, the lowest row's first bar at (x, y)."""
    gap = GAP[device]
    pitch = RESISTOR_WIDTH[device] + gap
    height = l + 2 * END
    counts = {}
    drawn = []
    for row_index, letters in enumerate(rows):
        members = []
        for column, letter in enumerate("D" + letters + "D"):
            side = "dummy" if letter == "D" else letter.lower()
            counts[side] = counts.get(side, 0) + 1
            bar = place(script, f"{name}__{side}{counts[side]}", device, l, x + column * pitch, y + row_index * (height + BAND))
            members.append(Member(side, row_index, bar))
        drawn.append(members)
    return Array(name, drawn)


@dataclass
class Net:
    name: str
    half: str
    terminals: list
    leaves: list


def other(end):
    return "bottom" if end == "top" else "top"


def series_nets(half, rows):
    """One net per node of the chain, from P through the units in netlist order to N.

    Rows run left to right and right to left by turns and each row enters at its top, so that a
    row's last unit and the next row's first unit meet on one side of the array.
    """
    letter = half.upper()
    ordered = [row if index % 2 == 0 else row[::-1] for index, row in enumerate(rows)]
    total = sum(len(row) for row in ordered)
    names = [f"P{letter}"] + [f"{letter}{index}" for index in range(1, total)] + [f"N{letter}"]
    nets = [Net(net, half, [], []) for net in names]
    index = 0
    for row_index, row in enumerate(ordered):
        entry_side, exit_side = ("left", "right") if row_index % 2 == 0 else ("right", "left")
        for position, member in enumerate(row, start=1):
            entry = "top" if position % 2 else "bottom"
            nets[index].terminals.append((row_index, member, entry))
            nets[index + 1].terminals.append((row_index, member, other(entry)))
            if position == 1:
                nets[index].leaves.append((row_index, entry, entry_side))
            if position == len(row):
                nets[index + 1].leaves.append((row_index, other(entry), exit_side))
            index += 1
    return nets


def parallel_nets(half, rows):
    """All top ends of a half on P, left of the array, and all bottom ends on N, right of it."""
    letter = half.upper()
    nets = []
    for net, end, side in ((f"P{letter}", "top", "left"), (f"N{letter}", "bottom", "right")):
        terminals = [(row_index, member, end) for row_index, row in enumerate(rows) for member in row]
        nets.append(Net(net, half, terminals, [(row_index, end, side) for row_index in range(len(rows))]))
    return nets


def columns(array):
    """Where each half's nets leave the rows, half a on the inside at the left and outside at the right."""
    outline = array.outline
    left, right = snap(outline.x0 - SIDE_CLEAR), snap(outline.x1 + SIDE_CLEAR)
    return {
        ("a", "left"): left,
        ("b", "left"): snap(left - COLUMN_PITCH),
        ("b", "right"): right,
        ("a", "right"): snap(right + COLUMN_PITCH),
    }


def draw_net(script, net, array, places):
    """Vias on every end, one strap a row end on second metal, and a trunk on third metal across rows."""
    first = [row[0].instance for row in array.rows]
    strips = {}
    for row_index, member, end in net.terminals:
        bar = member.instance
        y = bar.level(end, TRACK[net.half, end])
        via1(script, bar.cx, y)
        strips.setdefault((row_index, end), []).append(bar.cx)
    outs = []
    for row_index, end, side in net.leaves:
        x, y = places[net.half, side], first[row_index].level(end, TRACK[net.half, end])
        strips.setdefault((row_index, end), []).append(x)
        outs.append((x, y))

    shapes = []
    vias = {"via1": len(net.terminals), "via2": 0}
    for (row_index, end), xs in strips.items():
        y = first[row_index].level(end, TRACK[net.half, end])
        shapes.append(hstrap(script, "metal2", min(xs) - STRAP / 2, max(xs) + STRAP / 2, y))
    if len(outs) > 1:
        x = outs[0][0]
        ys = [y for _, y in outs]
        for y in ys:
            via2(script, x, y)
        vias["via2"] = len(ys)
        shapes.append(vstrap(script, "metal3", x, min(ys) - VIA2_PAD / 2, max(ys) + VIA2_PAD / 2))
    return shapes, outs, vias


def tie_dummies(script, array, ring):
    """Join both ends of every dummy to the ring's sides on first metal."""
    for row in array.rows:
        left, right = row[0].instance, row[-1].instance
        for end in ENDS:
            hstrap(script, "metal1", ring.left.cx, left.cx, left.level(end, TIE))
            hstrap(script, "metal1", right.cx, ring.right.cx, right.level(end, TIE))


@dataclass(frozen=True)
class Wiring:
    """Strap length in um and via count of one half, for comparing the halves."""

    strap_length: float
    via1: int
    via2: int


@dataclass(frozen=True)
class Resistors:
    array: Array
    ports: dict
    wiring: dict

    @property
    def ring(self):
        return self.array.ring

    @property
    def offset(self):
        return self.array.offset


PORTS = ("PA", "NA", "PB", "NB")


def check_bar(name, device, l):
    if device not in RESISTOR_WIDTH:
        raise LayoutError(f"{name}: device {device!r} is not one of {', '.join(RESISTOR_WIDTH)}")
    if l < RESISTOR_LENGTH_MIN:
        raise LayoutError(f"{name}: l = {l} um is under {RESISTOR_LENGTH_MIN} um")
    # Refuse lengths off a 0.01 um grid, since the kit centres the bar and rounds its half length to the 0.005 um grid.
    if abs(round(l / LENGTH_GRID) * LENGTH_GRID - l) > 1e-6:
        raise LayoutError(f"{name}: l = {l} um is not a multiple of {LENGTH_GRID} um")


def resistor_array(script, name, device, l, units, connection="series", rows=1, body="SUB", centroid="exact", x=0.0, y=0.0, nets=None):
    """Two matched halves A and B of units kit poly resistors each, joined in series or in parallel.

    Ports are PA, NA, PB and NB on second metal at the array's sides and the body on the ring. The lowest
    row's first bar, a dummy, starts at (x, y), and nets renames the port labels.
    """
    check_bar(name, device, l)
    if connection not in CONNECTIONS:
        raise LayoutError(f"{name}: connection {connection!r} is not one of {', '.join(CONNECTIONS)}")
    counted(name, "units a half", units, UNITS)
    neighbours = " or ".join(str(count) for count in (units - 1, units + 1) if UNITS[0] <= count <= UNITS[1])
    letters = arranged(name, lambda: pattern(units, rows, centroid, pitch_of(device, l)), f", and {neighbours} units a half share one")
    named = labels(nets, list(PORTS) + [body])

    # units and nets
    array = place_rows(script, name, device, l, letters, snap(x), snap(y))
    nets_of = series_nets if connection == "series" else parallel_nets
    places = columns(array)
    shapes = [array.outline]
    ends = {}
    wiring = {}
    for half in ("a", "b"):
        halves = [[member for member in row if member.side == half] for row in array.rows]
        length, vias = 0.0, {"via1": 0, "via2": 0}
        for net in nets_of(half, halves):
            drawn, outs, tally = draw_net(script, net, array, places)
            shapes += drawn
            length += sum(max(shape.width, shape.height) for shape in drawn)
            vias = {kind: vias[kind] + tally[kind] for kind in vias}
            if net.name in PORTS:
                ends[net.name] = outs[0]
        wiring[half] = Wiring(round(length, 3), vias["via1"], vias["via2"])

    # ring and ports
    array.ring = substrate_ring(script, shapes)
    tie_dummies(script, array, array.ring)
    told(name, array)
    shapes = {net: ("metal2", Rect.around(*ends[net], STRAP)) for net in PORTS}
    shapes[body] = ("metal1", array.ring.label)
    ports = label_ports(script, shapes, named, {body: "ground"})
    return Resistors(array, ports, wiring)



@dataclass(frozen=True)
class Serpentine:
    array: Array
    ports: dict

    @property
    def ring(self):
        return self.array.ring


def serpentine(script, name, device, l, segments, rows=1, body="SUB", label=False, x=0.0, y=0.0):
    """One resistor of segments kit bars of l um each, joined in series from P to N, with a dummy bar at each row end.

    Rows run left to right and right to left by turns. P and N are on second metal at the array's sides and
    the body on the ring. The ports are labelled only where label is set, so that a cell that places the
    resistor names its own nets. The lowest row's first bar has its lower left corner at (x, y).
    """
    check_bar(name, device, l)
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise LayoutError(f"{name}: a serpentine needs at least one segment, not {segments!r}")
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise LayoutError(f"{name}: a serpentine needs at least one row, not {rows!r}")
    if segments % rows:
        raise LayoutError(f"{name}: {segments} segments do not share evenly among {rows} rows")

    # bars and chain
    array = place_rows(script, name, device, l, ["A" * (segments // rows)] * rows, x, y)
    chain = [[member for member in row if not member.dummy] for row in array.rows]
    places = columns(array)
    shapes = [array.outline]
    ends = {}
    for net in series_nets("a", chain):
        drawn, outs, _ = draw_net(script, net, array, places)
        shapes += drawn
        if outs:
            ends[net.name] = outs[0]

    # ring and ports
    array.ring = substrate_ring(script, shapes, name=body if label else None, index=3)
    tie_dummies(script, array, array.ring)
    ports = {}
    for index, (net, end) in enumerate((("P", "PA"), ("N", "NA")), start=1):
        ports[net] = Rect.around(*ends[end], STRAP).snapped()
        if label:
            port(script, net, "metal2", ports[net], index)
    ports[body] = array.ring.label.snapped()
    return Serpentine(array, ports)
