"""lvref_bias, the Vgs/R bias of the buffered gate."""

from generators.lvref_cells import Cell
from skylayout import magic
from skylayout.capacitor import capacitor
from skylayout.devices import Instance, Unit, place
from skylayout.pair import LayoutError
from skylayout.resistor import BAND as RESISTOR_BAND
from skylayout.resistor import END, LENGTH_GRID, serpentine
from skylayout.params import RESISTOR_LENGTH_MIN
from skylayout.ring import CLEARANCE, WELL_OVER_TAP, strip, substrate_ring, well_ring
from skylayout.ring import WIDTH as TAP_WIDTH
from skylayout.route import STRAP, VIA1_PAD, VIA2_PAD, Rect, hstrap, paint, port, snap, via1, via2, via3, vstrap

NAME = "lvref_bias"
PORTS = ("VDDA", "VSS", "ENB", "PBIAS", "NBIAS", "PCASCODE")
CHANNEL_PORTS = ("PBIAS", "NBIAS", "PCASCODE")
PORT_KINDS = {"VDDA": {"use": "power"}, "ENB": {"direction": "input"}}

GAP = 1.0
TRACK = 0.8
CLEAR = 1.0
SPACE = 0.14
ENB_REACH = 1.0
PORT_DEPTH = 1.0
SEGMENTS_MAX = 200

# Widen the lone metal3 of the via stack onto the capacitor's ring to meet met3.6.
LANDING = 0.6

# p devices of the well ring, left to right, with drain net, gate net and role
P_ROW = (
    ("MREF", "reference", "PBIAS", "PBIAS"),
    ("MSNSP", "sense_source", "GATE", "PBIAS"),
    ("MTLP", "tail_source", "NBIAS", "PBIAS"),
    ("MKICKP", "kick_source", "KICK", "PBIAS"),
    ("MKICK", "kick", "GATE", "KICK"),
    ("MCSP", "cascode_reference", "PCASCODE", "PCASCODE"),
)

# n devices above the capacitor, with drain, gate and source nets
N_ROW = (
    ("MFOL", "follower", "PBIAS", "GATE", "SENSE"),
    ("MSNS", "sense", "GATE", "SENSE", "VSS"),
    ("MTLN", "tail_reference", "NBIAS", "NBIAS", "VSS"),
    ("MCSN", "cascode_sink", "PCASCODE", "NBIAS", "VSS"),
)
CLAMPS = (("MCLG", "GATE"), ("MCLN", "NBIAS"), ("MCLP", "PBIAS"), ("MCLC", "PCASCODE"), ("MCLK", "KICK"))

UPPER = ("PBIAS", "GATE", "NBIAS", "KICK", "PCASCODE")
LOWER = ("SENSE", "PBIAS", "GATE", "NBIAS", "PCASCODE", "KICK")
LINKS = ("PBIAS", "GATE", "NBIAS", "PCASCODE")

# Leave the track after NBIAS empty, so that the columns running down to ports on the bottom edge sit two tracks apart.
COLUMNS = ("KICK", "PBIAS", "GATE", "NBIAS", None, "PCASCODE", "SENSE", "VDDA")


class Channel:
    """Third-metal buses at fixed heights, each joined to its terminals by second-metal drops."""

    def __init__(self, nets, y):
        self.level = {net: snap(y + index * TRACK) for index, net in enumerate(nets)}
        self.xs = {net: [] for net in nets}

    @property
    def top(self):
        return max(self.level.values()) + VIA2_PAD / 2

    @property
    def bottom(self):
        return min(self.level.values()) - VIA2_PAD / 2

    def drop(self, script, net, x, y):
        x, y = snap(x), snap(y)
        via1(script, x, y)
        vstrap(script, "metal2", x, y, self.level[net])
        self.reach(script, net, x)

    def reach(self, script, net, x):
        via2(script, x, self.level[net])
        self.xs[net].append(x)

    def buses(self, script):
        return {
            net: hstrap(script, "metal3", min(xs) - VIA2_PAD / 2, max(xs) + VIA2_PAD / 2, self.level[net], VIA2_PAD)
            for net, xs in self.xs.items()
        }


