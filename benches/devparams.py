# Unit device parameters

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from girth import sizing  # noqa: E402
from girth.devparams import extract, source_factor, thermal_voltage  # noqa: E402

# unit devices: first nfet of the WI SCM, first pfet of the core line
UNITS = {"n": ("scm_wi", "nfet_01v8"), "p": ("pmirror", "pfet_01v8")}

DECK = """devparams sweep of the unit {kind}
.include {header}
.options num_threads=1
vd d 0 {vds}
vg g 0 0
xunit d g 0 0 sky130_fd_pr__{model} W={width} L={length} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}
.control
dc vg 0 {stop} {step}
wrdata {data} i(vd)
.endc
.end
"""


SCM_DECK = """devparams bias of {cell}
.include {header}
.include {netlist}
.options num_threads=1
ibias 0 gate {current}
xscm gate out 0 {cell}
.control
op
let out = v(out)
print out
.endc
.end
"""

# bias current of both SCMs, the design's I_ref
SCM_CURRENT = 100e-9


def unit_geometry(netlist, cell, model):
    """W and L of the first device of the given model inside a subcircuit."""
    inside = False
    text = netlist.replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif inside and any(word.endswith(model) for word in words):
            sizes = dict(re.findall(r"\b([WLwl])=([0-9.eE+-]+)", line))
            return float(sizes.get("W", sizes.get("w"))), float(sizes.get("L", sizes.get("l")))
    raise RuntimeError("no %s found in subcircuit %s" % (model, cell))


def sweep(kind, header, netlist, workdir, temp_c):
    cell, model = UNITS[kind]
    width, length = unit_geometry(netlist, cell, model)
    sign = 1.0 if kind == "n" else -1.0
    data = workdir / ("devparams_%s.txt" % kind)
    deck = workdir / ("devparams_%s.sp" % kind)

    # hold the drain at phi_t/2 and sweep the gate from off to strong inversion
    deck.write_text(DECK.format(
        kind=model, header=header, vds=sign * thermal_voltage(temp_c) / 2, model=model, width=width, length=length,
        area=0.29 * width, perimeter=2 * (width + 0.29), stop=sign * 1.4, step=sign * 0.002, data=data))
    print("sweeping %s W %g L %g" % (model, width, length), flush=True)
    if data.exists():
        data.unlink()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0 or not data.exists():
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError("ngspice failed on the %s sweep" % model)

    table = np.loadtxt(data)
    return extract(sign * table[:, 0], table[:, 1], width / length, temp_c)


def scm_voltage(cell, header, netlist_path, workdir):
    """V_REF or V_X of one SCM cell fed with the design current into its gate."""
    deck = workdir / ("devparams_%s.sp" % cell)
    deck.write_text(SCM_DECK.format(cell=cell, header=header, netlist=netlist_path, current=SCM_CURRENT))
    print("biasing %s at %.0f nA" % (cell, SCM_CURRENT * 1e9), flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    found = re.search(r"^out\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)
    if result.returncode != 0 or not found:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError("ngspice failed on the %s bias point" % cell)
    return float(found.group(1))


def source_factors(nfet, header, netlist_path, workdir, temp_c):
    """Source factors of both SCMs against the ACM with the extracted unit nfet."""
    design = sizing.design(isq=nfet["isq"])
    uref_wi = sizing.uref_of(design.alpha1, SCM_CURRENT / (nfet["isq"] * design.s2))
    level = SCM_CURRENT / (nfet["isq"] * design.s4)
    uref_mi = sizing.uicm(design.alpha3 * level) - sizing.uicm(level)
    return {
        "wi": source_factor(uref_wi, scm_voltage("scm_wi", header, netlist_path, workdir), temp_c),
        "mi": source_factor(uref_mi, scm_voltage("scm_mi", header, netlist_path, workdir), temp_c),
    }


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    # let ngspice read the kit's models the way the decks do
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    extracted = {}
    for kind in ("n", "p"):
        params = sweep(kind, header, netlist, workdir, temp_c)
        extracted[kind] = params
        print("vt0_%s = %.4f" % (kind, params["vt0"]))
        print("isq_%s_na = %.3f" % (kind, params["isq"] * 1e9))
        print("n_%s = %.4f" % (kind, params["n"]))

    # compare each SCM's voltage with the ACM at the design current
    factors = source_factors(extracted["n"], header, os.environ["SIGNOFF_NETLIST"], workdir, temp_c)
    print("source_factor_wi = %.4f" % factors["wi"])
    print("source_factor_mi = %.4f" % factors["mi"])


if __name__ == "__main__":
    try:
        main()
    except (KeyError, RuntimeError, ValueError, OSError) as error:
        print("devparams failed: %s" % error, file=sys.stderr)
        sys.exit(1)
