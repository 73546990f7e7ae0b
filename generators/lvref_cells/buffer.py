"""lvref_buffer, the folded-cascode buffer of the buffered gate."""

from skylayout import magic
from skylayout.devices import Unit, place
from skylayout.pair import BUS_WIDTH_MIN, TRUNK_CLEAR, TRUNK_PITCH, LayoutError, Wiring, pattern, place_rows, route, surround, tie_dummies
from skylayout.ring import WELL_OVER_TAP, substrate_ring
from skylayout.ring import WIDTH as TAP_WIDTH
from skylayout.route import GRID, STRAP, VIA2_PAD, Rect, hstrap, port, snap, via1, via2, vstrap

from generators.lvref_cells import Cell

NAME = "lvref_buffer"
PORTS = ("VDDA", "VSS", "INP", "OUT", "PBIAS", "NBIAS", "PCASCODE", "ENB")
INDEX = {name: index for index, name in enumerate(PORTS, start=1)}

RING_CLEAR = 1.0
RING_GAP = 1.5
SINGLE_CLEAR = 2.0
SINGLE_GAP = 1.5
RISER_PITCH = 1.3
GATE_DROP = 0.6
CHANNEL_CLEAR = 1.2
TRACK_PITCH = 0.9
OUT_WIDTH = 2.0
SUPPLY_WIDTH = 0.8
BUS_PITCH = 0.7
PORT_DEPTH = 0.4
PORT_WIDTH = 0.4
PORT_SPACING = 1.5
PORT_STEP = 1.6
OUT_DROP = 1.5
EDGE_CLEAR = 0.3
STACK_PITCH = 0.6

# Trunk order of every array; the input and cascode share their first three trunks' columns.
INPUT_WIRING = Wiring(
    nets=("FOLD_P", "FOLD_N", "OUT", "INP", "TAIL"),
    drains=("FOLD_P", "FOLD_N"),
    drain={"a": "FOLD_P", "b": "FOLD_N"},
    gate={"a": "INP", "b": "OUT"},
    pad={"a": "bottom", "b": "top"},
    source="TAIL",
)
SOURCE_WIRING = Wiring(
    nets=("FOLD_P", "FOLD_N", "PBIAS", "VDDA"),
    drains=("FOLD_P", "FOLD_N"),
    drain={"a": "FOLD_P", "b": "FOLD_N"},
    gate={"a": "PBIAS", "b": "PBIAS"},
    pad={"a": "bottom", "b": "bottom"},
    source="VDDA",
)
MIRROR_WIRING = Wiring(
    nets=("MIRROR_DRAIN", "OUT", "MIRROR", "VSS"),
    drains=("MIRROR_DRAIN", "OUT"),
    drain={"a": "MIRROR_DRAIN", "b": "OUT"},
    gate={"a": "MIRROR", "b": "MIRROR"},
    pad={"a": "bottom", "b": "bottom"},
    source="VSS",
)
CASCODE_TRUNKS = ("FOLD_P", "FOLD_N", "OUT", "MIRROR", "PCASCODE")
CASCODE_STRIPS = {"a": ("FOLD_P", "MIRROR"), "b": ("FOLD_N", "OUT")}
CASCODE_GATE = "PCASCODE"
TRACKS = ("MIRROR_DRAIN", "MIRROR", "FOLD_P", "FOLD_N", "OUT")


def unit(parts, role):
    part = parts[role]
    if part["fingers"] != 1:
        raise LayoutError(f"{NAME}: {role} has {part['fingers']} fingers; the cell draws single-finger units only")
    return Unit(part["device"], part["w"], part["l"])


def single(parts, role):
    if parts[role]["units"] != 1:
        raise LayoutError(f"{NAME}: {role} has {parts[role]['units']} units, but the schematic holds one device per {role}")
    return unit(parts, role)


def pair_rows(name, units):
    """One row of both sides, ABBA where the count allows and AB..AB otherwise."""
    if units % 2 == 0:
        return pattern("interdigitated", units, units), True
    if units == 1:
        return ["AB"], False
    raise LayoutError(f"{name}: {units} units a side give no common centroid in one row")


def matched(script, name, device, units, x, y):
    letters, centred = pair_rows(name, units)
    return place_rows(script, name, {"A": device, "B": device}, letters, x=x, y=y, check_centroid=centred)


def outline_of(name, device, units):
    """Rows of a matched pair drawn at the origin of a scratch script, for their size."""
    return matched(magic.Script("scratch"), name, device, units, 0.0, 0.0).outline


