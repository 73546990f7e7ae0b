"""1:N current mirrors of kit transistors, with dummies and one ring."""

from dataclasses import dataclass

from skylayout.pair import BUS_WIDTH_MIN, LayoutError, Wiring, finish, pattern, place_rows, route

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


def mirror(script, name, unit, inputs, ratio, arrangement="centroid", rows=2, order="ABBA", body="B"):
    """A diode-connected input of inputs units and an output of ratio times as many, sharing one source.

    The input units are side a and the output units side b. Ports are IN, OUT and S on trunks at the
    right and the body on the ring.
    """
    if unit.w < BUS_WIDTH_MIN:
        raise LayoutError(f"{name}: units of w {unit.w} um leave no room for three buses; the mirror needs w of {BUS_WIDTH_MIN} um or more")
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise LayoutError(f"{name}: the ratio must be a whole number of at least 1, not {ratio!r}")
    letters = pattern(arrangement, inputs, inputs * ratio, rows, order)
    array = place_rows(script, name, {"A": unit, "B": unit}, letters, check_centroid=order == "ABBA")
    trunks = route(script, array, MIRROR_WIRING)
    return Mirror(array, finish(script, array, trunks, body, unit.family), ratio)
