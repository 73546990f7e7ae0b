"""Start-up study of lvref with the buffered gate, on the schematic top."""

import argparse
import math
import os
import statistics
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from characterise import loop, ngspice
from characterise.study import TEMPERATURE_CONTROL, fitted_zero, read_limits, run_stamp, spread, temperature_figures, zero_crossing

ROOT = Path(__file__).resolve().parents[1]
HDL21_PYTHON = os.environ.get("HDL21_PYTHON", str(ROOT / ".venv-hdl21" / "bin" / "python"))
GENERATOR = ROOT / "generators" / "lvref_buffered.py"
PARAMETERS = ROOT / "params" / "lvref_buffered.toml"
BENCHES = ROOT / "benches" / "lvref"
REPORT = ROOT / "doc" / "lvref_startup.md"
CELL = "lvref_buffered"
OPTIONS = ("gmin=1e-15",)
SAMPLES = 40
LOAD_PF = 2.0


@dataclass(frozen=True)
class Case:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = None
    cap: str = None

    @property
    def label(self):
        rc = f", R and C {self.res}" if self.res else ""
        return f"{self.process}, {self.temp:g} C, {self.vdd:g} V{rc}"


CASES = {
    case.name: case
    for case in (
        Case("tt", "tt", 27, 1.8),
        Case("ss_cold", "ss", -40, 1.2, "high", "high"),
        Case("ff_hot", "ff", 85, 1.8, "low", "low"),
        Case("ss_cold_low", "ss", -40, 1.2, "low", "low"),
        Case("ss_cold_1v0", "ss", -40, 1.0, "high", "high"),
        Case("ss_cold_1v0_low", "ss", -40, 1.0, "low", "low"),
        Case("sf_cold_1v0", "sf", -40, 1.0, "high", "high"),
        Case("sf_cold_1v0_low", "sf", -40, 1.0, "low", "low"),
        Case("sf_hot_1v0", "sf", 85, 1.0, "high", "high"),
        Case("sf_hot_1v0_low", "sf", 85, 1.0, "low", "low"),
        Case("fs_cold_1v0", "fs", -40, 1.0, "high", "high"),
        Case("fs_cold_1v0_low", "fs", -40, 1.0, "low", "low"),
        Case("fs_hot_1v0", "fs", 85, 1.0, "high", "high"),
        Case("fs_hot_1v0_low", "fs", 85, 1.0, "low", "low"),
    )
}

# Hot corners at full supply for the supply current and the EN-low rows, not start-up cases
HOT = {
    case.name: case
    for case in (
        Case("tt_hot", "tt", 85, 1.8, "low", "low"),
        Case("ss_hot", "ss", 85, 1.8, "low", "low"),
        Case("sf_hot", "sf", 85, 1.8, "low", "low"),
        Case("fs_hot", "fs", 85, 1.8, "low", "low"),
    )
}
LOCKED = ("tt", "ss_cold", "ff_hot")
LOW_SUPPLY = tuple(name for name, case in CASES.items() if case.vdd == 1.0)
SKEWED = tuple(name for name, case in CASES.items() if case.process in ("sf", "fs"))
LOOPS = LOCKED + ("ss_cold_1v0",) + SKEWED
SUPPLY_CASES = ("sf_hot", "ff_hot", "fs_hot")
EN_LOW_HOT = ("tt_hot", "ss_hot", "ff_hot", "sf_hot", "fs_hot")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
HEADER_SUPPLY = 1.0
START_UP = ("startup_vdd", "startup_en", "restart_en", "restart_vdd", "restart_vdd_long")
# Mismatch samples of start-up where the core node creeps slowest, and of the supply current where the core draws most
SAMPLE_CASES = ("ss_cold", "fs_cold_1v0")
SUPPLY_SAMPLE_CASE = "sf_hot"
TEMPERATURES = (-40, 27, 85)
HEADER_CASES = {
    f"{process}_{temp}_{passives}": Case(f"{process}_{temp}_{passives}", process, temp, HEADER_SUPPLY, passives, passives)
    for process in PROCESSES
    for temp in TEMPERATURES
    for passives in ("low", "high")
}
ALL_CASES = {**CASES, **HOT, **HEADER_CASES}
ZERO_RATIOS = (0.55, 0.65, 0.75, 0.85)
LEAST_ZERO = 0.55

# Budgets of the plan's buffered gate (Budget: start-up against quiescent current, The buffered gate)
START_UP_US = 80.0
SUPPLY_NA = 450.0
LOW_SUPPLY_PERCENT = 5.0

# Size each header to pass its largest required current at this drop (Low supply at the mixed corners).
HEADER_DROP = 0.010
HEADERS = {"header": ("TOP", "core"), "analog_header": ("VDDA", "buffer and bias")}
MARGIN_DEGREES = 60.0
SIGMA_PERCENT = 1.6
INPUT_VDS_UT = 4.0

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
SEGMENT_WIDTH = 0.35
RESISTOR_CARD = "continuous/models_resistors.spice"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
RESISTOR_SHEET = re.compile(rf"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{{\s*{NUMBER}\s*\+\s*corner_factor\s*\*\s*{NUMBER}\s*\}}")
RESISTOR_TC = re.compile(
    rf"\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*{NUMBER}\s*-\s*{NUMBER}\s*\*\s*sw_sky130_fd_pr__res_xhigh_po_rs\s*\}}"
    rf"\s+tc2\s*=\s*{NUMBER}\s+tnom\s*=\s*{NUMBER}"
)


