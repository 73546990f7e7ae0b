"""lvref pair choice, L-ratio sweep and the comparison of the two forms."""

import argparse
import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from characterise import equations, ngspice
from generators.lvref_parameters import read_reference
from skylayout.params import Device

ROOT = Path(__file__).resolve().parents[1]
HDL21_PYTHON = os.environ.get("HDL21_PYTHON", str(ROOT / ".venv-hdl21" / "bin" / "python"))
GENERATOR = ROOT / "generators" / "lvref_netlist.py"

CORNERS = {"tt": ("tt", 1.8, 27), "ss_cold": ("ss", 1.2, -40), "ff_hot": ("ff", 1.8, 85)}
PAIRS = (
    ("nfet_03v3_nvt", "nfet_01v8"),
    ("nfet_03v3_nvt", "nfet_01v8_lvt"),
    ("nfet_01v8_lvt", "nfet_01v8"),
    ("nfet_01v8_lvt", "nfet_01v8_lvt"),
)
RATIOS = tuple(round(0.25 + 0.05 * step, 2) for step in range(11))
FORMS = ("low_voltage", "conventional")
SAMPLES = 40
OPTIONS = ("gmin=1e-15",)
LIMITS_FILE = ROOT / "signoff" / "lvref.limits.toml"

# Start from the first layout's geometry, so that the pairs differ only in their devices.
M1_START = {"units": 4, "w": 2.0, "l": 0.9}
M2_START = {"units": 8, "w": 5.0}
TARGET_ZERO = 0.6
LEAST_ZERO = 0.55

# Keep M2 units under 12 um wide, beyond which the middle of the core lies more than 15 um from a tap (LU.2).
WIDTH_RANGE = (0.42, 12.0)
PLACEMENTS = 3
TRIM_RATIOS = tuple(round(LEAST_ZERO + 0.01 * step, 2) for step in range(16))
MODEL = re.compile(r"^\s*model\s+xdut\.(xm1_\d+|xm2_1):")
CARD = re.compile(r"^\s*(toxe|u0)\s+([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$")


@dataclass(frozen=True)
class Point:
    m1: Device
    m2: Device
    form: str = "low_voltage"

    @property
    def l_ratio(self):
        return self.m1.total_l / self.m2.l

    def at_ratio(self, ratio):
        return replace(self, m2=replace(self.m2, l=round(self.m1.total_l / ratio, 2)))

    @property
    def name(self):
        return (
            f"{self.form}_{self.m1.device}_{self.m1.units}x{self.m1.w:g}x{self.m1.l:g}"
            f"_{self.m2.device}_{self.m2.units}x{self.m2.w:g}x{self.m2.l:g}"
        )


def model_name(device):
    return f"sky130_fd_pr__{device}"


def base_parameters(path=ROOT / "params" / "lvref.toml"):
    return tomllib.loads(Path(path).read_text())


def parameter_text(point, base):
    lines = [f'kit = "{base["kit"]}"']
    for role, table in base.items():
        if not isinstance(table, dict):
            continue
        if role in ("m1", "m2"):
            device = getattr(point, role)
            table = {"device": device.device, "units": device.units, "w": device.w, "l": device.l}
        lines.append(f"\n[{role}]")
        for key, value in table.items():
            lines.append(f"{key} = {value!r}".replace("'", '"'))
    return "\n".join(lines) + "\n"


def netlist(point, folder, base):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "lvref.toml"
    output = folder / "lvref.spice"
    params.write_text(parameter_text(point, base))
    command = [HDL21_PYTHON, str(GENERATOR), str(params), str(output), "--form", point.form]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ngspice.SimulationError(f"netlist generator failed for {point.name}: {result.stderr.strip()[-400:]}")
    return output


def bench(vdd):
    return f"xdut vdd 0 vdd vref lvref\nvdd vdd 0 {vdd}\n"


def instance(point, role):
    # Probe the bottom M1 unit, whose source is on VREF and whose body effect sets Vth1.
    if role == "m1":
        return f"m.xdut.xm1_{point.m1.units}.m{model_name(point.m1.device)}"
    return f"m.xdut.xm2_1.m{model_name(point.m2.device)}"


