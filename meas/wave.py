# ------------------------------------------------------------------------------
# wave.py  waveform files, edges and sampled logic levels
# ------------------------------------------------------------------------------
import warnings

import numpy as np

from .taps import MeasurementError

LOGIC_LOW = 0.2
LOGIC_HIGH = 0.8


def read_wrdata(path, needed=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"waveform file {path} can't be read: {error}") from None
    if not names or rows.size == 0 or rows.shape[1] != len(names):
        raise MeasurementError(f"waveform file {path} has {len(names)} names and rows of {rows.shape[1] if rows.size else 0} columns")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(names)}
    if absent := [name for name in needed if name.lower() not in columns]:
        raise MeasurementError(f"waveform file {path} lacks {', '.join(absent)}")
    if not np.isfinite(rows).all() or np.any(np.diff(columns[names[0].lower()]) < 0):
        raise MeasurementError(f"waveform file {path} holds non-finite values or time running back")
    return columns


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def at(time, value, instants):
    return np.interp(instants, time, value)


def logic(time, value, instants, vdd):
    """Logic levels at the given instants; a level between the thresholds is an error."""
    sampled = at(time, value, instants) / vdd
    if undecided := np.nonzero((sampled > LOGIC_LOW) & (sampled < LOGIC_HIGH))[0].tolist():
        raise MeasurementError(f"logic level undecided at {len(undecided)} instants, first at {instants[undecided[0]] * 1e9:.3f} ns")
    return sampled >= LOGIC_HIGH