class StartupError(RuntimeError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def bench(name, folder=BENCHES, cell=CELL):
    """A bench deck's circuit and control lines, with its lvref instance pointed at another cell."""
    path = Path(folder) / f"{name}.sp"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StartupError(f"cannot read bench {path} ({error.strerror})") from None
    try:
        start = lines.index(".control")
        end = lines.index(".endc")
    except ValueError:
        raise StartupError(f"bench {path} has no .control ... .endc block") from None
    circuit = [line for line in lines[1:start] if line.strip() and not line.startswith("*")]
    instances = [index for index, line in enumerate(circuit) if line.split()[:1] == ["xdut"]]
    if len(instances) != 1 or circuit[instances[0]].split()[-1] != "lvref":
        raise StartupError(f"bench {path} needs one xdut line that instantiates lvref")
    words = circuit[instances[0]].split()
    circuit[instances[0]] = " ".join(words[:-1] + [cell])
    control = [line for line in lines[start + 1 : end] if line.strip() != "set num_threads=1"]
    return "\n".join(circuit) + "\n", control


def parameter_text(data):
    """TOML of the two-level parameter file, for copies with one figure changed."""
    lines = [f'kit = "{data["kit"]}"']
    for cell, roles in data.items():
        if not isinstance(roles, dict):
            continue
        for role, table in roles.items():
            lines.append(f"\n[{cell}.{role}]")
            for key, value in table.items():
                lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value!r}")
    return "\n".join(lines) + "\n"


def library_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StartupError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / relative
    try:
        return path.read_text()
    except OSError as error:
        raise StartupError(f"cannot read {path} ({error.strerror})") from None


def sheet_resistance(res=None):
    """xhigh_po ohms per square of a resistor corner, from the kit's parameter file."""
    name = {None: "nom", "high": "high", "low": "low"}.get(res)
    if name is None:
        raise StartupError(f"resistor corner {res!r} is not low or high")
    match = RESISTOR_SHEET.search(library_file(f"continuous/parameters_res_{name}.spice"))
    if not match:
        raise StartupError(f"parameters_res_{name}.spice gives no xhigh_po sheet resistance")
    return float(match.group(1)) + float(match.group(2))


def resistor_coefficients(text=None):
    """tc1 offset, tc1 slope per ohm/sq, tc2 and tnom of the xhigh_po body from its model card."""
    match = RESISTOR_TC.search(text if text is not None else library_file(RESISTOR_CARD))
    if not match:
        raise StartupError("the xhigh_po model card gives no resbody tc1 and tc2")
    offset, slope, tc2, tnom = (float(group) for group in match.groups())
    return offset, slope, tc2, tnom


def resistor_factor(temp, sheet, coefficients):
    """The card's resistance at temp over that at tnom, which ngspice leaves out for this resistor."""
    offset, slope, tc2, tnom = coefficients
    tc1 = offset - slope * sheet
    delta = temp - tnom
    factor = 1 + tc1 * delta + tc2 * delta**2
    if factor <= 0:
        raise StartupError(f"resistor factor {factor:g} at {temp} C is not positive")
    return factor


def segment_resistance(length, sheet, width=SEGMENT_WIDTH):
    # Width loss and narrow-line correction as the card writes them, without the two heads.
    effective = width - 0.056 - 0.0672 * max(0.69 - width, 0)
    return sheet * (length - 0.0592) / effective


def stack_conductance(units):
    """Small-signal conductance into the bottom source of a series stack with gates and bodies grounded.

    units run from the top drain, held at AC ground, down to the source node, each as (gm, gmbs, gds).
    """
    if not units:
        raise StartupError("a stack needs at least one unit")
    for unit in units:
        if len(unit) != 3 or any(not math.isfinite(value) or value < 0 for value in unit):
            raise StartupError(f"stack unit {unit!r} is not three non-negative conductances")
        if sum(unit) == 0:
            raise StartupError("a stack unit conducts nothing")

    # Drive a unit current from drain to source through every unit, i = gds (vd - vs) - (gm + gmbs) vs.
    drain = 0.0
    for gm, gmbs, gds in units:
        drain = (gds * drain - 1.0) / (gds + gm + gmbs)
    return -1.0 / drain


def total_length(parts):
    return parts["core"]["m1"]["units"] * parts["core"]["m1"]["l"]


def judge(value, limit, sense):
    if value is None or not math.isfinite(value):
        raise StartupError(f"no figure to judge against {limit}")
    return value <= limit if sense == "max" else value >= limit


def slowest(values):
    if not values:
        raise StartupError("no start-up times to take the slowest of")
    return max(values)


def greatest_with_coefficient(samples, nominal, hand):
    """The greatest sample's supply current with the resistor coefficient's share at the nominal run added by hand."""
    values = list(samples) + [nominal, hand]
    if not samples or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise StartupError("the supply current under mismatch needs finite samples and both nominal figures")
    return max(samples) + hand - nominal


def margin_met(least, limit=MARGIN_DEGREES):
    """A loop that never crosses one has no margin to miss, as the budget reads."""
    return least is None or least >= limit


def sample_sigma(values):
    if len(values) < 2:
        raise StartupError(f"a sigma needs at least two samples, got {len(values)}")
    sigma = statistics.stdev(values)
    if sigma == 0:
        raise StartupError(f"all {len(values)} samples are equal, so mismatch was not applied")
    return sigma


def settle_time(values, name):
    """A settling time from a start-up bench, which must be there, finite and not negative."""
    if "t_settle_us" not in values or not math.isfinite(values["t_settle_us"]):
        raise StartupError(f"{name} printed no settling time")
    if values["t_settle_us"] < 0:
        raise StartupError(f"{name} gave a negative settling time, {values['t_settle_us']:g} us")
    return values["t_settle_us"]


def own_rows(path=ROOT / "signoff" / "lvref.toml"):
    """Our own rows of the disable bench and the supply current under mismatch, from the sign-off configuration."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
        return {name: float(rows[name]["max"]) for name in ("disable_vref", "disable_current", "iq_mismatch")}
    except FileNotFoundError:
        raise StartupError(f"no sign-off configuration {path}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise StartupError(f"{path} does not give the disable and iq_mismatch rows ({error!r})") from None


def header_ratio(needed, units):
    """The case with the largest ratio of required current to one unit's current at the allowed drop, and that ratio."""
    if not needed or set(needed) != set(units):
        raise StartupError("header currents and unit currents must cover the same cases")
    ratios = {}
    for case, current in needed.items():
        if not (math.isfinite(current) and math.isfinite(units[case])) or units[case] <= 0 or current < 0:
            raise StartupError(f"header at {case}: required {current!r} nA over a unit's {units[case]!r} nA is no ratio")
        ratios[case] = current / units[case]
    worst = max(ratios, key=ratios.get)
    return worst, ratios[worst]