def operating_point_control(point):
    control = ["op", "let vref = v(vref)", "let iq_na = -i(vdd) * 1e9"]
    for role in ("m1", "m2"):
        for quantity in ("vth", "gm", "gmbs"):
            control.append(f"let {role}_{quantity} = @{instance(point, role)}[{quantity}]")
    names = " ".join(f"{role}_{quantity}" for role in ("m1", "m2") for quantity in ("vth", "gm", "gmbs"))
    control.append(f"print vref iq_na {names}")
    return control


TEMPERATURE_CONTROL = [
    "dc temp -40 85 1",
    "meas dc vref_room find v(vref) at=27",
    "let vref_cold = v(vref)[0]",
    "let vref_hot = v(vref)[length(v(vref)) - 1]",
    "let vref_max = vecmax(v(vref))",
    "let vref_min = vecmin(v(vref))",
    "print vref_cold vref_hot vref_max vref_min",
]

LINE_CONTROL = [
    "dc vdd 1.2 1.8 0.05",
    "let vref_low = v(vref)[0]",
    "let vref_high = v(vref)[length(v(vref)) - 1]",
    "let line_mv_per_v = abs(vref_high - vref_low) / 0.6 * 1e3",
    "print line_mv_per_v",
]

SUPPLY_CONTROL = [
    "dc vdd 0 1.8 0.005",
    "let target = 0.95 * v(vref)[length(v(vref)) - 1]",
    "meas dc vmin when v(vref)=target rise=1",
    "print vmin",
]

NODE_PROBE = "iprobe 0 vref dc 0 ac 1\n"
SAMPLE_CONTROL = ["op", "let vref = v(vref)", "print vref"]

NODE_CONTROL = [
    "ac lin 1 1 1",
    "let admittance = 1 / v(vref)",
    "let node_g = real(admittance)",
    "let node_c = imag(admittance) / (2 * pi * real(frequency))",
    "let node_c_over_g_us = node_c / node_g * 1e6",
    "let node_c_ff = node_c * 1e15",
    "let node_g_ps = node_g * 1e12",
    "print node_c_ff node_g_ps node_c_over_g_us",
]


class StudyError(RuntimeError):
    pass


def start_point(pair, form="low_voltage"):
    m1 = Device("m1", pair[0], M1_START["w"], M1_START["l"], M1_START["units"])
    m2 = Device("m2", pair[1], M2_START["w"], 1.0, M2_START["units"])
    return Point(m1, m2, form).at_ratio(TARGET_ZERO)


def read_cards(text):
    """toxe and u0 of M1's and M2's model bins from showmod output."""
    cards, role = {}, None
    for line in text.splitlines():
        model = MODEL.match(line)
        if model:
            role = "m1" if model.group(1).startswith("xm1") else "m2"
            continue
        card = CARD.match(line)
        if card and role:
            cards[f"{role}_{card.group(1)}"] = float(card.group(2))
    missing = [name for name in ("m1_toxe", "m1_u0", "m2_toxe", "m2_u0") if name not in cards]
    if missing:
        raise StudyError(f"showmod printed no {', '.join(missing)}")
    return cards


def box_tc(values, room):
    return (max(values) - min(values)) / (room * 125) * 1e6


def signed_tc(cold, hot, room):
    return (hot - cold) / (room * 125) * 1e6


def spread(values):
    """Sample sigma and sigma over mean of VREF over mismatch samples."""
    if len(values) < 2:
        raise StudyError(f"sigma needs at least two samples, got {len(values)}")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise StudyError(f"sigma over mean needs a positive mean VREF, got {mean:g} V")
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    if sigma == 0:
        raise StudyError(f"all {len(values)} samples gave the same VREF, so mismatch was not applied")
    return sigma, sigma / mean


def zero_crossing(ratios, tcs):
    """L ratio where the signed TC changes sign, interpolated in ln(ratio), or None."""
    pairs = sorted(zip(ratios, tcs))
    for (low, first), (high, second) in zip(pairs, pairs[1:]):
        if first == 0:
            return low
        if first * second < 0:
            fraction = first / (first - second)
            return math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))
    if pairs and pairs[-1][1] == 0:
        return pairs[-1][0]
    return None


