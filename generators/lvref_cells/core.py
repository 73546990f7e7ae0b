"""lvref_core: the M1 stack between halves of M2 in one matched array, with CX beside it."""

from generators.lvref_cells import Cell
from skylayout.capacitor import capacitor
from skylayout.devices import Unit
from skylayout.ring import CLEARANCE
from skylayout.pair import BAND, LayoutError, band_taps, place_rows, surround, tie_dummies
from skylayout.route import STRAP, VIA1_PAD, VIA2_PAD, Rect, hstrap, paint, port, snap, via1, via2, via3, vstrap

NAME = "lvref_core"
PORTS = ("TOP", "X", "GATE", "VSS")
ARRAY = "core"
CAPACITOR = "cx"
BUS_SHARE = 0.25

# Widen the metal3 of a lone via2 and via3 stack, since its two pads alone break met3.6.
STACK_PAD = 0.6

# Keep X's crossing into CX clear of the ties of CX's middle dummies, which sit on its centre line.
TIE_CLEAR = 1.5

PORT_PITCH = 1.5

# Lead each end of the M1 stack out of its unit's box before it changes layer, so that every M1 unit holds
# the same cuts. The lead passes the kit's gate pad on first metal, which it must clear by met1.2.
LEAD_CLEAR = 0.15
LEAD_REACH = 0.4
METAL2_SPACE = 0.14

# Join the GATE bars just outside the M2 boxes, in the band short of its tap strip.
LINK_REACH = 0.2


def unit(part, role):
    try:
        return Unit(part["device"], part["w"], part["l"], part.get("fingers", 1))
    except ValueError as error:
        raise LayoutError(f"{NAME} {role}: {error}") from None


