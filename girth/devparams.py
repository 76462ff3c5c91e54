# ACM parameter extraction

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5

# share of the weak-inversion peak of gm/ID that marks V_T0, and the
# normalised current there, for a drain held at phi_t/2
PEAK_SHARE = 0.531
CURRENT_AT_VT0 = 0.88


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def inverse_f(u):
    """Inversion level i whose F(i) equals u, the UICM of the ACM model."""
    u = np.asarray(u, dtype=float)
    charge = np.where(u > 0, u, np.exp(np.minimum(u, 0.0) + 1.0))

    # solve q - 1 + ln q = u for the normalised charge by Newton steps
    for _ in range(60):
        charge = np.maximum(charge - (charge - 1.0 + np.log(charge) - u) / (1.0 + 1.0 / charge), 1e-300)
    return (charge + 1.0) ** 2 - 1.0


def acm_drain_current(gate, vt0, isq, n, aspect, vds, temp_c):
    """Drain current of the ACM model with source and bulk at zero."""
    phit = thermal_voltage(temp_c)
    pinch = (np.asarray(gate, dtype=float) - vt0) / n
    forward = inverse_f(pinch / phit)
    reverse = inverse_f((pinch - vds) / phit)
    return isq * aspect * (forward - reverse)


def extract(gate, drain_current, aspect, temp_c):
    """V_T0, I_SQ and n from a gate sweep at V_DS = phi_t/2.

    The gate sweep must rise and reach from weak inversion, where gm/ID
    peaks, to well above the point where gm/ID falls to 53.1 % of its peak.
    I_SQ is the current per square, so aspect is W/L of the swept device.
    """
    gate = np.asarray(gate, dtype=float)
    current = np.abs(np.asarray(drain_current, dtype=float))

    # check the sweep
    if gate.ndim != 1 or gate.shape != current.shape or gate.size < 20:
        raise ValueError("gate and current must be equal 1-D sweeps of at least 20 points")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise ValueError("sweep holds a value that is not finite")
    if np.any(np.diff(gate) <= 0):
        raise ValueError("gate voltage must rise monotonically")
    if np.any(current <= 0):
        raise ValueError("drain current must be positive across the sweep")
    if not aspect > 0:
        raise ValueError("aspect ratio must be positive")

    # take gm/ID as the slope of ln ID
    ratio = np.gradient(np.log(current), gate)
    peak_index = int(np.argmax(ratio))
    peak = ratio[peak_index]
    if peak_index >= gate.size - 2 or peak <= 0:
        raise ValueError("gm/ID has no peak inside the sweep")

    # find the first fall below the threshold share after the peak
    target = PEAK_SHARE * peak
    above = ratio[peak_index:] > target
    if np.all(above):
        raise ValueError("gm/ID never falls to the threshold share within the sweep")
    k = peak_index + int(np.argmin(above))
    fraction = (ratio[k - 1] - target) / (ratio[k - 1] - ratio[k])
    vt0 = gate[k - 1] + fraction * (gate[k] - gate[k - 1])
    current_vt0 = np.exp(np.interp(vt0, gate, np.log(current)))

    phit = thermal_voltage(temp_c)
    return {
        "vt0": float(vt0),
        "isq": float(current_vt0 / (CURRENT_AT_VT0 * aspect)),
        "n": float(1.0 / (phit * peak)),
    }


def source_factor(uref, voltage, temp_c):
    """Ratio of the ACM's U_REF phi_t to the SCM voltage measured at the same current."""
    if not (np.isfinite(uref) and np.isfinite(voltage)) or uref <= 0 or voltage <= 0:
        raise ValueError("U_REF and the measured voltage must be positive")
    return float(uref * thermal_voltage(temp_c) / voltage)
