# ------------------------------------------------------------------------------
# search.py  levels from interleaved bench searches
# ------------------------------------------------------------------------------
import numpy as np

from .taps import MeasurementError


def placed_level(held, high, widest=None):
    """A trip level between the highest held input read low and the lowest read high.

    Returns (level, gap): gap is how far apart the two bracketing tests are,
    negative where decisions overlap. A gap wider than `widest` is an error,
    since the search then never closed in on the level.
    """
    held, high = np.asarray(held, float), np.asarray(high, bool)
    if len(held) != len(high) or not np.isfinite(held).all():
        raise MeasurementError("held inputs and decisions do not pair up")
    if not high.any() or high.all():
        raise MeasurementError(f"the search never bracketed the level ({int(high.sum())} of {len(high)} tests high)")
    lowest_high, highest_low = held[high].min(), held[~high].max()
    if widest is not None and lowest_high - highest_low > widest:
        raise MeasurementError(f"the search left a bracket of {(lowest_high - highest_low) * 1e3:.2f} mV around {highest_low:.4f} V")
    return (lowest_high + highest_low) / 2, lowest_high - highest_low


def dump_codes(bits, comparators=64, width=7):
    """Trip codes from the SDO stream, most significant bit and comparator 0 first."""
    bits = np.asarray(bits, int)
    if len(bits) != comparators * width:
        raise MeasurementError(f"the dump holds {len(bits)} bits, not {comparators * width}")
    weights = 1 << np.arange(width - 1, -1, -1)
    return bits.reshape(comparators, width) @ weights
