# ------------------------------------------------------------------------------
# trips.py  dumped trip codes, transition levels and DNL
# ------------------------------------------------------------------------------
import numpy as np

from .taps import NEVER, MeasurementError, lsb, step, trip_estimate

CODES = 16


def trip_error_steps(codes, bisected, taps):
    """Largest distance of a dumped code's estimate from its bisected trip, in DAC steps.

    Codes 0 and 127 are one-sided. They agree with a trip beyond the bottom or
    top tap, and otherwise count from half a step beyond that tap.
    """
    codes, bisected = _pair(codes, bisected)
    unit = step(taps)
    worst = 0.0
    for code, trip in zip(codes, bisected):
        if code == 0:
            error = 0.0 if trip <= taps[0] else trip - (taps[0] - unit / 2)
        elif code == NEVER:
            error = 0.0 if trip > taps[-1] else (taps[-1] + unit / 2) - trip
        else:
            error = abs(trip_estimate(code, taps) - trip)
        worst = max(worst, error / unit)
    return worst


def dnl_from_levels(levels, taps):
    """Largest |DNL| of the inner codes from the 15 transition levels, in LSB.

    Returns (worst, dnl per inner code). Levels out of order mean a missing
    code and give a width below zero, which is reported as it is.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) != CODES - 1 or not np.isfinite(levels).all():
        raise MeasurementError(f"{CODES - 1} finite transition levels are needed, got {levels.tolist()}")
    dnl = np.diff(levels) / lsb(taps) - 1.0
    return float(np.max(np.abs(dnl))), dnl


def dnl_uncalibrated(nominal_codes, taps):
    """DNL of the nominal comparators from their dumped codes, in LSB.

    The counting encoder orders trips by level, so the estimates are sorted
    first. Returns (worst, dnl, beyond) where beyond lists the comparators
    whose code lies outside the DAC range; worst is None when any does.
    """
    codes = [int(code) for code in nominal_codes]
    if len(codes) != CODES - 1:
        raise MeasurementError(f"{CODES - 1} nominal trip codes are needed, got {len(codes)}")
    beyond = [index for index, code in enumerate(codes) if code in (0, NEVER)]
    if beyond:
        return None, None, beyond
    levels = np.sort([trip_estimate(code, taps) for code in codes])
    worst, dnl = dnl_from_levels(levels, taps)
    return worst, dnl, []


def _pair(codes, bisected):
    codes = [int(code) for code in codes]
    bisected = np.asarray(bisected, dtype=float)
    if len(codes) == 0 or len(codes) != len(bisected) or not np.isfinite(bisected).all():
        raise MeasurementError(f"{len(codes)} codes and {len(bisected)} bisected trips do not pair up")
    return codes, bisected
