# ------------------------------------------------------------------------------
# taps.py  ladder taps, DAC codes and trip estimates
# ------------------------------------------------------------------------------
import numpy as np

SEGMENTS = 80
TAPS_PER_STEP = 1
STEPS_PER_LSB = 4
FIRST_THRESHOLD_TAP = 12
COMPARATOR_TAP_OFFSET = 8
NEVER = 127


class MeasurementError(ValueError):
    """An input that no figure can be taken from."""


def tap_voltages(v_reflo, v_refhi, segments=SEGMENTS):
    v_reflo, v_refhi = float(v_reflo), float(v_refhi)
    if not np.isfinite([v_reflo, v_refhi]).all() or v_refhi <= v_reflo:
        raise MeasurementError(f"ladder pins REFLO {v_reflo} V and REFHI {v_refhi} V give no rising ladder")
    return v_reflo + np.arange(segments + 1) * (v_refhi - v_reflo) / segments


def step(taps):
    taps = np.asarray(taps, dtype=float)
    return (taps[-1] - taps[0]) / (len(taps) - 1)


def lsb(taps):
    return STEPS_PER_LSB * step(taps)


def threshold(taps, code):
    """V_k, the ideal transition level into code k (1..15)."""
    return taps[COMPARATOR_TAP_OFFSET + STEPS_PER_LSB * code]


def trip_estimate(code, taps):
    """Trip point from a dumped code: tap n less half a step.

    Codes 0 and 127 are one-sided, so they return None; use trip_bounds.
    """
    code = int(code)
    if code == 0 or code == NEVER:
        return None
    if not 1 <= code < len(taps):
        raise MeasurementError(f"trip code {code} is neither a DAC code nor {NEVER}")
    return taps[code] - step(taps) / 2


def trip_bounds(code, taps):
    """The range of input levels that a dumped code allows."""
    code = int(code)
    if code == 0:
        return -np.inf, taps[0]
    if code == NEVER:
        return taps[-1], np.inf
    if not 1 <= code < len(taps):
        raise MeasurementError(f"trip code {code} is neither a DAC code nor {NEVER}")
    return taps[code - 1], taps[code]
