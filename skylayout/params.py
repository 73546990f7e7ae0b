"""Parameter files shared by the netlist and layout generators."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = ("sky130",)

# Length ranges in um that the kit's model bins cover.
LENGTH_RANGE = {
    "nfet_03v3_nvt": (0.5, 0.9),
    "nfet_01v8": (0.15, 20.0),
    "nfet_01v8_lvt": (0.15, 20.0),
    "pfet_01v8": (0.15, 20.0),
    "pfet_01v8_lvt": (0.35, 20.0),
}
WIDTH_MIN = {
    "nfet_03v3_nvt": 0.42,
    "nfet_01v8": 0.42,
    "nfet_01v8_lvt": 0.42,
    "pfet_01v8": 0.42,
    "pfet_01v8_lvt": 0.42,
}

class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    role: str
    device: str
    w: float
    l: float
    units: int = 1

    @property
    def total_w(self):
        return self.w * self.units

    @property
    def total_l(self):
        return self.l * self.units


def _device(role, table, path, allowed):
    if not isinstance(table, dict):
        raise ParameterError(f"{path}: [{role}] is missing")
    name = table.get("device")
    if name not in allowed:
        raise ParameterError(f"{path}: [{role}] device {name!r} is not one of {', '.join(allowed)}")
    try:
        w = float(table["w"])
        l = float(table["l"])
    except (KeyError, TypeError, ValueError) as error:
        raise ParameterError(f"{path}: [{role}] needs numbers w and l ({error})") from None
    units = table.get("units", 1)
    if isinstance(units, bool) or not isinstance(units, int):
        raise ParameterError(f"{path}: [{role}] units must be a whole number, not {units!r}")
    low, high = LENGTH_RANGE[name]
    if not low <= l <= high:
        raise ParameterError(f"{path}: [{role}] {name} l = {l} um lies outside the model bins, {low} to {high} um")
    if w < WIDTH_MIN[name]:
        raise ParameterError(f"{path}: [{role}] {name} w = {w} um is under {WIDTH_MIN[name]} um")
    if units < 1:
        raise ParameterError(f"{path}: [{role}] needs at least one unit")
    return Device(role, name, w, l, units)


def read_parameter_file(path):
    """A parameter file's tables, with its kit checked."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such parameter file") from None
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: not valid TOML ({error})") from None
    kit = data.get("kit")
    if kit not in KITS:
        raise ParameterError(f"{path}: kit {kit!r} is not one of {', '.join(KITS)}")
    return data


ARRANGEMENTS = ("interdigitated", "centroid")
CENTROIDS = ("exact", "best")
ORDERS = ("ABBA", "ABAB")


@dataclass(frozen=True)
class PairInstance:
    name: str
    device: Device
    arrangement: str
    rows: int
    order: str
    centroid: str = "exact"

    @property
    def units(self):
        return self.device.units


def _pair(name, table, path):
    device = _device(name, table, path, allowed=tuple(LENGTH_RANGE))
    arrangement = table.get("arrangement")
    if arrangement not in ARRANGEMENTS:
        raise ParameterError(f"{path}: [{name}] arrangement {arrangement!r} is not one of {', '.join(ARRANGEMENTS)}")
    order = table.get("order", "ABBA")
    if order not in ORDERS:
        raise ParameterError(f"{path}: [{name}] order {order!r} is not one of {', '.join(ORDERS)}")
    rows = table.get("rows", 1)
    if isinstance(rows, bool) or not isinstance(rows, int):
        raise ParameterError(f"{path}: [{name}] rows must be a whole number, not {rows!r}")
    if arrangement == "interdigitated" and rows != 1:
        raise ParameterError(f"{path}: [{name}] an interdigitated pair has one row, not {rows}")
    if arrangement == "centroid" and rows < 2:
        raise ParameterError(f"{path}: [{name}] a common-centroid pair needs at least two rows")
    return PairInstance(name, device, arrangement, rows, order, _centroid(name, table, path))


def _centroid(name, table, path):
    centroid = table.get("centroid", "exact")
    if centroid not in CENTROIDS:
        raise ParameterError(f"{path}: [{name}] centroid {centroid!r} is not one of {', '.join(CENTROIDS)}")
    return centroid


