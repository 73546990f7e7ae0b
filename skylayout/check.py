"""Guard ring, dummy and unit contact check of a built GDS."""

import re
import sys
import traceback
from collections import Counter, namedtuple
from pathlib import Path

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
MIM = (89, 44)
CUTS = {"licon": (66, 44), "mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
NAME_PROPERTY = 61
UNIT_NAME = re.compile(r"^(?P<array>\w+?)__(?P<role>[a-z]+)(?P<index>\d+)$")
TOLERANCE = 0.01
GDS_HEADER = b"\x00\x06\x00\x02"

Unit = namedtuple("Unit", "name role box cell")
Report = namedtuple("Report", "cell devices arrays findings")


class LayoutCheckError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"no file {path}")

    # Take GDS only, since Layout.read also reads the other layout formats it detects.
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutCheckError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"cannot read {path}: {error}") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutCheckError(f"{path} has {len(tops)} top cells, the check needs exactly one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def ring_holes(layout, top):
    holes = []
    for ring in region(layout, top, TAP).each_merged():
        for number in range(ring.holes()):
            holes.append(db.Polygon(list(ring.each_point_hole(number))))
    return holes


def devices(layout, top):
    """Transistor gates, resistor bodies and MiM capacitors, each kind as its own region."""
    poly = region(layout, top, POLY)
    return {
        "transistor": poly & region(layout, top, DIFF),
        "resistor": poly & region(layout, top, POLY_RESISTOR),
        "capacitor": region(layout, top, MIM),
    }


def arrays(top):
    """Units of every array, keyed by the holding cell, its placement in the top and the array name."""
    found = {}
    walk = top.begin_instances_rec()
    while not walk.at_end():
        instance = walk.current_inst_element().inst()
        name = instance.property(NAME_PROPERTY)
        match = UNIT_NAME.match(str(name)) if name is not None else None
        if match:
            if instance.is_regular_array():
                raise LayoutCheckError(f"unit {name} in {walk.cell().name} is an arrayed instance")
            key = (walk.cell().name, match["array"], walk.trans())
            box = instance.bbox().transformed(walk.trans())
            cell = walk.layout().cell(instance.cell_index).name
            found.setdefault(key, []).append(Unit(str(name), match["role"], box, cell))
        walk.next()
    return found


def where(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


def first(boxes):
    return min(boxes, key=lambda box: (box.center().y, box.center().x))


def cell_ring(cell, gates, holes, dbu):
    outside = gates.not_inside(db.Region(holes))
    if outside.is_empty():
        return []
    count = outside.count()
    verb = "device lies" if count == 1 else "devices lie"
    spot = where(first([gate.bbox() for gate in outside.each()]), dbu)
    return [f"guard ring missing: {cell}: {count} {verb} inside no closed tap ring, the first at {spot}"]


def array_ring(label, units, gates, holes, dbu):
    boxes = [unit.box for unit in units]
    around = [hole for hole in holes if all((db.Region(box) - db.Region(hole)).is_empty() for box in boxes)]
    if not around:
        return [f"guard ring missing: {label}: no closed ring around all {len(units)} units"]

    others = []
    for hole in around:
        inside = [gate.bbox() for gate in gates.inside(db.Region(hole)).each()]
        foreign = [gate for gate in inside if not any(gate.inside(box) for box in boxes)]
        if not foreign:
            return []
        others.append(foreign)
    fewest = min(others, key=len)
    noun = "device" if len(fewest) == 1 else "devices"
    return [
        f"guard ring missing: {label}: every closed ring around its {len(units)} units also encloses "
        f"{len(fewest)} other {noun}, the first at {where(first(fewest), dbu)}"
    ]


def rows(units):
    """Cluster units into rows by centre y, with centres kept doubled to stay on integers."""
    grouped = []
    for unit in sorted(units, key=lambda unit: unit.box.bottom + unit.box.top):
        centre = unit.box.bottom + unit.box.top
        if grouped and any(
            abs(centre - other.box.bottom - other.box.top) < min(unit.box.height(), other.box.height())
            for other in grouped[-1]
        ):
            grouped[-1].append(unit)
        else:
            grouped.append([unit])
    return [sorted(row, key=lambda unit: unit.box.left + unit.box.right) for row in grouped]


def span(row):
    return min(unit.box.left for unit in row), max(unit.box.right for unit in row)


def kind(units, found):
    """The one kind of device that the array's units hold."""
    kinds = set()
    for unit in units:
        box = db.Region(unit.box)
        held = [name for name, shapes in found.items() if not shapes.inside(box).is_empty()]
        if len(held) != 1:
            return None
        kinds.update(held)
    return kinds.pop() if len(kinds) == 1 else None


def end_dummies(label, grouped):
    findings = []
    for number, row in enumerate(grouped, 1):
        for end, unit in (("left end", row[0]), ("right end", row[-1])):
            if unit.role != "dummy":
                findings.append(f"dummy row missing: {label}: row {number} {end} is {unit.name}, not a dummy")
    return findings


def array_dummies(label, units, dbu, device_kind="transistor"):
    """Resistor rows need a dummy at each end; transistor and capacitor arrays also a dummy row below and above."""
    grouped = rows(units)
    if device_kind == "resistor":
        return end_dummies(label, grouped)
    if len(grouped) < 3:
        return [f"dummy row missing: {label}: {len(grouped)} rows, the array needs a dummy row below and above"]

    findings = []
    tolerance = round(TOLERANCE / dbu)
    for number, side, neighbour in ((1, "below", 2), (len(grouped), "above", len(grouped) - 1)):
        row, next_row = grouped[number - 1], grouped[neighbour - 1]
        active = [unit.name for unit in row if unit.role != "dummy"]
        if active:
            findings.append(f"dummy row missing: {label}: row {number} ({side}) holds active units {', '.join(active)}")
        (left, right), (next_left, next_right) = span(row), span(next_row)
        if left - next_left > tolerance or next_right - right > tolerance:
            findings.append(
                f"dummy row missing: {label}: row {number} ({side}) spans {left * dbu:.3f} to {right * dbu:.3f} um, "
                f"short of row {neighbour} at {next_left * dbu:.3f} to {next_right * dbu:.3f} um"
            )

        # a dummy beside every unit of the neighbouring row, so that a gap inside the row shows too
        uncovered = [
            unit.name
            for unit in next_row
            if not any(other.box.left - tolerance <= unit.box.center().x <= other.box.right + tolerance for other in row)
        ]
        if uncovered:
            where_to = "under" if side == "below" else "over"
            findings.append(f"dummy row missing: {label}: row {number} ({side}) has no unit {where_to} {', '.join(uncovered)}")

    return findings + end_dummies(label, grouped)


def cut_counts(layout, top, box):
    """Flat cut shapes of every level whose centre lies inside the box, by cut layer."""
    counts = {}
    for name, layer in CUTS.items():
        counts[name] = 0
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = top.begin_shapes_rec_touching(index, box)
        while not shapes.at_end():
            shape = shapes.shape()
            if not shape.is_text() and box.contains(shape.bbox().transformed(shapes.trans()).center()):
                counts[name] += 1
            shapes.next()
    return counts


def in_order(name):
    match = UNIT_NAME.match(name)
    return match["role"], int(match["index"])


def unit_contacts(label, active, layout, top):
    """Cut counts of the active units of each child cell, which must agree."""
    groups = {}
    for unit in sorted(active, key=lambda unit: in_order(unit.name)):
        groups.setdefault(unit.cell, []).append((unit.name, cut_counts(layout, top, unit.box)))

    findings = []
    for cell, members in groups.items():
        for layer in CUTS:
            counts = {name: found[layer] for name, found in members}
            tally = Counter(counts.values())
            if len(tally) == 1:
                continue
            ranked = tally.most_common()

            # no most common count
            if ranked[0][1] == ranked[1][1]:
                each = [f"{name} has {counts[name]}" for name, _ in members]
                first = f"{each[0]} {layer}" if len(members) == 2 else each[0]
                listed = ", ".join([first] + each[1:-1]) + f" and {each[-1]}"
                if len(members) == 2:
                    findings.append(f"unit contacts differ: {label}: {listed}, the only two units of {cell}")
                else:
                    findings.append(
                        f"unit contacts differ: {label}: the {len(members)} units of {cell} share no most common count of "
                        f"{layer}, {listed}"
                    )
                continue

            # units off the most common count
            common = ranked[0][0]
            others = f"the other {len(members) - 1} units" if len(ranked) == 2 and ranked[1][1] == 1 else "most units"
            for name, _ in members:
                if counts[name] != common:
                    findings.append(f"unit contacts differ: {label}: {name} has {counts[name]} {layer}, {others} of {cell} have {common}")
    return findings


def check_layout(path):
    layout, top = read(path)
    dbu = layout.dbu
    found = devices(layout, top)
    every = db.Region()
    for shapes in found.values():
        every += shapes
    if every.is_empty():
        raise LayoutCheckError(f"{top.name} in {path} has no transistor, resistor or MiM capacitor")
    holes = ring_holes(layout, top)
    findings = cell_ring(top.name, every, holes, dbu)

    # arrays, one label per placement
    groups = arrays(top)
    placements = Counter((cell, array) for cell, array, _ in groups)
    for (cell, array, trans), units in groups.items():
        label = f"{cell} array {array}"
        if placements[(cell, array)] > 1:
            label += f" placed at ({trans.disp.x * dbu:.3f}, {trans.disp.y * dbu:.3f}) um"
        findings += array_ring(label, units, every, holes, dbu)
        active = [unit for unit in units if unit.role != "dummy"]
        if not active:
            raise LayoutCheckError(f"{label} has no active unit")
        findings += unit_contacts(label, active, layout, top)
        device_kind = kind(active, found)
        if device_kind is None:
            findings.append(f"dummy row missing: {label}: its active units do not each hold one device of one kind")
            continue
        findings += array_dummies(label, units, dbu, device_kind)
    return Report(top.name, every.count(), len(groups), findings)


def check_file(path):
    return check_layout(path).findings


def main(argv):
    if len(argv) < 2:
        print("usage: python -m skylayout.check FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    status = 0
    for path in argv[1:]:
        try:
            report = check_layout(path)
        except LayoutCheckError as error:
            print(f"layout check ERROR {path}: {error}", file=sys.stderr)
            status = max(status, 2)
            continue
        except Exception as error:
            traceback.print_exc()
            print(f"layout check ERROR {path}: the check stopped on {error!r}", file=sys.stderr)
            status = 3
            continue

        for finding in report.findings:
            print(finding)
        if report.findings:
            print(f"layout check FAIL {path}: {len(report.findings)} findings")
            status = max(status, 1)
        else:
            print(f"layout check PASS {path}: {report.cell}, {report.devices} devices, {report.arrays} arrays")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
