# ------------------------------------------------------------------------------
# full.py  whole-circuit figures: codes, calibration time, power
# ------------------------------------------------------------------------------
import numpy as np

from .taps import MeasurementError
from .wave import at, crossings, logic

CODES = 16
LATENCY_RISES = 3
RAMP_STEP_MIN = 1e-3


def conversions(time, clk, vin, dout_bits, start, vdd, latency=LATENCY_RISES):
    """(input level, code) for every strobe from start on whose code is out.

    The input is the VIN pin just before the CLK rise that holds it. DOUT is
    read half a period after the rise `latency` rises later.
    """
    rises = crossings(time, clk, vdd / 2)
    rises = rises[rises >= start]
    if len(rises) <= latency + 1:
        raise MeasurementError(f"only {len(rises)} CLK rises after {start * 1e9:.2f} ns")
    half = np.median(np.diff(rises)) / 2
    held = rises[: len(rises) - latency]
    read = rises[latency:] + half
    read = read[read < time[-1]]
    held = held[: len(read)]
    levels = at(time, vin, held - 0.05 * half)
    bits = [logic(time, bit, read, vdd) for bit in dout_bits]
    codes = sum(bit.astype(int) << index for index, bit in enumerate(bits))
    return levels, codes


def missing_codes(codes, count=CODES):
    seen = set(int(code) for code in codes)
    if stray := seen - set(range(count)):
        raise MeasurementError(f"codes {sorted(stray)} lie outside 0..{count - 1}")
    return count - len(seen)


def code_widths(levels, codes, count=CODES):
    """Width of each inner code, from the first input level that reaches it.

    Levels must rise monotonically (a ramp). A code that is jumped over has
    width zero, and one whose upper edge is never reached has no width (nan).
    """
    levels, codes = np.asarray(levels, float), np.asarray(codes, int)
    if len(levels) != len(codes) or len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise MeasurementError("code widths need a rising ramp of inputs, one code each")
    first = [levels[np.argmax(codes >= code)] if np.any(codes >= code) else np.nan for code in range(1, count)]
    return np.diff(first)


def ramp_figures(levels, codes):
    """Missing codes over all conversions, and the narrowest code on the rising part of the ramp."""
    levels, codes = np.asarray(levels, float), np.asarray(codes, int)
    rising = np.nonzero(np.diff(levels) > RAMP_STEP_MIN)[0]
    ramp = np.arange(rising[0], rising[-1] + 2) if len(rising) else np.arange(0)
    widths = code_widths(levels[ramp], codes[ramp]) if len(ramp) > 1 else np.array([np.nan])
    return {
        "missing_codes": missing_codes(codes),
        "narrowest_code_mv": float(np.nanmin(widths) * 1e3) if np.isfinite(widths).any() else float("nan"),
        "conversions": len(codes),
    }


def cal_cycles(time, clk, rst_n, cal_done, vdd):
    """CLK rises after RST_N rises, up to and including the one that raises CAL_DONE."""
    release = crossings(time, rst_n, vdd / 2)
    done = crossings(time, cal_done, vdd / 2)
    if len(release) == 0:
        raise MeasurementError("RST_N never rises")
    done = done[done > release[0]]
    if len(done) == 0:
        raise MeasurementError("CAL_DONE never rises after reset release")
    rises = crossings(time, clk, vdd / 2)
    return int(np.count_nonzero((rises > release[0]) & (rises < done[0]))), done[0] - release[0]


def mean_power(time, supplies, start, stop):
    """Mean power delivered into the macro by (pin voltage, source current) pairs.

    ngspice's source current flows into its positive node, so the power a
    source delivers is -v i.
    """
    if not start < stop <= time[-1]:
        raise MeasurementError(f"power window {start} to {stop} s lies outside the run")
    grid = np.linspace(start, stop, 20001)
    total = sum(-at(time, volts, grid) * at(time, amps, grid) for volts, amps in supplies)
    return float(np.trapezoid(total, grid) / (stop - start))


# ------------------------------------------------------------------------------
# bench post-processing
# ------------------------------------------------------------------------------
def report(path, vdd):
    from .wave import read_wrdata

    bits = [f"v(dout{index})" for index in range(4)]
    names = ["time", "v(clk)", "v(vin)", "v(rst_n)", "v(cal_done)", "v(cal_flag)", *bits,
             "v(vdd)", "v(refhi)", "v(reflo)", "i(vvdd)", "i(vrefhi)", "i(vreflo)"]
    wave = read_wrdata(path, names)
    time = wave["time"]
    cycles, cal_time = cal_cycles(time, wave["v(clk)"], wave["v(rst_n)"], wave["v(cal_done)"], vdd)
    start = crossings(time, wave["v(cal_done)"], vdd / 2)[0]
    levels, codes = conversions(time, wave["v(clk)"], wave["v(vin)"], [wave[bit] for bit in bits], start, vdd)
    ramp = ramp_figures(levels, codes)
    flag_volts = float(wave["v(cal_flag)"][-1])
    supplies = [(wave["v(vdd)"], wave["i(vvdd)"]), (wave["v(refhi)"], wave["i(vrefhi)"]), (wave["v(reflo)"], wave["i(vreflo)"])]
    rises = crossings(time, wave["v(clk)"], vdd / 2)
    rises = rises[rises > start]
    power = mean_power(time, supplies, rises[0], rises[-1])
    return {
        **ramp,
        "cal_cycles": cycles,
        "cal_time_ns": cal_time * 1e9,
        "cal_flag": int(flag_volts > vdd / 2),
        "cal_flag_v": flag_volts,
        "power_mw": power * 1e3,
    }


def main():
    import os
    import sys

    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("full: SIGNOFF_DIR and SIGNOFF_VDD must name the run folder and its supply")
    try:
        figures = report(os.path.join(folder, "full.dat"), float(vdd))
    except MeasurementError as error:
        sys.exit(f"full: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