def fitted_zero(ratios, tcs):
    """Zero of a straight line through TC against ln(ratio), or None when TC does not fall with the ratio."""
    xs = [math.log(ratio) for ratio in ratios]
    mean_x, mean_y = sum(xs) / len(xs), sum(tcs) / len(tcs)
    variance = sum((x - mean_x) ** 2 for x in xs)
    if variance == 0:
        return None
    gradient = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, tcs)) / variance
    if gradient >= 0:
        return None
    return math.exp(mean_x - mean_y / gradient)


def far_end(ratio, low=RATIOS[0], high=RATIOS[-1]):
    """The sweep end farther from a ratio, with a tie going to the low end."""
    return high if high - ratio > ratio - low else low


class Runner:
    """Netlists and ngspice runs of the study, each in a folder of its own under one build folder."""

    def __init__(self, folder, base=None, workers=None):
        self.folder = Path(folder)
        self.base = base or base_parameters()
        self.workers = workers
        self.netlists = {}

    def netlist(self, point):
        if point not in self.netlists:
            self.netlists[point] = netlist(point, self.folder / "netlists" / point.name, self.base)
        return self.netlists[point]

    def prepare(self, points):
        with ThreadPoolExecutor(max_workers=self.workers or len(os.sched_getaffinity(0))) as pool:
            list(pool.map(self.netlist, dict.fromkeys(points)))

    def job(self, point, corner, kind, control, seed=1, process=None, extra=""):
        process_name, vdd, temp = CORNERS[corner]
        circuit = f'.include "{self.netlist(point)}"\n' + bench(vdd) + extra
        folder = self.folder / "runs" / point.name / f"{corner}_{kind}_{seed}"
        return dict(
            circuit=circuit, control=control, folder=folder, corner=process or process_name,
            temp=temp, seed=seed, options=OPTIONS,
        )

    def run(self, jobs):
        return ngspice.run_all(jobs, self.workers)


def temperature_figures(values):
    room = values["vref_room"]
    return {
        "box_tc": box_tc([values["vref_max"], values["vref_min"]], room),
        "signed_tc": signed_tc(values["vref_cold"], values["vref_hot"], room),
    }


def sweep(runner, point, corners=tuple(CORNERS), ratios=RATIOS):
    """Box and signed TC at each L ratio and corner, for one point's widths and form."""
    points = [point.at_ratio(ratio) for ratio in ratios]
    runner.prepare(points)
    keys = [(ratio, corner) for ratio in ratios for corner in corners]
    jobs = [runner.job(point.at_ratio(ratio), corner, "temp", TEMPERATURE_CONTROL) for ratio, corner in keys]
    return {key: temperature_figures(values) for key, values in zip(keys, runner.run(jobs))}


def place_zero(runner, pair):
    """Scale M2's width until the signed TC at tt crosses zero near the target L ratio."""
    point, history = start_point(pair), []
    for _ in range(PLACEMENTS):
        figures = sweep(runner, point, corners=("tt",))
        tcs = [figures[ratio, "tt"]["signed_tc"] for ratio in RATIOS]
        zero = zero_crossing(RATIOS, tcs)
        history.append({"m2_w": point.m2.w, "zero": zero})
        if zero is not None and LEAST_ZERO <= zero <= RATIOS[-1] and abs(math.log(zero / TARGET_ZERO)) < 0.1:
            return point.at_ratio(zero), history
        estimate = zero or fitted_zero(RATIOS, tcs)
        if estimate is None:
            history.append({"m2_w": point.m2.w, "zero": None, "rising": True})
            break
        width = float(f"{point.m2.w * estimate / TARGET_ZERO:.3g}")
        if not WIDTH_RANGE[0] <= width <= WIDTH_RANGE[1]:
            history.append({"m2_w": width, "zero": None, "outside": True})
            break
        point = replace(point, m2=replace(point.m2, w=width))
    return None, history


