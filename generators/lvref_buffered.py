"""lvref schematic with the buffered gate, from its parameter file (run in .venv-hdl21)."""

import argparse
import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky130

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from generators.lvref_parameters import read_buffered as read_parameters  # noqa: E402
from skylayout.params import ParameterError  # noqa: E402
from lvref_netlist import MODULES as TRANSISTORS  # noqa: E402

def transistor(part):
    params = sky130.Sky130MosParams(w=part["w"], l=part["l"], nf=part["fingers"])
    return TRANSISTORS[part["device"]](params)


def add_transistor(module, part, name, d, g, s, b):
    module.add(transistor(part)(d=d, g=g, s=s, b=b), name=name)


def add_capacitor(module, part, name, p, n):
    module.add(sky130.primitives.MIM_M3(sky130.Sky130MimParams(w=part["w"], l=part["l"]))(p=p, n=n), name=name)


def core(parts):
    @h.module
    class lvref_core:
        TOP, X, GATE, VSS = h.Ports(4)

    module = lvref_core

    # M1 stack from TOP down to X
    m1 = parts["m1"]
    nodes = [module.TOP] + [module.add(h.Signal(name=f"S{index}")) for index in range(1, m1["units"])] + [module.X]
    for index in range(m1["units"]):
        add_transistor(module, m1, f"M1_{index + 1}", nodes[index], module.VSS, nodes[index + 1], module.VSS)

    # M2 units with their gates on GATE
    for index in range(parts["m2"]["units"]):
        add_transistor(module, parts["m2"], f"M2_{index + 1}", module.X, module.GATE, module.VSS, module.VSS)

    # Hold X with a capacitor of its own, because M2's drain charge follows its gate.
    add_capacitor(module, parts["capacitor"], "CX", module.X, module.VSS)
    return module


def powerdown(parts):
    @h.module
    class lvref_powerdown:
        VDD, VSS, EN, ENB, TOP, VDDA, X, VREF = h.Ports(8)

    module = lvref_powerdown
    add_transistor(module, parts["inverter_p"], "MINVP", module.ENB, module.EN, module.VDD, module.VDD)
    add_transistor(module, parts["inverter_n"], "MINVN", module.ENB, module.EN, module.VSS, module.VSS)
    for index in range(parts["header"]["units"]):
        add_transistor(module, parts["header"], f"MHEAD_{index + 1}", module.TOP, module.ENB, module.VDD, module.VDD)
    for index in range(parts["analog_header"]["units"]):
        add_transistor(module, parts["analog_header"], f"MHEADA_{index + 1}", module.VDDA, module.ENB, module.VDD, module.VDD)
    add_transistor(module, parts["analog_pulldown"], "MPDA", module.VDDA, module.ENB, module.VSS, module.VSS)
    add_transistor(module, parts["pulldown"], "MPD", module.VREF, module.ENB, module.VSS, module.VSS)
    add_transistor(module, parts["core_pulldown"], "MPDX", module.X, module.ENB, module.VSS, module.VSS)
    return module


def buffer(parts):
    @h.module
    class lvref_buffer:
        VDDA, VSS, INP, OUT, PBIAS, NBIAS, PCASCODE, ENB = h.Ports(8)
        TAIL, FOLD_P, FOLD_N, MIRROR, MIRROR_DRAIN = h.Signals(5)

    module = lvref_buffer

    # native input pair, INP folding into the mirror's diode side
    for index in range(parts["input"]["units"]):
        add_transistor(module, parts["input"], f"MINP_{index + 1}", module.FOLD_P, module.INP, module.TAIL, module.VSS)
        add_transistor(module, parts["input"], f"MINN_{index + 1}", module.FOLD_N, module.OUT, module.TAIL, module.VSS)
    add_transistor(module, parts["tail"], "MTAIL", module.TAIL, module.NBIAS, module.VSS, module.VSS)

    # sources and cascodes
    add_transistor(module, parts["source"], "MSRCP", module.FOLD_P, module.PBIAS, module.VDDA, module.VDDA)
    add_transistor(module, parts["source"], "MSRCN", module.FOLD_N, module.PBIAS, module.VDDA, module.VDDA)
    add_transistor(module, parts["cascode"], "MCASP", module.MIRROR, module.PCASCODE, module.FOLD_P, module.VDDA)
    add_transistor(module, parts["cascode"], "MCASN", module.OUT, module.PCASCODE, module.FOLD_N, module.VDDA)

    # The native cascode holds the diode side's drain near OUT, so that the two mirror devices see closer Vds.
    add_transistor(module, parts["mirror_cascode"], "MMIRC", module.MIRROR, module.OUT, module.MIRROR_DRAIN, module.VSS)
    add_transistor(module, parts["mirror"], "MMIRD", module.MIRROR_DRAIN, module.MIRROR, module.VSS, module.VSS)
    add_transistor(module, parts["mirror"], "MMIRO", module.OUT, module.MIRROR, module.VSS, module.VSS)

    # power-down
    add_transistor(module, parts["clamp"], "MCLT", module.TAIL, module.ENB, module.VSS, module.VSS)
    add_transistor(module, parts["clamp"], "MCLM", module.MIRROR, module.ENB, module.VSS, module.VSS)
    return module


