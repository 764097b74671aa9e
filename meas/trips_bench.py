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
TEST_COUNTS = {PROBE_PHASE: 56, LEVEL_PHASE: 30, RAMP_PHASE: 135}
PROBE_COUNTS = {PROBE_PHASE: 56}
REST_COUNTS = {LEVEL_PHASE: 30, RAMP_PHASE: 135}
DOUT_LATENCY = 4
HOLD_READ_LEAD = 150e-12
WIDEST_BRACKET = 1e-3
# seven probe rounds close a 128 mV bracket to 1 mV in set levels, and the held
# levels may spread it a little
PROBE_WIDEST = 1.5e-3
NOMINAL = [4 * code for code in range(1, 16)]


def read_tests(path, expected=None):
    """The control loop's test log: (time the input was set, phase, index) of every test.

    expected maps each phase that the log must hold to its number of tests (by
    default those of the whole deck).
    """
    expected = TEST_COUNTS if expected is None else expected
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
    counts = {phase: int(np.count_nonzero(tests[:, 1] == phase)) for phase in expected}
    if counts != expected or len(tests) != sum(expected.values()):
        raise MeasurementError(f"test log {path} holds {counts} tests by phase ({len(tests)} in all), not {expected}")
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


class Run:
    """The waveform and tests of one run of the deck, with its clock and the held level of each test."""

    NAMES = ["time", "v(clk)", "v(xdut.clkc)", "v(xdut.vs)", "v(rst_n)", "v(sdo)", "v(sdo_en)", "v(refhi)", "v(reflo)",
             *(f"v(dout{bit})" for bit in range(4)), *(f"v(xdut.q{comparator})" for comparator in PROBED)]

    def __init__(self, folder, vdd, expected):
        self.wave = wave = read_wrdata(os.path.join(folder, "trips.dat"), self.NAMES)
        self.set_at, self.phase, self.index = read_tests(os.path.join(folder, "tests.txt"), expected)
        self.time = time = wave["time"]
        self.rises = crossings(time, wave["v(clk)"], vdd / 2)
        self.falls = crossings(time, wave["v(clk)"], vdd / 2, rising=False)
        self.period, fast = clock_periods(self.rises)
        strobes = crossings(time, wave["v(xdut.clkc)"], vdd / 2)
        if fast is not None and np.any((strobes > fast[0]) & (strobes < fast[1])):
            raise MeasurementError("the comparators were strobed while the clock ran fast")

        # each test is held at the first rise after its input was set, and strobed just after
        rises, set_at, period = self.rises, self.set_at, self.period
        rise_at = rises[np.minimum(np.searchsorted(rises, set_at), len(rises) - 1)]
        strobe_at = strobes[np.minimum(np.searchsorted(strobes, rise_at), len(strobes) - 1)]
        if np.any(rise_at <= set_at) or np.any(strobe_at <= rise_at) or np.any(strobe_at > rise_at + period / 2):
            raise MeasurementError("a test has no CLK rise and strobe in the cycle after its input was set")
        # The strobe drivers kick VS by millivolts from about 90 ps before CLKC's
        # mid-supply crossing, so the held level is read 150 ps before it, where
        # the switch is open and VS is flat.
        self.held = held_levels(time, wave["v(xdut.vs)"], strobe_at)


def report(folder, vdd, probes=None):
    """Figures of a trips run, and a note for each figure that could not be taken.

    probes names the folder of a separate run of the probes on the same netlist
    and draw, where the run in folder has none. Each group of figures is taken
    on its own, so that one failed read or search leaves the others standing;
    the row of a missing figure then fails.
    """
    run = Run(folder, vdd, TEST_COUNTS if probes is None else REST_COUNTS)
    wave, time, set_at, phase, index = run.wave, run.time, run.set_at, run.phase, run.index
    rises, falls, period, held = run.rises, run.falls, run.period, run.held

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

    # dumped trip codes, one for each CLK fall while SDO_EN is high, read at the
    # rise after it, where SDO has settled at any clock period of the run
    after = np.searchsorted(rises, falls[enabled])
    if np.any(after >= len(rises)):
        raise MeasurementError("the run ends before the CLK rise after the dump's last bit")
    codes = dump_codes(logic(time, wave["v(sdo)"], rises[after], vdd).astype(int))

    def dump():
        # probes are read at the next CLK fall, where the control loop read them
        probe_run = run if probes is None else Run(probes, vdd, PROBE_COUNTS)
        bisected, found = [], {}
        for probe, comparator in enumerate(PROBED):
            mine = (probe_run.phase == PROBE_PHASE) & (probe_run.index == probe)
            high = read_at(probe_run.wave, f"v(xdut.q{comparator})", probe_run.set_at[mine] + probe_run.period, vdd)
            bisected.append(placed_level(probe_run.held[mine], high, PROBE_WIDEST)[0])
            found[f"trip_c{comparator}_mv"] = bisected[-1] * 1e3
            found[f"code_c{comparator}"] = codes[comparator]
        return {"trip_err_steps": trip_error_steps(codes[PROBED], bisected, taps), **found}

    def levels():
        # Each level lies between the highest input read below it and the
        # lowest read above it, over its own bisection and the whole ramp.
        mine, ramp = phase == LEVEL_PHASE, phase == RAMP_PHASE
        dout = dout_at(wave, set_at[mine] + DOUT_LATENCY * period, vdd)
        ramp_dout = dout_at(wave, set_at[ramp] + DOUT_LATENCY * period, vdd)
        found = [placed_level(np.concatenate([held[mine][index[mine] == code - 1], held[ramp]]),
                              np.concatenate([dout[index[mine] == code - 1] >= code, ramp_dout >= code]),
                              WIDEST_BRACKET)[0]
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
