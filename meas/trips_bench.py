# ------------------------------------------------------------------------------
# trips_bench.py  dumped trips, bisected trips and calibrated DNL
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np

from .full import cal_cycles, ramp_figures
from .search import dump_codes, placed_level
from .taps import MeasurementError, tap_voltages
from .trips import dnl_from_levels, dnl_uncalibrated, trip_error_steps
from .wave import at, crossings, logic, read_wrdata

PROBED = [0, 9, 18, 27, 36, 45, 54, 63]
PROBE_PHASE = 1
LEVEL_PHASE = 5
RAMP_PHASE = 6
TEST_COUNTS = {PROBE_PHASE: 64, LEVEL_PHASE: 120, RAMP_PHASE: 135}
DOUT_LATENCY = 4
HOLD_READ_LEAD = 150e-12
WIDEST_BRACKET = 1e-3
NOMINAL = [4 * code for code in range(1, 16)]


def read_tests(path):
    """The control loop's test log: (time the input was set, phase, index) of every test."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"test log {path} can't be read: {error}") from None
    try:
        if any(len(row) != 4 for row in rows):
            raise ValueError
        tests = np.array([[float(row[0]), int(row[1]), int(row[2]), float(row[3])] for row in rows]).reshape(-1, 4)
    except ValueError:
        raise MeasurementError(f"test log {path} holds a line that is not time, phase, index and level") from None
    counts = {phase: int(np.count_nonzero(tests[:, 1] == phase)) for phase in TEST_COUNTS}
    if counts != TEST_COUNTS or len(tests) != sum(TEST_COUNTS.values()):
        raise MeasurementError(f"test log {path} holds {counts} tests by phase, not {TEST_COUNTS}")
    if np.any(np.diff(tests[:, 0]) <= 0):
        raise MeasurementError(f"test log {path} does not run forward in time")
    return tests[:, 0], tests[:, 1].astype(int), tests[:, 2].astype(int)


def read_at(wave, name, instants, vdd):
    """Logic levels against half the supply, as the control loop and the engine read them."""
    if np.any(instants >= wave["time"][-1]):
        raise MeasurementError(f"{int(np.count_nonzero(instants >= wave['time'][-1]))} reads of {name} fall after the end of the run")
    return at(wave["time"], wave[name], instants) > vdd / 2


def clock_periods(rises):
    """The CLK period of the strobed cycles, and the span of the fast dump clock (or None)."""
    if len(rises) < 3:
        raise MeasurementError("the run holds fewer than three CLK rises")
    intervals = np.diff(rises)
    short = np.flatnonzero(intervals < 0.5 * np.max(intervals))
    period = float(np.median(np.delete(intervals, short)))
    if not len(short):
        return period, None
    return period, (float(rises[short[0]]), float(rises[short[-1] + 1]))


def held_levels(time, vs, strobe_at):
    """VS just before each strobe, ahead of the kick of the strobe's edge."""
    return at(time, vs, np.asarray(strobe_at, float) - HOLD_READ_LEAD)


def dout_at(wave, instants, vdd):
    bits = [read_at(wave, f"v(dout{bit})", instants, vdd) for bit in range(4)]
    return sum(bit.astype(int) << index for index, bit in enumerate(bits))


