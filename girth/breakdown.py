# Mismatch breakdown of the period's temperature slope

import math
import re
from dataclasses import dataclass

# hierarchy of the reference core inside the breakdown deck
CELL_PATHS = {"scm_wi": "xcore.xwi", "scm_mi": "xcore.xmi", "ota": "xcore.xota", "pmirror": "xcore.xmirror"}

MISMATCH_PARAMETERS = {
    "nfet": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
    "pfet": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
}


class BreakdownError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    drain: str
    gate: str
    source: str
    kind: str
    width: float
    length: float
    fingers: int


@dataclass(frozen=True)
class Share:
    group: str
    units: int
    sigma_mv: float
    slope_per_mv: float
    share_c: float


def read_devices(netlist, cells=tuple(CELL_PATHS)):
    """MOSFETs of the named subcircuits, with their sizes."""
    devices = []
    cell = None
    text = re.sub(r"\n\+", " ", netlist)
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            cell = words[1] if words[1] in cells else None
            continue
        if head == ".ends":
            cell = None
            continue
        if cell is None or not head.startswith("xm"):
            continue
        match = re.match(r"sky130_fd_pr__([np]fet)_01v8$", words[5]) if len(words) > 5 else None
        if not match:
            raise BreakdownError(f"unexpected device line in {cell}: {line.strip()}")
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        try:
            width, length = float(values["w"]), float(values["l"])
            fingers = int(float(values.get("nf", 1)))
        except (KeyError, ValueError):
            raise BreakdownError(f"no size on {cell} {words[0]}") from None
        devices.append(Device(cell, head, words[1], words[2], words[3], match.group(1), width, length, fingers))
    missing = set(cells) - {device.cell for device in devices}
    if missing:
        raise BreakdownError(f"no devices found for {', '.join(sorted(missing))}")
    return devices


def group_of(device):
    """Device group that shares one role: an SCM device, an OTA device, a mirror line or a trim bit."""
    d, g, s = device.drain, device.gate, device.source
    if device.cell == "scm_wi":
        return "wi_m2" if d == g else "wi_m1"
    if device.cell == "scm_mi":
        return "mi_m3" if d == "vx" or d.startswith("m3_") else "mi_m4"
    if device.cell == "ota":
        return "ota_" + re.sub(r"[ab]$", "", device.name[1:])
    if g == "pgate":
        return "core_" + d
    if g == "nbias":
        return "n_diode" if d == "nbias" else "n_" + d
    if g == "mi_gate":
        return "n_cascode_" + d
    if g == "pbias":
        if d == "pbias":
            return "bias_diode"
        for tap in ("ipnp", "icomp", "ishot"):
            if f"{tap}_s" in (d, s):
                return "tap_" + tap
        nodes = f"{d} {s}"
        if "fixed_s" in nodes or re.search(r"\bf\d+_", nodes):
            return "fixed_block"
        bit = re.search(r"\bb(\d)_", nodes)
        if bit:
            return "bit" + bit.group(1)
    if g == "pcas":
        return "cascode_" + d
    return "switch_" + device.name


def unit_sigma(device, coefficients):
    """Threshold sigma of one device, V, as the kit draws it."""
    area = device.width * device.length
    sigma = coefficients[device.kind] / math.sqrt(area)
    if device.kind == "nfet":
        sigma *= ((0.008 * 8 / device.length + 0.992) * (0.035 * 7 / device.width + 0.965)
                  * (0.001 * 56 / area + 0.999))
    return sigma


def read_coefficients(models_global):
    found = {}
    for kind, name in MISMATCH_PARAMETERS.items():
        match = re.search(r"\b%s\s*=\s*([0-9.eE+-]+)" % re.escape(name), models_global)
        if not match:
            raise BreakdownError(f"no {name} in the kit's global parameters")
        found[kind] = float(match.group(1))
    return found


def log_ratio(hot, cold):
    """ln of the 70 to 27 degC period ratio, from V_EB and the ramp current at each temperature."""
    for point in (hot, cold):
        if not (point["veb"] > 0 and point["iramp"] > 0):
            raise BreakdownError(f"operating point without ramp current or V_EB: {point}")
    return math.log((hot["veb"] / hot["iramp"]) / (cold["veb"] / cold["iramp"]))


def shares(groups, points, step, slope_per_k):
    """Each group's sigma of the 70 degC reading, from runs with every unit shifted by +step and -step.

    points[group][sign][temperature] holds veb and iramp; a group's units are drawn apart, so its
    share is |d ln r / dV| sigma_unit / sqrt(units) over the reading's slope."""
    if not slope_per_k < 0:
        raise BreakdownError("the period must fall with temperature")
    rows = []
    for group, sigmas in groups.items():
        try:
            up = log_ratio(points[group]["+"][70], points[group]["+"][27])
            down = log_ratio(points[group]["-"][70], points[group]["-"][27])
        except KeyError:
            raise BreakdownError(f"no runs for group {group}") from None
        slope = (up - down) / (2 * step)
        sigma = math.sqrt(sum(s * s for s in sigmas)) / len(sigmas)
        share = abs(slope) * sigma / abs(slope_per_k)
        rows.append(Share(group, len(sigmas), 1e3 * sigmas[0], 1e-3 * slope / abs(slope_per_k), share))
    return sorted(rows, key=lambda row: -row.share_c)


def total(rows):
    return math.sqrt(sum(row.share_c ** 2 for row in rows))