def quadrature(*shares):
    return math.sqrt(sum(share**2 for share in shares))


class Runner:
    def __init__(self, folder, workers=None, parameters=PARAMETERS):
        self.folder = Path(folder)
        self.workers = workers
        self.parameters = tomllib.loads(Path(parameters).read_text())
        self.netlists = {}

    def netlist(self, tag="nominal", data=None):
        if tag not in self.netlists:
            folder = self.folder / "netlists" / tag
            folder.mkdir(parents=True, exist_ok=True)
            params = folder / "lvref_buffered.toml"
            params.write_text(parameter_text(data or self.parameters))
            output = folder / "lvref_buffered.spice"
            result = subprocess.run([HDL21_PYTHON, str(GENERATOR), str(params), str(output)], capture_output=True, text=True)
            if result.returncode != 0:
                raise StartupError(f"netlist generator failed for {tag}: {result.stderr.strip()[-400:]}")
            self.netlists[tag] = output
        return self.netlists[tag]

    def job(self, case, kind, circuit, control, seed=1, mismatch=False, netlist="nominal", temp=None, vdd=None, measures=()):
        case = ALL_CASES[case]
        folder = self.folder / "runs" / netlist / f"{case.name}_{kind}_{seed}"
        return dict(
            circuit=circuit, control=control, folder=folder,
            corner=case.process + ("_mm" if mismatch else ""), temp=case.temp if temp is None else temp,
            seed=seed, options=OPTIONS, params={"vdd": case.vdd if vdd is None else vdd}, includes=[self.netlists[netlist]],
            res=case.res, cap=case.cap, measures=measures,
        )

    def run(self, jobs):
        return ngspice.run_all(jobs, self.workers)


# Test tops of the study, around the cells of the generated netlist
OPEN_TOP = """xpd vdd 0 vdd enb top vdda x vref lvref_powerdown
xcore top x gate 0 lvref_core
xbuf vdda 0 x vref pbias nbias pcascode enb lvref_buffer
xbias vdda 0 enb pbias nbias pcascode lvref_bias
vdd vdd 0 {vdd}
cload vref 0 2p
"""
NODE_TOP = OPEN_TOP + "lgate vref gate 1e9\ncgate gate 0 1\nix 0 x dc 0 ac 1\n"
CORE_TOP = "xcore vdd x x 0 lvref_core\nvdd vdd 0 {vdd}\n"
BUFFER_TOP = """xpd vdd 0 vdd enb vdd vdda in vref lvref_powerdown
xbuf vdda 0 in vref pbias nbias pcascode enb lvref_buffer
xbias vdda 0 enb pbias nbias pcascode lvref_bias
vin in 0 {vin}
vdd vdd 0 {vdd}
cload vref 0 2p
"""
RESISTOR_TOP = "xr a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=800\nva a 0 1\n"

# Both headers replaced by ammeters from VDD, while the power-down cell's header drains go to nodes of their own.
IDEAL_HEADER_TOP = """xpd vdd 0 vdd enb top_header vdda_header x vref lvref_powerdown
xcore top x vref 0 lvref_core
xbuf vdda 0 x vref pbias nbias pcascode enb lvref_buffer
xbias vdda 0 enb pbias nbias pcascode lvref_bias
vdd vdd 0 {vdd}
vtop vdd top 0
vvdda vdd vdda 0
cload vref 0 2p
"""
IDEAL_HEADER_CONTROL = ["op", "let top_na = i(vtop) * 1e9", "let vdda_na = i(vvdda) * 1e9", "print top_na vdda_na"]

# One header unit, fully on, with the allowed drop across it
HEADER_UNIT_TOP = """xunit drain 0 source source sky130_fd_pr__{device} w={w} l={l}
vsource source 0 {vdd}
vdrain drain 0 {drain}
"""
HEADER_UNIT_CONTROL = ["op", "let unit_na = i(vdrain) * 1e9", "print unit_na"]

NODE_CONTROL = [
    "op",
    "ac lin 1 10 10",
    "let admittance = 1 / v(x)",
    "let node_c_ff = imag(admittance) / (2 * pi * 10) * 1e15",
    "print node_c_ff",
]
SAMPLE_CONTROL = ["op", "let vref = v(vref)", "print vref"]
SUPPLY_SAMPLE_CONTROL = ["op", "let iq_na = -i(vdd) * 1e9", "print iq_na"]
CORE_CONTROL = ["op", "let vref = v(x)", "print vref"]
OFFSET_CONTROL = ["op", "let offset_mv = (v(vref) - v(in)) * 1e3", "print offset_mv"]
# Unlike the supply bench's first crossing, take the VDD above which VREF stays within 5% of its 1.8 V value.
SETTLED_SUPPLY_CONTROL = [
    "dc vdd 0 1.8 1m",
    "let last = length(v(vref)) - 1",
    "let vref_full = v(vref)[last]",
    "let outside = abs(v(vref) - vref_full) gt 0.05 * vref_full",
    "let last_out = vecmax(outside * vector(length(outside)))",
    "let next_in = last_out + 1",
    "let vmin_settled = v(vdd)[$&next_in]",
    "let vref_peak = vecmax(v(vref))",
    "print vref_full vmin_settled vref_peak",
]
RESISTOR_CONTROL = ["op", "let r_kohm = -1 / i(va) / 1e3", "print r_kohm"]


