#!/usr/bin/env python3
# Model parameter sets

import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from girth import model  # noqa: E402
from girth.figures import FigureError  # noqa: E402
from girth.spice import BenchError, environment, trim_sources  # noqa: E402

TEMPERATURES = (-40, 0, 27, 50, 70, 100, 125)
NOMINAL_C = 27
WORD = 16
# words of the trim and slope fits at the nominal temperature
LOW_WORD = 0
HIGH_WORD = 31
TYPICAL_CORNER = "tt_027C_1v80"
INCLUDE = ROOT / "model" / "girth_analog_tt.svh"
SETS = ROOT / "model" / "corners"
PARALLEL_RUNS = 2


def blocks(workdir, vdd, temperature, word):
    # Give each job its own folder, because every deck rewrites the includes beside it.
    name = f"{temperature}c_w{word}"
    workdir = Path(workdir) / name
    workdir.mkdir(parents=True, exist_ok=True)
    bias, ramp = model.run_blocks(workdir, f"blocks_{name}", temperature, trim_sources(word), vdd,
                                  "model_parameters")
    print(f"model_parameters: {temperature} degC word {word}: I_ref {bias.iref_na:.3f} nA, "
          f"V_EB {bias.veb_v * 1e3:.2f} mV, I_ramp {bias.iramp_na:.3f} nA, "
          f"C_ramp {(ramp.cramp_pf + bias.tap_cap_pf):.4f} pF, t_c {ramp.comparator_ns:.2f} ns, "
          f"t_r {ramp.reset_ns:.2f} ns, wake {bias.wake_us:.1f} us", flush=True)
    return bias, ramp


def coefficients(temperatures, values, nominal, degree):
    """Temperature coefficients of values about their value at the nominal temperature."""
    delta = np.asarray(temperatures, dtype=float) - nominal
    relative = np.asarray(values, dtype=float) / values[list(temperatures).index(nominal)] - 1
    basis = np.column_stack([delta ** k for k in range(1, degree + 1)])
    fit, *_ = np.linalg.lstsq(basis, relative, rcond=None)
    return [float(c) for c in fit] + [0.0] * (3 - degree)


def settled(bias):
    """True when the reference was within tolerance before osc_en would rise, ahead of the
    bias deck's reads."""
    enable_ns, release_ns = model._enables()
    return bias.wake_us < (release_ns - enable_ns) * 1e-3 - 2.0


def fit_set(results, extremes, vdd):
    """Parameter set with temperature laws from the block results at WORD over TEMPERATURES and
    at LOW_WORD and HIGH_WORD at NOMINAL_C. A temperature at which the reference had not settled
    by osc_en is left out of the laws."""
    temperatures = [t for t in TEMPERATURES if t in results and settled(results[t][0])]
    if NOMINAL_C not in temperatures or len(temperatures) < 5:
        raise model.ModelError(f"the reference settled at only {temperatures} degC")
    bias = {t: results[t][0] for t in temperatures}
    ramp = {t: results[t][1] for t in temperatures}
    low_bias, low_ramp = extremes[LOW_WORD]
    high_bias, high_ramp = extremes[HIGH_WORD]

    # trim mirror from the two end words
    unit = (high_bias.iramp_na - low_bias.iramp_na) / (HIGH_WORD - LOW_WORD)
    k0 = low_bias.iramp_na / unit - LOW_WORD

    # comparator delay against slope from the two end words
    exponent = -math.log(high_ramp.comparator_ns / low_ramp.comparator_ns) / math.log(
        high_ramp.slope_v_per_us / low_ramp.slope_v_per_us)
    slope0 = ramp[NOMINAL_C].slope_v_per_us
    comparator = [ramp[t].comparator_ns * (ramp[t].slope_v_per_us / slope0) ** exponent for t in temperatures]

    iref = [bias[t].iref_na for t in temperatures]
    iref_tc = coefficients(temperatures, iref, NOMINAL_C, 3)
    units = [bias[t].iramp_na / (k0 + WORD) for t in temperatures]
    unit_tc = coefficients(temperatures, units, NOMINAL_C, 3)
    cramp = [ramp[t].cramp_pf + bias[t].tap_cap_pf for t in temperatures]
    comparator_tc = coefficients(temperatures, comparator, NOMINAL_C, 3)
    reset_tc = coefficients(temperatures, [ramp[t].reset_ns for t in temperatures], NOMINAL_C, 2)

    # V_EB law, linear in the bandgap voltage and eta once the bias term is known
    t0 = NOMINAL_C + model.ZERO_C
    veb0 = bias[NOMINAL_C].veb_v
    rows, targets = [], []
    for t in temperatures:
        kelvin = t + model.ZERO_C
        ratio = kelvin / t0
        thermal = model.BOLTZMANN_Q * kelvin
        delta = t - NOMINAL_C
        law = 1 + iref_tc[0] * delta + iref_tc[1] * delta ** 2 + iref_tc[2] * delta ** 3
        rows.append([1 - ratio, -thermal * math.log(ratio) if t != NOMINAL_C else 0.0])
        targets.append(bias[t].veb_v - veb0 * ratio - thermal * math.log(law))
    (bandgap, eta), *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)

    parameters = model.Parameters(
        NOMINAL_C=float(NOMINAL_C),
        IREF_NA=bias[NOMINAL_C].iref_na, IREF_TC1=iref_tc[0], IREF_TC2=iref_tc[1], IREF_TC3=iref_tc[2],
        VEB_V=veb0, VEB_BANDGAP_V=float(bandgap), VEB_ETA=float(eta),
        K0=float(k0), UNIT_NA=units[temperatures.index(NOMINAL_C)],
        UNIT_TC1=unit_tc[0], UNIT_TC2=unit_tc[1], UNIT_TC3=unit_tc[2],
        CRAMP_PF=cramp[temperatures.index(NOMINAL_C)],
        CRAMP_TC1=coefficients(temperatures, cramp, NOMINAL_C, 1)[0],
        COMPARATOR_NS=comparator[temperatures.index(NOMINAL_C)],
        COMPARATOR_TC1=comparator_tc[0], COMPARATOR_TC2=comparator_tc[1], COMPARATOR_TC3=comparator_tc[2],
        COMPARATOR_SLOPE_V_PER_US=slope0, COMPARATOR_SLOPE_EXPONENT=float(exponent),
        RESET_NS=ramp[NOMINAL_C].reset_ns, RESET_TC1=reset_tc[0], RESET_TC2=reset_tc[1],
        WAKE_US=bias[NOMINAL_C].wake_us,
        WAKE_TC1=coefficients(temperatures, [bias[t].wake_us for t in temperatures], NOMINAL_C, 1)[0])

    # compare the laws with the block periods at each temperature and word
    residuals = {}
    cases = [(t, WORD, *results[t]) for t in TEMPERATURES if t in results]
    cases += [(NOMINAL_C, w, *extremes[w]) for w in (LOW_WORD, HIGH_WORD)]
    for t, word, b, r in cases:
        blocks_ns = (r.cramp_pf + b.tap_cap_pf) * b.veb_v / b.iramp_na * 1e6 + r.comparator_ns + r.reset_ns
        law_ns = model.laws(parameters, t, word)["period_ns"]
        residuals[f"{t}c_w{word}"] = (law_ns / blocks_ns - 1) * 100
    return parameters, residuals, dict(k0=k0, unit_na=unit, exponent=exponent,
                                       unsettled=[t for t in results if t not in temperatures])