def end(rect, which):
    offset = min(VIA1_PAD / 2, rect.height / 2)
    return snap(rect.y1 - offset if which == "top" else rect.y0 + offset)


def check_columns(unit, role):
    """Refuse a gate too short for a gate drop between the strip drops, since the three run side by side."""
    instance = Instance(role, unit, 0.0, 0.0)
    gap = min(instance.right.cx - instance.top.cx, instance.top.cx - instance.left.cx) - STRAP
    if gap < SPACE:
        raise LayoutError(f"{NAME}: {role} l = {unit.l} um puts its gate drop {gap:.3f} um from its strip drops, under {SPACE} um")


def segmentation(device, length, height):
    """Segment count and rows of the bias resistor whose ring comes nearest the given height."""
    total = round(length / LENGTH_GRID)
    if abs(total * LENGTH_GRID - length) > 1e-6:
        raise LayoutError(f"{NAME}: {device} of {length} um is not a multiple of {LENGTH_GRID} um")
    best = None
    for segments in range(1, SEGMENTS_MAX + 1):
        if total % segments:
            continue
        bar = total // segments * LENGTH_GRID
        if bar < RESISTOR_LENGTH_MIN:
            break
        # Stop at two rows, since a third row's turn runs a metal3 trunk up the left, where SENSE comes in.
        for rows in (1, 2):
            if segments % rows:
                continue
            drawn = rows * (bar + 2 * END) + (rows - 1) * RESISTOR_BAND + 2 * (CLEARANCE + TAP_WIDTH)
            score = (abs(drawn - height), segments)
            if best is None or score < best[0]:
                best = (score, segments, rows, round(bar, 2))
    if best is None:
        raise LayoutError(f"{NAME}: {device} of {length} um splits into no segments of at least {RESISTOR_LENGTH_MIN} um")
    return best[1:]


