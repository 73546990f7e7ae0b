"""lvref schematic netlist from the parameter file (run in .venv-hdl21)."""

import argparse
import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky130

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from generators.lvref_parameters import read_reference  # noqa: E402

MODULES = {
    "nfet_03v3_nvt": sky130.primitives.NMOS_3p3V_NAT,
    "nfet_01v8": sky130.primitives.NMOS_1p8V_STD,
    "nfet_01v8_lvt": sky130.primitives.NMOS_1p8V_LOW,
    "pfet_01v8": sky130.primitives.PMOS_1p8V_STD,
    "pfet_01v8_lvt": sky130.primitives.PMOS_1p8V_LOW,
}


def transistor(device):
    # The kit's models take w and l in microns, as do the package's junction defaults.
    params = sky130.Sky130MosParams(w=device.w, l=device.l, nf=1)
    return MODULES[device.device](params)


FORMS = ("low_voltage", "conventional")


def build(reference, form="low_voltage"):
    if form not in FORMS:
        raise ValueError(f"form {form!r} is not one of {', '.join(FORMS)}")

    @h.module
    class lvref:
        VDD, VSS, EN, VREF = h.Ports(4)
        ENB = h.Signal()
        TOP = h.Signal()

    module = lvref

    # enable inverter
    module.add(transistor(reference.inverter_p)(d=module.ENB, g=module.EN, s=module.VDD, b=module.VDD), name="MINVP")
    module.add(transistor(reference.inverter_n)(d=module.ENB, g=module.EN, s=module.VSS, b=module.VSS), name="MINVN")

    # header and pull-down
    module.add(transistor(reference.header)(d=module.TOP, g=module.ENB, s=module.VDD, b=module.VDD), name="MHEAD")
    module.add(transistor(reference.pulldown)(d=module.VREF, g=module.ENB, s=module.VSS, b=module.VSS), name="MPD")

    # M1 stack, top unit first
    # The conventional form of the reference paper, kept for the study, ties M1's gate to its source.
    gate = module.VREF if form == "conventional" else module.VSS
    nodes = [module.TOP]
    for index in range(1, reference.m1.units):
        nodes.append(module.add(h.Signal(name=f"S{index}")))
    nodes.append(module.VREF)
    for index in range(reference.m1.units):
        module.add(
            transistor(reference.m1)(d=nodes[index], g=gate, s=nodes[index + 1], b=module.VSS),
            name=f"M1_{index + 1}",
        )

    # M2 diode units
    for index in range(reference.m2.units):
        module.add(
            transistor(reference.m2)(d=module.VREF, g=module.VREF, s=module.VSS, b=module.VSS),
            name=f"M2_{index + 1}",
        )
    return module


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params")
    parser.add_argument("output", type=Path)
    parser.add_argument("--form", choices=FORMS, default="low_voltage")
    arguments = parser.parse_args()

    module = build(read_reference(arguments.params), arguments.form)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    with open(arguments.output, "w") as stream:
        h.netlist(module, stream, fmt="spice")


if __name__ == "__main__":
    main()