def main():
    workdir = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")
    print(f"model_parameters: {corner}, supply {vdd} V", flush=True)

    # block decks over temperature at the middle word, and at the end words at the nominal
    jobs = [(t, WORD) for t in TEMPERATURES] + [(NOMINAL_C, LOW_WORD), (NOMINAL_C, HIGH_WORD)]
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        runs = {job: pool.submit(blocks, workdir, vdd, *job) for job in jobs}
        done, failed = {}, {}
        for job, run in runs.items():
            try:
                done[job] = run.result()
            except model.ModelError as problem:
                # Leave out a temperature away from the nominal whose reference was still
                # moving through the reads, and say why.
                if job[0] == NOMINAL_C:
                    raise
                failed[job[0]] = str(problem)
                print(f"model_parameters: {job[0]} degC left out: {problem}", flush=True)
    results = {t: done[(t, WORD)] for t in TEMPERATURES if t not in failed}
    extremes = {w: done[(NOMINAL_C, w)] for w in (LOW_WORD, HIGH_WORD)}
    parameters, residuals, trim = fit_set(results, extremes, vdd)
    trim["unsettled"] += sorted(failed)
    print(f"model_parameters: K0 {trim['k0']:.3f}, I_u {trim['unit_na']:.4f} nA, "
          f"comparator slope exponent {trim['exponent']:.3f}", flush=True)
    if trim["unsettled"]:
        print(f"model_parameters: the reference had not settled by osc_en at {trim['unsettled']} degC, "
              f"which the laws leave out", flush=True)
    for case, residual in residuals.items():
        print(f"model_parameters: law against blocks at {case}: {residual:+.4f} %", flush=True)

    # write the set, and the typical include at tt
    about = [f"generated by benches/model_parameters.py (make model-parameters) from the block decks "
             f"at {corner}, {', '.join(str(t) for t in TEMPERATURES)} degC; do not edit"]
    SETS.mkdir(parents=True, exist_ok=True)
    (SETS / f"{corner}.json").write_text(json.dumps(
        {"about": about[0], "corner": corner, "parameters": parameters.as_dict(),
         "law_residuals_pct": {k: round(v, 4) for k, v in residuals.items()},
         "unsettled_c": trim["unsettled"]}, indent=2) + "\n")
    if corner == TYPICAL_CORNER:
        model.write_include(INCLUDE, parameters, [
            "GIRTH analog model, typical parameters",
            f"Generated by benches/model_parameters.py (make model-parameters) from the block decks at {corner},",
            f"{', '.join(str(t) for t in TEMPERATURES)} degC; do not edit."])
        print(f"model_parameters: wrote {INCLUDE.relative_to(ROOT)}", flush=True)
    print(f"model_parameters: wrote model/corners/{corner}.json", flush=True)
    rated = [abs(v) for case, v in residuals.items() if 0 <= int(case.split("c_")[0]) <= 70]
    print(f"law_residual_pct = {max(rated):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FigureError, model.ModelError, OSError, subprocess.SubprocessError) as problem:
        print(f"model_parameters: {problem}", file=sys.stderr)
        sys.exit(1)
