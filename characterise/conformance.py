"""lvref benches held to their specification rows, and its sizes to the pair study's choice."""

import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = Path("signoff/lvref.limits.toml")
CONFIGURATION = Path("signoff/lvref.toml")
DECKS = Path("benches/lvref")
PARAMETERS = Path("params/lvref.toml")
STUDY = Path("doc/lvref_study.md")
STUDY_SIZES = re.compile(r"^Chosen sizes for the parameter file:\n+```toml\n(.*?)\n```", re.MULTILINE | re.DOTALL)
HELD = ("m1", "m2")
BUFFERED = Path("params/lvref_buffered.toml")
STARTUP = Path("doc/lvref_startup.md")
STARTUP_SIZES = re.compile(r"^The parameter file as this run read it:\n+```toml\n(.*?)\n```", re.MULTILINE | re.DOTALL)

# Hold the temperature sweep to 1 C steps, since one coarse step hides the TC (design review L4).
TEMPERATURE_STEP_MAX = 1.0
TOLERANCE = 1e-9

# EN of each deck, and the row whose words give its ramp, load, band and read time
ROLES = {
    "op": {"en": "high"},
    "supply": {"en": "high"},
    "temp": {"en": "high"},
    "line": {"en": "high"},
    "off": {"en": "low"},
    "startup_vdd": {"en": "stepped", "stepped": "vdd", "row": "startup_vdd"},
    "startup_en": {"en": "stepped", "stepped": "en", "row": "startup_en"},
    "restart_vdd": {"en": "stepped", "stepped": "vdd", "row": "startup_vdd"},
    "restart_vdd_long": {"en": "stepped", "stepped": "vdd", "row": "startup_vdd"},
    "restart_en": {"en": "stepped", "stepped": "en", "row": "startup_en"},
    "disable": {"en": "stepped", "stepped": "en", "row": "disable_vref"},
}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class ConformanceError(ValueError):
    pass


