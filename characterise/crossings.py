"""Corner crossings of lvref on its extracted netlist."""

import argparse
import math
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from characterise import ngspice
from characterise.startup import INPUT_VDS_UT, Case, StartupError, bench, settle_time, thermal_voltage

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/lvref.toml"
LIMITS_FILE = ROOT / "signoff" / "lvref.limits.toml"
NETLIST = ROOT / "build" / "extracted" / "lvref.spice"
FOLDER = ROOT / "build" / "crossings"
REPORT = ROOT / "doc" / "lvref_crossings.md"
CELL = "lvref"
PORTS = ("VDD", "VSS", "EN", "VREF")
INNER_NETS = ("xbuf_fold_p", "xbuf_fold_n", "xbuf_tail")
OPTIONS = ("gmin=1e-15",)
SEED = 1
NEAR = 0.20

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 85)
SUPPLIES = (1.0, 1.8)
PASSIVES = ("high", "low")
START_UP = ("startup_vdd", "startup_en")

# The op bench's own lines are kept, and these read the buffer input pair's drain-source voltage after them.
HEADROOM_CONTROL = [
    "let vds_p = v(xdut.xbuf_fold_p) - v(xdut.xbuf_tail)",
    "let vds_n = v(xdut.xbuf_fold_n) - v(xdut.xbuf_tail)",
    "print vds_p vds_n",
]
OP_MEASURES = ("vref", "iq_na", "vds_p", "vds_n")


class CrossingsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Limit:
    figure: str
    value: float
    sense: str
    unit: str

    def met(self, value):
        if value is None or not math.isfinite(value):
            return False
        return value >= self.value if self.sense == "min" else value <= self.value

    def near(self, value, share=NEAR):
        """True within share of the limit on the passing side, and for any miss or missing figure."""
        if value is None or not math.isfinite(value):
            return True
        if self.sense == "min":
            return value <= self.value * (1 + share)
        return value >= self.value * (1 - share)

    def text(self):
        sense = "at least" if self.sense == "min" else "at most"
        return f"{sense} {self.value:g} {self.unit}"


@dataclass
class Row:
    case: Case
    figures: dict = field(default_factory=dict)
    error: str = None
    startup: dict = field(default_factory=dict)
    startup_errors: dict = field(default_factory=dict)
    reasons: list = field(default_factory=list)


def case_name(process, temp, vdd, passives):
    side = "cold" if temp < 0 else "hot"
    supply = f"{vdd:.1f}".replace(".", "v")
    return f"{process}_{side}_{supply}_{passives}"


def cases():
    return [
        Case(case_name(process, temp, vdd, passives), process, temp, vdd, passives, passives)
        for process in PROCESSES
        for temp in TEMPERATURES
        for vdd in SUPPLIES
        for passives in PASSIVES
    ]


