"""1:N current mirrors of kit transistors, with dummies and one ring."""

from dataclasses import dataclass

from skylayout.pair import (
    BUS_WIDTH_MIN,
    EXACT,
    LayoutError,
    Wiring,
    arranged,
    counted,
    distance,
    finish,
    labels,
    pitch_of,
    place_rows,
    route,
    told,
)
from skylayout.pair import pattern as pair_pattern
from skylayout.route import snap

INPUTS = (1, 2)
RATIOS = (1, 8)

MIRROR_WIRING = Wiring(
    nets=("IN", "OUT", "S"),
    drains=("IN", "OUT"),
    drain={"a": "IN", "b": "OUT"},
    gate={"a": "IN", "b": "IN"},
    pad={"a": "bottom", "b": "bottom"},
)


@dataclass(frozen=True)
class Mirror:
    array: object
    ports: dict
    ratio: int

    @property
    def ring(self):
        return self.array.ring

    @property
    def offset(self):
        return self.array.offset


def pattern(inputs, ratio, arrangement="centroid", rows=2, order="ABBA", centroid="exact", pitch=None):
    """Rows of a mirror, input units A and output units B, lowest row first, without dummies."""
    counted("mirror", "inputs", inputs, INPUTS)
    counted("mirror", "the ratio", ratio, RATIOS)
    return pair_pattern(arrangement, inputs, inputs * ratio, rows, order, centroid, pitch)


def suggestion(inputs, ratio):
    """Counts near the asked ones that share a centroid, for a refusal."""
    nearby = [f"{inputs + 1} input units"] if inputs + 1 <= INPUTS[1] else []
    ratios = [str(value) for value in (ratio - 1, ratio + 1) if RATIOS[0] <= value <= RATIOS[1]]
    if ratios:
        nearby.append("a ratio of " + " or ".join(ratios))
    return ", and " + " or ".join(nearby) + " would share one"


def mirror(script, name, unit, inputs, ratio, arrangement="centroid", rows=2, order="ABBA", body="B", centroid="exact", x=0.0, y=0.0, nets=None):
    """A diode-connected input of inputs units and an output of ratio times as many, sharing one source.

    The input units are side a and the output units side b. Ports are IN, OUT and S on trunks at the
    right and the body on the ring. The lowest dummy row starts at (x, y), and nets renames the port labels.
    """
    counted(name, "inputs", inputs, INPUTS)
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise LayoutError(f"{name}: the ratio must be a whole number of at least 1, not {ratio!r}")
    counted(name, "the ratio", ratio, RATIOS)
    if unit.w < BUS_WIDTH_MIN:
        raise LayoutError(f"{name}: units of w {unit.w} um leave no room for three buses; the mirror needs w of {BUS_WIDTH_MIN} um or more")
    letters = arranged(name, lambda: pattern(inputs, ratio, arrangement, rows, order, centroid, pitch_of(unit)), suggestion(inputs, ratio))
    exact = order == "ABBA" and distance(letters) < EXACT
    labels(nets, list(MIRROR_WIRING.nets) + [body])
    array = place_rows(script, name, {"A": unit, "B": unit}, letters, x=snap(x), y=snap(y), check_centroid=exact)
    told(name, array)
    trunks = route(script, array, MIRROR_WIRING)
    return Mirror(array, finish(script, array, trunks, body, unit.family, nets), ratio)
