"""lvref's roles and the readers of its parameter files."""

from dataclasses import dataclass
from pathlib import Path

from skylayout.params import LENGTH_RANGE, WIDTH_MIN, Device, ParameterError, _device, read_parameter_file

ROLES = {
    "m1": ("nfet_03v3_nvt", "nfet_01v8_lvt"),
    "m2": ("nfet_01v8", "nfet_01v8_lvt"),
    "header": ("pfet_01v8",),
    "pulldown": ("nfet_01v8",),
    "inverter_p": ("pfet_01v8",),
    "inverter_n": ("nfet_01v8",),
}


@dataclass(frozen=True)
class Reference:
    kit: str
    m1: Device
    m2: Device
    header: Device
    pulldown: Device
    inverter_p: Device
    inverter_n: Device

    @property
    def l_ratio(self):
        return self.m1.total_l / self.m2.l


def read_reference(path):
    """The pair study's reference sizes."""
    path = Path(path)
    data = read_parameter_file(path)
    kit = data["kit"]
    devices = {role: _device(role, data.get(role), path, ROLES[role]) for role in ROLES}
    return Reference(kit=kit, **devices)


# Each role names the kit devices it may take, so that a typing slip in the parameter file is refused.
BUFFERED_ROLES = {
    "core": {
        "m1": ("nfet_03v3_nvt",),
        "m2": ("nfet_01v8", "nfet_01v8_lvt"),
        "capacitor": ("cap_mim_m3_1",),
    },
    "powerdown": {
        "inverter_p": ("pfet_01v8",),
        "inverter_n": ("nfet_01v8",),
        "header": ("pfet_01v8",),
        "analog_header": ("pfet_01v8", "pfet_01v8_lvt"),
        "analog_pulldown": ("nfet_01v8",),
        "pulldown": ("nfet_01v8",),
        "core_pulldown": ("nfet_01v8",),
    },
    "buffer": {
        "input": ("nfet_03v3_nvt",),
        "tail": ("nfet_01v8",),
        "source": ("pfet_01v8", "pfet_01v8_lvt"),
        "cascode": ("pfet_01v8", "pfet_01v8_lvt"),
        "mirror": ("nfet_01v8", "nfet_01v8_lvt"),
        "mirror_cascode": ("nfet_03v3_nvt",),
        "clamp": ("nfet_01v8",),
    },
    "bias": {
        "reference": ("pfet_01v8_lvt",),
        "follower": ("nfet_03v3_nvt",),
        "sense": ("nfet_01v8_lvt",),
        "sense_source": ("pfet_01v8_lvt",),
        "tail_source": ("pfet_01v8_lvt",),
        "tail_reference": ("nfet_01v8",),
        "cascode_sink": ("nfet_01v8",),
        "cascode_reference": ("pfet_01v8_lvt",),
        "resistor": ("res_xhigh_po_0p35",),
        "kick": ("pfet_01v8_lvt",),
        "kick_source": ("pfet_01v8_lvt",),
        "kick_capacitor": ("cap_mim_m3_1",),
        "clamp": ("nfet_01v8",),
    },
}
FINGERS = (1, 2)


def _positive(table, key, where, cast=float, default=None):
    value = table.get(key, default)
    if value is None:
        raise ParameterError(f"{where} needs {key}")
    try:
        value = cast(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{where} {key} = {value!r} is not a number") from None
    if value <= 0:
        raise ParameterError(f"{where} {key} = {value} must be positive")
    return value


def _buffered_part(cell, role, table, path):
    where = f"{path}: [{cell}.{role}]"
    if not isinstance(table, dict):
        raise ParameterError(f"{where} is missing")
    device = table.get("device")
    if device not in BUFFERED_ROLES[cell][role]:
        raise ParameterError(f"{where} device {device!r} is not one of {', '.join(BUFFERED_ROLES[cell][role])}")
    part = {"device": device}
    if device.startswith("cap_"):
        part["w"] = _positive(table, "w", where)
        part["l"] = _positive(table, "l", where)
        return part
    if device.startswith("res_"):
        part["segments"] = _positive(table, "segments", where, int)
        part["l"] = _positive(table, "l", where)
        return part
    part["w"] = _positive(table, "w", where)
    part["l"] = _positive(table, "l", where)
    part["units"] = _positive(table, "units", where, int, 1)
    part["fingers"] = _positive(table, "fingers", where, int, 1)
    if part["fingers"] not in FINGERS:
        raise ParameterError(f"{where} fingers = {part['fingers']} is not one of {FINGERS}")
    low, high = LENGTH_RANGE[device]
    if not low <= part["l"] <= high:
        raise ParameterError(f"{where} {device} l = {part['l']} um lies outside the model bins, {low} to {high} um")
    if part["w"] / part["fingers"] < WIDTH_MIN[device]:
        raise ParameterError(f"{where} {device} finger width {part['w'] / part['fingers']:g} um is under {WIDTH_MIN[device]} um")
    return part


def read_buffered(path):
    """Parts of the buffered gate by cell and role, from its parameter file."""
    path = Path(path)
    data = read_parameter_file(path)
    parts = {}
    for cell, roles in BUFFERED_ROLES.items():
        tables = data.get(cell)
        if not isinstance(tables, dict):
            raise ParameterError(f"{path}: [{cell}] is missing")
        unknown = sorted(set(tables) - set(roles))
        if unknown:
            raise ParameterError(f"{path}: [{cell}] has unknown roles {', '.join(unknown)}")
        parts[cell] = {role: _buffered_part(cell, role, tables.get(role), path) for role in roles}
    return parts