def least_worst(table):
    """The L ratio whose worst box TC over the corners is least, and that TC."""
    worst = {ratio: max(tcs.values()) for ratio, tcs in table.items()}
    ratio = min(sorted(worst), key=lambda ratio: worst[ratio])
    return ratio, worst[ratio]


def trim(runner, point, ratios=TRIM_RATIOS):
    """Set the L ratio to the one of the given ratios where the worst corner's box TC is least."""
    figures = sweep(runner, point, ratios=ratios)
    table = {ratio: {corner: figures[ratio, corner]["box_tc"] for corner in CORNERS} for ratio in ratios}
    ratio, worst = least_worst(table)
    return point.at_ratio(ratio), worst


def sample_jobs(runner, point, samples):
    return [runner.job(point, "tt", "sample", SAMPLE_CONTROL, seed=seed, process="tt_mm") for seed in range(1, samples + 1)]


def characterise(runner, point, samples=SAMPLES):
    """Every figure the pair table scores, at one point."""
    jobs, keys = [], []
    for corner in CORNERS:
        for kind, control in (
            ("op", operating_point_control(point)),
            ("temp", TEMPERATURE_CONTROL),
            ("line", LINE_CONTROL),
            ("supply", SUPPLY_CONTROL),
        ):
            jobs.append(runner.job(point, corner, kind, control))
            keys.append((corner, kind))
    jobs.append(runner.job(point, "ss_cold", "node", NODE_CONTROL, extra=NODE_PROBE))
    keys.append(("ss_cold", "node"))
    jobs += sample_jobs(runner, point, samples)
    keys += [("tt", f"sample{seed}") for seed in range(1, samples + 1)]
    results = dict(zip(keys, runner.run(jobs)))

    figures = {"point": point}
    for corner in CORNERS:
        op = results[corner, "op"]
        figures[corner] = {
            **op,
            **temperature_figures(results[corner, "temp"]),
            "line_mv_per_v": results[corner, "line"]["line_mv_per_v"],
            "vmin": results[corner, "supply"]["vmin"],
        }
    node = results["ss_cold", "node"]
    figures["node_c_ff"] = node["node_c_ff"]
    figures["node_g_ps"] = node["node_g_ps"]
    figures["node_c_over_g_us"] = node["node_c_over_g_us"]
    figures["sigma_pct"] = spread([results["tt", f"sample{seed}"]["vref"] for seed in range(1, samples + 1)])[1] * 100
    return figures


STEP_AMPS = 1e-13


def node_time_constants(runner, point):
    """C/g of the core node at ss and -40 C from the AC admittance and from a small current step."""
    node = runner.run([runner.job(point, "ss_cold", "node", NODE_CONTROL, extra=NODE_PROBE)])[0]
    constant = node["node_c_over_g_us"]

    # Keep the step small enough to stay linear, and tighten reltol so that its 0.1 mV answer is resolved.
    control = [
        f"tran {constant / 200:.4g}u {constant * 8:.4g}u",
        "let start = v(vref)[0]",
        "let final = v(vref)[length(v(vref)) - 1]",
        "let target = start + 0.632 * (final - start)",
        "meas tran t63 when v(vref)=target rise=1",
        "let t63_us = t63 * 1e6",
        "print t63_us",
    ]
    extra = f"istep 0 vref pwl(0 0 1n {STEP_AMPS})\n.option reltol=1e-6\n"
    step = runner.run([runner.job(point, "ss_cold", "step", control, extra=extra)])[0]
    return {**node, "step_t63_us": step["t63_us"]}


