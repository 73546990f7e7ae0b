"""Schematic netlist of one primitive test instance (run in .venv-hdl21)."""

import argparse
import io
import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky130

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from skylayout.params import (  # noqa: E402
    CapacitorInstance,
    MirrorInstance,
    PairInstance,
    ParameterError,
    ResistorInstance,
    read_primitives,
)
from lvref_netlist import transistor  # noqa: E402

PORTS = {
    PairInstance: ("DA", "DB", "GA", "GB", "S", "B"),
    MirrorInstance: ("IN", "OUT", "S", "B"),
    ResistorInstance: ("PA", "NA", "PB", "NB", "SUB"),
    CapacitorInstance: ("PA", "NA", "PB", "NB", "SUB"),
}
RESISTORS = {
    "res_xhigh_po_0p35": sky130.primitives.PM_PREC_0p35,
    "res_xhigh_po_0p69": sky130.primitives.PM_PREC_0p69,
    "res_xhigh_po_1p41": sky130.primitives.PM_PREC_1p41,
    "res_xhigh_po_2p85": sky130.primitives.PM_PREC_2p85,
    "res_xhigh_po_5p73": sky130.primitives.PM_PREC_5p73,
}


def pair(module, ports, instance):
    for side in ("A", "B"):
        for index in range(instance.units):
            unit = transistor(instance.device)(d=ports[f"D{side}"], g=ports[f"G{side}"], s=ports["S"], b=ports["B"])
            module.add(unit, name=f"M{side}_{index + 1}")


def mirror(module, ports, instance):
    outputs = instance.units * instance.ratio
    for side, count, drain in (("IN", instance.units, ports["IN"]), ("OUT", outputs, ports["OUT"])):
        for index in range(count):
            unit = transistor(instance.device)(d=drain, g=ports["IN"], s=ports["S"], b=ports["B"])
            module.add(unit, name=f"M{side}_{index + 1}")


def resistor(module, ports, instance):
    model = RESISTORS[instance.device](sky130.Sky130PrecResParams(l=instance.l))
    for side in ("A", "B"):
        first, last = ports[f"P{side}"], ports[f"N{side}"]
        if instance.connection == "parallel":
            ends = [(first, last)] * instance.units
        else:
            nodes = [first] + [module.add(h.Signal(name=f"{side}{index}")) for index in range(1, instance.units)] + [last]
            ends = list(zip(nodes, nodes[1:]))
        for index, (p, n) in enumerate(ends, start=1):
            module.add(model(p=p, n=n, b=ports["SUB"]), name=f"R{side}_{index}")


def capacitor(module, ports, instance):
    model = sky130.primitives.MIM_M3(sky130.Sky130MimParams(w=instance.w, l=instance.l))
    for side in ("A", "B"):
        for index in range(instance.units):
            module.add(model(p=ports[f"P{side}"], n=ports[f"N{side}"]), name=f"C{side}_{index + 1}")


WRITERS = {PairInstance: pair, MirrorInstance: mirror, ResistorInstance: resistor, CapacitorInstance: capacitor}


def build(instance):
    module = h.Module(name=instance.name)
    ports = {name: module.add(h.Port(name=name)) for name in PORTS[type(instance)]}
    WRITERS[type(instance)](module, ports, instance)
    return module


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params")
    parser.add_argument("name")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()

    try:
        instances = read_primitives(arguments.params)
        if arguments.name not in instances:
            raise ParameterError(f"{arguments.params}: no test instance {arguments.name!r}; it has {', '.join(instances)}")
        module = build(instances[arguments.name])
    except ParameterError as error:
        sys.exit(f"primitives_netlist: {error}")

    # Netlist into memory first, so that a failure leaves no partial output.
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text.getvalue())


if __name__ == "__main__":
    main()
