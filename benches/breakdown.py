#!/usr/bin/env python3
# Mismatch breakdown bench

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from girth.breakdown import (BreakdownError, CELL_PATHS, group_of, read_coefficients, read_devices,  # noqa: E402
                             shares, total, unit_sigma)
from girth.spice import ANALOG, BenchError, environment, header_at, simulate  # noqa: E402

STEP = 1e-3
TEMPERATURES = (27, 70)
PARALLEL_RUNS = 2

# hold current left after two Newton steps, against about 100 nA in the core
HOLD_LIMIT = 20e-12

# The core with its start-up, the pnp on the untrimmed tap and the comparator on icomp. The ramp
# tap is held at a mid-ramp level, and the gate line is held at its running level through a large
# inductor found as in the loop bench, so that every shifted run keeps the running point.
DECK = """* GIRTH mismatch breakdown {label}
{header}
.include {netlist}
.include {analog}
.options num_threads=1
vdd VDDA 0 {{vdd}}
vss VSSA 0 0
vhi hi 0 {{vdd}}
rt0 VSSA trim0 10k
rt1 VSSA trim1 10k
rt2 VSSA trim2 10k
rt3 VSSA trim3 10k
rt4 hi trim4 10k
ren hi en 10k
xcore VDDA VSSA pgate pgate pbias pcas nbias mi_gate wi_gate trim0 trim1 trim2 trim3 trim4 iramp ipnp icomp ishot
+ girth_core
xstart VDDA VSSA en pgate pbias pcas nbias mi_gate wi_gate startup
vramp iramp 0 0.3
xpnp veb VSSA pnp_ref
vipnp ipnp veb 0
vmid mid 0 0.3
xcomp VDDA VSSA en mid veb icomp trip comparator
vshot ishot 0 1.0
vhold VDDA hold 1.0
lhold hold pgate 1e12
.control
dc vhold 1.3 0.7 -5m
meas dc hold_level when i(vhold)=0 cross=1

* slope of the hold current, for Newton steps of the hold level in each run
set hold_text = "$&hold_level"
let probe_level = hold_level + 1m
alter vhold = $&probe_level
op
set probe_text = "$&i(vhold)"
alter vhold = $hold_text
op
let hold_slope = ($probe_text - i(vhold)) / 1m
set slope_text = "$&hold_slope"
{runs}
.endc
.end
"""

RUN = """{alters}
alter vhold = $hold_text
op
let level = $hold_text - i(vhold) / $slope_text
set level_text = "$&level"
alter vhold = $&level
op
let level = $level_text - i(vhold) / $slope_text
alter vhold = $&level
op
echo "{tag}_iramp = $&i(vramp)"
echo "{tag}_veb = $&v(veb)"
echo "{tag}_hold = $&i(vhold)"
"""


def group_devices(netlist, coefficients):
    groups = {}
    for device in read_devices(netlist):
        instance = "@m.%s.%s.msky130_fd_pr__%s_01v8[delvto]" % (CELL_PATHS[device.cell], device.name, device.kind)
        groups.setdefault(group_of(device), []).append((instance, unit_sigma(device, coefficients)))
    return groups


def alters(units, value):
    return "\n".join(f"alter {instance} = {value:g}" for instance, _ in units)


def run_chunk(workdir, netlist, temperature, index, names, groups):
    runs = []
    if index == 0:
        runs.append(RUN.format(alters="", tag="nominal"))
    for name in names:
        for sign, value in (("p", STEP), ("m", -STEP)):
            runs.append(RUN.format(alters=alters(groups[name], value), tag=f"{name}_{sign}"))
            runs.append(alters(groups[name], 0))
    deck = Path(workdir) / f"breakdown_{temperature}c_{index}.sp"
    deck.write_text(DECK.format(label=f"{temperature} degC part {index}", header=header_at(temperature),
                                netlist=netlist, analog=ANALOG, runs="\n".join(runs)))
    text = simulate(deck, "breakdown")
    return {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", text, re.MULTILINE)}


def collect(values, groups, temperature, points):
    for name in ["nominal", *groups]:
        for sign in (("+",) if name == "nominal" else ("+", "-")):
            tag = name if name == "nominal" else f"{name}_{'p' if sign == '+' else 'm'}"
            try:
                point = {"iramp": values[f"{tag}_iramp"], "veb": values[f"{tag}_veb"]}
                hold = values[f"{tag}_hold"]
            except KeyError:
                raise BenchError(f"run {tag} at {temperature} degC printed no operating point") from None
            if abs(hold) > HOLD_LIMIT:
                raise BenchError(f"run {tag} at {temperature} degC left {hold:.3g} A in the gate-line hold")
            points.setdefault(name, {}).setdefault(sign, {})[temperature] = point


def main():
    # The shifts are written as absolute threshold offsets, which hold only where the kit's corner adds none.
    if environment("SIGNOFF_CORNER") != "tt_027C_1v80":
        raise BenchError("the breakdown runs at tt_027C_1v80 only")
    workdir = environment("SIGNOFF_DIR")
    netlist = Path(environment("SIGNOFF_NETLIST"))
    header = environment("SIGNOFF_HEADER")
    models = re.search(r"^\.include\s+(\S*models_global\.spice)", Path(header).read_text(), re.MULTILINE)
    if not models:
        raise BenchError("the header names no global model parameters")
    coefficients = read_coefficients(Path(models.group(1)).read_text())
    groups = group_devices(netlist.read_text(), coefficients)
    print(f"breakdown: {sum(len(u) for u in groups.values())} devices in {len(groups)} groups", flush=True)

    # shift every group both ways at each temperature, in two parallel runs per temperature
    names = list(groups)
    jobs = [(t, k, names[k::PARALLEL_RUNS]) for t in TEMPERATURES for k in range(PARALLEL_RUNS)]
    points = {}
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        results = list(pool.map(lambda job: (job[0], run_chunk(workdir, netlist, *job, groups)), jobs))
    merged = {t: {} for t in TEMPERATURES}
    for temperature, values in results:
        merged[temperature].update(values)
    for temperature, values in merged.items():
        collect(values, groups, temperature, points)

    # turn the slopes into shares of the 70 degC reading
    nominal = points.pop("nominal")["+"]
    slope = (math.log(nominal[70]["veb"] / nominal[70]["iramp"])
             - math.log(nominal[27]["veb"] / nominal[27]["iramp"])) / (70 - 27)
    rows = shares({name: [sigma for _, sigma in units] for name, units in groups.items()}, points, STEP, slope)
    print(f"breakdown: period slope {100 * slope:.3f} %/K")
    print("breakdown: group                  units  sigma_mV  degC_per_mV_all  share_degC")
    for row in rows:
        print(f"breakdown: {row.group:22s} {row.units:5d} {row.sigma_mv:9.2f} {row.slope_per_mv:16.3f} {row.share_c:11.3f}")
    print(f"total_sigma_c = {total(rows):.3f}")
    print(f"largest_share_c = {rows[0].share_c:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, BreakdownError, OSError, subprocess.SubprocessError) as problem:
        print(f"breakdown: {problem}", file=sys.stderr)
        sys.exit(1)