def report(folder, vdd):
    """Figures of a trips run, and a note for each figure that could not be taken.

    Each group of figures is taken on its own, so that one failed read or search
    leaves the others standing; the row of a missing figure then fails.
    """
    names = ["time", "v(clk)", "v(xdut.clkc)", "v(xdut.vs)", "v(rst_n)", "v(sdo)", "v(sdo_en)", "v(refhi)", "v(reflo)",
             *(f"v(dout{bit})" for bit in range(4)), *(f"v(xdut.q{comparator})" for comparator in PROBED)]
    wave = read_wrdata(os.path.join(folder, "trips.dat"), names)
    set_at, phase, index = read_tests(os.path.join(folder, "tests.txt"))
    time = wave["time"]
    rises = crossings(time, wave["v(clk)"], vdd / 2)
    falls = crossings(time, wave["v(clk)"], vdd / 2, rising=False)
    period, fast = clock_periods(rises)
    strobes = crossings(time, wave["v(xdut.clkc)"], vdd / 2)
    if fast is not None and np.any((strobes > fast[0]) & (strobes < fast[1])):
        raise MeasurementError("the comparators were strobed while the clock ran fast")

    # each test is held at the first rise after its input was set, and strobed just after
    rise_at = rises[np.minimum(np.searchsorted(rises, set_at), len(rises) - 1)]
    strobe_at = strobes[np.minimum(np.searchsorted(strobes, rise_at), len(strobes) - 1)]
    if np.any(rise_at <= set_at) or np.any(strobe_at <= rise_at) or np.any(strobe_at > rise_at + period / 2):
        raise MeasurementError("a test has no CLK rise and strobe in the cycle after its input was set")
    # The strobe drivers kick VS by millivolts from about 90 ps before CLKC's
    # mid-supply crossing, so the held level is read 150 ps before it, where
    # the switch is open and VS is flat.
    held = held_levels(time, wave["v(xdut.vs)"], strobe_at)

    figures, notes = {}, []

    def take(label, work):
        try:
            figures.update(work())
        except MeasurementError as error:
            notes.append(f"{label} not measured: {error}")

    # ladder taps from the pins, averaged from the dump on
    enabled = logic(time, wave["v(sdo_en)"], falls, vdd)
    if not enabled.any():
        raise MeasurementError("SDO_EN was never high at a CLK fall")
    window = time > falls[enabled][0]
    taps = tap_voltages(wave["v(reflo)"][window].mean(), wave["v(refhi)"][window].mean())
    figures.update({"t0_v": taps[0], "t80_v": taps[-1]})

    def calibration():
        cycles, _ = cal_cycles(time, wave["v(clk)"], wave["v(rst_n)"], wave["v(sdo_en)"], vdd)
        return {"cal_cycles": cycles}

    def ramp():
        mine = phase == RAMP_PHASE
        found = ramp_figures(held[mine], dout_at(wave, set_at[mine] + DOUT_LATENCY * period, vdd))
        return {"missing_codes": found["missing_codes"], "narrowest_code_mv": found["narrowest_code_mv"]}

    # dumped trip codes, read on the CLK fall while SDO_EN is high
    codes = dump_codes(logic(time, wave["v(sdo)"], falls[enabled], vdd).astype(int))

    def dump():
        # probes are read at the next CLK fall, where the control loop read them
        bisected, found = [], {}
        for probe, comparator in enumerate(PROBED):
            mine = (phase == PROBE_PHASE) & (index == probe)
            high = read_at(wave, f"v(xdut.q{comparator})", set_at[mine] + period, vdd)
            bisected.append(placed_level(held[mine], high, WIDEST_BRACKET)[0])
            found[f"trip_c{comparator}_mv"] = bisected[-1] * 1e3
            found[f"code_c{comparator}"] = codes[comparator]
        return {"trip_err_steps": trip_error_steps(codes[PROBED], bisected, taps), **found}

    def levels():
        mine = phase == LEVEL_PHASE
        dout = dout_at(wave, set_at[mine] + DOUT_LATENCY * period, vdd)
        found = [placed_level(held[mine][index[mine] == code - 1], dout[index[mine] == code - 1] >= code, WIDEST_BRACKET)[0]
                 for code in range(1, 16)]
        dnl_cal, _ = dnl_from_levels(found, taps)
        return {"dnl_cal_lsb": dnl_cal, **{f"level{code}_mv": value * 1e3 for code, value in enumerate(found, 1)}}

    def uncalibrated():
        dnl_uncal, _, beyond = dnl_uncalibrated(codes[NOMINAL], taps)
        if beyond:
            raise MeasurementError(f"nominal comparators {', '.join(str(NOMINAL[item]) for item in beyond)} dumped beyond the DAC range")
        return {"dnl_uncal_lsb": dnl_uncal}

    take("calibration time", calibration)
    take("ramp", ramp)
    take("trip dump", dump)
    take("calibrated DNL", levels)
    take("uncalibrated DNL", uncalibrated)
    return figures, notes


def main():
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("trips: SIGNOFF_DIR and SIGNOFF_VDD must name the run folder and its supply")
    try:
        figures, notes = report(folder, float(vdd))
    except MeasurementError as error:
        sys.exit(f"trips: {error}")
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