def operating_control(parts):
    """The op bench with the figures the study reads from inside the cells."""
    m1 = [f"m.xdut.xcore.xm1_{index + 1}.msky130_fd_pr__{parts['core']['m1']['device']}" for index in range(parts["core"]["m1"]["units"])]
    m2 = [f"m.xdut.xcore.xm2_{index + 1}.msky130_fd_pr__{parts['core']['m2']['device']}" for index in range(parts["core"]["m2"]["units"])]
    follower = f"m.xdut.xbias.xmfol.msky130_fd_pr__{parts['bias']['follower']['device']}"
    inputs = f"msky130_fd_pr__{parts['buffer']['input']['device']}"
    lines = [
        "op",
        "let vref = v(vref)",
        "let iq_na = -i(vdd) * 1e9",
        f"let core_pa = @{m1[-1]}[id] * 1e12",
        f"let bias_na = @{follower}[id] * 1e9",
        "let sense_v = v(xdut.xbias.sense)",
        "let vds_p = v(xdut.xbuf.fold_p) - v(xdut.xbuf.tail)",
        "let vds_n = v(xdut.xbuf.fold_n) - v(xdut.xbuf.tail)",
        f"let vds_p_ref = @m.xdut.xbuf.xminp_1.{inputs}[vds]",
        "print vref iq_na core_pa bias_na sense_v vds_p vds_n vds_p_ref",
    ]
    names = []
    for index, device in enumerate(m1):
        for quantity in ("gm", "gmbs", "gds"):
            lines.append(f"let m1_{index + 1}_{quantity} = @{device}[{quantity}]")
            names.append(f"m1_{index + 1}_{quantity}")
    for index, device in enumerate(m2):
        for quantity in ("gm", "gds", "cdg"):
            lines.append(f"let m2_{index + 1}_{quantity} = @{device}[{quantity}]")
            names.append(f"m2_{index + 1}_{quantity}")
    for start in range(0, len(names), 6):
        lines.append("print " + " ".join(names[start : start + 6]))
    return lines


def core_figures(values, parts):
    m1 = [tuple(values[f"m1_{index + 1}_{quantity}"] for quantity in ("gm", "gmbs", "gds")) for index in range(parts["core"]["m1"]["units"])]
    m2 = range(1, parts["core"]["m2"]["units"] + 1)
    gm2 = sum(values[f"m2_{index}_gm"] for index in m2)
    gds2 = sum(values[f"m2_{index}_gds"] for index in m2)
    cdg = sum(abs(values[f"m2_{index}_cdg"]) for index in m2)
    gms1 = stack_conductance(m1)
    return {"gm2": gm2, "gds2": gds2, "gms1": gms1, "hand_return": gm2 / (gms1 + gds2), "cdg_ff": cdg * 1e15}


def studies(runner):
    parts = runner.parameters
    runner.netlist()
    circuits, figures = {}, {}
    jobs, keys = [], []

    def add(key, job):
        keys.append(key)
        jobs.append(job)

    # start-up benches
    for name in START_UP:
        circuit, control = bench(name)
        for case in CASES:
            add(("startup", name, case), runner.job(case, name, circuit, control, measures=("t_settle_us",)))
        if name in ("startup_vdd", "startup_en"):
            for case in SAMPLE_CASES:
                for seed in range(1, SAMPLES + 1):
                    add(("sample_startup", name, case, seed), runner.job(case, f"{name}_mm", circuit, control, seed=seed, mismatch=True, measures=("t_settle_us",)))

    # operating point, with iq at three temperatures at each locked corner
    op_circuit, _ = bench("op")
    control = operating_control(parts)
    for case in CASES:
        add(("op", case), runner.job(case, "op", op_circuit, control))
    for case in LOW_SUPPLY:
        add(("full_supply", case), runner.job(case, "full_supply", op_circuit, SAMPLE_CONTROL, vdd=1.8))
    for case in SUPPLY_CASES:
        if case not in CASES:
            add(("op", case), runner.job(case, "op", op_circuit, control))
    for case in LOCKED:
        for temp in TEMPERATURES:
            add(("iq", case, temp), runner.job(case, f"iq{temp}", op_circuit, control, temp=temp))
    for seed in range(1, SAMPLES + 1):
        add(("supply_sample", seed), runner.job(SUPPLY_SAMPLE_CASE, "supply_sample", op_circuit, SUPPLY_SAMPLE_CONTROL, seed=seed, mismatch=True, measures=("iq_na",)))

    # TC, line, minimum VDD and EN low at the locked corners, and EN low at 1.0 V and at every process hot
    for name in ("temp", "line", "supply", "off", "disable"):
        circuit, control_lines = bench(name)
        for case in LOCKED:
            add((name, case), runner.job(case, name, circuit, control_lines))
    disable_circuit, disable_control = bench("disable")
    for case in LOW_SUPPLY + tuple(name for name in EN_LOW_HOT if name not in LOCKED):
        add(("disable", case), runner.job(case, "disable", disable_circuit, disable_control))
    off_circuit, off_control = bench("off")
    for case in LOCKED:
        for temp in TEMPERATURES:
            add(("leakage", case, temp), runner.job(case, f"off{temp}", off_circuit, off_control, temp=temp))

    supply_circuit, _ = bench("supply")
    for case in CASES:
        add(("settled_supply", case), runner.job(case, "settled_supply", supply_circuit, SETTLED_SUPPLY_CONTROL, measures=("vmin_settled",)))

    # current each header must pass, and a unit's current at the allowed drop
    for process in PROCESSES:
        for temp in TEMPERATURES:
            for passives in ("low", "high"):
                name = f"{process}_{temp}_{passives}"
                add(("ideal_header", name), runner.job(name, "ideal_header", IDEAL_HEADER_TOP, IDEAL_HEADER_CONTROL))
            for role in HEADERS:
                header = parts["powerdown"][role]
                top = HEADER_UNIT_TOP.format(device=header["device"], w=header["w"], l=header["l"], vdd=HEADER_SUPPLY, drain=HEADER_SUPPLY - HEADER_DROP)
                add(("header_unit", role, process, temp), runner.job(f"{process}_{temp}_low", f"unit_{role}", top, HEADER_UNIT_CONTROL))

    # return ratio at M2's gate and the core node's capacitance
    for case in LOOPS:
        add(("loop", case), runner.job(case, "loop", OPEN_TOP + loop.probe("vref", "gate"), ["op"] + loop.control(0.1, 1e7, 20)))
    add(("node", "ss_cold"), runner.job("ss_cold", "node", NODE_TOP, NODE_CONTROL))

    # zero of the TC at tt, with M2's length moved
    total = total_length(parts)
    for ratio in ZERO_RATIOS:
        data = {cell: {role: dict(table) for role, table in roles.items()} if isinstance(roles, dict) else roles for cell, roles in parts.items()}
        data["core"]["m2"]["l"] = round(total / ratio, 3)
        tag = f"ratio_{ratio:g}"
        runner.netlist(tag, data)
        add(("ratio", ratio), runner.job("tt", "ratio", op_circuit, TEMPERATURE_CONTROL, netlist=tag))

    # mismatch, whole top and each share
    for seed in range(1, SAMPLES + 1):
        for case in ("ss_cold", "tt"):
            add(("sample", case, seed), runner.job(case, "sample", op_circuit, SAMPLE_CONTROL, seed=seed, mismatch=True))
            add(("core_sample", case, seed), runner.job(case, "core", CORE_TOP, CORE_CONTROL, seed=seed, mismatch=True))

    # xhigh_po over temperature as ngspice reads it
    for case, temp in (("tt", -40), ("tt", 85)):
        add(("resistor", temp), runner.job(case, f"resistor{temp}", RESISTOR_TOP, RESISTOR_CONTROL, temp=temp))

    # bias with the card's temperature coefficient applied by hand
    coefficients = resistor_coefficients()
    for case in ("ss_cold",) + SUPPLY_CASES:
        corner = ALL_CASES[case]
        sheet = sheet_resistance(corner.res)
        factor = resistor_factor(corner.temp, sheet, coefficients)
        data = {cell: {role: dict(table) for role, table in roles.items()} if isinstance(roles, dict) else roles for cell, roles in parts.items()}
        data["bias"]["resistor"]["l"] = round(parts["bias"]["resistor"]["l"] * factor, 3)
        tag = f"hand_tc_{case}"
        runner.netlist(tag, data)
        figures[("factor", case)] = factor
        add(("hand_op", case), runner.job(case, "op", op_circuit, control, netlist=tag))

    results = dict(zip(keys, runner.run(jobs)))
    for key, job in zip(keys, jobs):
        if key[0] == "loop":
            results[key] = loop.read(Path(job["folder"]) / "return_ratio.txt")

    # buffer offset with its input held at each corner's VREF
    offset_jobs, offset_keys = [], []
    for case in ("ss_cold", "tt"):
        vin = results[("op", case)]["vref"]
        top = BUFFER_TOP.replace("{vin}", f"{vin:.6f}")
        for seed in range(1, SAMPLES + 1):
            offset_keys.append((case, seed))
            offset_jobs.append(runner.job(case, "offset", top, OFFSET_CONTROL, seed=seed, mismatch=True))
    for key, values in zip(offset_keys, runner.run(offset_jobs)):
        results[("offset",) + key] = values
    return results, figures


