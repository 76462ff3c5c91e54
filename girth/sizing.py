# Reference sizing by inversion levels

import argparse
import math
from dataclasses import dataclass

from scipy.optimize import brentq

from girth.devparams import inverse_f, thermal_voltage

# unit nfet_01v8 at tt, 27 degC, from benches/devparams.py (W 3.5 um, L 7 um)
UNIT_NFET = {"vt0": 0.583, "isq": 171.1e-9, "n": 1.441}
UNIT_WIDTH = 3.5
UNIT_LENGTH = 7.0

# weak-inversion SCM: M1 is two by two units, M2 is 63 units in parallel
WI_M1_SERIES = 2
WI_M1_PARALLEL = 2
WI_M2_PARALLEL = 63
MI_ALPHA3 = 8

# Source-referred slope of each SCM against the ACM, U_REF phi_t / V measured at 100 nA by
# benches/devparams.py at tt. The kit's nfet gives about 0.8 of the ACM's source slope,
# because its subthreshold swing holds interface-trap terms that the source does not see,
# and the saturated upper device gains by DIBL, more in the weak-inversion SCM than in
# the moderate-inversion one.
SOURCE_FACTOR = {"wi": 0.852, "mi": 0.912}

# nfet_01v8 threshold mismatch of the kit, mV um
NFET_AVT_MV_UM = 3.356


def uicm(level):
    """F(i) of the ACM model, (V_P - V_S)/phi_t for inversion level i."""
    root = math.sqrt(1.0 + level)
    return root - 2.0 + math.log(root - 1.0)


@dataclass
class MiPoint:
    qs3: float
    qd3: float
    if4: float
    alpha3: float


def mi_from_kmi(uref, kmi):
    """Inversion level of M4 and ratio alpha3 for a given K_MI, section 2.3.1."""
    if not 0.0 < kmi < uref:
        raise ValueError("K_MI must lie between 0 and U_REF")
    growth = math.exp(uref - kmi)
    qs3 = kmi * growth / (growth - 1.0)
    qd3 = kmi / (growth - 1.0)
    if4 = (1.0 + qd3) ** 2 - 1.0
    alpha3 = ((1.0 + qs3) ** 2 - 1.0) / if4
    return MiPoint(qs3, qd3, if4, alpha3)


def uref_of(alpha1, if2):
    """U_REF of the weak-inversion SCM from the full ACM relation (2.13)."""
    return uicm(alpha1 * if2) - uicm(if2)


def if4_of(alpha3, uref):
    """Inversion level of M4 at which the MI SCM matches U_REF, (2.16)."""
    if alpha3 <= 1.0:
        raise ValueError("alpha3 must exceed 1")
    return brentq(lambda level: uicm(alpha3 * level) - uicm(level) - uref, 1e-9, 1e6, xtol=1e-12)


@dataclass
class Design:
    alpha1: int
    alpha3: int
    if2: float
    if4: float
    uref: float
    kmi: float
    current: float
    vref: float
    mi_series_m4: int
    mi_parallel_m4: int
    mi_series_m3: int
    s1: float
    s2: float
    s3: float
    s4: float


def design(isq=UNIT_NFET["isq"], width=UNIT_WIDTH, length=UNIT_LENGTH, alpha3=MI_ALPHA3, m4_series=3, m4_parallel=1,
           source_factor=SOURCE_FACTOR, temp_c=27.0, m2_parallel=WI_M2_PARALLEL):
    """Size both SCMs from the unit device and the chosen MI ratio.

    The WI SCM ratio is fixed by its array (alpha1 = 1 + S2/S1). In the MI SCM, M4 is
    m4_parallel chains of m4_series units and M3 one chain of series units, so that
    alpha3 is an integer as the dissertation asks. The loop sets V_REF = V_X, with each
    SCM's U_REF scaled by its source factor.
    """
    unit = width / length
    s1 = unit * WI_M1_PARALLEL / WI_M1_SERIES
    s2 = unit * m2_parallel
    alpha1 = round(1.0 + s2 / s1)
    s4 = unit * m4_parallel / m4_series
    m3_series = (alpha3 - 1) * m4_series / m4_parallel
    if m3_series != int(m3_series):
        raise ValueError("M3 must be a whole chain of units")
    m3_series = int(m3_series)
    s3 = unit / m3_series
    factor_wi = source_factor["wi"]
    factor_mi = source_factor["mi"]
    if not (factor_wi > 0 and factor_mi > 0):
        raise ValueError("source factors must be positive")

    # solve the loop: the MI SCM must give the WI SCM's V_REF at the same current
    def mismatch(current):
        if2 = current / (isq * s2)
        if4 = current / (isq * s4)
        return uref_of(alpha1, if2) / factor_wi - (uicm(alpha3 * if4) - uicm(if4)) / factor_mi

    current = brentq(mismatch, 1e-3 * isq * s4, 1e3 * isq * s4, xtol=1e-18)
    if2 = current / (isq * s2)
    if4 = current / (isq * s4)
    uref = uref_of(alpha1, if2)
    qd3 = math.sqrt(1.0 + if4) - 1.0
    qs3 = math.sqrt(1.0 + alpha3 * if4) - 1.0
    return Design(alpha1=alpha1, alpha3=alpha3, if2=if2, if4=if4, uref=uref, kmi=qs3 - qd3,
                  current=current, vref=uref * thermal_voltage(temp_c) / factor_wi, mi_series_m4=m4_series,
                  mi_parallel_m4=m4_parallel, mi_series_m3=m3_series, s1=s1, s2=s2, s3=s3, s4=s4)


