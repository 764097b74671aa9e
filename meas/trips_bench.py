# ------------------------------------------------------------------------------
# trips_bench.py  dumped trips, bisected trips and calibrated DNL
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np

from .search import dump_codes, placed_level
from .taps import MeasurementError, tap_voltages
from .trips import dnl_from_levels, dnl_uncalibrated, trip_error_steps
from .wave import at, crossings, logic, read_wrdata

PROBED = [0, 9, 18, 27, 36, 45, 54, 63]
PROBE_PHASE = 1
LEVEL_PHASE = 5
DONE_PHASE = 6
DOUT_READ_PERIODS = 3.5
WIDEST_BRACKET = 1e-3
NOMINAL = [4 * code for code in range(1, 16)]


def phase_of(wave, instants, vdd):
    bits = [logic(wave["time"], wave[f"v(phase{bit})"], instants, vdd) for bit in range(3)]
    return sum(bit.astype(int) << index for index, bit in enumerate(bits))


def report(path, vdd):
    names = ["time", "v(clk)", "v(xdut.clkc)", "v(xdut.vs)", "v(sdo)", "v(sdo_en)", "v(refhi)", "v(reflo)",
             *(f"v(dout{bit})" for bit in range(4)), *(f"v(phase{bit})" for bit in range(3)),
             *(f"v(xdut.q{comparator})" for comparator in PROBED)]
    wave = read_wrdata(path, names)
    time = wave["time"]
    rises = crossings(time, wave["v(clk)"], vdd / 2)
    falls = crossings(time, wave["v(clk)"], vdd / 2, rising=False)
    period = float(np.median(np.diff(rises)))
    strobes = crossings(time, wave["v(xdut.clkc)"], vdd / 2)

    # held input at each strobe, with the phase that set it
    pairs = [(rise, strobes[np.searchsorted(strobes, rise)]) for rise in rises[:-1]
             if np.searchsorted(strobes, rise) < len(strobes) and strobes[np.searchsorted(strobes, rise)] < rise + period / 2]
    rise_at, strobe_at = (np.array(column) for column in zip(*pairs))
    held = at(time, wave["v(xdut.vs)"], strobe_at)
    phase = phase_of(wave, rise_at + period / 4, vdd)

    if phase[-1] != DONE_PHASE:
        raise MeasurementError(f"the search controller ended in phase {phase[-1]}, not {DONE_PHASE} (done)")

    # bisected trips of the probed comparators on their own Q
    probe = phase == PROBE_PHASE
    if probe.sum() < len(PROBED):
        raise MeasurementError(f"only {probe.sum()} probe tests were made")
    bisected = []
    for comparator in PROBED:
        q = logic(time, wave[f"v(xdut.q{comparator})"], rise_at[probe] + period / 2 - period / 50, vdd)
        bisected.append(placed_level(held[probe], q, WIDEST_BRACKET)[0])

    # dumped trip codes, read on the CLK fall while SDO_EN is high
    enabled = logic(time, wave["v(sdo_en)"], falls, vdd)
    codes = dump_codes(logic(time, wave["v(sdo)"], falls[enabled], vdd).astype(int))

    # ladder taps from the pins, averaged over the dump and the level search
    window = (time > falls[enabled][0]) if enabled.any() else time > 0
    taps = tap_voltages(wave["v(reflo)"][window].mean(), wave["v(refhi)"][window].mean())

    # transition levels on DOUT in normal mode
    level = phase == LEVEL_PHASE
    read = rise_at[level] + DOUT_READ_PERIODS * period
    inside = read < time[-1]
    bits = [logic(time, wave[f"v(dout{bit})"], read[inside], vdd) for bit in range(4)]
    dout = sum(bit.astype(int) << index for index, bit in enumerate(bits))
    levels = [placed_level(held[level][inside], dout >= code, WIDEST_BRACKET)[0] for code in range(1, 16)]
    dnl_cal, _ = dnl_from_levels(levels, taps)
    dnl_uncal, _, beyond = dnl_uncalibrated(codes[NOMINAL], taps)

    figures = {"trip_err_steps": trip_error_steps(codes[PROBED], bisected, taps),
               "dnl_cal_lsb": dnl_cal,
               "t0_v": taps[0], "t80_v": taps[-1]}
    if dnl_uncal is not None:
        figures["dnl_uncal_lsb"] = dnl_uncal
    for comparator, trip in zip(PROBED, bisected):
        figures[f"trip_c{comparator}_mv"] = trip * 1e3
        figures[f"code_c{comparator}"] = codes[comparator]
    for code, value in enumerate(levels, 1):
        figures[f"level{code}_mv"] = value * 1e3
    notes = [f"nominal comparators {', '.join(str(NOMINAL[index]) for index in beyond)} dumped beyond the DAC range"] if beyond else []
    return figures, notes


def main():
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("trips: SIGNOFF_DIR and SIGNOFF_VDD must name the run folder and its supply")
    try:
        figures, notes = report(os.path.join(folder, "trips.dat"), float(vdd))
    except MeasurementError as error:
        sys.exit(f"trips: {error}")
    for note in notes:
        print(f"note: uncalibrated DNL not taken, {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