def summarise(results, figures, parts, limits, rows):
    budgets = []

    def budget(figure, case, value, limit, sense, unit):
        met = judge(value, limit, sense)
        budgets.append({"figure": figure, "case": case, "value": value, "limit": limit, "sense": sense, "unit": unit, "met": met})
        return met

    start_up = {}
    for name in START_UP:
        for case in CASES:
            value = settle_time(results[("startup", name, case)], f"{name} at {case}")
            start_up[name, case] = value
            budget(f"{name} settling", CASES[case].label, value, START_UP_US, "max", "us")
    samples = {}
    for case in SAMPLE_CASES:
        for name in ("startup_vdd", "startup_en"):
            values = [settle_time(results[("sample_startup", name, case, seed)], f"{name} at {case} sample {seed}") for seed in range(1, SAMPLES + 1)]
            samples[name, case] = (slowest(values), statistics.median(values))
            budget(f"{name} slowest of {SAMPLES} samples", CASES[case].label, samples[name, case][0], START_UP_US, "max", "us")

    # The core current over C_X is a figure only, since the capacitor that holds the loop stable sets C_X.
    ss = results[("op", "ss_cold")]
    node_c = results[("node", "ss_cold")]["node_c_ff"]
    per_cx = ss["core_pa"] / node_c

    ff = results[("op", "ff_hot")]
    for case in SUPPLY_CASES:
        label = ALL_CASES[case].label
        budget("supply current, EN high", label, results[("op", case)]["iq_na"], SUPPLY_NA, "max", "nA")
        budget("supply current, EN high, resistor coefficient by hand", label, results[("hand_op", case)]["iq_na"], SUPPLY_NA, "max", "nA")
    supply_samples = [results[("supply_sample", seed)]["iq_na"] for seed in range(1, SAMPLES + 1)]
    nominal, hand = results[("op", SUPPLY_SAMPLE_CASE)]["iq_na"], results[("hand_op", SUPPLY_SAMPLE_CASE)]["iq_na"]
    greatest = greatest_with_coefficient(supply_samples, nominal, hand)
    supply_spread = {"greatest": max(supply_samples), "mean": statistics.mean(supply_samples), "sigma": sample_sigma(supply_samples), "with_coefficient": greatest}
    budget(f"supply current, greatest of {SAMPLES} samples, resistor coefficient by hand", ALL_CASES[SUPPLY_SAMPLE_CASE].label, greatest, rows["iq_mismatch"], "max", "nA")

    margins, returns = {}, {}
    for case in LOOPS:
        data = results[("loop", case)]
        margins[case] = (loop.least_margin(data), loop.crossings(data))
        returns[case] = loop.dc(data)
        least = margins[case][0]
        budgets.append({
            "figure": "phase margin of the return ratio", "case": CASES[case].label,
            "value": least, "limit": MARGIN_DEGREES, "sense": "min", "unit": "degrees",
            "met": margin_met(least),
        })

    # low supply
    low_supply = {}
    for case in LOW_SUPPLY:
        low = results[("op", case)]
        ut = thermal_voltage(CASES[case].temp)
        for side in ("vds_p", "vds_n"):
            budget(f"buffer input {side[-1]} drain-source voltage", CASES[case].label, low[side] / ut, INPUT_VDS_UT, "min", "UT")
        full = results[("full_supply", case)]["vref"]
        deviation = abs(low["vref"] / full - 1) * 100
        budget("VREF at 1.0 V against its value at 1.8 V", CASES[case].label, deviation, LOW_SUPPLY_PERCENT, "max", "%")
        low_supply[case] = {"vref": low["vref"], "full": full, "deviation": deviation, "vds_p": low["vds_p"] / ut, "vds_n": low["vds_n"] / ut}

    # EN low at 1.0 V and at every process hot
    en_low = {}
    for case in LOW_SUPPLY + tuple(name for name in EN_LOW_HOT if name not in LOCKED):
        values = results[("disable", case)]
        en_low[case] = values
        label = ALL_CASES[case].label
        budget("VREF 10 us after EN falls", label, values["vref_off_mv"], rows["disable_vref"], "max", "mV")
        budget("supply current with EN low, settled", label, values["ioff_na"], rows["disable_current"], "max", "nA")

    # headers
    headers = {}
    for role, (node, feeds) in HEADERS.items():
        needed = {name: results[("ideal_header", name)][f"{node.lower()}_na"] for name in HEADER_CASES}
        units = {name: results[("header_unit", role, case.process, case.temp)]["unit_na"] for name, case in HEADER_CASES.items()}
        worst, ratio = header_ratio(needed, units)
        part = parts["powerdown"][role]
        headers[role] = {"node": node, "feeds": feeds, "case": worst, "ratio": ratio, "needed": needed[worst], "unit": units[worst], "part": part}
        budget(f"{role.replace('_', ' ')} units over the units it needs", HEADER_CASES[worst].label, part.get("units", 1) / ratio, 1.0, "min", "")

    # sigma and its shares
    sigma = {}
    for case in ("ss_cold", "tt"):
        values = [results[("sample", case, seed)]["vref"] for seed in range(1, SAMPLES + 1)]
        core = [results[("core_sample", case, seed)]["vref"] for seed in range(1, SAMPLES + 1)]
        offsets = [results[("offset", case, seed)]["offset_mv"] for seed in range(1, SAMPLES + 1)]
        whole = spread(values)[1] * 100
        core_share = spread(core)[1] * 100
        mean = sum(values) / len(values)
        offset_sigma = sample_sigma(offsets)
        buffer_share = offset_sigma * 1e-3 / (1 + returns[case]) / mean * 100
        sigma[case] = {"whole": whole, "core": core_share, "buffer": buffer_share, "quadrature": quadrature(core_share, buffer_share), "offset_mv": offset_sigma}
    budget("sigma/mean of VREF", f"{CASES['ss_cold'].label}, {SAMPLES} samples", sigma["ss_cold"]["whole"], SIGMA_PERCENT, "max", "%")

    peaks = {case: results[("settled_supply", case)]["vref_peak"] for case in CASES}

    # rows of the specification at the locked corners
    spec = {}
    for case in LOCKED:
        spec[case] = {
            "vref": results[("op", case)]["vref"],
            "iq": max(results[("iq", case, temp)]["iq_na"] for temp in TEMPERATURES),
            "tc": results[("temp", case)]["tc_ppm"],
            "line": results[("line", case)]["line_mv_per_v"],
            "vmin": results[("supply", case)]["vmin"],
            "vmin_settled": results[("settled_supply", case)]["vmin_settled"],
            "vref_peak": results[("settled_supply", case)]["vref_peak"],
            "off_na": results[("off", case)]["ileak_na"],
            "off_vref_mv": results[("disable", case)]["vref_off_mv"],
            "off_supply_na": results[("disable", case)]["ioff_na"],
            "leakage_na": max(results[("leakage", case, temp)]["ileak_na"] for temp in TEMPERATURES),
        }
        budget("TC, box", CASES[case].label, spec[case]["tc"], limits["box_tc"], "max", "ppm/C")
        budget("line regulation", CASES[case].label, spec[case]["line"], limits["line_mv_per_v"], "max", "mV/V")
        budget("minimum VDD, first crossing of 95%", CASES[case].label, spec[case]["vmin"], limits["vmin"], "max", "V")
        budget("minimum VDD, within 5% from there up", CASES[case].label, spec[case]["vmin_settled"], limits["vmin"], "max", "V")
        budget("VREF", CASES[case].label, spec[case]["vref"], limits["vref"], "min", "V")
        budget("supply current at -40, 27 and 85 C", CASES[case].label, spec[case]["iq"], limits["iq_na"], "max", "nA")
        budget("VREF 10 us after EN falls", CASES[case].label, spec[case]["off_vref_mv"], rows["disable_vref"], "max", "mV")
        budget("supply current with EN low, settled", CASES[case].label, spec[case]["off_supply_na"], rows["disable_current"], "max", "nA")

    # zero of the TC against the L ratio
    signed = [temperature_figures(results[("ratio", ratio)])["signed_tc"] for ratio in ZERO_RATIOS]
    zero = zero_crossing(ZERO_RATIOS, signed)
    fitted = zero is None
    if fitted:
        zero = fitted_zero(ZERO_RATIOS, signed)
    budget("zero of the TC at tt, L ratio" + (" (fitted)" if fitted else ""), CASES["tt"].label, zero, LEAST_ZERO, "min", "")
    ratio = total_length(parts) / parts["core"]["m2"]["l"]

    # bias law
    bias = {
        "ss_cold": ss["bias_na"], "ff_hot": ff["bias_na"],
        "ratio": ff["bias_na"] / ss["bias_na"],
        "hand_ss_cold": results[("hand_op", "ss_cold")]["bias_na"],
        "hand_ff_hot": results[("hand_op", "ff_hot")]["bias_na"],
        "factor_ss_cold": figures[("factor", "ss_cold")], "factor_ff_hot": figures[("factor", "ff_hot")],
        "ngspice_resistor_ratio": results[("resistor", 85)]["r_kohm"] / results[("resistor", -40)]["r_kohm"],
        "hand_supply_ff_hot": results[("hand_op", "ff_hot")]["iq_na"],
    }
    bias["hand_ratio"] = bias["hand_ff_hot"] / bias["hand_ss_cold"]

    # second methods
    checks = {}
    for case in LOCKED:
        core = core_figures(results[("op", case)], parts)
        checks[case] = {**core, "tian_return": returns[case]}
        resistor = parts["bias"]["resistor"]
        hand = resistor["segments"] * segment_resistance(resistor["l"], sheet_resistance(CASES[case].res))
        checks[case]["hand_bias_na"] = results[("op", case)]["sense_v"] / hand * 1e9
        checks[case]["bias_na"] = results[("op", case)]["bias_na"]

    return {
        "low_supply": low_supply, "en_low": en_low, "headers": headers, "peaks": peaks,
        "budgets": budgets, "start_up": start_up, "samples": samples, "supply_spread": supply_spread, "node_c_ff": node_c, "core_pa": ss["core_pa"],
        "per_cx": per_cx, "margins": margins, "returns": returns, "sigma": sigma, "spec": spec, "bias": bias,
        "zero": zero, "zero_fitted": fitted, "signed_tc": dict(zip(ZERO_RATIOS, signed)), "ratio": ratio,
        "checks": checks, "hand_returns": {case: core_figures(results[("op", case)], parts)["hand_return"] for case in margins},
    }