def rows(parts):
    """Two equal rows, each half of M1 between two quarters of M2, so that both centroids meet."""
    m1, m2 = parts["m1"], parts["m2"]
    if m2["units"] % 4:
        raise LayoutError(f"{NAME}: M2 has {m2['units']} units; each row needs an even number split around M1")
    if m1["units"] % 2:
        raise LayoutError(f"{NAME}: M1 has {m1['units']} units; the two rows need an even number")
    quarter = "B" * (m2["units"] // 4)
    letters = quarter + "A" * (m1["units"] // 2) + quarter
    return [letters, letters]


def check(stack, sink):
    if stack.fingers != 1:
        raise LayoutError(f"{NAME}: the M1 stack joins single-finger units, not {stack.fingers} fingers")
    if sink.family != "n" or stack.family != "n":
        raise LayoutError(f"{NAME}: M1 and M2 must be n devices to share the substrate ring")

    # Both M2 buses of a row pass above and below the M1 units, clear of the stack's leads.
    reach = BUS_SHARE * sink.drawn - STRAP / 2
    need = stack.height / 2 + LEAD_REACH + VIA2_PAD / 2 + METAL2_SPACE
    if reach < need:
        raise LayoutError(
            f"{NAME}: M2 fingers of {sink.drawn} um leave no room for buses above and below M1 units "
            f"{stack.height} um tall; the buses need {need:.2f} um from the row centre, the fingers give {reach:.2f} um"
        )


def drains(instance):
    return [instance.middle] if instance.unit.fingers == 2 else [instance.right]


def sources(instance):
    return [instance.left, instance.right] if instance.unit.fingers == 2 else [instance.left]


def lead(script, instance, strip, up):
    """First metal from a stack strip past its gate pad and out of the unit's box, up to metal3 there."""
    pad = instance.top if up else instance.bottom
    if strip.cx < pad.cx:
        x = pad.x0 - LEAD_CLEAR - VIA1_PAD / 2
    else:
        x = pad.x1 + LEAD_CLEAR + VIA1_PAD / 2
    y = instance.box.y1 + LEAD_REACH if up else instance.box.y0 - LEAD_REACH
    x, y = snap(x), snap(y)
    vstrap(script, "metal1", x, snap(strip.cy), y, width=VIA1_PAD)
    via1(script, x, y)
    via2(script, x, y)
    return x, y


def wire_array(script, array):
    """M2 drains on X buses and gates on GATE bars, M1 in series from TOP to X, with its gates on VSS."""
    lower, upper = array.active_rows
    ring = array.ring
    levels = {}
    bars = []
    for row, facing in ((lower, "top"), (upper, "bottom")):
        m2 = [member.instance for member in row if member.side == "b"]
        strip = m2[0].left
        low, high = strip.y0 + BUS_SHARE * strip.height, strip.y1 - BUS_SHARE * strip.height
        y_vss, y_x = (snap(low), snap(high)) if facing == "top" else (snap(high), snap(low))
        levels[facing] = y_x

        # sources on VSS, across the row to the ring
        for instance in m2:
            for source in sources(instance):
                via1(script, source.cx, y_vss)
        for side in (ring.left, ring.right):
            via1(script, side.cx, y_vss)
        hstrap(script, "metal2", ring.left.cx, ring.right.cx, y_vss)

        # drains on X
        for instance in m2:
            for drain in drains(instance):
                via1(script, drain.cx, y_x)
        hstrap(script, "metal2", drains(m2[0])[0].cx, drains(m2[-1])[-1].cx, y_x)

        # gates on a bar along the pads that face the other row
        pad = getattr(m2[0], facing)
        bars.append(paint(script, "metal1", Rect(pad.x0, pad.y0, getattr(m2[-1], facing).x1, pad.y1)))

        # M1 gates onto the VSS bus
        for instance in (member.instance for member in row if member.side == "a"):
            pad = instance.bottom if facing == "top" else instance.top
            via1(script, pad.cx, y_vss)
            vstrap(script, "metal1", pad.cx, y_vss, pad.cy)

    # M1 stack, left to right in the lower row and back in the upper row
    low_stack = [member.instance for member in lower if member.side == "a"]
    high_stack = [member.instance for member in upper if member.side == "a"][::-1]
    for chain in (low_stack, high_stack):
        for first, second in zip(chain, chain[1:]):
            joint, other = (first.right, second.left) if chain is low_stack else (second.right, first.left)
            y = snap(joint.cy)
            paint(script, "metal1", Rect(joint.x0, y - STRAP / 2, other.x1, y + STRAP / 2))

    # Lead every stack end toward the band between the rows, away from the gate straps.
    turn_low = lead(script, low_stack[-1], low_stack[-1].right, up=True)
    turn_high = lead(script, high_stack[0], high_stack[0].right, up=False)
    top = lead(script, low_stack[0], low_stack[0].left, up=True)
    end = high_stack[-1].left
    x_end, y_end = lead(script, high_stack[-1], end, up=False)

    # turn on metal3 over both X buses, X joined to both
    vstrap(script, "metal3", turn_low[0], turn_low[1], turn_high[1])
    vstrap(script, "metal2", x_end, levels["top"], y_end)

    # GATE bars joined over the band tap, at the last M2's outer finger, with both via1 out of the M2 boxes
    last = [member.instance for member in lower if member.side == "b"][-1]
    x_gate = snap(last.pads(last.top_y)[-1].cx)
    above = [member.instance for member in upper if member.side == "b"][-1]
    ends = (snap(last.box.y1 + LINK_REACH), snap(above.box.y0 - LINK_REACH))
    for bar, y in zip(bars, ends):
        vstrap(script, "metal1", x_gate, snap(bar.cy), y, width=VIA1_PAD)
        via1(script, x_gate, y)
    vstrap(script, "metal2", x_gate, *ends)
    y_gate = snap((bars[0].cy + bars[1].cy) / 2)
    via2(script, x_gate, y_gate)
    return {
        "top": top,
        "x": (snap(end.cx), y_end),
        "x_bus": (drains([member.instance for member in upper if member.side == "b"][0])[0].cx, levels["bottom"]),
        "gate": (x_gate, y_gate),
    }


def stack_up(script, x, y):
    """From metal2 to metal4."""
    via2(script, x, y)
    via3(script, x, y)
    paint(script, "metal3", Rect.around(x, y, STACK_PAD))


def draw(script, parts):
    stack, sink = unit(parts["m1"], "m1"), unit(parts["m2"], "m2")
    check(stack, sink)
    letters = rows(parts)
    mim = parts["capacitor"]

    # CX at the left, its trunks facing the array
    cx = capacitor(script, CAPACITOR, mim["w"], mim["l"], body="VSS")
    cap_ring = cx.ring

    # Share the ring side between the two rings, with the array centred on the capacitor's ring.
    x = snap(cap_ring.outer.x1 + CLEARANCE)
    count = len(letters) + 2
    span = count * max(stack.height, sink.height) + (count - 1) * BAND
    y = snap(cap_ring.outer.cy - span / 2)
    array = place_rows(script, ARRAY, {"A": stack, "B": sink}, letters, x=x, y=y)
    ring = surround(script, array)
    if abs(ring.outer.x0 - cap_ring.inner.x1) > 1e-6:
        raise LayoutError(f"{NAME}: the array ring starts at {ring.outer.x0} um, off the capacitor ring's side at {cap_ring.inner.x1} um")
    band_taps(script, array)
    tie_dummies(script, array)
    exits = wire_array(script, array)
    outline = cap_ring.outer.union(ring.outer)

    # X along the upper X bus to the top plate's trunk
    x_from, y_x = exits["x_bus"]
    plate = cx.ports["P"]
    trunk = cx.wires["P"][-1][1]
    if not trunk.y0 + VIA1_PAD <= y_x <= trunk.y1 - VIA1_PAD:
        raise LayoutError(f"{NAME}: the X bus at {y_x} um misses CX's top-plate trunk from {trunk.y0} to {trunk.y1} um")
    if abs(y_x - cx.unit.box.cy) < TIE_CLEAR:
        raise LayoutError(f"{NAME}: the X bus at {y_x} um runs into the dummy ties of CX at {cx.unit.box.cy} um")
    hstrap(script, "metal2", plate.cx, x_from, y_x)
    stack_up(script, plate.cx, y_x)

    # bottom plate onto its ring
    bottom = cx.wires["N"][-1][1]
    y_ring = snap(cap_ring.bottom.cy)
    paint(script, "metal4", Rect(bottom.x0, y_ring - 0.2, bottom.x1, bottom.y0 + 0.2))
    stack_up(script, bottom.cx, y_ring)
    via1(script, bottom.cx, y_ring)

    # Take TOP under the lower row and up over its end dummies, so that it crosses neither X nor GATE.
    ports = {}
    x_top, y_top = exits["top"]
    lower = array.device_rows[0]
    below = max(member.instance.box.y1 for member in array.rows[0])
    y_band = snap((below + min(member.instance.box.y0 for member in lower)) / 2)
    x_rise = snap(lower[-1].instance.box.cx)
    vstrap(script, "metal3", x_top, y_band - STRAP / 2, y_top)
    hstrap(script, "metal3", x_top - STRAP / 2, x_rise + STRAP / 2, y_band)
    strap = vstrap(script, "metal3", x_rise, y_band - STRAP / 2, outline.y1)
    ports["TOP"] = ("metal3", Rect(strap.x0, outline.y1 - STRAP, strap.x1, outline.y1))

    # X straight up from the stack's end, on the end strip's centre line over its lead's via2
    x_end, y_end = exits["x"]
    strap = vstrap(script, "metal3", x_end, y_end - STRAP / 2, outline.y1)
    ports["X"] = ("metal3", Rect(strap.x0, outline.y1 - STRAP, strap.x1, outline.y1))

    # GATE up from its link between the bars
    x_gate, y_gate = exits["gate"]
    strap = vstrap(script, "metal3", x_gate, y_gate - STRAP / 2, outline.y1)
    ports["GATE"] = ("metal3", Rect(strap.x0, outline.y1 - STRAP, strap.x1, outline.y1))

    # port pitch along the edge
    places = sorted((ports[name][1].cx, name) for name in ("TOP", "X", "GATE"))
    for (first, one), (second, other) in zip(places, places[1:]):
        if second - first < PORT_PITCH:
            raise LayoutError(f"{NAME}: {one} and {other} sit {second - first:.2f} um apart on the top edge, under the {PORT_PITCH} um the top's via2 pads need")

    ports["VSS"] = ("metal1", cap_ring.label)
    for index, name in enumerate(PORTS, start=1):
        layer, rect = ports[name]
        use = "ground" if name == "VSS" else "signal"
        ports[name] = (layer, port(script, name, layer, rect, index, use=use))
    return Cell(NAME, outline, ports)