def need_buses(name, device, count=3):
    if device.w < BUS_WIDTH_MIN or device.w / count < BUS_PITCH:
        raise LayoutError(f"{name}: units of w {device.w} um leave no room for {count} buses on second metal")


def wire_cascode(script, array, columns):
    """Buses along the cascode row onto trunks at the given columns, sources and drains each on their own net."""
    nets = sorted({net for pair in CASCODE_STRIPS.values() for net in pair}, key=CASCODE_TRUNKS.index)
    ys = {net: [] for net in CASCODE_TRUNKS}
    for row in array.active_rows:
        strip = row[0].instance.left
        levels = {net: snap(strip.y0 + strip.height * (2 * index + 1) / (2 * len(nets))) for index, net in enumerate(nets)}
        for member in row:
            left_net, right_net = CASCODE_STRIPS[member.side]
            via1(script, member.instance.left.cx, levels[left_net])
            via1(script, member.instance.right.cx, levels[right_net])
            pad = member.instance.top
            via1(script, pad.cx, snap(pad.cy))
        for net, y in levels.items():
            ys[net].append(y)
        ys[CASCODE_GATE].append(snap(row[0].instance.top.cy))

    x_left = min(member.instance.left.cx for row in array.active_rows for member in row) - STRAP / 2
    trunks = {}
    for net in CASCODE_TRUNKS:
        for y in ys[net]:
            hstrap(script, "metal2", x_left, columns[net] + VIA2_PAD / 2, y)
            via2(script, columns[net], y)
        trunks[net] = vstrap(script, "metal3", columns[net], min(ys[net]) - VIA2_PAD, max(ys[net]) + VIA2_PAD)
    return trunks


def tie_bus(script, ring, y, x_from):
    """Carry a source bus past its trunk onto the ring's right side."""
    hstrap(script, "metal2", x_from, ring.right.cx, y)
    via1(script, ring.right.cx, y)


def bus_level(array, net, wiring):
    first = array.active_rows[0][0].instance.left
    share = {wiring.drains[0]: 1 / 6, wiring.source: 3 / 6, wiring.drains[1]: 5 / 6}[net]
    return snap(first.y0 + first.height * share)


def stack(script, x, y):
    via1(script, x, y)
    via2(script, x, y)


def gate_stack(script, pad, below):
    """Gate pad down or up to a via stack clear of the unit's strips."""
    y = snap(pad.cy - GATE_DROP if below else pad.cy + GATE_DROP)
    vstrap(script, "metal1", pad.cx, pad.cy, y, width=min(STRAP, pad.width))
    stack(script, pad.cx, y)
    return y


def edge_port(line, outline):
    """A port square where a vertical metal3 line meets the cell's bottom edge."""
    return Rect(line.cx - PORT_WIDTH / 2, outline.y0, line.cx + PORT_WIDTH / 2, outline.y0 + PORT_DEPTH)


def check_spacing(ports):
    xs = sorted((rect.cx, name) for name, (layer, rect) in ports.items() if layer == "metal3")
    for (x0, first), (x1, second) in zip(xs, xs[1:]):
        if x1 - x0 < PORT_SPACING - GRID / 2:
            raise LayoutError(f"{NAME}: ports {first} and {second} sit {x1 - x0:.2f} um apart on the bottom edge, under {PORT_SPACING} um")


