# ------------------------------------------------------------------------------
# sampler_timing.py  hold timing, settling and mode shift of the sampler
# ------------------------------------------------------------------------------
import numpy as np

from .taps import COMPARATOR_TAP_OFFSET, MeasurementError
from .wave import at, crossings, read_wrdata

CODES = (12, 40, 68)
GATES = (("v(xsampler.on)", False), ("v(xsampler.onb)", True))
DECISION_WINDOW = 100e-12
HELD_BEFORE_FALL = 100e-12
GRID = 1e-12


def tail_column(code):
    return f"v(xarray.xc{code - COMPARATOR_TAP_OFFSET}.clk)"


def tap_column(code):
    return f"v(t{code})"


def run_name(code, calibrating, strobed):
    return f"hold_{code}_{int(calibrating)}{int(strobed)}.dat"


def first_crossing(time, value, level, after, rising, what):
    times = crossings(time, value, level, rising)
    times = times[times > after]
    if len(times) == 0:
        raise MeasurementError(f"{what} never {'rises' if rising else 'falls'} through {level:.3f} V after {after * 1e9:.3f} ns")
    return float(times[0])


def hold_phase(wave, vdd):
    """CLK rise and fall of the last held phase in the run."""
    time, clk = wave["time"], wave["v(clk)"]
    rises = crossings(time, clk, vdd / 2)
    if len(rises) == 0:
        raise MeasurementError("CLK never rises")
    rise = float(rises[-1])
    fall = first_crossing(time, clk, vdd / 2, rise, False, "CLK")
    return rise, fall


def gate_offs(wave, vdd, rise):
    return [first_crossing(wave["time"], wave[name], vdd / 2, rise, rising, name) for name, rising in GATES]


def tail_on(wave, vdd, rise):
    return first_crossing(wave["time"], wave[tail_column(wave["code"])], vdd / 2, rise, True, "comparator tail gate")


def held_error(wave, calibrating, rise):
    """VS less its source, less the move of the comparator's own tap since the CLK rise.

    In calibration the source is the DAC tap, which is also the tap of the
    comparator under test, and in conversion it is the VIN source.
    """
    time, tap = wave["time"], wave[tap_column(wave["code"])]
    tap_before = at(time, tap, rise)
    source = tap_before if calibrating else at(time, wave["v(vin_s)"], rise)
    return lambda instants: (at(time, wave["v(vs)"], instants) - source) - (at(time, tap, instants) - tap_before)


def level_figures(runs, vdd):
    """Figures of one level from its four runs, keyed by (calibrating, strobed).

    The shifts are means over the first 100 ps after the tail turns on, the part
    of the hold that sets a StrongARM's decision, of the held error as the
    comparator sees it. The reference run with every comparator disabled gives
    the settling and the held level without kickback.
    """
    figures = {"gate_to_tail": [], "settle": [], "tap": [], "held": {}, "shift": {}}
    windows = {}
    for calibrating in (True, False):
        strobed, reference = runs[calibrating, True], runs[calibrating, False]
        rise, fall = hold_phase(strobed, vdd)
        tail = tail_on(strobed, vdd, rise)
        offs = gate_offs(strobed, vdd, rise)
        figures["gate_to_tail"].append(tail - max(offs))
        figures["gate_to_tail"].extend(tail - off for off in offs)

        reference_rise, reference_fall = hold_phase(reference, vdd)
        if abs(reference_rise - rise) > GRID or abs(reference_fall - fall) > GRID:
            raise MeasurementError("the strobed and reference runs hold at different times")
        held = held_error(reference, calibrating, rise)
        settled = held(fall - HELD_BEFORE_FALL)
        span = np.arange(tail, fall - HELD_BEFORE_FALL, GRID)
        vs = at(reference["time"], reference["v(vs)"], span)
        figures["settle"].append(float(np.max(np.abs(vs - vs[-1]))))
        figures["tap"].append(float(np.max(np.abs(held(span) - settled - (vs - vs[-1])))))
        figures["held"][calibrating] = float(settled)

        window = tail + np.arange(0.0, DECISION_WINDOW + GRID / 2, GRID)
        error = held_error(strobed, calibrating, rise)(window)
        windows[calibrating] = error
        figures["shift"][calibrating] = float(np.mean(error - held(window)))
    difference = windows[True] - windows[False]
    figures["mode_shift"] = float(np.mean(difference))
    figures["mode_peak"] = float(difference[np.argmax(np.abs(difference))])
    figures["held_difference"] = figures["held"][True] - figures["held"][False]
    return figures


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.isfinite(values).all():
        raise MeasurementError("no finite value to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def report(folder, vdd):
    import os

    levels = {}
    for code in CODES:
        runs = {}
        for calibrating in (True, False):
            for strobed in (True, False):
                needed = ["time", "v(clk)", "v(vs)", "v(vin_s)", tap_column(code), tail_column(code)]
                needed += [name for name, _ in GATES]
                wave = read_wrdata(os.path.join(folder, run_name(code, calibrating, strobed)), needed)
                wave["code"] = code
                runs[calibrating, strobed] = wave
        levels[code] = level_figures(runs, vdd)

    every = levels.values()
    gate_to_tail = min(min(level["gate_to_tail"]) for level in every)
    return {
        "gate_to_tail_ps": gate_to_tail * 1e12,
        "settle_mv": max(max(level["settle"]) for level in every) * 1e3,
        "tap_settle_mv": max(max(level["tap"]) for level in every) * 1e3,
        "held_difference_mv": worst([level["held_difference"] for level in every]) * 1e3,
        "shift_64_mv": worst([level["shift"][True] for level in every]) * 1e3,
        "shift_15_mv": worst([level["shift"][False] for level in every]) * 1e3,
        "mode_shift_mv": worst([level["mode_shift"] for level in every]) * 1e3,
        "mode_shift_peak_mv": worst([level["mode_peak"] for level in every]) * 1e3,
    }


def main():
    import os
    import sys

    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("sampler_timing: SIGNOFF_DIR and SIGNOFF_VDD must name the run folder and its supply")
    try:
        figures = report(folder, float(vdd))
    except MeasurementError as error:
        sys.exit(f"sampler_timing: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