def error_sensitivity(result, temp_c=27.0, factor=SOURCE_FACTOR["mi"]):
    """Relative change of i_f4 for 1 mV of V_ER, (2.17) with the MI source factor."""
    phit = thermal_voltage(temp_c)
    spread = math.sqrt(1.0 + result.alpha3 * result.if4) - math.sqrt(1.0 + result.if4)
    return 2.0 / spread * 1e-3 * factor / phit


def scm_mismatch_mv(result, n=UNIT_NFET["n"], width=UNIT_WIDTH, length=UNIT_LENGTH):
    """Sigma of the SCM threshold mismatch referred to V_ER, Pelgrom with the kit's A_VT."""
    area = width * length

    # units per device, each device's sigma falls with the square root of its gate area
    counts = {
        "m1": WI_M1_SERIES * WI_M1_PARALLEL,
        "m2": round(result.s2 * length / width),
        "m3": result.mi_series_m3,
        "m4": result.mi_series_m4 * result.mi_parallel_m4,
    }
    variance = sum((NFET_AVT_MV_UM / math.sqrt(area * count)) ** 2 for count in counts.values())
    return math.sqrt(variance) / n


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the reference's SCMs")
    parser.add_argument("--isq", type=float, default=UNIT_NFET["isq"], help="I_SQ of the unit nfet, A")
    parser.add_argument("--alpha3", type=int, default=MI_ALPHA3)
    parser.add_argument("--m4-series", type=int, default=3)
    parser.add_argument("--m4-parallel", type=int, default=1)
    parser.add_argument("--kmi", type=float, default=2.0, help="K_MI for the reference point")
    args = parser.parse_args(argv)
    if not args.isq > 0 or args.alpha3 < 2 or args.m4_series < 1 or args.m4_parallel < 1:
        parser.error("I_SQ must be positive, alpha3 at least 2 and M4 at least one unit")

    print("sizing from unit nfet_01v8 W %.2f um L %.2f um, I_SQ %.1f nA" % (UNIT_WIDTH, UNIT_LENGTH, args.isq * 1e9))

    # print the dissertation's design point for the chosen K_MI
    uref0 = math.log(20)
    point = mi_from_kmi(uref0, args.kmi)
    print("K_MI %.2f at U_REF %.2f gives i_f4 %.2f and alpha3 %.2f" % (args.kmi, uref0, point.if4, point.alpha3))

    result = design(isq=args.isq, alpha3=args.alpha3, m4_series=args.m4_series, m4_parallel=args.m4_parallel)
    phit = thermal_voltage(27.0)
    print("alpha1 = %d" % result.alpha1)
    print("alpha3 = %d" % result.alpha3)
    print("i_f2 = %.4f" % result.if2)
    print("i_f4 = %.3f" % result.if4)
    print("u_ref = %.3f" % result.uref)
    print("v_ref_acm_mv = %.1f" % (result.uref * phit * 1e3))
    print("v_ref_mv = %.1f" % (result.vref * 1e3))
    print("k_mi = %.3f" % result.kmi)
    print("i_ref_na = %.1f" % (result.current * 1e9))
    print("if4_per_mv_pct = %.2f" % (100 * error_sensitivity(result)))
    print("scm_mismatch_mv = %.2f" % scm_mismatch_mv(result))
    print("wi_m1_units = %d (%d series, %d parallel)" % (WI_M1_SERIES * WI_M1_PARALLEL, WI_M1_SERIES, WI_M1_PARALLEL))
    print("wi_m2_units = %d (parallel)" % WI_M2_PARALLEL)
    print("mi_m3_units = %d (series)" % result.mi_series_m3)
    print("mi_m4_units = %d (%d series, %d parallel)" % (
        result.mi_series_m4 * result.mi_parallel_m4, result.mi_series_m4, result.mi_parallel_m4))
    return result


if __name__ == "__main__":
    main()