RESISTOR_WIDTH = {
    "res_xhigh_po_0p35": 0.35,
    "res_xhigh_po_0p69": 0.69,
    "res_xhigh_po_1p41": 1.41,
    "res_xhigh_po_2p85": 2.85,
    "res_xhigh_po_5p73": 5.73,
}
RESISTOR_LENGTH_MIN = 0.5
CONNECTIONS = ("series", "parallel")
CAPACITOR_SIDE = (2.0, 30.0)


@dataclass(frozen=True)
class MirrorInstance:
    name: str
    device: Device
    ratio: int
    arrangement: str
    rows: int
    order: str
    centroid: str = "exact"

    @property
    def units(self):
        return self.device.units


@dataclass(frozen=True)
class ResistorInstance:
    name: str
    device: str
    w: float
    l: float
    units: int
    connection: str
    rows: int
    centroid: str = "exact"


@dataclass(frozen=True)
class CapacitorInstance:
    name: str
    device: str
    w: float
    l: float
    units: int
    rows: int


def _whole(name, table, key, path, default=None, least=1):
    value = table.get(key, default)
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{path}: [{name}] {key} must be a whole number, not {value!r}")
    if value < least:
        raise ParameterError(f"{path}: [{name}] {key} must be at least {least}, not {value}")
    return value


def _number(name, table, key, path):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{path}: [{name}] needs a number {key}, not {value!r}")
    return float(value)


def _mirror(name, table, path):
    pair = _pair(name, table, path)
    ratio = _whole(name, table, "ratio", path)
    return MirrorInstance(name, pair.device, ratio, pair.arrangement, pair.rows, pair.order, pair.centroid)


def _resistor(name, table, path):
    device = table.get("device")
    if device not in RESISTOR_WIDTH:
        raise ParameterError(f"{path}: [{name}] device {device!r} is not one of {', '.join(RESISTOR_WIDTH)}")
    w, l = _number(name, table, "w", path), _number(name, table, "l", path)
    if abs(w - RESISTOR_WIDTH[device]) > 1e-9:
        raise ParameterError(f"{path}: [{name}] {device} is drawn {RESISTOR_WIDTH[device]} um wide, not {w} um")
    if l < RESISTOR_LENGTH_MIN:
        raise ParameterError(f"{path}: [{name}] l = {l} um is under {RESISTOR_LENGTH_MIN} um")
    connection = table.get("connection", "series")
    if connection not in CONNECTIONS:
        raise ParameterError(f"{path}: [{name}] connection {connection!r} is not one of {', '.join(CONNECTIONS)}")
    units = _whole(name, table, "units", path)
    rows = _whole(name, table, "rows", path, default=1)
    return ResistorInstance(name, device, w, l, units, connection, rows, _centroid(name, table, path))


def _capacitor(name, table, path):
    device = table.get("device")
    if device != "cap_mim_m3_1":
        raise ParameterError(f"{path}: [{name}] device {device!r} is not cap_mim_m3_1")
    w, l = _number(name, table, "w", path), _number(name, table, "l", path)
    low, high = CAPACITOR_SIDE
    for key, value in (("w", w), ("l", l)):
        if not low <= value <= high:
            raise ParameterError(f"{path}: [{name}] {key} = {value} um lies outside the kit's {low} to {high} um")
    units = _whole(name, table, "units", path)
    rows = _whole(name, table, "rows", path, default=2)
    return CapacitorInstance(name, device, w, l, units, rows)


KINDS = (("pair_", _pair), ("mirror", _mirror), ("res_", _resistor), ("mim_", _capacitor))


def read_primitives(path):
    """The primitives' test instances, by name."""
    path = Path(path)
    data = read_parameter_file(path)
    instances = {}
    for name, table in data.items():
        if name == "kit":
            continue
        if not isinstance(table, dict):
            raise ParameterError(f"{path}: {name} must be a table")
        reader = next((reader for prefix, reader in KINDS if name.startswith(prefix)), None)
        if reader is None:
            prefixes = ", ".join(prefix for prefix, _ in KINDS)
            raise ParameterError(f"{path}: [{name}] is no known test instance; names start with {prefixes}")
        instances[name] = reader(name, table, path)
    if not instances:
        raise ParameterError(f"{path}: no test instances")
    return instances