def draw(script, parts):
    input_unit = unit(parts, "input")
    source, cascode, mirror_unit = (single(parts, role) for role in ("source", "cascode", "mirror"))
    tail, clamp, mirror_cascode = (single(parts, role) for role in ("tail", "clamp", "mirror_cascode"))
    need_buses("input", input_unit)
    need_buses("source", source)
    need_buses("mirror", mirror_unit)
    need_buses("cascode", cascode, len(CASCODE_TRUNKS) - 1)
    pitch = TAP_WIDTH + RING_CLEAR

    # input pair at the lower left
    inputs = matched(script, "input", input_unit, parts["input"]["units"], pitch, pitch)
    input_trunks = route(script, inputs, INPUT_WIRING)
    input_ring = surround(script, inputs, extra=list(input_trunks.values()))
    tie_dummies(script, inputs)

    # singles column right of the input ring
    xd = snap(input_ring.outer.x1 + SINGLE_CLEAR)
    low = input_ring.inner.y0 + SINGLE_CLEAR
    mtail = place(script, "MTAIL", tail, xd, low)
    mclt = place(script, "MCLT", clamp, xd, mtail.box.y1 + SINGLE_GAP)
    top_of_row = input_ring.outer.y1
    mmirc = place(script, "MMIRC", mirror_cascode, xd, top_of_row - SINGLE_CLEAR - mirror_cascode.height)
    mclm = place(script, "MCLM", clamp, xd, mmirc.box.y0 - SINGLE_GAP - clamp.height)
    singles = [mtail, mclt, mmirc, mclm]
    if mclm.box.y0 < mclt.box.y1 + SINGLE_GAP:
        raise LayoutError(f"{NAME}: the input ring of {input_ring.outer.height:.2f} um is too short for the column of single devices")
    lowest_bus = min(member.instance.bottom.y0 for member in inputs.active_rows[0])
    if mtail.right.cy + STRAP / 2 + SINGLE_GAP > lowest_bus:
        raise LayoutError(f"{NAME}: the TAIL strap at the tail device would cross the input pair's buses")
    x_drain = snap(xd - RISER_PITCH + 0.5)
    x_mirror = snap(xd + max(device.unit.width for device in singles) + 0.6)
    x_tail = x_mirror

    # sources in their n-well ring at the lower right
    source_x = snap(x_mirror + VIA2_PAD / 2 + RING_GAP + WELL_OVER_TAP + pitch)
    sources = matched(script, "source", source, 1, source_x, pitch)
    source_trunks = route(script, sources, SOURCE_WIRING)
    source_ring = surround(script, sources, extra=list(source_trunks.values()))
    tie_dummies(script, sources)
    tie_bus(script, source_ring, bus_level(sources, "VDDA", SOURCE_WIRING), source_trunks["VDDA"].cx)
    bottom_top = max(input_ring.outer.y1, source_ring.outer.y1 + WELL_OVER_TAP)

    # channel tracks over the bottom row
    track_y = {}
    y = bottom_top + CHANNEL_CLEAR
    for net in TRACKS:
        width = OUT_WIDTH if net == "OUT" else STRAP
        track_y[net] = snap(y + width / 2)
        y += width + TRACK_PITCH - STRAP
    channel_top = y - (TRACK_PITCH - STRAP) + CHANNEL_CLEAR

    # cascodes at the upper left, their first trunks over the input's
    columns = {net: input_trunks[net].cx for net in ("FOLD_P", "FOLD_N", "OUT")}
    columns["MIRROR"] = snap(input_trunks["INP"].cx)
    columns["PCASCODE"] = snap(input_trunks["TAIL"].cx)
    size = outline_of("cascode", cascode, 1)
    cascode_x = snap(columns["FOLD_P"] - TRUNK_CLEAR - size.width)
    cascode_y = snap(channel_top + WELL_OVER_TAP + pitch)
    cascodes = matched(script, "cascode", cascode, 1, cascode_x, cascode_y)
    cascode_trunks = wire_cascode(script, cascodes, columns)
    cascode_ring = surround(script, cascodes, extra=list(cascode_trunks.values()))
    tie_dummies(script, cascodes)

    # mirror at the upper right, stepped right where its trunks would meet the sources' in the channel
    mirror_x = snap(cascode_ring.outer.x1 + WELL_OVER_TAP + RING_GAP + pitch)
    size = outline_of("mirror", mirror_unit, 1)
    risers_below = [source_trunks["FOLD_P"].cx, source_trunks["FOLD_N"].cx]
    first_trunk = mirror_x + size.x1 + TRUNK_CLEAR
    drops = [first_trunk + index * TRUNK_PITCH for index in range(len(MIRROR_WIRING.nets))]
    if any(abs(x - other) < RISER_PITCH for x in drops for other in risers_below):
        mirror_x = snap(mirror_x + max(risers_below) + RISER_PITCH - first_trunk)
    mirrors = matched(script, "mirror", mirror_unit, 1, mirror_x, snap(channel_top + pitch))
    mirror_trunks = route(script, mirrors, MIRROR_WIRING)
    mirror_ring = surround(script, mirrors, extra=list(mirror_trunks.values()))
    tie_dummies(script, mirrors)
    tie_bus(script, mirror_ring, bus_level(mirrors, "VSS", MIRROR_WIRING), mirror_trunks["VSS"].cx)

    # cell ring
    well = [ring.outer.grow(WELL_OVER_TAP) for ring in (source_ring, cascode_ring)]
    shapes = [input_ring.outer, mirror_ring.outer] + well + [device.box for device in singles]
    cell = substrate_ring(script, shapes, clearance=RING_CLEAR)
    outline = cell.outer.snapped()
    ports = {}

    # rings onto the cell ring
    for ring in (input_ring,):
        hstrap(script, "metal1", cell.left.cx, ring.left.cx, snap(ring.left.cy), width=SUPPLY_WIDTH)
    hstrap(script, "metal1", mirror_ring.right.cx, cell.right.cx, snap(mirror_ring.right.cy), width=SUPPLY_WIDTH)

    # VDDA between the two n-well rings on first metal across the channel
    y_supply = snap((bottom_top + channel_top) / 2)
    x_down = snap(source_ring.top.x0 + 2.0)
    x_up = snap(cascode_ring.bottom.x0 + 2.0)
    vstrap(script, "metal1", x_down, source_ring.top.cy, y_supply, width=SUPPLY_WIDTH)
    vstrap(script, "metal1", x_up, y_supply, cascode_ring.bottom.cy, width=SUPPLY_WIDTH)
    hstrap(script, "metal1", x_up - SUPPLY_WIDTH / 2, x_down + SUPPLY_WIDTH / 2, y_supply, width=SUPPLY_WIDTH)

    # straight columns from the input pair to the cascodes
    for net in ("FOLD_P", "FOLD_N", "OUT"):
        vstrap(script, "metal3", columns[net], input_trunks[net].y0, cascode_trunks[net].y1)

    # singles: sources to the input ring
    for device in (mtail, mclt, mclm):
        hstrap(script, "metal1", input_ring.right.cx, device.left.x1, snap(device.left.cy))

    # TAIL from the input's source trunk to the tail and its clamp
    y_tail = snap(mtail.right.cy)
    vstrap(script, "metal3", input_trunks["TAIL"].cx, y_tail - VIA2_PAD / 2, input_trunks["TAIL"].y1)
    via2(script, input_trunks["TAIL"].cx, y_tail)
    hstrap(script, "metal2", input_trunks["TAIL"].cx, x_tail, y_tail)
    via1(script, mtail.right.cx, y_tail)
    y_clamp = snap(mclt.right.cy)
    via1(script, mclt.right.cx, y_clamp)
    hstrap(script, "metal2", mclt.right.cx, x_tail, y_clamp)
    vstrap(script, "metal2", x_tail, y_tail - STRAP / 2, y_clamp + STRAP / 2)

    # mirror cascode and the mirror clamp
    y_source = snap(mmirc.left.cy)
    via1(script, mmirc.left.cx, y_source)
    hstrap(script, "metal2", x_drain, mmirc.left.cx, y_source)
    via2(script, x_drain, y_source)
    y_drain = snap(mmirc.right.cy)
    via1(script, mmirc.right.cx, y_drain)
    hstrap(script, "metal2", mmirc.right.cx, x_mirror, y_drain)
    via2(script, x_mirror, y_drain)
    y_mirror_clamp = snap(mclm.right.cy)
    via1(script, mclm.right.cx, y_mirror_clamp)
    hstrap(script, "metal2", mclm.right.cx, x_mirror, y_mirror_clamp)
    via2(script, x_mirror, y_mirror_clamp)
    y_gate = gate_stack(script, mmirc.top, below=False)

    # ENB down the column from the mirror clamp past the tail clamp to the cell's edge
    y_enb = gate_stack(script, mclm.bottom, below=True)
    gate_stack(script, mclt.bottom, below=True)
    enb = vstrap(script, "metal3", mclm.bottom.cx, outline.y0, y_enb + VIA2_PAD / 2)

    # NBIAS from the tail's gate, stepped right of ENB
    y_nbias = snap((cell.inner.y0 + mtail.box.y0) / 2)
    x_nbias = snap(enb.cx + PORT_STEP)
    via1(script, mtail.bottom.cx, snap(mtail.bottom.cy))
    vstrap(script, "metal2", mtail.bottom.cx, y_nbias - STRAP / 2, snap(mtail.bottom.cy))
    hstrap(script, "metal2", mtail.bottom.cx - STRAP / 2, x_nbias, y_nbias)
    via2(script, x_nbias, y_nbias)
    nbias = vstrap(script, "metal3", x_nbias, outline.y0, y_nbias + VIA2_PAD / 2)

    # channel: risers from below, droppers from above
    reach = {net: [] for net in TRACKS}
    for net in ("FOLD_P", "FOLD_N", "OUT"):
        reach[net].append(columns[net])
    for net, x, y0 in (("MIRROR_DRAIN", x_drain, y_source), ("MIRROR", x_mirror, y_mirror_clamp), ("OUT", mmirc.top.cx, y_gate)):
        vstrap(script, "metal3", x, y0, track_y[net] + VIA2_PAD / 2)
        reach[net].append(x)
    for net in ("FOLD_P", "FOLD_N"):
        trunk = source_trunks[net]
        vstrap(script, "metal3", trunk.cx, trunk.y1, track_y[net] + VIA2_PAD / 2)
        reach[net].append(trunk.cx)
    for net in ("MIRROR_DRAIN", "OUT", "MIRROR"):
        trunk = mirror_trunks[net]
        vstrap(script, "metal3", trunk.cx, track_y[net] - VIA2_PAD / 2, trunk.y0)
        reach[net].append(trunk.cx)
    trunk = cascode_trunks["MIRROR"]
    vstrap(script, "metal3", trunk.cx, track_y["MIRROR"] - VIA2_PAD / 2, trunk.y0)
    reach["MIRROR"].append(trunk.cx)
    for net in TRACKS:
        for x in reach[net]:
            via2(script, x, track_y[net])
        if net == "OUT":
            # Drop OUT down the left edge over the two tap rings, where no other metal3 runs and it stays off the input pair.
            x_out = snap(outline.x0 + EDGE_CLEAR + OUT_DROP / 2)
            hstrap(script, "metal2", x_out - OUT_DROP / 2, max(reach[net]) + VIA2_PAD / 2, track_y[net], width=OUT_WIDTH)
            for dx in (-STACK_PITCH / 2, STACK_PITCH / 2):
                for dy in (-STACK_PITCH, 0.0, STACK_PITCH):
                    via2(script, x_out + dx, track_y[net] + dy)
            out = vstrap(script, "metal3", x_out, outline.y0, track_y[net] + OUT_WIDTH / 2, width=OUT_DROP)
        else:
            hstrap(script, "metal2", min(reach[net]) - VIA2_PAD / 2, max(reach[net]) + VIA2_PAD / 2, track_y[net])

    # PCASCODE from its trunk down a column right of TAIL's
    trunk = cascode_trunks["PCASCODE"]
    y_pcascode = snap(trunk.y0 + VIA2_PAD)
    x_pcascode = snap(input_trunks["TAIL"].cx + TRUNK_PITCH)
    hstrap(script, "metal2", trunk.cx, x_pcascode + VIA2_PAD / 2, y_pcascode)
    via2(script, x_pcascode, y_pcascode)
    pcascode = vstrap(script, "metal3", x_pcascode, outline.y0, y_pcascode + VIA2_PAD / 2)

    # VDDA off the source ring's bottom side
    x_vdda = snap(source_ring.bottom.x0 + 2.0)
    y_vdda = snap(source_ring.bottom.cy)
    for dx in (-STACK_PITCH / 2, STACK_PITCH / 2):
        stack(script, x_vdda + dx, y_vdda)
    vdda = vstrap(script, "metal3", x_vdda, outline.y0, y_vdda + VIA2_PAD / 2, width=STACK_PITCH + VIA2_PAD)

    # input and bias columns to the bottom edge
    inp = vstrap(script, "metal3", input_trunks["INP"].cx, outline.y0, input_trunks["INP"].y1)
    pbias = vstrap(script, "metal3", source_trunks["PBIAS"].cx, outline.y0, source_trunks["PBIAS"].y1)
    for name, line in (("VDDA", vdda), ("INP", inp), ("OUT", out), ("PBIAS", pbias), ("NBIAS", nbias), ("PCASCODE", pcascode), ("ENB", enb)):
        ports[name] = ("metal3", edge_port(line, outline))
    ports["VSS"] = ("metal1", cell.label)
    check_spacing(ports)

    # labels in schematic order
    for name in PORTS:
        layer, rect = ports[name]
        use = {"VDDA": "power", "VSS": "ground"}.get(name, "signal")
        direction = "output" if name == "OUT" else "inout" if use != "signal" else "input"
        ports[name] = (layer, port(script, name, layer, rect, INDEX[name], use=use, direction=direction))
    return Cell(NAME, outline, ports)
