"""Matched pairs of kit transistors in interdigitated and common-centroid rows, with dummies and one ring."""

import warnings
from dataclasses import dataclass

from skylayout.arrange import (  # noqa: F401
    LayoutError,
    NoCentroid,
    centroid_choice,
    distance,
    divisors,
    misfit,
    point_symmetric,
    spread,
    swapped,
    symmetric,
    unreachable,
)
from skylayout.devices import cover, dummy, place
from skylayout.params import ARRANGEMENTS, ORDERS
from skylayout.ring import WIDTH as TAP_WIDTH
from skylayout.ring import strip, substrate_ring, well_ring
from skylayout.route import STRAP, VIA2_PAD, Rect, bounds, hstrap, paint, port, snap, via1, via2, vstrap

GAP = 0.6
BAND = 2.0
CENTROID_TOLERANCE = 0.01
EXACT = 1e-9
TRUNK_CLEAR = 1.0
TRUNK_PITCH = 0.8
BUS_WIDTH_MIN = 1.8
TAP_END_CLEAR = 0.4
MAX_ROWS = 8
UNITS = (1, 8)


def pattern(arrangement, first, second, rows=1, order="ABBA", centroid="exact", pitch=None):
    """Rows of side letters, lowest row first, without dummies.

    pitch is the unit's horizontal and vertical pitch in um, which only the choice of the closest rows
    for centroid="best" and the wording of a refusal use.
    """
    for count in (first, second):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise LayoutError(f"a pair needs at least one unit a side, not {first} and {second}")
    centroid_choice(centroid)
    if arrangement == "interdigitated":
        if rows != 1:
            raise LayoutError(f"an interdigitated pair has one row, not {rows}")
        if order == "ABAB":
            return [spread(first, second)]
        if order != "ABBA":
            raise LayoutError(f"order {order!r} is not one of {', '.join(ORDERS)}")
        row = symmetric(first, second)
        if row is None:
            return unreachable(first, second, 1, centroid, pitch)
        return [row]
    if arrangement != "centroid":
        raise LayoutError(f"arrangement {arrangement!r} is not one of {', '.join(ARRANGEMENTS)}")
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 2:
        raise LayoutError(f"a common-centroid arrangement needs two rows or more, not {rows!r}; arrangement='interdigitated' draws one row")
    total = first + second
    if total % rows and first % 2 and second % 2:
        raise misfit(first, second, f"{first} and {second} units do not fill {rows} rows of equal length", "arrangement='interdigitated'", pitch)
    if total % rows:
        fitting = ", ".join(str(count) for count in divisors(total) if count <= MAX_ROWS) or "none"
        raise LayoutError(f"{first} and {second} units do not fill {rows} rows of equal length; rows of {fitting} would, and so would arrangement='interdigitated'")
    if first % rows == 0 and second % rows == 0:
        letters = even_rows(first // rows, second // rows, rows)
        if letters is not None:
            return letters
    letters = point_symmetric(first, second, rows)
    if letters is not None:
        return letters
    return unreachable(first, second, rows, centroid, pitch)


def even_rows(per_first, per_second, rows):
    """The same counts in every row, each row or each two rows sharing the centroid, or None."""
    base = symmetric(per_first, per_second)
    if per_first == per_second:
        base = base or spread(per_first, per_second)
        if base != base[::-1] and rows % 2:
            return None
        return [base if index % 2 == 0 else swapped(base) for index in range(rows)]
    if base is None:
        return None
    return [base] * rows


@dataclass(frozen=True)
class Member:
    side: str
    row: int
    instance: object

    @property
    def dummy(self):
        return self.side == "dummy"


@dataclass
class Array:
    name: str
    rows: list
    ring: object = None

    @property
    def members(self):
        return [member for row in self.rows for member in row]

    def side(self, letter):
        return [member.instance for member in self.members if member.side == letter]

    @property
    def dummies(self):
        return [member.instance for member in self.members if member.dummy]

    @property
    def device_rows(self):
        """Rows that hold active units, with their end dummies."""
        return [row for row in self.rows if not all(member.dummy for member in row)]

    @property
    def active_rows(self):
        return [[member for member in row if not member.dummy] for row in self.device_rows]

    @property
    def outline(self):
        return bounds(member.instance.box for member in self.members)

    @property
    def offset(self):
        """Distance in um between the centroids of sides a and b, the larger of its two components."""
        first, second = centroid(self.side("a")), centroid(self.side("b"))
        return max(abs(first[0] - second[0]), abs(first[1] - second[1]))

    @property
    def pattern(self):
        """Side letters of the active units, lowest row first."""
        return ["".join(member.side.upper() for member in row) for row in self.active_rows]


def centroid(instances):
    return (sum(unit.box.cx for unit in instances) / len(instances), sum(unit.box.cy for unit in instances) / len(instances))


def place_rows(script, name, units, rows, x=0.0, y=0.0, gap=GAP, band=BAND, check_centroid=True):
    """Draw rows of units named by letter, with a dummy at each row end and a dummy row below and above.

    units maps the letters of rows to kit units. Every unit is named NAME__aN, NAME__bN or NAME__dummyN,
    which is the marking that the layout check reads back from the GDS.
    """
    if not rows or any(not letters for letters in rows):
        raise LayoutError(f"{name}: no units to place")
    unknown = set("".join(rows)) - set(units)
    if unknown:
        raise LayoutError(f"{name}: no unit for {', '.join(sorted(unknown))}")
    families = {units[letter].family for letter in set("".join(rows))}
    if len(families) != 1:
        raise LayoutError(f"{name}: n and p devices cannot share one ring")

    full = [rows[0]] + list(rows) + [rows[-1]]
    counts = {}
    drawn = []
    widths = [sum(units[letter].width for letter in letters[0] + letters + letters[-1]) + (len(letters) + 1) * gap for letters in full]
    span = max(widths)
    row_y = y
    for row_index, letters in enumerate(full):
        letters = letters[0] + letters + letters[-1]
        height = max(units[letter].height for letter in letters)
        cursor = x + (span - widths[row_index]) / 2
        members = []
        for column, letter in enumerate(letters):
            unit = units[letter]
            is_dummy = row_index in (0, len(full) - 1) or column in (0, len(letters) - 1)
            side = "dummy" if is_dummy else letter.lower()
            counts[side] = counts.get(side, 0) + 1
            draw = dummy if is_dummy else place
            instance = draw(script, f"{name}__{side}{counts[side]}", unit, cursor, row_y + (height - unit.height) / 2)
            members.append(Member(side, row_index, instance))
            cursor += unit.width + gap
        drawn.append(members)
        row_y += height + band

    array = Array(name, drawn)
    if check_centroid and len(units) == 2:
        first, second = (centroid(array.side(letter.lower())) for letter in sorted(units))
        apart = max(abs(first[0] - second[0]), abs(first[1] - second[1]))
        if apart > CENTROID_TOLERANCE:
            raise LayoutError(f"{name}: the centroids of the two sides lie {apart:.3f} um apart")
    return array


def surround(script, array, extra=(), name=None, index=None):
    """One ring of the array's own, a p-tap ring for n devices and an n-well ring for p devices."""
    family = array.members[0].instance.unit.family
    shapes = [array.outline] + list(extra)
    draw = substrate_ring if family == "n" else well_ring
    array.ring = draw(script, shapes, name=name, index=index)
    return array.ring


def tie_dummies(script, array):
    """Join every dummy to the ring on first metal, through its row's ends."""
    ring = array.ring
    for row in array.rows:
        ends = [row[0].instance, row[-1].instance]
        y = snap(sum(unit.box.cy for unit in ends) / 2)
        if row[0].dummy and all(member.dummy for member in row):
            # Bridge neighbouring covers over their common height, since a narrow strap between two wide covers breaks met1.3a.
            for left, right in zip(row, row[1:]):
                first, second = cover(left.instance), cover(right.instance)
                paint(script, "metal1", Rect(first.x1, max(first.y0, second.y0), second.x0, min(first.y1, second.y1)))
            hstrap(script, "metal1", ring.left.cx, ends[0].left.x0, y)
            hstrap(script, "metal1", ends[1].right.x1, ring.right.cx, y)
            continue
        hstrap(script, "metal1", ring.left.cx, ends[0].right.x1, y)
        hstrap(script, "metal1", ends[1].left.x0, ring.right.cx, y)


def band_taps(script, array):
    """A tap strip in each band between two active rows, tied to the ring's sides on first metal.

    The strips stop short of the ring, so that the ring keeps one hole around the whole array.
    """
    ring = array.ring
    kind = "p" if array.members[0].instance.unit.family == "n" else "n"
    rows = array.device_rows
    strips = []
    for lower, upper in zip(rows, rows[1:]):
        top = max(member.instance.box.y1 for member in lower)
        bottom = min(member.instance.box.y0 for member in upper)
        if bottom - top < TAP_WIDTH + 2 * GAP:
            raise LayoutError(f"{array.name}: a band of {bottom - top:.2f} um leaves no room for a tap strip")
        y = snap((top + bottom) / 2)
        bar = Rect(ring.inner.x0 + TAP_END_CLEAR, y - TAP_WIDTH / 2, ring.inner.x1 - TAP_END_CLEAR, y + TAP_WIDTH / 2)
        strips.append(strip(script, bar.snapped(), kind))
        paint(script, "metal1", Rect(ring.left.x0, bar.y0, ring.right.x1, bar.y1))
    return strips


class OffsetWarning(UserWarning):
    pass


@dataclass(frozen=True)
class Pair:
    array: Array
    ports: dict

    @property
    def ring(self):
        return self.array.ring

    @property
    def offset(self):
        return self.array.offset


@dataclass(frozen=True)
class Wiring:
    """Nets of each side's drains and gates, and the gate pad that each side uses."""

    nets: tuple
    drains: tuple
    drain: dict
    gate: dict
    pad: dict
    source: str = "S"


PAIR_WIRING = Wiring(
    nets=("DA", "DB", "GA", "GB", "S"),
    drains=("DA", "DB"),
    drain={"a": "DA", "b": "DB"},
    gate={"a": "GA", "b": "GB"},
    pad={"a": "bottom", "b": "top"},
)
NETS = PAIR_WIRING.nets


def route(script, array, wiring):
    """Buses on second metal along every active row and one trunk a net on third metal at the array's right.

    Each unit's left strip is its source and its right strip its drain, so every unit conducts the
    same way. The two drain buses swap levels from row to row, so that both drain nets see alike wiring.
    """
    buses = {net: [] for net in wiring.nets}
    for index, row in enumerate(array.active_rows):
        first = row[0].instance
        low, high = first.left.y0, first.left.y1
        levels = [low + (high - low) * share for share in (1 / 6, 3 / 6, 5 / 6)]
        lower, upper = wiring.drains if index % 2 == 0 else wiring.drains[::-1]
        y_of = {lower: levels[0], wiring.source: levels[1], upper: levels[2]}
        gate_levels = {}
        for member in row:
            unit_drawn = member.instance
            via1(script, unit_drawn.left.cx, snap(y_of[wiring.source]))
            via1(script, unit_drawn.right.cx, snap(y_of[wiring.drain[member.side]]))
            pad = getattr(unit_drawn, wiring.pad[member.side])
            via1(script, pad.cx, snap(pad.cy))
            gate_levels.setdefault((wiring.gate[member.side], snap(pad.cy)), None)
        for net, y in y_of.items():
            buses[net].append(snap(y))
        for net, y in gate_levels:
            buses[net].append(y)

    trunks = {}
    outline = array.outline
    x_trunk = snap(outline.x1 + TRUNK_CLEAR)
    x_left = min(member.instance.left.cx for row in array.active_rows for member in row) - STRAP / 2
    for net in wiring.nets:
        ys = buses[net]
        for y in ys:
            hstrap(script, "metal2", x_left, x_trunk + VIA2_PAD / 2, y)
            via2(script, x_trunk, y)
        trunks[net] = vstrap(script, "metal3", x_trunk, min(ys) - VIA2_PAD, max(ys) + VIA2_PAD)
        x_trunk = snap(x_trunk + TRUNK_PITCH)
    return trunks


def labels(nets, names):
    """Each port's label, renamed by nets; a port that nets maps to None keeps no label."""
    nets = {} if nets is None else nets
    if not isinstance(nets, dict):
        raise LayoutError(f"nets must map port names to net names, not {nets!r}")
    unknown = sorted(set(nets) - set(names))
    if unknown:
        raise LayoutError(f"nets names {', '.join(unknown)}, which are no ports here; the ports are {', '.join(names)}")
    for net in nets.values():
        if net is not None and (not isinstance(net, str) or not net or any(character.isspace() for character in net)):
            raise LayoutError(f"net name {net!r} is not one word")
    named = {name: nets.get(name, name) for name in names}
    labelled = [net for net in named.values() if net is not None]
    twice = sorted({net for net in labelled if labelled.count(net) > 1})
    if twice:
        raise LayoutError(f"nets gives the label {', '.join(twice)} to two ports, which would join them")
    return named


def label_ports(script, shapes, named, uses=None):
    """A port label on each shape whose net has a name, numbered on from the script's last port."""
    uses = uses or {}
    ports = {}
    index = script.ports
    for net, (layer, rect) in shapes.items():
        if named[net] is None:
            ports[net] = rect.snapped()
            continue
        index += 1
        ports[net] = port(script, named[net], layer, rect, index, use=uses.get(net, "signal"))
    return ports


def finish(script, array, trunks, body, family, nets=None):
    """Ring, tied dummies and ports: one on each trunk, then the body on the ring."""
    named = labels(nets, list(trunks) + [body])
    surround(script, array, extra=list(trunks.values()))
    tie_dummies(script, array)
    shapes = {net: ("metal3", Rect(trunk.x0, trunk.cy - 0.2, trunk.x1, trunk.cy + 0.2)) for net, trunk in trunks.items()}
    shapes[body] = ("metal1", array.ring.label)
    return label_ports(script, shapes, named, {body: "ground" if family == "n" else "power"})


def counted(name, what, value, limits):
    """A count inside the range that the arrangements are built and tested for."""
    low, high = limits
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise LayoutError(f"{name}: {what} must be a whole number from {low} to {high}, not {value!r}")
    return value


def arranged(name, make, suggestion=""):
    """Rows from make, with the cell's name on a refusal and a suggestion where no centroid exists."""
    try:
        return make()
    except NoCentroid as error:
        raise NoCentroid(f"{name}: {error}{suggestion}", error.best) from None
    except LayoutError as error:
        raise LayoutError(f"{name}: {error}") from None


def told(name, array):
    """Warn of an offset that the call was allowed to draw."""
    if array.offset > CENTROID_TOLERANCE:
        warnings.warn(f"{name}: rows {' over '.join(array.pattern)} put the two centroids {array.offset:.3f} um apart", OffsetWarning, stacklevel=3)


def pitch_of(unit):
    return (snap(unit.width + GAP), snap(unit.height + BAND))


def pair(script, name, unit, units, arrangement="centroid", rows=2, order="ABBA", body="B", centroid="exact", x=0.0, y=0.0, nets=None):
    """A source-coupled matched pair of units per side, routed to trunks on third metal at its right.

    Ports are DA, DB, GA, GB and S on the trunks and the body on the ring. The lowest dummy row starts
    at (x, y), and nets renames the port labels.
    """
    counted(name, "units a side", units, UNITS)
    if unit.w < BUS_WIDTH_MIN:
        raise LayoutError(f"{name}: units of w {unit.w} um leave no room for three buses; the pair needs w of {BUS_WIDTH_MIN} um or more")
    neighbours = " or ".join(str(count) for count in (units - 1, units + 1) if UNITS[0] <= count <= UNITS[1])
    letters = arranged(name, lambda: pattern(arrangement, units, units, rows, order, centroid, pitch_of(unit)), f", and {neighbours} units a side share one")
    exact = order == "ABBA" and distance(letters) < EXACT
    labels(nets, list(PAIR_WIRING.nets) + [body])
    array = place_rows(script, name, {"A": unit, "B": unit}, letters, x=snap(x), y=snap(y), check_centroid=exact)
    told(name, array)
    trunks = route(script, array, PAIR_WIRING)
    return Pair(array, finish(script, array, trunks, body, unit.family, nets))
