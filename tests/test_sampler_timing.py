# ------------------------------------------------------------------------------
# test_sampler_timing.py  known answers for the hold timing figures
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from meas import sampler_timing
from meas.taps import MeasurementError

VDD = 1.8
RISE = 7.5e-9
FALL = 10.0e-9
EDGE = 20e-12
STEP = 1e-12
TIME = np.arange(0.0, 10.2e-9, STEP)


def ramp(start, rising):
    """Logic edge of EDGE from start, crossing mid-supply at start + EDGE / 2."""
    share = np.clip((TIME - start) / EDGE, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


def wave(code, calibrating, strobed, gate=250e-12, tail=450e-12, pedestal=1e-3,
         settle=(0.0, 30e-12), kick=0.0, tap_kick=0.0):
    """One synthetic run: the switch opens gate after the CLK rise, and VS takes
    its pedestal at once, plus a decaying step (amplitude, time constant), plus
    a kick from the tail turn-on that the comparator's tap may share."""
    level = 0.7 + 0.005 * code
    source = level if calibrating else level + 0.002
    opened = RISE + gate
    turned_on = RISE + tail
    after = np.clip(TIME - opened, 0.0, None)
    amplitude, constant = settle
    vs = np.where(TIME < opened, source, source + pedestal + amplitude * np.exp(-after / constant))
    struck = (TIME >= turned_on) if strobed else np.zeros_like(TIME, dtype=bool)
    vs = vs + kick * struck
    tap = level + tap_kick * struck
    clk = ramp(2.5e-9 - EDGE / 2, True) - ramp(5.0e-9 - EDGE / 2, True) + ramp(RISE - EDGE / 2, True) - ramp(FALL - EDGE / 2, True)
    tail_gate = ramp(RISE + tail - EDGE / 2, True) if strobed else np.zeros_like(TIME)
    columns = {
        "time": TIME,
        "v(clk)": clk,
        "v(xsampler.on)": VDD - ramp(opened - EDGE / 2, True),
        "v(xsampler.onb)": ramp(opened - 10e-12 - EDGE / 2, True),
        "v(vs)": vs,
        "v(vin_s)": np.full_like(TIME, source if not calibrating else 1.8 - level),
        sampler_timing.tap_column(code): tap,
        sampler_timing.tail_column(code): tail_gate,
    }
    return columns


def write(folder, code, calibrating, strobed, **options):
    columns = wave(code, calibrating, strobed, **options)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path = folder / sampler_timing.run_name(code, calibrating, strobed)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def write_all(folder, per_run=None):
    per_run = per_run or {}
    for code in sampler_timing.CODES:
        for calibrating in (True, False):
            for strobed in (True, False):
                write(folder, code, calibrating, strobed, **per_run.get((code, calibrating, strobed), {}))


def runs_of(code, options):
    runs = {}
    for calibrating in (True, False):
        for strobed in (True, False):
            columns = wave(code, calibrating, strobed, **options.get((calibrating, strobed), {}))
            columns["code"] = code
            runs[calibrating, strobed] = columns
    return runs


# ------------------------------------------------------------------------------
# timing and settling
# ------------------------------------------------------------------------------
def test_gate_to_tail_known_answer():
    figures = sampler_timing.level_figures(runs_of(40, {}), VDD)
    assert min(figures["gate_to_tail"]) * 1e12 == pytest.approx(200.0, abs=1.0)


def test_tail_before_the_gate_is_negative():
    early = {key: {"tail": 150e-12} for key in [(True, True), (False, True)]}
    figures = sampler_timing.level_figures(runs_of(40, early), VDD)
    assert min(figures["gate_to_tail"]) * 1e12 == pytest.approx(-100.0, abs=1.0)


def test_settling_error_at_the_tail():
    slow = {key: {"settle": (10e-3, 100e-12)} for key in [(True, False), (False, False)]}
    figures = sampler_timing.level_figures(runs_of(40, slow), VDD)
    assert max(figures["settle"]) == pytest.approx(10e-3 * np.exp(-2.0), rel=0.02)


# ------------------------------------------------------------------------------
# held level and mode shift
# ------------------------------------------------------------------------------
def test_held_difference_keeps_its_sign():
    options = {(True, False): {"pedestal": 1.4e-3}, (True, True): {"pedestal": 1.4e-3},
               (False, False): {"pedestal": 0.8e-3}, (False, True): {"pedestal": 0.8e-3}}
    figures = sampler_timing.level_figures(runs_of(40, options), VDD)
    assert figures["held_difference"] == pytest.approx(0.6e-3, abs=1e-6)
    swapped = {(not calibrating, strobed): value for (calibrating, strobed), value in options.items()}
    figures = sampler_timing.level_figures(runs_of(40, swapped), VDD)
    assert figures["held_difference"] == pytest.approx(-0.6e-3, abs=1e-6)


def test_kick_shifts_and_mode_shift():
    options = {(True, True): {"kick": 5e-3}, (False, True): {"kick": 1.2e-3}}
    figures = sampler_timing.level_figures(runs_of(40, options), VDD)
    assert figures["shift"][True] == pytest.approx(5e-3, rel=0.02)
    assert figures["shift"][False] == pytest.approx(1.2e-3, rel=0.05)
    assert figures["mode_shift"] == pytest.approx(3.8e-3, rel=0.03)


def test_kick_shared_with_the_tap_is_no_shift():
    options = {(True, True): {"kick": 5e-3, "tap_kick": 5e-3}}
    figures = sampler_timing.level_figures(runs_of(40, options), VDD)
    assert figures["shift"][True] == pytest.approx(0.0, abs=1e-6)
    assert figures["mode_shift"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("values", [[0.2, -0.9, 0.5], [0.5, -0.9, 0.2]])
def test_worst_keeps_the_largest_magnitude_in_either_order(values):
    assert sampler_timing.worst(values) == -0.9


# ------------------------------------------------------------------------------
# whole report and broken input
# ------------------------------------------------------------------------------
def test_report_end_to_end(tmp_path):
    write_all(tmp_path, {(12, True, True): {"kick": 4e-3}, (12, False, True): {"kick": 1e-3}})
    figures = sampler_timing.report(str(tmp_path), VDD)
    assert figures["gate_to_tail_ps"] == pytest.approx(200.0, abs=1.0)
    assert figures["mode_shift_mv"] == pytest.approx(3.0, rel=0.03)
    assert figures["shift_64_mv"] == pytest.approx(4.0, rel=0.03)
    assert abs(figures["held_difference_mv"]) < 1e-3


def test_missing_run_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / sampler_timing.run_name(40, False, True)).unlink()
    with pytest.raises(MeasurementError):
        sampler_timing.report(str(tmp_path), VDD)


def test_garbled_run_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / sampler_timing.run_name(68, True, False)).write_text("time v(clk)\n1 2 3\n")
    with pytest.raises(MeasurementError):
        sampler_timing.report(str(tmp_path), VDD)


def test_tail_that_never_turns_on_fails():
    options = {(True, True): {"tail": 5e-9}}
    with pytest.raises(MeasurementError):
        sampler_timing.level_figures(runs_of(40, options), VDD)