def equation_check(runner, point):
    """VREF from (6) and from the weak-inversion balance, with thresholds and n from the operating point."""
    control = operating_point_control(point) + [f"showmod {instance(point, role)} : toxe u0" for role in ("m1", "m2")]
    jobs = [runner.job(point, corner, "equations", control) for corner in CORNERS]
    rows = {}
    for corner, job, values in zip(CORNERS, jobs, runner.run(jobs)):
        cards = read_cards((job["folder"] / "run.log").read_text())
        temp = CORNERS[corner][2]
        w1, l1 = point.m1.w, point.m1.total_l
        w2, l2 = point.m2.w * point.m2.units, point.m2.l
        mu1, mu2 = cards["m1_u0"], cards["m2_u0"]
        cox1, cox2 = 1 / cards["m1_toxe"], 1 / cards["m2_toxe"]
        n1 = 1 + values["m1_gmbs"] / values["m1_gm"]
        n2 = 1 + values["m2_gmbs"] / values["m2_gm"]
        i01 = equations.specific_current(n1, mu1, cox1, w1, l1, temp)
        i02 = equations.specific_current(n2, mu2, cox2, w2, l2, temp)
        rows[corner] = {
            "ngspice": values["vref"],
            "equation6": equations.equation6(values["m1_vth"], values["m2_vth"], w1, l1, w2, l2, mu1, mu2, cox1, cox2),
            "weak_inversion": equations.weak_inversion(values["m1_vth"], values["m2_vth"], n1, n2, i01, i02, temp),
            "n1": n1, "n2": n2, "vth1": values["m1_vth"], "vth2": values["m2_vth"],
            "cox_ratio": cox1 / cox2, "mu_ratio": mu1 / mu2,
        }
    return rows


