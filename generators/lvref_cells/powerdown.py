"""lvref_powerdown, the enable inverter, the two headers and the pull-downs."""

from generators.lvref_cells import Cell
from skylayout import devices
from skylayout.devices import Instance, Unit
from skylayout.pair import LayoutError
from skylayout.ring import WELL_OVER_TAP, substrate_ring, well_ring
from skylayout.route import (
    STRAP,
    VIA1_PAD,
    VIA2_PAD,
    Rect,
    bounds,
    hstrap,
    paint,
    port,
    snap,
    via1,
    via2,
    vstrap,
)

NAME = "lvref_powerdown"
PORTS = ("VDD", "VSS", "EN", "ENB", "TOP", "VDDA", "X", "VREF")

GAP = 0.6
BAND = 0.6
CHANNEL = 1.2
JOG = 0.6
METAL_SPACE = 0.3
PAD_CLEAR = 0.3
BUS_GAP = 0.6
BUS_MIN = 0.8
VIA1_PITCH = 0.5
VIA2_PITCH = 0.6
TRUNK = 1.0
PORT_PITCH = 1.5


class Mirrored:
    """A script that paints and labels every shape mirrored about y = 0."""

    def __init__(self, script):
        self.script = script

    def paint(self, layer, x0, y0, x1, y1):
        self.script.paint(layer, x0, 0.0 - y1, x1, 0.0 - y0)

    def label(self, text, layer, x0, y0, x1, y1, **options):
        self.script.label(text, layer, x0, 0.0 - y1, x1, 0.0 - y0, **options)


def mirror(rect):
    return Rect(rect.x0, 0.0 - rect.y1, rect.x1, 0.0 - rect.y0).snapped()


def place(script, name, unit, x, y):
    """Draw the kit transistor at its mirror image and return it where the routing sees it; the kit draws it symmetric in y."""
    devices.place(script.script, name, unit, x, 0.0 - snap(y) - unit.height)
    return Instance(name, unit, snap(x), snap(y))


def unit_of(parts, role):
    part = parts[role]
    if part["device"].startswith(("cap_", "res_")):
        raise LayoutError(f"{NAME}: {role} is a {part['device']}, the cell draws transistors only")
    if part.get("fingers", 1) != 1:
        raise LayoutError(f"{NAME}: {role} has {part['fingers']} fingers, the cell draws single-finger devices")
    return Unit(part["device"], part["w"], part["l"])


def offset(unit, strip):
    """x of a strip's centre from the unit's left edge."""
    return getattr(Instance("", unit, 0.0, 0.0), strip).cx


def via_column(script, x, y0, y1, pitch=VIA1_PITCH, via=via1, pad=VIA1_PAD):
    """As many vias as fit between y0 and y1, centred on x."""
    count = max(1, int((y1 - y0 - pad) / pitch + 1e-6) + 1)
    first = (y0 + y1) / 2 - (count - 1) * pitch / 2
    return [via(script, x, snap(first + index * pitch)) for index in range(count)]


def check_units(parts, header, analog, pulldowns):
    for role, unit in (("header", header), ("analog_header", analog)):
        if unit.family != "p":
            raise LayoutError(f"{NAME}: {role} is {unit.device}, a header must be a pfet")
        if unit.w < 2 * BUS_MIN + BUS_GAP:
            raise LayoutError(
                f"{NAME}: {role} units of w {unit.w} um leave no room for two buses of {BUS_MIN} um; "
                f"the headers need w of {2 * BUS_MIN + BUS_GAP:.1f} um or more"
            )
    for role in ("inverter_n",) + pulldowns:
        if unit_of(parts, role).family != "n":
            raise LayoutError(f"{NAME}: {role} must be an nfet")
    if unit_of(parts, "inverter_p").family != "p":
        raise LayoutError(f"{NAME}: inverter_p must be a pfet")


