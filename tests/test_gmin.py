"""VREF at ss and -40 C must not hang on the gmin floor."""

import subprocess
from pathlib import Path

from characterise import ngspice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "lvref.spice"
CIRCUIT = """
xdut vdd 0 vdd vref lvref
vdd vdd 0 1.2
"""


def vref_at(gmin):
    values = ngspice.run(
        CIRCUIT,
        ["op", "let vref = v(vref)", "print vref"],
        ROOT / "build" / "tests" / f"gmin_{gmin}",
        measures=["vref"],
        corner="ss",
        temp=-40,
        options=[f"gmin={gmin}"],
        includes=[NETLIST],
    )
    return values["vref"]


def test_vref_does_not_move_with_gmin():
    subprocess.run(["make", "build/netlist/lvref.spice"], cwd=ROOT, check=True)
    coarse = vref_at("1e-15")
    fine = vref_at("1e-16")
    print(f"VREF at ss, -40 C, 1.2 V: {coarse:.7f} V with gmin 1e-15, {fine:.7f} V with gmin 1e-16")
    assert abs(coarse - fine) < 0.1e-3, f"VREF moved from {coarse:.7f} V to {fine:.7f} V"