def read_limits(path=LIMITS_FILE):
    """The binding rows that the study screens, from the specification's limits file."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
        limits = {
            "vref": float(rows["vref"]["min"]),
            "iq_na": float(rows["iq"]["max"]),
            "box_tc": float(rows["tc"]["max"]),
            "line_mv_per_v": float(rows["line"]["max"]),
            "vmin": float(rows["vmin"]["max"]),
            "sigma_pct": float(rows["sigma"]["max"]) * 100,
        }
    except FileNotFoundError:
        raise StudyError(f"no limits file {path}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path} does not give the binding rows the study needs ({error!r})") from None
    return limits


def lowest(figures, name):
    return min(figures[corner][name] for corner in CORNERS)


def greatest(figures, name):
    return max(figures[corner][name] for corner in CORNERS)


def misses(figures, limits):
    """Binding rows that a point's figures miss, each with its worst corner's figure."""
    found = []
    vref = lowest(figures, "vref")
    if vref < limits["vref"]:
        found.append(f"VREF {vref:.3f} V under {limits['vref']:g} V")
    for name, label, unit in (
        ("iq_na", "current", "nA"),
        ("box_tc", "TC", "ppm/C"),
        ("line_mv_per_v", "line", "mV/V"),
        ("vmin", "minimum VDD", "V"),
    ):
        worst = greatest(figures, name)
        if worst > limits[name]:
            found.append(f"{label} {worst:.3g} {unit} over {limits[name]:g} {unit}")
    if figures["sigma_pct"] > limits["sigma_pct"]:
        found.append(f"sigma/mean {figures['sigma_pct']:.2f}% over {limits['sigma_pct']:g}%")
    return found


def choose(scored):
    """The pair with a placed TC zero and no missed row whose core node is fastest at ss and -40 C."""
    eligible = [entry for entry in scored if entry["placed"] and not entry["misses"]]
    if not eligible:
        raise StudyError("no candidate pair meets every binding row with its TC zero placed")
    return min(eligible, key=lambda entry: entry["figures"]["node_c_over_g_us"])


def pair_study(runner):
    limits = read_limits()
    scored = []
    for pair in PAIRS:
        point, history = place_zero(runner, pair)
        placed = point is not None
        zero = point.l_ratio if placed else None
        point = trim(runner, point)[0] if placed else trim(runner, start_point(pair), RATIOS)[0]
        figures = characterise(runner, point)
        scored.append(
            {"pair": pair, "placed": placed, "zero": zero, "history": history, "figures": figures, "misses": misses(figures, limits)}
        )
    return scored, choose(scored)


def form_sweeps(runner, point):
    return {form: sweep(runner, replace(point, form=form)) for form in FORMS}


def comparison(runner, point, samples=SAMPLES):
    """VREF, current, sigma and minimum VDD of both forms at tt."""
    rows = {}
    for form in FORMS:
        variant = replace(point, form=form)
        runner.prepare([variant])
        jobs = [runner.job(variant, "tt", "op", ["op", "let vref = v(vref)", "let iq_na = -i(vdd) * 1e9", "print vref iq_na"])]
        jobs.append(runner.job(variant, "tt", "supply", SUPPLY_CONTROL))
        jobs += sample_jobs(runner, variant, samples)
        results = runner.run(jobs)
        sigma, relative = spread([result["vref"] for result in results[2:]])
        rows[form] = {
            "vref": results[0]["vref"], "iq_na": results[0]["iq_na"],
            "sigma_mv": sigma * 1e3, "sigma_pct": relative * 100, "vmin": results[1]["vmin"],
        }
    return rows


def comparison_table(rows, samples=SAMPLES):
    lines = [
        "| Figure at tt, 1.8 V, 27 C | Conventional form | Low-voltage form |",
        "|---|---|---|",
        f"| VREF | {rows['conventional']['vref']:.4f} V | {rows['low_voltage']['vref']:.4f} V |",
        f"| supply current | {rows['conventional']['iq_na']:.4g} nA | {rows['low_voltage']['iq_na']:.4g} nA |",
        f"| sigma of VREF, {samples} samples | {rows['conventional']['sigma_mv']:.2f} mV ({rows['conventional']['sigma_pct']:.2f}%) "
        f"| {rows['low_voltage']['sigma_mv']:.2f} mV ({rows['low_voltage']['sigma_pct']:.2f}%) |",
        f"| minimum VDD (VREF at 95% of its value at 1.8 V) | {rows['conventional']['vmin']:.3f} V | {rows['low_voltage']['vmin']:.3f} V |",
    ]
    return "\n".join(lines)


def point_from_parameters(path=ROOT / "params" / "lvref.toml"):
    reference = read_reference(path)
    return Point(reference.m1, reference.m2)


def plot(sweeps, chosen, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(7.5, 3.2), sharey=False)
    for axis, form in zip(axes, FORMS):
        for corner in CORNERS:
            axis.plot(RATIOS, [sweeps[form][ratio, corner]["signed_tc"] for ratio in RATIOS], marker="o", markersize=3, label=corner)
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.axvline(chosen, color="black", linestyle="--", linewidth=0.8)
        axis.axvline(LEAST_ZERO, color="grey", linestyle=":", linewidth=0.8)
        axis.set_title(form.replace("_", "-") + " form")
        axis.set_xlabel("L ratio L1/L2")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("TC, (V85 - V-40)/(V27 125 K), ppm/C")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def run_stamp(target="characterise"):
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD") or "no commit"
    changed = " with uncommitted changes" if git("status", "--porcelain", "--", "characterise", "generators", "params", "benches") else ""
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = next((line.strip("* ").split(" :")[0] for line in version.splitlines() if "ngspice-" in line), "ngspice")
    return f"`make {target}` at commit {commit}{changed}, {version}"


def size_text(point):
    lines = []
    for role in ("m1", "m2"):
        device = getattr(point, role)
        lines += [f"[{role}]", f'device = "{device.device}"', f"units = {device.units}", f"w = {device.w}", f"l = {device.l}", ""]
    return "\n".join(lines).strip()


def placement_text(step):
    if step.get("rising"):
        return "the TC does not fall as the L ratio grows, so no width places a zero"
    if step.get("outside"):
        return f"the zero would need {step['m2_w']:.3g} um, outside {WIDTH_RANGE[0]} to {WIDTH_RANGE[1]} um"
    if step["zero"] is None:
        return f"{step['m2_w']:g} um gave no zero inside the sweep"
    return f"{step['m2_w']:g} um gave {step['zero']:.3f}"


def report(scored, chosen, sweeps, checks, rows, node, stamp):
    point = chosen["figures"]["point"]
    out = [
        "<!-- Generated by characterise/study.py through make characterise. Edit the study, not this file. -->",
        "# lvref pair study",
        "",
        f"Run: {stamp}. Every figure below comes from this run, on schematic netlists from generators/lvref_netlist.py with gmin of 1e-15.",
        "",
        "## Candidate pairs",
        "",
        f"Each pair starts from M1 as {M1_START['units']} units of {M1_START['w']}/{M1_START['l']} um and M2 as {M2_START['units']} units of "
        f"{M2_START['w']} um. The study scales M2's width until the TC at tt changes sign near an L ratio of {TARGET_ZERO}. It then trims "
        f"the L ratio between {TRIM_RATIOS[0]} and {TRIM_RATIOS[-1]} in steps of 0.01 to the value whose worst box TC over the three corners "
        f"is least. A pair whose zero cannot be placed keeps its starting widths and is scored at the L ratio of the whole sweep where its worst box TC is least. "
        f"Sigma/mean comes from {SAMPLES} mismatch samples at tt with seeds 1 to {SAMPLES}. C/g is the core node's own capacitance over its "
        "conductance at ss, -40 C and 1.2 V without the 2 pF load, from a 1 Hz AC admittance.",
        "",
        "| M1 | M2 | M2 unit W (um) | TC zero at tt | L ratio | lowest VREF (V) | current ss_cold (nA) | current ff_hot (nA) "
        "| worst box TC (ppm/C) | C/g ss_cold (us) | sigma/mean (%) | worst line (mV/V) | worst minimum VDD (V) | rows missed |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in scored:
        figures = entry["figures"]
        zero = f"{entry['zero']:.3f}" if entry["placed"] else "not placed"
        out.append(
            f"| {entry['pair'][0]} | {entry['pair'][1]} | {figures['point'].m2.w:g} | {zero} | {figures['point'].l_ratio:.3f} "
            f"| {lowest(figures, 'vref'):.4f} | {figures['ss_cold']['iq_na']:.3g} | {figures['ff_hot']['iq_na']:.3g} "
            f"| {greatest(figures, 'box_tc'):.1f} | {figures['node_c_over_g_us']:.4g} | {figures['sigma_pct']:.2f} "
            f"| {greatest(figures, 'line_mv_per_v'):.2f} | {greatest(figures, 'vmin'):.3f} "
            f"| {'; '.join(entry['misses']) or 'none'} |"
        )
    out += ["", "Zero placement, M2 unit width and the zero it gave at tt:", ""]
    for entry in scored:
        steps = ", ".join(placement_text(step) for step in entry["history"])
        out.append(f"- {entry['pair'][0]} with {entry['pair'][1]}: {steps}.")

    runner_up = sorted(
        (entry for entry in scored if entry["placed"] and not entry["misses"] and entry is not chosen),
        key=lambda entry: entry["figures"]["node_c_over_g_us"],
    )
    out += [
        "",
        "## Choice",
        "",
        f"The study picks M1 {chosen['pair'][0]} with M2 {chosen['pair'][1]}. Among the pairs with their TC zero placed that meet the six "
        "binding rows the study screens (VREF, current, TC, line, minimum VDD and sigma), it has the fastest core node at ss and -40 C. "
        "The study does not judge start-up, which is the block's open problem.",
    ]
    if runner_up:
        other = runner_up[0]
        out.append(
            f"Its C/g is {chosen['figures']['node_c_over_g_us']:.4g} us against {other['figures']['node_c_over_g_us']:.4g} us for "
            f"{other['pair'][0]} with {other['pair'][1]}."
        )
    out += ["", "Chosen sizes for the parameter file:", "", "```toml", size_text(point), "```", ""]

    out += ["## Chosen point at each corner", "", "| Corner | VREF (V) | current (nA) | box TC (ppm/C) | signed TC (ppm/C) | line (mV/V) | minimum VDD (V) |", "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = chosen["figures"][corner]
        out.append(
            f"| {corner} | {figures['vref']:.4f} | {figures['iq_na']:.4g} | {figures['box_tc']:.1f} | {figures['signed_tc']:.1f} "
            f"| {figures['line_mv_per_v']:.2f} | {figures['vmin']:.3f} |"
        )

    end = far_end(point.l_ratio)
    out += [
        "",
        "## L-ratio sweep",
        "",
        f"M2's length sets the L ratio from {RATIOS[0]} to {RATIOS[-1]} at the chosen widths, in both forms. The zero at tt lies at "
        f"{chosen['zero']:.3f}, and the farther sweep end from the chosen {point.l_ratio:.3f} is {end}. The plot is lvref_tc_lratio.png beside this file.",
        "",
        "| Form | Corner | box TC at 0.25 | box TC at 0.75 | signed TC at 0.25 | signed TC at 0.75 | zero of the signed TC |",
        "|---|---|---|---|---|---|---|",
    ]
    for form in FORMS:
        for corner in CORNERS:
            low, high = sweeps[form][RATIOS[0], corner], sweeps[form][RATIOS[-1], corner]
            zero = zero_crossing(RATIOS, [sweeps[form][ratio, corner]["signed_tc"] for ratio in RATIOS])
            out.append(
                f"| {form.replace('_', '-')} | {corner} | {low['box_tc']:.1f} | {high['box_tc']:.1f} | {low['signed_tc']:.1f} "
                f"| {high['signed_tc']:.1f} | {f'{zero:.3f}' if zero else 'outside the sweep'} |"
            )

    out += [
        "",
        "## Equation (6) against ngspice",
        "",
        "Thresholds and n (1 + gmbs/gm) come from the operating point, M1's from its bottom unit with the body effect. Mobility (u0) and "
        "Cox (1/toxe) come from the model bins that ngspice chose, and both predictions keep their ratios of M1 over M2, "
        f"{checks['tt']['cox_ratio']:.3f} for Cox and {checks['tt']['mu_ratio']:.2f} for mobility at tt. The weak-inversion form takes "
        "I0 = 2 n mu Cox (W/L) UT^2 for each device.",
        "",
        "| Corner | ngspice (V) | equation (6) (V) | (6) over ngspice | weak-inversion form (V) | weak-inversion over ngspice | Vth1, Vth2 (V) | n1, n2 |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, check in checks.items():
        out.append(
            f"| {corner} | {check['ngspice']:.4f} | {check['equation6']:.4f} | {check['equation6'] / check['ngspice']:.2f} "
            f"| {check['weak_inversion']:.4f} | {check['weak_inversion'] / check['ngspice']:.2f} | {check['vth1']:.3f}, {check['vth2']:.3f} "
            f"| {check['n1']:.3f}, {check['n2']:.3f} |"
        )
    out += [
        "",
        "## Core node time constant",
        "",
        f"At the chosen sizes, ss, -40 C and 1.2 V, the core node has {node['node_c_ff']:.4g} fF and {node['node_g_ps']:.4g} pS, so C/g from "
        f"the 1 Hz admittance is {node['node_c_over_g_us']:.4g} us. A {STEP_AMPS * 1e12:g} pA current step into VREF reaches 63% of its "
        f"final change after {node['step_t63_us']:.4g} us.",
    ]
    out += ["", "## Conventional against low-voltage form", "", comparison_table(rows), ""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("task", choices=("characterise", "comparison"))
    parser.add_argument("--report", type=Path, default=ROOT / "doc" / "lvref_study.md")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "lvref_tc_lratio.png")
    parser.add_argument("--output", type=Path, help="also write the comparison table to this file")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "characterise")
    arguments = parser.parse_args()
    runner = Runner(arguments.folder)

    if arguments.task == "comparison":
        text = "\n".join([
            f"Conventional against low-voltage form at the sizes of params/lvref.toml (printed only, it gates nothing)",
            "",
            comparison_table(comparison(runner, point_from_parameters())),
        ])
        print(text)
        if arguments.output:
            arguments.output.parent.mkdir(parents=True, exist_ok=True)
            arguments.output.write_text(text + "\n")
        return

    scored, chosen = pair_study(runner)
    point = chosen["figures"]["point"]
    sweeps = form_sweeps(runner, point)
    checks = equation_check(runner, point)
    node = node_time_constants(runner, point)
    rows = comparison(runner, point)
    text = report(scored, chosen, sweeps, checks, rows, node, run_stamp())
    arguments.report.write_text(text + "\n")
    plot(sweeps, point.l_ratio, arguments.plot)
    print(text)


if __name__ == "__main__":
    main()