def read_limits(path=LIMITS_FILE):
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
        return {
            "vref": Limit("VREF", float(rows["vref"]["min"]), "min", "V"),
            "iq_na": Limit("supply current", float(rows["iq"]["max"]), "max", "nA"),
            "headroom_ut": Limit("buffer input drain-source voltage", INPUT_VDS_UT, "min", "UT"),
            "startup_vdd": Limit("start-up after a VDD step", float(rows["startup_vdd"]["max"]), "max", "us"),
            "startup_en": Limit("start-up after an EN step", float(rows["startup_en"]["max"]), "max", "us"),
        }
    except FileNotFoundError:
        raise CrossingsError(f"no limits file {path}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CrossingsError(f"{path} does not give the vref, iq, startup_vdd and startup_en rows ({error!r})") from None


def extract(config=CONFIG, cell=CELL, netlist=NETLIST):
    started = time.time()
    result = subprocess.run(["signoff", "extract", config, cell], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        said = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise CrossingsError(f"signoff extract {config} {cell} exited {result.returncode}: " + " / ".join(said))

    # Refuse a netlist older than this extraction, as a failed extraction may leave the last one in place.
    check_netlist(netlist)
    if Path(netlist).stat().st_mtime < started - 1:
        raise CrossingsError(f"{netlist} is older than the extraction that should have written it")
    return Path(netlist)


def check_netlist(path, cell=CELL):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CrossingsError(f"no extracted netlist {path} ({error.strerror}); run make views and signoff extract {CONFIG} {cell}") from None
    header = next((line.split() for line in text.splitlines() if line.lower().startswith(".subckt")), None)
    if header is None or header[1] != cell or tuple(header[2:]) != PORTS:
        raise CrossingsError(f"{path} has no .subckt {cell} {' '.join(PORTS)}")
    nets = set(text.split())
    missing = [net for net in INNER_NETS if net not in nets]
    if missing:
        raise CrossingsError(f"{path} has no net {', '.join(missing)}, which the headroom figure reads")
    return path


def job(case, kind, circuit, control, netlist, folder=FOLDER, measures=()):
    return dict(
        circuit=circuit, control=control, folder=Path(folder) / kind / case.name,
        corner=case.process, temp=case.temp, seed=SEED, options=OPTIONS, params={"vdd": case.vdd},
        includes=[netlist], res=case.res, cap=case.cap, measures=measures,
    )


def attempt(work):
    try:
        return ngspice.run(**work), None
    except (ngspice.SimulationError, StartupError) as error:
        return None, str(error)


def run_jobs(jobs, workers=None):
    """Run every deck and return each one's figures or its error, so that one failure does not hide the rest."""
    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(attempt, jobs))


def operating_point(values, case):
    missing = [name for name in OP_MEASURES if name not in values or not math.isfinite(values[name])]
    if missing:
        raise CrossingsError(f"the op bench at {case.name} gave no {', '.join(missing)}")
    ut = thermal_voltage(case.temp)
    return {
        "vref": values["vref"],
        "iq_na": values["iq_na"],
        "vds_p_ut": values["vds_p"] / ut,
        "vds_n_ut": values["vds_n"] / ut,
        "headroom_ut": min(values["vds_p"], values["vds_n"]) / ut,
    }


def assess(case, outcome):
    values, error = outcome
    row = Row(case)
    if error is None:
        try:
            row.figures = operating_point(values, case)
        except CrossingsError as failure:
            row.error = str(failure)
    else:
        row.error = error
    return row


def number(value, unit, digits=4):
    return f"{value:.{digits}g} {unit}"


def reasons(row, limits):
    if row.error:
        return ["the op bench gave no figures"]
    found = []
    for key in ("vref", "iq_na", "headroom_ut"):
        limit = limits[key]
        value = row.figures[key]
        if not limit.met(value):
            found.append(f"{limit.figure} {number(value, limit.unit)}, past its limit of {number(limit.value, limit.unit)}")
        elif limit.near(value):
            found.append(f"{limit.figure} {number(value, limit.unit)}, within {NEAR:.0%} of its limit of {number(limit.value, limit.unit)}")
    return found


def op_met(row, limits):
    return row.error is None and all(limits[key].met(row.figures.get(key)) for key in ("vref", "iq_na", "headroom_ut"))


def startup_met(row, limits):
    return all(name in row.startup and limits[name].met(row.startup[name]) for name in START_UP)


def case_met(row, limits):
    return op_met(row, limits) and startup_met(row, limits)


def slowest_case(rows, name):
    timed = [row for row in rows if name in row.startup]
    if not timed:
        return None
    return max(timed, key=lambda row: row.startup[name])


def slowest_text(rows):
    sentences = []
    for name, step in (("startup_vdd", "a VDD step"), ("startup_en", "an EN step")):
        row = slowest_case(rows, name)
        if row is None:
            sentences.append(f"No case gave a start-up time after {step}.")
            continue
        timed = sum(name in other.startup for other in rows)
        only = "" if timed == len(rows) else f", though only {timed} of {len(rows)} cases gave a time"
        sentences.append(f"The slowest case after {step} is {row.case.name}, at {row.startup[name]:.1f} us{only}.")
    return " ".join(sentences)


def stamp(target="crossings"):
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise CrossingsError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain").splitlines() if line.strip()]
    tree = f"with uncommitted changes in {', '.join(changed)}" if changed else "with a clean tree"
    try:
        output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except FileNotFoundError:
        raise CrossingsError("ngspice is not on PATH") from None
    version = next((line.strip("* ").split(" :")[0] for line in output.splitlines() if "ngspice-" in line), None)
    if version is None:
        raise CrossingsError("ngspice -v names no version")
    how = f"`make {target}`" if "MAKELEVEL" in os.environ else "characterise/crossings.py run outside make"
    return f"{how} at commit {commit} {tree}, with {version}"


def mark(met):
    return "met" if met else "MISSED"


def report(rows, limits, run, netlist=NETLIST):
    missed = [row for row in rows if not case_met(row, limits)]
    failed = [row for row in rows if row.error or row.startup_errors]
    lines = [
        "<!-- Generated by characterise/crossings.py through make crossings. Do not edit. -->",
        "# lvref corner crossings",
        "",
        "## The run",
        "",
        f"This report comes from {run}. It judges the signed-off lvref, the buffered gate, on the flat netlist that "
        f"`signoff extract {CONFIG} {CELL}` wrote to {netlist.relative_to(ROOT)} in the same run. Every figure below is from that run.",
        "",
        f"The op bench ran at every process corner of the kit ({', '.join(PROCESSES)}), at -40 C and 85 C, at 1.0 V and 1.8 V, "
        f"and with R and C both high and both low, {len(rows)} cases in all. Each run used one ngspice thread, seed {SEED} and gmin=1e-15. "
        "Both start-up benches then ran at every case, whatever its operating point, and a case is met only when its operating point "
        "and both start-up times meet their limits.",
        "",
        f"{len(rows) - len(missed)} of {len(rows)} cases met every limit. "
        + (f"{len(failed)} cases had a run that failed." if failed else "No run failed."),
        "",
        "## Limits",
        "",
        "| Figure | Limit | From |",
        "|---|---|---|",
        f"| VREF | {limits['vref'].text()} | row vref of signoff/lvref.limits.toml |",
        f"| supply current, EN high | {limits['iq_na'].text()} | row iq |",
        f"| headroom, the lesser drain-source voltage of the buffer's two input devices in thermal voltages | {limits['headroom_ut'].text()} | budget of the design note \"lvref with the buffered gate\" |",
        f"| start-up after a VDD step | {limits['startup_vdd'].text()} | row startup_vdd |",
        f"| start-up after an EN step | {limits['startup_en'].text()} | row startup_en |",
        "",
        "The design note budgets the headroom at 1.0 V only. We judge it at 1.8 V as well, where it is larger.",
        "",
        "## Operating point",
        "",
        "| Case | Process | Temperature | VDD | R and C | VREF | supply current | input p, drain-source | input n, drain-source | Met |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        case = row.case
        head = f"| {case.name} | {case.process} | {case.temp:g} C | {case.vdd:.1f} V | {case.res} |"
        if row.error:
            lines.append(f"{head} run failed | | | | MISSED |")
            continue
        figures = row.figures
        lines.append(
            f"{head} {figures['vref']:.4f} V | {figures['iq_na']:.1f} nA | {figures['vds_p_ut']:.1f} UT | {figures['vds_n_ut']:.1f} UT | {mark(op_met(row, limits))} |"
        )

    lines += [
        "",
        "## Start-up",
        "",
        f"The second column names the operating-point figures that lie within {NEAR:.0%} of their limit or beyond it.",
        "",
        "| Case | Near a limit | after a VDD step | after an EN step | Met |",
        "|---|---|---|---|---|",
    ]
    for row in rows:
        times = [f"{row.startup[name]:.1f} us" if name in row.startup else "run failed" for name in START_UP]
        lines.append(f"| {row.case.name} | {', and '.join(row.reasons)} | {' | '.join(times)} | {mark(startup_met(row, limits))} |")
    lines += ["", slowest_text(rows), ""]
    lines.append(
        "The crossings run no other bench. TC, line regulation, minimum VDD, the EN-low rows and the restart benches stand at the ten corners of the sign-off only."
    )

    if failed:
        lines += ["", "## Failed runs", ""]
        for row in failed:
            if row.error:
                lines.append(f"- op at {row.case.name}: {row.error}")
            for name, error in row.startup_errors.items():
                lines.append(f"- {name} at {row.case.name}: {error}")
    return "\n".join(lines) + "\n"


def crossings(netlist, limits, workers=None, folder=FOLDER):
    ngspice.fresh_folder(folder)
    op_circuit, op_control = bench("op", cell=CELL)
    all_cases = cases()
    op_jobs = [job(case, "op", op_circuit, op_control + HEADROOM_CONTROL, netlist, folder, OP_MEASURES) for case in all_cases]
    rows = [assess(case, outcome) for case, outcome in zip(all_cases, run_jobs(op_jobs, workers))]

    for row in rows:
        row.reasons = reasons(row, limits)

    # start-up at every case
    jobs, keys = [], []
    for name in START_UP:
        circuit, control = bench(name, cell=CELL)
        for row in rows:
            keys.append((row, name))
            jobs.append(job(row.case, name, circuit, control, netlist, folder, ("t_settle_us",)))
    for (row, name), (values, error) in zip(keys, run_jobs(jobs, workers)):
        if error is None:
            try:
                row.startup[name] = settle_time(values, f"{name} at {row.case.name}")
            except StartupError as failure:
                error = str(failure)
        if error is not None:
            row.startup_errors[name] = error
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=REPORT)
    parser.add_argument("--workers", type=int)
    arguments = parser.parse_args()

    try:
        limits = read_limits()
        run = stamp()
        netlist = extract()
        rows = crossings(netlist, limits, arguments.workers)
    except (CrossingsError, StartupError, ngspice.SimulationError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    text = report(rows, limits, run)
    arguments.output.write_text(text)
    print(text)
    missed = [row.case.name for row in rows if not case_met(row, limits)]
    if missed:
        print(f"crossings: {len(missed)} of {len(rows)} cases missed a limit or had a failed run: {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
