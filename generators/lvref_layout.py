"""lvref layout from the parameter file, drawn by Magic."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from skylayout import magic  # noqa: E402
from skylayout.devices import Unit, place, row, row_width  # noqa: E402
from skylayout.params import ParameterError, read_reference  # noqa: E402
from skylayout.ring import WIDTH as TAP_WIDTH  # noqa: E402
from skylayout.ring import guard_ring, strip  # noqa: E402
from skylayout.route import VIA1_PAD, Rect, bounds, hstrap, paint, port, snap, via1, vstrap  # noqa: E402

TOP = "lvref"
FOLDER = Path(__file__).resolve().parents[1] / "build" / "layout" / "lvref"

ROW_GAP = 0.6
BAND = 2.0
TRUNK_CLEAR = 1.0
PERIPHERY_CLEAR = 1.2
PAIR_GAP = 0.8
PAIR_BAND = 1.4
TAP_CLEAR = 0.3
WELL_OVER_TAP = 0.3
RING_CLEAR = 1.0


class LayoutError(ValueError):
    pass


def core(script, reference):
    m1, m2 = Unit.of(reference.m1), Unit.of(reference.m2)
    if reference.m2.units % 2:
        raise LayoutError(f"M2 has {reference.m2.units} units; the two M2 rows need an even number")
    per_row = reference.m2.units // 2

    # rows, bottom to top
    low_names = ["DUMMY_M2_3"] + [f"M2_{per_row + index + 1}" for index in range(per_row)] + ["DUMMY_M2_4"]
    middle_names = ["DUMMY_M1_1"] + [f"M1_{index + 1}" for index in range(reference.m1.units)] + ["DUMMY_M1_2"]
    high_names = ["DUMMY_M2_1"] + [f"M2_{index + 1}" for index in range(per_row)] + ["DUMMY_M2_2"]
    width2 = row_width(m2, len(high_names), ROW_GAP)
    width1 = row_width(m1, len(middle_names), ROW_GAP)
    width = max(width1, width2)

    # Centre every row on one axis and space the M2 rows evenly about the M1 row, so that both centroids coincide.
    y_low = 0.0
    y_middle = snap(m2.height + BAND)
    y_high = snap(y_middle + m1.height + BAND)
    low = row(script, low_names, m2, snap((width - width2) / 2), y_low, ROW_GAP)
    middle = row(script, middle_names, m1, snap((width - width1) / 2), y_middle, ROW_GAP)
    high = row(script, high_names, m2, snap((width - width2) / 2), y_high, ROW_GAP)
    return {"low": low, "middle": middle, "high": high, "width": width}


def periphery(script, reference, x, y_top):
    header, pulldown = Unit.of(reference.header), Unit.of(reference.pulldown)
    inverter_p, inverter_n = Unit.of(reference.inverter_p), Unit.of(reference.inverter_n)

    # Centre the header's source and drain on the TOP strap, so that the strap runs straight into them.
    head = place(script, "MHEAD", header, x, y_top - header.height / 2)
    column = head.box.cx
    pull = place(script, "MPD", pulldown, column - pulldown.width / 2, head.box.y0 - PAIR_BAND - pulldown.height)
    invp = place(script, "MINVP", inverter_p, head.box.x1 + PAIR_GAP, head.box.y0)
    invn = place(
        script, "MINVN", inverter_n, invp.box.cx - inverter_n.width / 2, pull.box.y1 - inverter_n.height
    )
    return {"head": head, "pull": pull, "invp": invp, "invn": invn}


def end(strip, which):
    """Via height at one end of a source or drain strip, so that vias on both strips of a short device do not face."""
    offset = min(VIA1_PAD / 2, strip.height / 2)
    return snap(strip.y1 - offset if which == "top" else strip.y0 + offset)


def gate_bar(script, upper, lower):
    half = min(0.2, upper.bottom.width / 2, lower.top.width / 2)
    x = (upper.bottom.cx + lower.top.cx) / 2
    return paint(script, "metal1", Rect(x - half, lower.top.y0, x + half, upper.bottom.y1))


def draw(script, reference):
    rows = core(script, reference)
    low, middle, high = rows["low"], rows["middle"], rows["high"]
    stack = middle[1:-1]
    y_top = snap(middle[0].box.y1 + BAND / 2)
    x_trunk = snap(rows["width"] + TRUNK_CLEAR)
    side = periphery(script, reference, x_trunk + PERIPHERY_CLEAR, y_top)
    head, pull, invp, invn = side["head"], side["pull"], side["invp"], side["invn"]

    # n-well and its tap over the pfets
    pfets = bounds([head.box, invp.box])
    tap = Rect(pfets.x0 + WELL_OVER_TAP, pfets.y1 + TAP_CLEAR, pfets.x1 - WELL_OVER_TAP, pfets.y1 + TAP_CLEAR + TAP_WIDTH)
    strip(script, tap, "n")
    well = paint(script, "nwell", Rect(pfets.x0, pfets.y0, pfets.x1, tap.y1 + WELL_OVER_TAP))

    # guard ring
    devices = [unit.box for unit in low + middle + high] + [unit.box for unit in side.values()]
    inner = bounds(devices + [well, Rect.around(x_trunk, y_top, 0.4)]).grow(RING_CLEAR).snapped()
    ring = guard_ring(script, inner)

    # M2 rows: gate to drain on the outer poly contacts, source and drain buses on metal2
    vref_ys = []
    for units, outer in ((high, "top"), (low, "bottom")):
        active = units[1:-1]
        pad = getattr(active[0], outer)
        paint(script, "metal1", Rect(pad.x0, pad.y0, active[-1].right.x1, pad.y1))
        strip_height = active[0].unit.w
        for unit in active:
            drain = unit.right
            if outer == "top":
                paint(script, "metal1", Rect(drain.x0, drain.y1 - 0.2, drain.x1, pad.y1))
            else:
                paint(script, "metal1", Rect(drain.x0, pad.y0, drain.x1, drain.y0 + 0.2))
        near, far = active[0].left.y0 + strip_height * 0.75, active[0].left.y0 + strip_height * 0.25
        y_vref, y_vss = (near, far) if outer == "top" else (far, near)
        y_vref, y_vss = snap(y_vref), snap(y_vss)
        for unit in active:
            via1(script, unit.left.cx, y_vss)
            via1(script, unit.right.cx, y_vref)
        for unit in (units[0], units[-1]):
            via1(script, unit.box.cx, y_vss)
        via1(script, ring.left.cx, y_vss)
        hstrap(script, "metal2", ring.left.cx, units[-1].box.cx, y_vss)
        hstrap(script, "metal2", active[0].right.cx, x_trunk, y_vref)
        vref_ys.append(y_vref)

    # M1 stack: series links, gates and dummies to the ring, ends to TOP and VREF
    y_mid = snap(stack[0].left.cy)
    for upper, lower in zip(stack, stack[1:]):
        paint(script, "metal1", Rect(upper.right.x0, y_mid - 0.2, lower.left.x1, y_mid + 0.2))
    rail = middle[0].bottom
    paint(script, "metal1", Rect(ring.left.cx, rail.y0, middle[-1].right.x1, rail.y1))
    via1(script, stack[0].left.cx, y_mid)
    vstrap(script, "metal2", stack[0].left.cx, y_mid, y_top)
    via1(script, stack[0].left.cx, y_top)
    hstrap(script, "metal1", stack[0].left.cx, head.left.x1, y_top)
    via1(script, stack[-1].right.cx, y_mid)
    hstrap(script, "metal2", stack[-1].right.cx, x_trunk, y_mid)
    vref_ys.append(y_mid)

    # VREF trunk and pull-down
    y_pull = end(pull.left, "top")
    vref_ys.append(y_pull)
    trunk = vstrap(script, "metal2", x_trunk, min(vref_ys) - 0.2, max(vref_ys) + 0.2)
    via1(script, pull.left.cx, y_pull)
    hstrap(script, "metal2", x_trunk, pull.left.cx, y_pull)

    # enable inverter and ENB to the header and pull-down gates
    y_band = snap((pull.box.y1 + head.box.y0) / 2)
    en = gate_bar(script, invp, invn)
    gate_bar(script, head, pull)
    y_invp, y_invn = end(invp.left, "bottom"), end(invn.left, "top")
    via1(script, invp.left.cx, y_invp)
    via1(script, invn.left.cx, y_invn)
    vstrap(script, "metal2", invp.left.cx, y_invn, y_invp)
    via1(script, head.box.cx, y_band)
    hstrap(script, "metal2", head.box.cx, invp.left.cx, y_band)

    # supplies of the periphery
    for unit in (head, invp):
        y = end(unit.right, "top")
        via1(script, unit.right.cx, y)
        via1(script, unit.right.cx, snap(tap.cy))
        vstrap(script, "metal2", unit.right.cx, y, snap(tap.cy))
    for unit in (pull, invn):
        y = end(unit.right, "bottom")
        via1(script, unit.right.cx, y)
        via1(script, unit.right.cx, snap(ring.bottom.cy))
        vstrap(script, "metal2", unit.right.cx, snap(ring.bottom.cy), y)

    # ports
    port(script, "VDD", "metal1", Rect(tap.x0, tap.y0, tap.x0 + 0.5, tap.y1), 1)
    port(script, "VSS", "metal1", Rect(ring.left.x0, ring.left.cy - 0.25, ring.left.x1, ring.left.cy + 0.25), 2)
    port(script, "EN", "metal1", Rect(en.x0, y_band - 0.2, en.x1, y_band + 0.2), 3)
    port(script, "VREF", "metal2", Rect(trunk.x0, trunk.cy - 0.2, trunk.x1, trunk.cy + 0.2), 4)
    return ring.outer


def main(argv):
    if len(argv) != 3:
        print("usage: lvref_layout.py PARAMETERS OUTPUT.gds", file=sys.stderr)
        return 2
    parameters, gds = Path(argv[1]), Path(argv[2]).resolve()
    try:
        reference = read_reference(parameters)
        script = magic.Script(TOP)
        outline = draw(script, reference)
        script.add("writeall force")
        gds.parent.mkdir(parents=True, exist_ok=True)
        script.write(gds_path=gds)
        magic.run(script, FOLDER, TOP)
    except (ParameterError, LayoutError, magic.MagicError) as error:
        print(f"lvref_layout: {error}", file=sys.stderr)
        return 1
    print(f"lvref_layout: {gds} is {outline.width:.2f} x {outline.height:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