def units_text(count):
    return f"{count} unit" + ("" if count == 1 else "s")


def fmt(value, digits=3):
    if value is None:
        return "no crossing"
    return f"{value:.{digits}g}"


def report(summary, stamp, parameters=None):
    budgets = summary["budgets"]
    met = sum(item["met"] for item in budgets)
    lines = [
        f"<!-- Generated by characterise/startup.py from {stamp}. Do not edit. -->",
        "# lvref start-up study",
        "",
        f"This report comes from {stamp}, on the schematic top lvref_buffered built from "
        "params/lvref_buffered.toml. Every figure below is from that run.",
        "",
        f"{met} of {len(budgets)} budgets are met.",
        "",
        "## Budgets",
        "",
        "| Figure | Case | Value | Budget | Met |",
        "|---|---|---|---|---|",
    ]
    for item in budgets:
        sense = "at most" if item["sense"] == "max" else "at least"
        lines.append(f"| {item['figure']} | {item['case']} | {fmt(item['value'])} {item['unit']} | {sense} {item['limit']:g} {item['unit']} | {'yes' if item['met'] else 'MISSED'} |")

    lines += ["", "## Start-up", "", "| Case | VDD step | EN step | after a 5 us EN-low pulse | after a 5 us VDD dip | after a 500 us VDD dip |", "|---|---|---|---|---|---|"]
    for case in CASES:
        lines.append("| " + CASES[case].label + " | " + " | ".join(f"{summary['start_up'][name, case]:.1f} us" for name in START_UP) + " |")
    for case in SAMPLE_CASES:
        vdd_step, en_step = summary["samples"]["startup_vdd", case], summary["samples"]["startup_en", case]
        lines += ["", f"Over {SAMPLES} mismatch samples at {CASES[case].label}, the slowest start-up is "
                  f"{vdd_step[0]:.1f} us after a VDD step (median {vdd_step[1]:.1f} us) "
                  f"and {en_step[0]:.1f} us after an EN step (median {en_step[1]:.1f} us)."]
    spread_of_supply = summary["supply_spread"]
    lines += ["", f"Over {SAMPLES} mismatch samples at {ALL_CASES[SUPPLY_SAMPLE_CASE].label}, the supply current has a mean of "
              f"{spread_of_supply['mean']:.1f} nA, a sigma of {spread_of_supply['sigma']:.1f} nA and a greatest sample of {spread_of_supply['greatest']:.1f} nA, "
              f"or {spread_of_supply['with_coefficient']:.1f} nA with the resistor coefficient's share at the nominal run added by hand."]

    lines += ["", "## Return ratio at M2's gate", "", "| Case | at DC | hand, gm2/(gms1 + gds2) | crossings of one (frequency, phase margin) |", "|---|---|---|---|"]
    for case, (least, crossings) in summary["margins"].items():
        hand = summary["hand_returns"][case]
        listed = ", ".join(f"{crossing.frequency / 1e3:.3g} kHz at {crossing.margin:.1f} degrees" for crossing in crossings) or "none"
        lines.append(f"| {CASES[case].label} | {summary['returns'][case]:.3f} | {fmt(hand)} | {listed} |")

    checks = summary["checks"]["ss_cold"]
    lines += [
        "", "## Core node", "",
        f"At {CASES['ss_cold'].label} the core carries {summary['core_pa']:.1f} pA and the core node has {summary['node_c_ff']:.0f} fF "
        f"with M2's gate held, so the current over C_X is {summary['per_cx']:.2f} pA/fF. M2's drain charge follows its gate with "
        f"{checks['cdg_ff']:.0f} fF (cdg from the operating point). This figure is printed, not budgeted, because the capacitor "
        "that keeps the loop stable sets C_X.",
        "", "## Bias", "",
        "| Figure | ss_cold | ff_hot | ff_hot over ss_cold |", "|---|---|---|---|",
        f"| bias current as ngspice gives it | {summary['bias']['ss_cold']:.1f} nA | {summary['bias']['ff_hot']:.1f} nA | {summary['bias']['ratio']:.2f} |",
        f"| with the card's temperature coefficient applied by hand | {summary['bias']['hand_ss_cold']:.1f} nA | {summary['bias']['hand_ff_hot']:.1f} nA | {summary['bias']['hand_ratio']:.2f} |",
        "",
        f"The hand-applied factors on the resistor are {summary['bias']['factor_ss_cold']:.3f} at ss_cold and "
        f"{summary['bias']['factor_ff_hot']:.3f} at ff_hot. ngspice reads one xhigh_po segment at {summary['bias']['ngspice_resistor_ratio']:.4f} "
        f"times its -40 C value at 85 C. With the hand-applied coefficient the supply current at ff_hot is {summary['bias']['hand_supply_ff_hot']:.0f} nA.",
        "", "| Corner | bias current, ngspice | hand, V(SENSE) over the resistor | return ratio, Tian | hand |", "|---|---|---|---|---|",
    ]
    for case, check in summary["checks"].items():
        lines.append(f"| {case} | {check['bias_na']:.2f} nA | {check['hand_bias_na']:.2f} nA | {check['tian_return']:.3f} | {check['hand_return']:.3f} |")

    lines += ["", "## TC against the L ratio", "",
              f"The chosen L ratio is {summary['ratio']:.3f}. With M2's length moved and everything else kept, the end-point TC at tt, "
              "(VREF at 85 C - VREF at -40 C) over VREF at 27 C and 125 K, is as below. Its zero is at "
              f"{summary['zero']:.3f}" + (", fitted in ln(L ratio) because it does not change sign in the sweep." if summary["zero_fitted"] else "."),
              "", "| L ratio | end-point TC at tt |", "|---|---|"]
    lines += [f"| {ratio:g} | {tc:+.1f} ppm/C |" for ratio, tc in summary["signed_tc"].items()]

    lines += ["", "## Mismatch", "", "| Corner | sigma/mean | core share | buffer share | shares in quadrature | buffer offset sigma |", "|---|---|---|---|---|---|"]
    for case, share in summary["sigma"].items():
        lines.append(f"| {case} | {share['whole']:.2f}% | {share['core']:.2f}% | {share['buffer']:.2f}% | {share['quadrature']:.2f}% | {share['offset_mv']:.2f} mV |")

    lines += ["", "## Rows of the specification at schematic level", "",
              "| Corner | VREF | supply current, greatest of three temperatures | TC | line | minimum VDD, first crossing | minimum VDD, within 5% from there up | peak VREF in the supply sweep | supply with EN low, greatest of three temperatures (stretch leakage row 1 nA) | supply with EN low, settled after the block was on | VREF 10 us after EN falls |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for case, row in summary["spec"].items():
        lines.append(f"| {case} | {row['vref']:.4f} V | {row['iq']:.0f} nA | {row['tc']:.1f} ppm/C | {row['line']:.2f} mV/V | {row['vmin']:.3f} V | {row['vmin_settled']:.3f} V | {row['vref_peak']:.3f} V | {row['leakage_na']:.3g} nA | {row['off_supply_na']:.3g} nA | {row['off_vref_mv']:.3g} mV |")

    lines += ["", "## Low supply", "",
              "| Case | VREF | VREF at 1.8 V | difference | buffer input p drain-source voltage | buffer input n drain-source voltage | peak VREF in the supply sweep |",
              "|---|---|---|---|---|---|---|"]
    for case, row in summary["low_supply"].items():
        lines.append(f"| {CASES[case].label} | {row['vref']:.4f} V | {row['full']:.4f} V | {row['deviation']:.2f}% | {row['vds_p']:.1f} UT | {row['vds_n']:.1f} UT | {summary['peaks'][case]:.3f} V |")
    lines += ["", "The peak of VREF over the supply sweep at the other cases is "
              + ", ".join(f"{summary['peaks'][case]:.3f} V at {CASES[case].label}" for case in CASES if case not in summary["low_supply"]) + "."]

    lines += ["", "## Headers", "",
              f"Each header must pass, at a drop of {HEADER_DROP * 1e3:g} mV, the largest current that the cells behind it draw from an ideal header, "
              f"over every process corner at -40 C, 27 C and 85 C, {HEADER_SUPPLY:g} V and R and C low and high. A unit is one of the header's "
              "drawn devices with its gate on VSS, and the ratio is the number of units that the worst case needs.",
              "", "| Header | Feeds | worst case | current with an ideal header | unit's current at the drop | ratio | drawn |", "|---|---|---|---|---|---|---|"]
    for role, header in summary["headers"].items():
        part = header["part"]
        lines.append(f"| {role} ({part['device']}) | {header['feeds']} ({header['node']}) | {HEADER_CASES[header['case']].label} | {header['needed']:.1f} nA | {header['unit']:.1f} nA | {header['ratio']:.2f} | {units_text(part.get('units', 1))} of {part['w']:g}/{part['l']:g} um |")

    lines += ["", "## EN low", "", "| Case | VREF 10 us after EN falls | supply current with EN low, settled |", "|---|---|---|"]
    for case, values in summary["en_low"].items():
        lines.append(f"| {ALL_CASES[case].label} | {values['vref_off_mv']:.3g} mV | {values['ioff_na']:.3g} nA |")
    if parameters is not None:
        lines += ["", "## Sizes of this run", "", "The parameter file as this run read it:", "", "```toml", parameter_text(parameters).strip(), "```"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "startup")
    parser.add_argument("--output", type=Path, default=REPORT)
    parser.add_argument("--workers", type=int)
    arguments = parser.parse_args()

    runner = Runner(arguments.folder, arguments.workers)
    results, figures = studies(runner)
    summary = summarise(results, figures, runner.parameters, read_limits(), own_rows())
    text = report(summary, run_stamp("startup-study"), runner.parameters)
    arguments.output.write_text(text)
    print(text)
    missed = [item for item in summary["budgets"] if not item["met"]]
    if missed:
        print(f"{len(missed)} budgets missed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