def draw(script, parts):
    units = {role: Unit(part["device"], part["w"], part["l"]) for role, part in parts.items() if "units" in part}
    for role, part in parts.items():
        if part.get("units", 1) != 1 or part.get("fingers", 1) != 1:
            raise LayoutError(f"{NAME}: {role} has {part['units']} units of {part['fingers']} fingers; the cell draws each transistor as one single")
    for role, unit in units.items():
        if role != "clamp":
            check_columns(unit, role)

    # kick capacitor at the origin
    kick = parts["kick_capacitor"]
    cap = capacitor(script, "CKICK", kick["w"], kick["l"], body="VSS")
    cap_ring = cap.ring.outer

    # VSS strip and n row
    strip_y = snap(cap_ring.y1 + CLEAR)
    n_devices = [(name, units[role], drain, gate, source) for name, role, drain, gate, source in N_ROW]
    clamp = units["clamp"]
    row_units = [clamp] * len(CLAMPS) + [unit for _, unit, *_ in n_devices]
    n_top = snap(strip_y + TAP_WIDTH + CLEAR + max(unit.height for unit in row_units))
    x = snap(cap_ring.x0 + ENB_REACH + GAP)
    clamps = []
    for name, _ in CLAMPS:
        clamps.append(place(script, name, clamp, x, n_top - clamp.height))
        x = snap(x + clamp.width + GAP)
    singles = []
    for name, unit, *_ in n_devices:
        singles.append(place(script, name, unit, x, n_top - unit.height))
        x = snap(x + unit.width + GAP)
    n_right = x - GAP
    vss = strip(script, Rect(cap_ring.x0, strip_y, max(n_right, cap_ring.x1), strip_y + TAP_WIDTH).snapped(), "p")

    # lower channel, n terminals
    lower = Channel(LOWER, n_top + CLEAR + VIA2_PAD / 2)
    for instance, (_, net) in zip(clamps, CLAMPS):
        lower.drop(script, net, instance.right.cx, instance.right.cy)
        via1(script, instance.left.cx, snap(instance.left.cy))
        vstrap(script, "metal2", instance.left.cx, vss.cy, instance.left.cy)
        via1(script, instance.left.cx, snap(vss.cy))
    for instance, (_, _, drain, gate, source) in zip(singles, n_devices):
        lower.drop(script, drain, instance.right.cx, end(instance.right, "top"))
        lower.drop(script, gate, instance.top.cx, instance.top.cy)
        if source == "VSS":
            y = end(instance.left, "bottom")
            via1(script, instance.left.cx, y)
            vstrap(script, "metal2", instance.left.cx, vss.cy, y)
            via1(script, instance.left.cx, snap(vss.cy))
        else:
            lower.drop(script, source, instance.left.cx, end(instance.left, "top"))

    # ENB on the clamps' lower gate pads
    first, last = clamps[0].bottom, clamps[-1].bottom
    enb_bar = paint(script, "metal1", Rect(first.x0 - ENB_REACH, first.y0, last.x1, last.y1))
    enb_x = snap(first.x0 - ENB_REACH + VIA1_PAD / 2)
    via1(script, enb_x, snap(enb_bar.cy))

    # upper channel and the p row in its well ring
    upper = Channel(UPPER, lower.top + TRACK + VIA2_PAD / 2)
    p_bottom = snap(upper.top + CLEAR + WELL_OVER_TAP + TAP_WIDTH + CLEARANCE)
    x = snap(cap_ring.x0 + ENB_REACH + GAP)
    p_devices = []
    for name, role, drain, gate in P_ROW:
        unit = units[role]
        instance = place(script, name, unit, x, p_bottom)
        p_devices.append((instance, drain, gate))
        x = snap(x + unit.width + GAP)
    well = well_ring(script, [instance.box for instance, *_ in p_devices])
    for instance, drain, gate in p_devices:
        upper.drop(script, drain, instance.right.cx, end(instance.right, "bottom"))
        upper.drop(script, gate, instance.bottom.cx, instance.bottom.cy)
        y = end(instance.left, "top")
        via1(script, instance.left.cx, y)
        vstrap(script, "metal2", instance.left.cx, y, well.top.cy)
        via1(script, instance.left.cx, snap(well.top.cy))
    nwell = well.outer.grow(WELL_OVER_TAP)

    # columns right of every drop and of the capacitor
    drops = max(max(xs) for channel in (lower, upper) for xs in channel.xs.values())
    start = max(drops + TRACK + VIA2_PAD, cap_ring.x1 + CLEAR)
    columns = {net: snap(start + index * TRACK) for index, net in enumerate(COLUMNS) if net}
    columns["VDDA"] = snap(max(columns["VDDA"], well.right.cx))

    # links between the channels
    for net in LINKS:
        vstrap(script, "metal2", columns[net], lower.level[net], upper.level[net])
        lower.reach(script, net, columns[net])
        upper.reach(script, net, columns[net])

    # KICK down to the capacitor's top plate
    trunk = cap.ports["P"]
    kick_column = columns["KICK"]
    y_kick = snap(trunk.cy)
    vstrap(script, "metal2", kick_column, y_kick, upper.level["KICK"])
    lower.reach(script, "KICK", kick_column)
    upper.reach(script, "KICK", kick_column)
    via2(script, kick_column, y_kick)
    kick_strap = hstrap(script, "metal3", trunk.cx, kick_column, y_kick, VIA2_PAD)
    via3(script, trunk.cx, y_kick)

    # bottom plate onto the capacitor's ring
    bottom_plate = cap.ports["N"]
    paint(script, "metal4", Rect(bottom_plate.x0, cap.ring.bottom.cy - VIA2_PAD / 2, bottom_plate.x1, bottom_plate.y1))
    via3(script, bottom_plate.cx, snap(cap.ring.bottom.cy))
    via2(script, bottom_plate.cx, snap(cap.ring.bottom.cy))
    paint(script, "metal3", Rect.around(bottom_plate.cx, cap.ring.bottom.cy, LANDING))
    via1(script, bottom_plate.cx, snap(cap.ring.bottom.cy))

    # VDDA off the well ring's lower right corner
    well_x, well_y = snap(well.right.cx), snap(well.bottom.cy)
    via1(script, well_x, well_y)
    if columns["VDDA"] > well_x:
        hstrap(script, "metal2", well_x, columns["VDDA"], well_y)

    # resistor right of the columns, as tall as the rest
    sense_column = columns["SENSE"]
    top = nwell.y1
    resistor = parts["resistor"]
    length = resistor["l"] * resistor["segments"]
    segments, rows, bar = segmentation(resistor["device"], length, top - cap_ring.y0)
    trial = serpentine(magic.Script("trial"), "RB", resistor["device"], bar, segments, rows)
    left = max(columns["VDDA"] + CLEAR, nwell.x1 + CLEAR)
    dx = snap(left - trial.ring.outer.x0)
    dy = snap(cap_ring.y0 - trial.ring.outer.y0)
    chain = serpentine(script, "RB", resistor["device"], bar, segments, rows, body="VSS", x=dx, y=dy)
    ring = chain.ring

    # SENSE up to the resistor's P end
    sense = chain.ports["P"]
    lower.reach(script, "SENSE", sense_column)
    vstrap(script, "metal2", sense_column, lower.level["SENSE"], sense.cy)
    via2(script, sense_column, sense.cy)
    via2(script, sense.cx, sense.cy)
    sense_strap = hstrap(script, "metal3", sense_column, sense.cx, sense.cy, VIA2_PAD)

    # resistor's N end onto its ring
    grounded = chain.ports["N"]
    side = ring.left if abs(grounded.cx - ring.left.cx) < abs(grounded.cx - ring.right.cx) else ring.right
    hstrap(script, "metal2", grounded.cx, side.cx, grounded.cy)
    via1(script, side.cx, snap(grounded.cy))

    # buses, outer ring and its ties
    buses = lower.buses(script) | {f"upper {net}": bus for net, bus in upper.buses(script).items()}
    shapes = [cap_ring, ring.outer, nwell, vss, enb_bar, kick_strap, sense_strap] + list(buses.values())
    outer = substrate_ring(script, shapes, name="VSS", index=2)
    outline = outer.outer
    for inner in (cap.ring.left, vss):
        hstrap(script, "metal1", outer.left.cx, inner.x0 + TAP_WIDTH / 2, snap(inner.cy))
    hstrap(script, "metal1", ring.right.cx, outer.right.cx, snap(ring.right.cy))

    # ENB down the gap inside the outer ring
    enb_y = snap(enb_bar.cy)
    columns["ENB"] = snap(outer.inner.x0 + CLEARANCE / 2)
    hstrap(script, "metal2", columns["ENB"], enb_x, enb_y)

    # signal ports on the bottom edge
    ports = {"VSS": ("metal1", outer.label.snapped())}
    tops = {"VDDA": well_y, "ENB": enb_y} | {net: lower.level[net] for net in CHANNEL_PORTS}
    y_via = snap(outline.y0 + PORT_DEPTH - VIA2_PAD / 2)
    for net, y in tops.items():
        x = columns[net]
        vstrap(script, "metal2", x, y_via, y)
        via2(script, x, y_via)
        rect = paint(script, "metal3", Rect(x - VIA2_PAD / 2, outline.y0, x + VIA2_PAD / 2, outline.y0 + PORT_DEPTH))
        ports[net] = ("metal3", port(script, net, "metal3", rect, PORTS.index(net) + 1, **PORT_KINDS.get(net, {})))
    return Cell(NAME, outline, {net: ports[net] for net in PORTS})
