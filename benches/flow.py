#!/usr/bin/env python3
# girth_ctrl flow bench

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from girth.flow import (FlowError, antenna_violations, corner_slacks, design_size, drc_items,  # noqa: E402
                        route_violations)

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "girth_ctrl.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
LIBERTY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
THREADS = "2"


def run(command, log, timeout):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=timeout)
    if done.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-30:])
        raise FlowError(f"{command[0]} failed, exit {done.returncode}, see {log}:\n{tail}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow")
    for corner, name in CORNERS.items():
        if not (LIBERTY / name).is_file():
            raise FlowError(f"no {corner} Liberty at {LIBERTY / name}")

    # start from an empty build folder
    base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build"
    work = (base / "flow").resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]

    # run the stock flow to the routed design
    print(f"flow: running the stock flow in {work}", flush=True)
    run(make, work / "flow.log", timeout=1800)

    # The kit's deck asks for four threads, so a copy that asks for one is run instead.
    print("flow: running the KLayout DRC deck", flush=True)
    deck = Path(flow_home) / "platforms" / "sky130hd" / "drc" / "sky130hd.lydrc"
    text = deck.read_text()
    if "\nthreads(4)\n" not in text:
        raise FlowError(f"{deck} no longer sets threads(4)")
    one_thread = work / "drc_one_thread.lydrc"
    one_thread.write_text(text.replace("\nthreads(4)\n", "\nthreads(1)\n"))
    run([*make, f"KLAYOUT_DRC_FILE={one_thread}", "drc"], work / "drc.log", timeout=900)

    # read the violations
    results = work / "results" / "sky130hd" / "girth_ctrl" / "base"
    reports = work / "reports" / "sky130hd" / "girth_ctrl" / "base"
    route_log = (work / "logs" / "sky130hd" / "girth_ctrl" / "base" / "5_2_route.log").read_text()
    routing = route_violations(route_log)
    antennas = antenna_violations(route_log)
    drc = drc_items((reports / "6_drc.lyrdb").read_text())
    print(f"flow: {routing} routing, {antennas} antenna and {drc} DRC violations", flush=True)

    # time the routed design at one corner at a time
    slacks = {}
    for corner, name in CORNERS.items():
        print(f"flow: timing the routed design at the {corner} corner ({name})", flush=True)
        report = work / f"timing_{corner}.txt"
        environment = dict(os.environ, GIRTH_LIB=str(LIBERTY / name), GIRTH_ODB=str(results / "6_final.odb"),
                           GIRTH_SPEF=str(results / "6_final.spef"), GIRTH_SDC=str(SDC))
        with open(report, "w") as output:
            done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", THREADS, "-exit", str(TIMING)],
                                  stdout=output, stderr=subprocess.STDOUT, env=environment, timeout=600)
        if done.returncode != 0:
            raise FlowError(f"openroad failed on the {corner} timing, exit {done.returncode}, see {report}")
        text = report.read_text()
        slacks[corner] = corner_slacks(text)
        cells, area = design_size(text)
        print(f"flow: {corner} setup slack {slacks[corner][0]:.3f} ns, hold slack {slacks[corner][1]:.3f} ns",
              flush=True)

    print(f"flow: {cells} cells, {area:.0f} um^2")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.0f}")
    print(f"violations = {routing + antennas + drc}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.3f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.SubprocessError) as problem:
        print(f"flow: {problem}", file=sys.stderr)
        sys.exit(1)