def number(text, vdd, where):
    text = text.strip().lower()
    if text == "{vdd}":
        return vdd
    match = NUMBER.match(text)
    if not match:
        raise ConformanceError(f"{where}: cannot read {text!r} as a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def same(first, second):
    return abs(first - second) <= TOLERANCE * max(abs(first), abs(second))


@dataclass(frozen=True)
class Stated:
    temperature: tuple
    line: tuple
    vmin_fraction: float
    supply_end: float
    ramp: dict
    load: dict
    band: dict
    read_after: float


def read_toml(root, path, text=None):
    try:
        return tomllib.loads((root / path).read_text() if text is None else text)
    except FileNotFoundError:
        raise ConformanceError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise ConformanceError(f"{path}: not valid TOML ({error})") from None


def about(rows, name, path):
    row = rows.get(name)
    if row is None:
        raise ConformanceError(f"{path}: no row {name}")
    return row.get("about", "")


def find(pattern, text, path, name, what):
    match = re.search(pattern, text)
    if not match:
        raise ConformanceError(f"{path}: row {name} states no {what} (its words are {text!r})")
    return match.groups()


def stated(root):
    """The stimulus and measures that the rows state, in volts, seconds, farads and fractions."""
    rows = {}
    for path in (LIMITS, CONFIGURATION):
        for row in read_toml(root, path).get("spec", []):
            rows[row.get("name")] = dict(row, file=path)

    def words(name):
        return about(rows, name, rows.get(name, {}).get("file", LIMITS)), rows.get(name, {}).get("file", LIMITS)

    text, path = words("tc")
    low, high = find(r"(-?\d+(?:\.\d+)?) C to (-?\d+(?:\.\d+)?) C", text, path, "tc", "temperature range")
    temperature = (float(low), float(high))

    text, path = words("line")
    low, high = find(r"VDD from (\d+(?:\.\d+)?) V to (\d+(?:\.\d+)?) V", text, path, "line", "supply range")
    line = (float(low), float(high))

    text, path = words("vmin")
    fraction, end = find(r"(\d+(?:\.\d+)?)% of its value at VDD = (\d+(?:\.\d+)?) V", text, path, "vmin", "fraction and supply")

    ramp, load, band = {}, {}, {}
    for name in ("startup_vdd", "startup_en"):
        text, path = words(name)
        (ramp[name],) = find(r"stepped in (\d+(?:\.\d+)?) us", text, path, name, "ramp time")
        (load[name],) = find(r"(\d+(?:\.\d+)?) pF load", text, path, name, "load")
        (band[name],) = find(r"within (\d+(?:\.\d+)?)% of final", text, path, name, "settling band")
    text, path = words("disable_vref")
    (read_after,) = find(r"(\d+(?:\.\d+)?) us after EN has fallen", text, path, "disable_vref", "read time")
    (load["disable_vref"],) = find(r"(\d+(?:\.\d+)?) pF load", text, path, "disable_vref", "load")
    text, path = words("off_vref")
    (load["off_vref"],) = find(r"(\d+(?:\.\d+)?) pF load", text, path, "off_vref", "load")

    return Stated(
        temperature=temperature,
        line=line,
        vmin_fraction=float(fraction) / 100,
        supply_end=float(end),
        ramp={name: float(value) * 1e-6 for name, value in ramp.items()},
        load={name: float(value) * 1e-12 for name, value in load.items()},
        band={name: float(value) / 100 for name, value in band.items()},
        read_after=float(read_after) * 1e-6,
    )


def ports(root):
    data = read_toml(root, CONFIGURATION)
    cells = [cell for cell in data.get("cell", []) if cell.get("name") == "lvref"]
    if len(cells) != 1:
        raise ConformanceError(f"{CONFIGURATION}: no single [[cell]] lvref")
    return cells[0]["ports"].split()


@dataclass
class Deck:
    name: str
    nets: dict
    sources: dict = field(default_factory=dict)
    capacitors: list = field(default_factory=list)
    control: list = field(default_factory=list)


def parse(path, names, vdd):
    """The deck's cell nets by port name, its sources and capacitors, and its control lines."""
    lines = path.read_text().splitlines()
    if ".control" not in lines or ".endc" not in lines:
        raise ConformanceError(f"{path}: no .control section")
    start, end = lines.index(".control"), lines.index(".endc")
    deck = Deck(path.stem, {})
    for number_of_line, line in enumerate(lines[1:start], start=2):
        words = line.split()
        where = f"{path}:{number_of_line}"
        if not words or line.startswith("*") or words[0].startswith("."):
            continue
        kind = words[0][0].lower()
        if kind == "x":
            if words[-1] != "lvref" or len(words) != len(names) + 2:
                raise ConformanceError(f"{where}: the cell is not instantiated with its {len(names)} ports")
            deck.nets = dict(zip(names, (word.lower() for word in words[1:-1])))
        elif kind == "v":
            deck.sources[words[1].lower()] = source(words, vdd, where)
        elif kind == "c":
            if len(words) != 4:
                raise ConformanceError(f"{where}: cannot read the capacitor {line!r}")
            deck.capacitors.append((words[1].lower(), words[2].lower(), number(words[3], vdd, where)))
        elif kind not in "ei":
            raise ConformanceError(f"{where}: no rule for the element {words[0]!r}")
    if not deck.nets:
        raise ConformanceError(f"{path}: the deck instantiates no lvref")
    deck.control = [line.strip() for line in lines[start + 1 : end]]
    return deck


@dataclass(frozen=True)
class Source:
    negative: str
    dc: float
    points: tuple


def source(words, vdd, where):
    if len(words) < 4:
        raise ConformanceError(f"{where}: cannot read the source {' '.join(words)!r}")
    text = " ".join(words[3:]).lower()
    points = ()
    pwl = re.search(r"pwl\s*\(([^)]*)\)", text)
    if pwl:
        values = [number(value, vdd, where) for value in pwl[1].replace(",", " ").split()]
        if len(values) < 4 or len(values) % 2:
            raise ConformanceError(f"{where}: a pwl needs pairs of time and value")
        points = tuple(zip(values[::2], values[1::2]))
        text = text[: pwl.start()]
    words_left = text.split()
    if words_left[:1] == ["dc"]:
        words_left = words_left[1:]
    if len(words_left) != 1:
        raise ConformanceError(f"{where}: cannot read the source's DC value from {text!r}")
    return Source(words[2].lower(), number(words_left[0], vdd, where), points)


def ramps(points):
    """Durations of every change of value in a pwl, with the values it moves between."""
    return [(second[0] - first[0], first[1], second[1]) for first, second in zip(points, points[1:]) if not same(first[1], second[1])]


def control_line(deck, pattern, what):
    found = [re.match(pattern, line, re.IGNORECASE) for line in deck.control]
    found = [match for match in found if match]
    if len(found) != 1:
        raise ConformanceError(f"{deck.name}: {len(found)} lines of {what} in the control section, not one")
    return found[0]


def sweep(deck, variable, vdd):
    match = control_line(deck, rf"^dc\s+{variable}\s+(\S+)\s+(\S+)\s+(\S+)$", f"a dc sweep of {variable}")
    return tuple(number(value, vdd, deck.name) for value in match.groups())


def enable_findings(deck, role):
    en, supply, ground = deck.nets["EN"], deck.nets["VDD"], deck.nets["VSS"]
    driven = deck.sources.get(en)
    supply_source = deck.sources.get(supply)
    if role["en"] == "high":
        if en == supply and not (supply_source and supply_source.points):
            return []
        if driven and not driven.points and driven.dc > 0 and same(driven.dc, supply_source.dc if supply_source else -1):
            return []
        return [f"{deck.name}: EN must be high, tied to a steady VDD"]
    if role["en"] == "low":
        if en == ground or en == "0":
            return []
        if driven and not driven.points and same(driven.dc, 0.0):
            return []
        return [f"{deck.name}: EN must be low"]
    stepped = supply_source if role["stepped"] == "vdd" else driven
    if role["stepped"] == "vdd" and en != supply:
        return [f"{deck.name}: EN must be tied to VDD, which steps"]
    if stepped is None or not stepped.points:
        return [f"{deck.name}: {role['stepped'].upper()} must be stepped by a pwl"]
    return []


def ramp_findings(deck, stated):
    """Every change of VDD or EN takes the ramp time of the row that steps it."""
    rows = {deck.nets["VDD"]: "startup_vdd", deck.nets["EN"]: "startup_en"}
    findings = []
    for node, driven in deck.sources.items():
        if driven.points and node not in rows:
            raise ConformanceError(f"{deck.name}: no rule for the pwl on {node}")
        for duration, first, second in ramps(driven.points):
            ramp = stated.ramp[rows[node]]
            if not same(duration, ramp):
                findings.append(
                    f"{deck.name}: {node} moves from {first:g} V to {second:g} V in {duration * 1e6:g} us, not {ramp * 1e6:g} us"
                )
    return findings


def load_findings(deck, load):
    vref, ground = deck.nets["VREF"], deck.nets["VSS"]
    on_vref = [value for first, second, value in deck.capacitors if {first, second} == {vref, ground}]
    if len(on_vref) == 1 and same(on_vref[0], load):
        return []
    return [f"{deck.name}: VREF needs one {load * 1e12:g} pF load to VSS, the deck has {[value * 1e12 for value in on_vref]} pF"]


def deck_findings(deck, stated, vdd):
    role = ROLES.get(deck.name)
    if role is None:
        raise ConformanceError(f"{deck.name}: no rule for this deck")
    findings = enable_findings(deck, role) + ramp_findings(deck, stated)
    row = role.get("row")

    if row in stated.load:
        findings += load_findings(deck, stated.load[row])
    if deck.name == "off":
        findings += load_findings(deck, stated.load["off_vref"])

    if deck.name == "temp":
        start, stop, step = sweep(deck, "temp", vdd)
        if (start, stop) != stated.temperature:
            findings.append(f"temp: the sweep spans {start:g} C to {stop:g} C, not {stated.temperature[0]:g} C to {stated.temperature[1]:g} C")
        if not 0 < step <= TEMPERATURE_STEP_MAX:
            findings.append(f"temp: the sweep steps {step:g} C, more than {TEMPERATURE_STEP_MAX:g} C")
    elif deck.name == "line":
        start, stop, _ = sweep(deck, "vdd", vdd)
        if not (same(start, stated.line[0]) and same(stop, stated.line[1])):
            findings.append(f"line: the sweep spans {start:g} V to {stop:g} V, not {stated.line[0]:g} V to {stated.line[1]:g} V")
    elif deck.name == "supply":
        _, stop, _ = sweep(deck, "vdd", vdd)
        if not same(stop, stated.supply_end):
            findings.append(f"supply: the sweep ends at {stop:g} V, not {stated.supply_end:g} V")
        match = control_line(deck, r"^let\s+vref_target\s*=\s*(\S+)\s*\*\s*vref_full$", "the vmin target")
        fraction = number(match[1], vdd, deck.name)
        if not same(fraction, stated.vmin_fraction):
            findings.append(f"supply: vmin takes {fraction:.0%} of VREF at full supply, not {stated.vmin_fraction:.0%}")
    elif row in ("startup_vdd", "startup_en"):
        match = control_line(deck, r"^let\s+band\s*=\s*(\S+)\s*\*\s*vref_dc$", "the settling band")
        fraction = number(match[1], vdd, deck.name)
        if not same(fraction, stated.band[row]):
            findings.append(f"{deck.name}: the settling band is {fraction:.1%} of final, not {stated.band[row]:.1%}")
    elif deck.name == "disable":
        findings += read_findings(deck, stated, vdd)
    return findings


def read_findings(deck, stated, vdd):
    """The last read of VREF must come the stated time after EN has fallen."""
    driven = deck.sources.get(deck.nets["EN"])
    falls = [point for point, following in zip(driven.points, driven.points[1:]) if following[1] < point[1]]
    if len(falls) != 1:
        return [f"disable: EN must fall once, it falls {len(falls)} times"]
    fall_end = driven.points[driven.points.index(falls[0]) + 1][0]
    reads = [re.match(r"^meas\s+tran\s+\w+\s+find\s+v\(vref\)\s+at\s*=\s*(\S+)$", line, re.IGNORECASE) for line in deck.control]
    times = [number(match[1], vdd, deck.name) for match in reads if match]
    if not times:
        raise ConformanceError("disable: no read of v(vref) at a fixed time")
    delay = max(times) - fall_end
    if not same(delay, stated.read_after):
        return [f"disable: VREF is read {delay * 1e6:g} us after EN has fallen, not {stated.read_after * 1e6:g} us"]
    return []


def check(root=ROOT, vdd=1.8):
    """Findings for every deck under benches/lvref, or ConformanceError where a file cannot be read."""
    root = Path(root)
    rows = stated(root)
    names = ports(root)
    decks = sorted((root / DECKS).glob("*.sp"))
    if not decks:
        raise ConformanceError(f"{DECKS}: no decks")
    findings = []
    for path in decks:
        findings += deck_findings(parse(path, names, vdd), rows, vdd)
    return findings


def size_findings(root=ROOT):
    """Differences between the parameter file's M1 and M2 and the sizes that the committed study chose."""
    root = Path(root)
    try:
        report = (root / STUDY).read_text()
    except FileNotFoundError:
        raise ConformanceError(f"{STUDY}: no such file") from None
    match = STUDY_SIZES.search(report)
    if not match:
        raise ConformanceError(f"{STUDY}: no block of chosen sizes")
    chosen = read_toml(root, STUDY, match[1])
    parameters = read_toml(root, PARAMETERS)
    findings = []
    for role in HELD:
        if role not in chosen:
            raise ConformanceError(f"{STUDY}: the chosen sizes have no [{role}]")
        for key, value in chosen[role].items():
            held = parameters.get(role, {}).get(key)
            if held != value:
                findings.append(f"{PARAMETERS}: [{role}] {key} is {held!r}, the study chose {value!r}")
    return findings


def buffered_findings(root=ROOT):
    """Differences between the buffered gate's parameter file and the sizes of the committed start-up study."""
    root = Path(root)
    try:
        report = (root / STARTUP).read_text()
    except FileNotFoundError:
        raise ConformanceError(f"{STARTUP}: no such file") from None
    match = STARTUP_SIZES.search(report)
    if not match:
        raise ConformanceError(f"{STARTUP}: no block of the sizes it ran")
    studied = read_toml(root, STARTUP, match[1])
    parameters = read_toml(root, BUFFERED)
    findings = []
    for cell in sorted(set(studied) | set(parameters)):
        if cell == "kit":
            continue
        roles = studied.get(cell, {})
        held_roles = parameters.get(cell, {})
        for role in sorted(set(roles) | set(held_roles)):
            for key in sorted(set(roles.get(role, {})) | set(held_roles.get(role, {}))):
                value, held = roles.get(role, {}).get(key), held_roles.get(role, {}).get(key)
                if held != value:
                    findings.append(f"{BUFFERED}: [{cell}.{role}] {key} is {held!r}, the start-up study ran {value!r}")
    return findings


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else ROOT
    try:
        findings = check(root) + size_findings(root) + buffered_findings(root)
    except ConformanceError as error:
        print(f"bench conformance ERROR: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(finding)
    print(f"bench conformance {'FAIL' if findings else 'PASS'}: {len(findings)} findings")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
