"""Schematic netlist of one matched-pair test instance (run in .venv-hdl21)."""

import argparse
import io
import sys
from pathlib import Path

import hdl21 as h

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from skylayout.params import ParameterError, read_primitives  # noqa: E402
from lvref_netlist import transistor  # noqa: E402

PORTS = ("DA", "DB", "GA", "GB", "S", "B")


def build(instance):
    module = h.Module(name=instance.name)
    ports = {name: module.add(h.Port(name=name)) for name in PORTS}

    # A units, then B units
    for side in ("A", "B"):
        for index in range(instance.units):
            unit = transistor(instance.device)(d=ports[f"D{side}"], g=ports[f"G{side}"], s=ports["S"], b=ports["B"])
            module.add(unit, name=f"M{side}_{index + 1}")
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