def header_rows(script, parts, header, analog):
    """The inverter's pfet and the first analog headers below the band, the rest and the core's header above."""
    analog_count, header_count = parts["analog_header"]["units"], parts["header"]["units"]
    lower_count = min(analog_count, max(1, (analog_count + header_count) // 2))
    lower_height = analog.height
    inverter = unit_of(parts, "inverter_p")

    # inverter pfet at the left, low in the row, with the ENB riser beside its drain
    invp = place(script, "MINVP", inverter, 0.0, 0.0)
    x_riser = snap(invp.right.cx + JOG)
    x = snap(max(invp.box.x1 + GAP, x_riser + STRAP / 2 + METAL_SPACE + VIA1_PAD / 2 - offset(analog, "left")))
    lower = []
    for index in range(lower_count):
        lower.append(place(script, f"MHEADA_{index + 1}", analog, x, lower_height - analog.height))
        x += analog.width + GAP

    # upper row, pads down towards the band
    y_upper = snap(lower_height + BAND)
    x = 0.0
    upper_analog, upper_core = [], []
    for index in range(lower_count, analog_count):
        upper_analog.append(place(script, f"MHEADA_{index + 1}", analog, x, y_upper))
        x += analog.width + GAP
    for index in range(header_count):
        upper_core.append(place(script, f"MHEAD_{index + 1}", header, x, y_upper))
        x += header.width + GAP
    return invp, x_riser, lower, upper_analog, upper_core


def buses(script, units, low, high, which):
    """Via columns on one strip of every unit between low and high."""
    for unit in units:
        via_column(script, getattr(unit, which).cx, low, high)


def span(units, which):
    strips = [getattr(unit, which) for unit in units]
    return snap(strips[0].cx - VIA1_PAD / 2), snap(strips[-1].cx + VIA1_PAD / 2)


def draw(script, parts):
    # Draw upside down, so the ports that leave the drawing's bottom edge sit on the cell's top edge.
    script = Mirrored(script)
    header, analog = unit_of(parts, "header"), unit_of(parts, "analog_header")
    pulldowns = ("analog_pulldown", "pulldown", "core_pulldown")
    check_units(parts, header, analog, pulldowns)
    invp, x_riser, lower, upper_analog, upper_core = header_rows(script, parts, header, analog)
    upper = upper_analog + upper_core
    headers = lower + upper

    # ENB bar over the gate pads that face the band
    pads = [unit.top for unit in lower] + [unit.bottom for unit in upper]
    bar = paint(script, "metal1", bounds(pads))
    if invp.top.y1 + PAD_CLEAR > bar.y0:
        raise LayoutError(f"{NAME}: inverter_p of w {invp.unit.w} um reaches the headers' gate bar; it needs to be shorter than the headers")

    # bus levels, away from the band for VDD and next to it for VDDA and TOP
    lower_top = min(unit.left.y1 for unit in lower)
    lower_bus = (min(unit.left.height for unit in lower) - BUS_GAP) / 2
    upper_bottom = max(unit.left.y0 for unit in upper)
    upper_bus = (min(unit.left.height for unit in upper) - BUS_GAP) / 2
    lower_vdd = (snap(lower_top - 2 * lower_bus - BUS_GAP), snap(lower_top - lower_bus - BUS_GAP))
    lower_vdda = (snap(lower_top - lower_bus), snap(lower_top))
    upper_vdda = (snap(upper_bottom), snap(upper_bottom + upper_bus))
    upper_vdd = (snap(upper_bottom + upper_bus + BUS_GAP), snap(upper_bottom + 2 * upper_bus + BUS_GAP))

    buses(script, lower, *lower_vdd, "left")
    buses(script, lower, *lower_vdda, "right")
    buses(script, upper, *upper_vdd, "left")
    buses(script, upper_analog, *upper_vdda, "right")
    buses(script, upper_core, *upper_vdda, "right")

    # n-well ring around every pfet
    pfets = [invp.box] + [unit.box for unit in headers]
    well = well_ring(script, pfets)
    nwell = well.outer.grow(WELL_OVER_TAP)

    # inverter nfet under its pfet, then the pull-downs, all tops in one line
    top = snap(nwell.y0 - CHANNEL)
    inverter_n = unit_of(parts, "inverter_n")
    invn = place(script, "MINVN", inverter_n, invp.box.cx - inverter_n.width / 2, top - inverter_n.height)
    analog_pulldown = unit_of(parts, "analog_pulldown")
    x = max(invn.box.x1 + GAP, x_riser + STRAP + METAL_SPACE - offset(analog_pulldown, "left"))
    x_port = x_riser
    pulls = {}
    for role, name in zip(pulldowns, ("MPDA", "MPD", "MPDX")):
        unit = unit_of(parts, role)
        x = max(x, x_port + PORT_PITCH - offset(unit, "right"))
        pulls[name] = place(script, name, unit, x, top - unit.height)
        x_port = pulls[name].right.cx
        x = pulls[name].box.x1 + GAP

    # block ring, the outline of the cell
    ring = substrate_ring(script, [nwell] + [unit.box for unit in (invn, *pulls.values())], name="VSS", index=PORTS.index("VSS") + 1)
    outline = ring.outer

    # VDD buses onto the n-well ring, the upper one on to the cell's left edge
    lower_x0, _ = span(lower, "left")
    paint(script, "metal2", Rect(lower_x0, lower_vdd[0], well.right.cx + VIA1_PAD / 2, lower_vdd[1]))
    via_column(script, well.right.cx, *lower_vdd)
    _, upper_x1 = span(upper, "left")
    vdd = paint(script, "metal2", Rect(outline.x0, upper_vdd[0], upper_x1, upper_vdd[1]))
    via_column(script, well.left.cx, *upper_vdd)

    # TOP bus out past the n-well ring, VDDA buses stretched over the analog pull-down's drain
    x0, _ = span(upper_core, "right")
    x_top = snap((well.outer.x1 + ring.inner.x1) / 2)
    top_bus = paint(script, "metal2", Rect(x0, upper_vdda[0], x_top + TRUNK / 2, upper_vdda[1]))
    x_vdda = snap(pulls["MPDA"].right.cx)
    reach = (snap(x_vdda - VIA2_PAD / 2), snap(x_vdda + VIA2_PAD / 2))
    vdda_buses = []
    for row, (low, high) in ((lower, lower_vdda), (upper_analog, upper_vdda)):
        if not row:
            continue
        x0, x1 = span(row, "right")
        bus = Rect(min(x0, reach[0]), low, max(x1, reach[1]), high)
        if row is upper_analog and bus.x1 + METAL_SPACE > top_bus.x0:
            raise LayoutError(f"{NAME}: the VDDA bus would reach the TOP bus; the upper row needs more analog headers")
        vdda_buses.append(paint(script, "metal2", bus))

    # inverter, EN on the gates and ENB on both drains
    y_invp = snap(invp.left.cy)
    hstrap(script, "metal1", well.left.cx, invp.left.x1, y_invp, VIA1_PAD)
    y_invn = snap(invn.left.cy)
    hstrap(script, "metal1", ring.left.cx, invn.left.x1, y_invn, VIA1_PAD)
    for unit in (invp, invn):
        y = snap(unit.right.cy)
        hstrap(script, "metal1", unit.right.x0, x_riser + VIA1_PAD / 2, y, VIA1_PAD)
        via1(script, x_riser, y)
    x_en = snap(invp.box.cx)
    y_en = snap(top + CHANNEL / 2)
    via1(script, x_en, snap(invp.bottom.cy))
    via1(script, x_en, snap(invn.top.cy))
    vstrap(script, "metal2", x_en, snap(invn.top.cy), snap(invp.bottom.cy))
    en = hstrap(script, "metal2", outline.x0, x_en + STRAP / 2, y_en)

    # ENB riser from the headers' bar to the pull-downs' gate bar, then down to the port edge on third metal
    via1(script, x_riser, snap(bar.cy))
    gates = [unit.top for unit in pulls.values()]
    reach = bounds(gates)
    pull_bar = paint(script, "metal1", Rect(x_riser - VIA1_PAD / 2, reach.y0, reach.x1, reach.y1))
    via1(script, x_riser, snap(pull_bar.cy))
    if pull_bar.x0 < invn.top.x1 + METAL_SPACE:
        raise LayoutError(f"{NAME}: the pull-downs' gate bar runs into the inverter's gate")
    y_enb = min(snap(invn.right.cy), snap(pull_bar.cy))
    vstrap(script, "metal2", x_riser, y_enb, snap(bar.cy))
    via2(script, x_riser, y_enb)
    stubs = {"ENB": vstrap(script, "metal3", x_riser, outline.y0, y_enb)}

    # pull-down sources onto the ring's bottom side
    for unit in pulls.values():
        y = snap(unit.left.cy)
        via1(script, unit.left.cx, y)
        via1(script, unit.left.cx, snap(ring.bottom.cy))
        vstrap(script, "metal2", unit.left.cx, snap(ring.bottom.cy), y)

    # VREF and X straight down to the port edge
    for net, name in (("VREF", "MPD"), ("X", "MPDX")):
        unit = pulls[name]
        y = snap(unit.right.cy)
        via1(script, unit.right.cx, y)
        via2(script, unit.right.cx, y)
        stubs[net] = vstrap(script, "metal3", unit.right.cx, outline.y0, y)

    # VDDA trunk on third metal from the analog pull-down to both VDDA buses, and down to the port edge
    y_pull = snap(pulls["MPDA"].right.cy)
    via1(script, x_vdda, y_pull)
    via2(script, x_vdda, y_pull)
    for bus in vdda_buses:
        via_column(script, x_vdda, bus.y0, bus.y1, VIA2_PITCH, via2, VIA2_PAD)
    vstrap(script, "metal3", x_vdda, y_pull, vdda_buses[-1].y1, TRUNK)
    stubs["VDDA"] = vstrap(script, "metal3", x_vdda, outline.y0, y_pull)

    # TOP trunk down the gap between the two rings to the port edge
    via_column(script, x_top, top_bus.y0, top_bus.y1, VIA2_PITCH, via2, VIA2_PAD)
    vstrap(script, "metal3", x_top, ring.inner.y0, top_bus.y1, TRUNK)
    stubs["TOP"] = vstrap(script, "metal3", x_top, outline.y0, ring.inner.y0)

    # signal ports one via2 pad's room apart for the top's stubs
    order = sorted(stubs, key=lambda net: stubs[net].cx)
    for first, second in zip(order, order[1:]):
        if stubs[second].cx - stubs[first].cx < PORT_PITCH - 1e-6:
            raise LayoutError(f"{NAME}: ports {first} and {second} are closer than {PORT_PITCH} um on the top edge")

    # ports at the outline, indexed in the schematic's order
    left = Rect(outline.x0, 0, ring.inner.x0, 0)
    shapes = {
        "VDD": ("metal2", Rect(left.x0, vdd.y0, left.x1, vdd.y1), "power", "inout"),
        "EN": ("metal2", Rect(left.x0, en.y0, left.x1, en.y1), "signal", "input"),
    }
    for net in ("ENB", "TOP", "VDDA", "X", "VREF"):
        stub = stubs[net]
        shapes[net] = ("metal3", Rect(stub.x0, outline.y0, stub.x1, ring.inner.y0), "signal", "output")
    ports = {"VSS": ("metal1", mirror(ring.label.snapped()))}
    for name, (layer, rect, use, direction) in shapes.items():
        rect = port(script, name, layer, rect, PORTS.index(name) + 1, use=use, direction=direction)
        ports[name] = (layer, mirror(rect))
    return Cell(NAME, mirror(outline), {name: ports[name] for name in PORTS})