def bias(parts):
    @h.module
    class lvref_bias:
        VDDA, VSS, ENB, PBIAS, NBIAS, PCASCODE = h.Ports(6)
        GATE, SENSE, KICK = h.Signals(3)

    module = lvref_bias

    # Vgs of the sense device across the resistor
    add_transistor(module, parts["reference"], "MREF", module.PBIAS, module.PBIAS, module.VDDA, module.VDDA)
    add_transistor(module, parts["follower"], "MFOL", module.PBIAS, module.GATE, module.SENSE, module.VSS)
    add_transistor(module, parts["sense"], "MSNS", module.GATE, module.SENSE, module.VSS, module.VSS)
    add_transistor(module, parts["sense_source"], "MSNSP", module.GATE, module.PBIAS, module.VDDA, module.VDDA)
    resistor = parts["resistor"]
    nodes = [module.SENSE] + [module.add(h.Signal(name=f"R{index}")) for index in range(1, resistor["segments"])] + [module.VSS]
    for index in range(resistor["segments"]):
        segment = sky130.primitives.PM_PREC_0p35(sky130.Sky130PrecResParams(l=resistor["l"]))
        module.add(segment(p=nodes[index], n=nodes[index + 1], b=module.VSS), name=f"RB_{index + 1}")

    # tail and cascode bias lines
    add_transistor(module, parts["tail_source"], "MTLP", module.NBIAS, module.PBIAS, module.VDDA, module.VDDA)
    add_transistor(module, parts["tail_reference"], "MTLN", module.NBIAS, module.NBIAS, module.VSS, module.VSS)
    add_transistor(module, parts["cascode_sink"], "MCSN", module.PCASCODE, module.NBIAS, module.VSS, module.VSS)
    add_transistor(module, parts["cascode_reference"], "MCSP", module.PCASCODE, module.PCASCODE, module.VDDA, module.VDDA)

    # KICK starts low, so the kick device lifts GATE until the bias pulls KICK up
    add_transistor(module, parts["kick"], "MKICK", module.GATE, module.KICK, module.VDDA, module.VDDA)
    add_transistor(module, parts["kick_source"], "MKICKP", module.KICK, module.PBIAS, module.VDDA, module.VDDA)
    add_capacitor(module, parts["kick_capacitor"], "CKICK", module.KICK, module.VSS)

    # power-down
    for node, name in ((module.GATE, "MCLG"), (module.NBIAS, "MCLN"), (module.PBIAS, "MCLP"), (module.PCASCODE, "MCLC"), (module.KICK, "MCLK")):
        add_transistor(module, parts["clamp"], name, node, module.ENB, module.VSS, module.VSS)
    return module


def build(parameters, name="lvref_buffered"):
    core_cell = core(parameters["core"])
    powerdown_cell = powerdown(parameters["powerdown"])
    buffer_cell = buffer(parameters["buffer"])
    bias_cell = bias(parameters["bias"])

    @h.module
    class lvref_buffered:
        VDD, VSS, EN, VREF = h.Ports(4)
        ENB, TOP, VDDA, X, PBIAS, NBIAS, PCASCODE = h.Signals(7)

    top = lvref_buffered
    top.name = name
    top.add(powerdown_cell(VDD=top.VDD, VSS=top.VSS, EN=top.EN, ENB=top.ENB, TOP=top.TOP, VDDA=top.VDDA, X=top.X, VREF=top.VREF), name="PD")
    top.add(core_cell(TOP=top.TOP, X=top.X, GATE=top.VREF, VSS=top.VSS), name="CORE")
    top.add(
        buffer_cell(
            VDDA=top.VDDA, VSS=top.VSS, INP=top.X, OUT=top.VREF,
            PBIAS=top.PBIAS, NBIAS=top.NBIAS, PCASCODE=top.PCASCODE, ENB=top.ENB,
        ),
        name="BUF",
    )
    top.add(bias_cell(VDDA=top.VDDA, VSS=top.VSS, ENB=top.ENB, PBIAS=top.PBIAS, NBIAS=top.NBIAS, PCASCODE=top.PCASCODE), name="BIAS")
    return top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params")
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", default="lvref_buffered", help="name of the top cell, lvref for the signed-off block")
    arguments = parser.parse_args()

    try:
        module = build(read_parameters(arguments.params), arguments.top)
    except ParameterError as error:
        sys.exit(f"lvref_buffered: {error}")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    with open(arguments.output, "w") as stream:
        h.netlist(module, stream, fmt="spice")


if __name__ == "__main__":
    main()
