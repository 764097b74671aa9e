# ------------------------------------------------------------------------------
# test_meas.py  known answers for the measurement package
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from meas import cost, full, search, taps, trips, trips_bench, wave
from meas.taps import MeasurementError

TAPS = taps.tap_voltages(0.70, 1.10)
STEP = 0.005


# ------------------------------------------------------------------------------
# taps
# ------------------------------------------------------------------------------
def test_taps_follow_the_measured_pins():
    compressed = taps.tap_voltages(0.7118, 1.0882)
    assert compressed[0] == pytest.approx(0.7118)
    assert compressed[80] == pytest.approx(1.0882)
    assert taps.step(compressed) == pytest.approx(0.3764 / 80)
    assert taps.threshold(TAPS, 8) == pytest.approx(0.900)
    assert taps.threshold(TAPS, 1) == pytest.approx(0.760)


def test_compressed_ladder_trip_agrees_only_with_measured_taps():
    compressed = taps.tap_voltages(0.7118, 1.0882)
    trip = compressed[1] - 0.4 * taps.step(compressed)
    assert trips.trip_error_steps([1], [trip], compressed) < 0.2
    assert trips.trip_error_steps([1], [trip], TAPS) > 1.0


@pytest.mark.parametrize("pins", [(1.10, 0.70), (0.9, 0.9), (np.nan, 1.1)])
def test_taps_refuse_a_broken_ladder(pins):
    with pytest.raises(MeasurementError):
        taps.tap_voltages(*pins)


# ------------------------------------------------------------------------------
# dumped trips
# ------------------------------------------------------------------------------
def test_trip_error_known_answers():
    tap = TAPS[20]
    assert trips.trip_error_steps([20], [tap - 0.0001], TAPS) == pytest.approx(0.48)
    assert trips.trip_error_steps([20], [tap - 0.0049], TAPS) == pytest.approx(0.48)
    assert trips.trip_error_steps([21], [tap - 0.0049], TAPS) == pytest.approx(1.48)


def test_trip_error_picks_the_worst_in_either_order():
    codes, bisected = [20, 40], [TAPS[20] - 0.0015, TAPS[40] - 0.0049]
    assert trips.trip_error_steps(codes, bisected, TAPS) == pytest.approx(0.48)
    assert trips.trip_error_steps(codes[::-1], bisected[::-1], TAPS) == pytest.approx(0.48)


def test_one_sided_codes():
    assert trips.trip_error_steps([0], [TAPS[0] - 0.003], TAPS) == 0
    assert trips.trip_error_steps([0], [TAPS[0] + 0.002], TAPS) == pytest.approx(0.9)
    assert trips.trip_error_steps([127], [TAPS[80] + 0.001], TAPS) == 0
    assert trips.trip_error_steps([127], [TAPS[80] - 0.001], TAPS) == pytest.approx(0.7)
    assert taps.trip_bounds(0, TAPS) == (-np.inf, TAPS[0])
    assert taps.trip_bounds(127, TAPS) == (TAPS[80], np.inf)


@pytest.mark.parametrize("codes,bisected", [([], []), ([3, 4], [0.71]), ([3], [np.nan]), ([90], [0.8])])
def test_trip_error_refuses_garbled_input(codes, bisected):
    with pytest.raises(MeasurementError):
        trips.trip_error_steps(codes, bisected, TAPS)


# ------------------------------------------------------------------------------
# DNL
# ------------------------------------------------------------------------------
IDEAL = np.array([taps.threshold(TAPS, code) for code in range(1, 16)])


def test_dnl_of_ideal_levels_is_zero():
    worst, dnl = trips.dnl_from_levels(IDEAL, TAPS)
    assert worst == pytest.approx(0, abs=1e-9)
    assert len(dnl) == 14


@pytest.mark.parametrize("index,expected", [(3, [-0.5, 0.5]), (9, [-0.5, 0.5])])
def test_dnl_known_answer_both_places(index, expected):
    levels = IDEAL.copy()
    levels[index] += 0.010
    worst, dnl = trips.dnl_from_levels(levels, TAPS)
    assert worst == pytest.approx(0.5)
    assert dnl[index - 1] == pytest.approx(expected[1])
    assert dnl[index] == pytest.approx(expected[0])


def test_dnl_worst_is_the_largest_magnitude():
    levels = IDEAL.copy()
    levels[2] += 0.004
    levels[11] -= 0.016
    assert trips.dnl_from_levels(levels, TAPS)[0] == pytest.approx(0.8)
    assert trips.dnl_from_levels(levels[::-1][::-1], TAPS)[0] == pytest.approx(0.8)


@pytest.mark.parametrize("levels", [IDEAL[:-1], np.r_[IDEAL[:-1], np.nan], IDEAL.reshape(3, 5)])
def test_dnl_refuses_garbled_levels(levels):
    with pytest.raises(MeasurementError):
        trips.dnl_from_levels(levels, TAPS)


def test_uncalibrated_dnl_sorts_crossed_trips():
    codes = [12 + 4 * code for code in range(1, 16)]
    codes[4], codes[5] = codes[5] + 1, codes[4] - 1
    worst, dnl, beyond = trips.dnl_uncalibrated(codes, TAPS)
    assert beyond == []
    assert np.all(dnl >= -1)
    assert worst == pytest.approx(0.5)


def test_uncalibrated_dnl_reports_codes_beyond_the_range():
    codes = [12 + 4 * code for code in range(1, 16)]
    codes[14] = 127
    codes[0] = 0
    worst, dnl, beyond = trips.dnl_uncalibrated(codes, TAPS)
    assert worst is None and dnl is None
    assert beyond == [0, 14]


# ------------------------------------------------------------------------------
# whole-circuit figures
# ------------------------------------------------------------------------------
PERIOD = 5e-9
VDD = 1.8


def _clock(time):
    return np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)


def _synthetic(latency, steps=40):
    """A staircase into an ideal converter whose DOUT is latency rises late."""
    time = np.arange(0, (steps + 8) * PERIOD, PERIOD / 50)
    index = np.clip(np.floor((time + PERIOD / 2) / PERIOD).astype(int) - 2, 0, steps - 1)
    levels = 0.735 + 0.0085 * np.arange(steps)
    vin = levels[index]
    code_of = np.clip(np.floor((levels - 0.75) / 0.02) + 1, 0, 15).astype(int)
    strobe = np.floor(time / PERIOD).astype(int) - latency
    out = np.where(strobe >= 0, code_of[np.clip(strobe - 2, 0, steps - 1)], 0)
    bits = [VDD * ((out >> bit) & 1) for bit in range(4)]
    return time, _clock(time), vin, bits, levels, code_of


def test_conversions_line_up_with_the_latency():
    time, clk, vin, bits, levels, code_of = _synthetic(3)
    found_levels, codes = full.conversions(time, clk, vin, bits, 1.5 * PERIOD, VDD)
    assert np.allclose(found_levels[:30], levels[:30])
    assert np.array_equal(codes[:30], code_of[:30])


def test_wrong_latency_is_seen():
    time, clk, vin, bits, levels, code_of = _synthetic(2)
    _, codes = full.conversions(time, clk, vin, bits, 1.5 * PERIOD, VDD)
    assert not np.array_equal(codes[:30], code_of[:30])


def test_missing_codes_and_widths():
    levels = 0.7325 + 0.0025 * np.arange(135)
    codes = np.clip(np.floor((levels - 0.74) / 0.02), 0, 15).astype(int)
    assert full.missing_codes(codes) == 0
    codes[codes == 7] = 8
    assert full.missing_codes(codes) == 1
    widths = full.code_widths(levels, codes)
    assert widths[6] == 0
    assert widths[7] == pytest.approx(0.040)
    assert widths[3] == pytest.approx(0.020)
    with pytest.raises(MeasurementError):
        full.missing_codes([3, 16])
    with pytest.raises(MeasurementError):
        full.code_widths(levels[::-1], codes)


def test_ramp_figures_take_the_narrowest_code_on_the_rising_part():
    levels = np.concatenate([0.7325 + 0.0025 * np.arange(135), np.full(5, 0.7325 + 0.0025 * 134)])
    codes = np.clip(np.floor((levels - 0.74) / 0.02), 0, 15).astype(int)
    codes[(levels > 0.839) & (levels < 0.846)] = 4
    figures = full.ramp_figures(levels, codes)
    assert figures["missing_codes"] == 0
    assert figures["conversions"] == 140
    assert figures["narrowest_code_mv"] == pytest.approx(12.5)
    codes[codes == 9] = 10
    assert full.ramp_figures(levels, codes)["missing_codes"] == 1


def test_cal_cycles_counts_rises_after_release():
    time = np.arange(0, 120 * PERIOD, PERIOD / 50)
    clk = _clock(time + PERIOD / 2)
    rst_n = np.where(time > 10.25 * PERIOD, VDD, 0.0)
    cal_done = np.where(time > 100.05 * PERIOD, VDD, 0.0)
    cycles, seconds = full.cal_cycles(time, clk, rst_n, cal_done, VDD)
    assert cycles == 90
    assert seconds == pytest.approx(89.8 * PERIOD, rel=1e-3)
    with pytest.raises(MeasurementError):
        full.cal_cycles(time, clk, rst_n, np.zeros_like(time), VDD)


def test_mean_power_signs():
    time = np.linspace(0, 1e-6, 1001)
    ones = np.ones_like(time)
    supplies = [(1.8 * ones, -1e-3 * ones), (1.1 * ones, -0.25e-3 * ones), (0.7 * ones, 0.25e-3 * ones)]
    assert full.mean_power(time, supplies, 0.1e-6, 0.9e-6) == pytest.approx(1.8e-3 + 0.275e-3 - 0.175e-3)
    with pytest.raises(MeasurementError):
        full.mean_power(time, supplies, 0.5e-6, 2e-6)


# ------------------------------------------------------------------------------
# waveform files
# ------------------------------------------------------------------------------
def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(a) \n 0 1\n 1e-9 2\n")
    columns = wave.read_wrdata(path, ["v(a)"])
    assert columns["v(a)"].tolist() == [1, 2]


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1 2\n", " time v(a)\n 0 nan\n", " time v(a)\n 1 1\n 0 1\n"])
def test_wrdata_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "w.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        wave.read_wrdata(path, ["v(a)"])


def test_wrdata_refuses_missing_file_and_column(tmp_path):
    with pytest.raises(MeasurementError):
        wave.read_wrdata(tmp_path / "none.dat")
    path = tmp_path / "w.dat"
    path.write_text(" time v(a)\n 0 1\n")
    with pytest.raises(MeasurementError):
        wave.read_wrdata(path, ["v(b)"])


def test_undecided_logic_level_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasurementError):
        wave.logic(time, np.array([0.9, 0.9]), np.array([0.5]), VDD)
    assert wave.logic(time, np.array([0.0, 1.8]), np.array([0.95]), VDD).tolist() == [True]


# ------------------------------------------------------------------------------
# searches and the dump
# ------------------------------------------------------------------------------
def test_placed_level_known_answer_any_order():
    held = [0.80, 0.83, 0.81, 0.8125, 0.8110]
    high = [False, True, False, True, True]
    level, gap = search.placed_level(held, high)
    assert level == pytest.approx(0.8105)
    assert gap == pytest.approx(0.0010)
    order = [4, 2, 0, 3, 1]
    assert search.placed_level(np.take(held, order), np.take(high, order))[0] == pytest.approx(0.8105)


@pytest.mark.parametrize("high", [[True] * 3, [False] * 3])
def test_placed_level_refuses_an_open_bracket(high):
    with pytest.raises(MeasurementError):
        search.placed_level([0.8, 0.81, 0.82], high)


def test_dump_codes_msb_and_comparator_zero_first():
    codes = np.arange(64) * 2 % 128
    codes[5] = 127
    bits = [(code >> bit) & 1 for code in codes for bit in range(6, -1, -1)]
    assert search.dump_codes(bits).tolist() == codes.tolist()
    swapped = [(code >> bit) & 1 for code in codes for bit in range(7)]
    assert search.dump_codes(swapped).tolist() != codes.tolist()
    with pytest.raises(MeasurementError):
        search.dump_codes(bits[:-1])


def test_placed_level_refuses_a_wide_bracket():
    held, high = [0.760, 0.810, 0.7601, 0.8099], [False, True, False, True]
    with pytest.raises(MeasurementError):
        search.placed_level(held, high, widest=0.001)
    assert search.placed_level(held, high)[1] == pytest.approx(0.0498)


# ------------------------------------------------------------------------------
# trips bench test log
# ------------------------------------------------------------------------------
def _test_log(tmp_path, rows):
    path = tmp_path / "tests.txt"
    path.write_text("".join(f"{row}\n" for row in rows))
    return path


def _full_log():
    rows, time = [], 3.5e-8
    for phase, count, period in ((1, 56, 8), (6, 135, 1000), (5, 30, 15)):
        for test in range(count):
            rows.append(f"{time:.6g} {phase} {test % period} 0.9")
            time += 5e-9
    return rows


def test_test_log_known_answer(tmp_path):
    set_at, phase, index = trips_bench.read_tests(_test_log(tmp_path, _full_log()))
    assert len(set_at) == 221
    assert set_at[0] == pytest.approx(3.5e-8)
    assert phase[55] == 1 and phase[56] == 6 and phase[191] == 5 and phase[-1] == 5
    assert index[9] == 1 and index[56 + 134] == 134 and index[191 + 16] == 1 and index[-1] == 14


def test_test_log_reads_upper_case_exponents(tmp_path):
    rows = [row.replace("e-", "E-") for row in _full_log()]
    set_at, _, _ = trips_bench.read_tests(_test_log(tmp_path, rows))
    assert set_at[1] == pytest.approx(4.0e-8)


def test_test_log_of_each_part(tmp_path):
    rows = _full_log()
    _, phase, _ = trips_bench.read_tests(_test_log(tmp_path, rows[:56]), trips_bench.PROBE_COUNTS)
    assert set(phase) == {1}
    _, phase, _ = trips_bench.read_tests(_test_log(tmp_path, rows[56:]), trips_bench.REST_COUNTS)
    assert list(phase).count(6) == 135 and list(phase).count(5) == 30
    with pytest.raises(MeasurementError):
        trips_bench.read_tests(_test_log(tmp_path, rows), trips_bench.REST_COUNTS)
    with pytest.raises(MeasurementError):
        trips_bench.read_tests(_test_log(tmp_path, rows[1:56]), trips_bench.PROBE_COUNTS)


@pytest.mark.parametrize("damage", ["drop", "garble", "short", "backwards"])
def test_test_log_refuses_damage(tmp_path, damage):
    rows = _full_log()
    if damage == "drop":
        del rows[100]
    elif damage == "garble":
        rows[5] = "3.6e-08 1 x 0.9"
    elif damage == "short":
        rows[5] = "3.6e-08 1 5"
    else:
        rows[10], rows[11] = rows[11], rows[10]
    with pytest.raises(MeasurementError):
        trips_bench.read_tests(_test_log(tmp_path, rows))


def test_clock_periods_steady_clock():
    period, fast = trips_bench.clock_periods(np.arange(10) * 5e-9 + 2.5e-9)
    assert period == pytest.approx(5e-9) and fast is None


def test_clock_periods_fast_dump_span():
    rises = np.concatenate([np.arange(5) * 5e-9, 2.2e-8 + np.arange(6) * 1e-9, 3.2e-8 + np.arange(4) * 5e-9]) + 2.5e-9
    period, fast = trips_bench.clock_periods(rises)
    assert period == pytest.approx(5e-9)
    assert fast == pytest.approx((2.25e-8, 2.95e-8))


def test_clock_periods_too_few_rises():
    with pytest.raises(MeasurementError):
        trips_bench.clock_periods(np.array([1e-9, 2e-9]))


def test_test_log_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        trips_bench.read_tests(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# simulation cost
# ------------------------------------------------------------------------------
LOG = """Transient analysis time = 12.5
Transient timepoints = 800
Transient analysis time = 92.5
Transient timepoints = 2800
"""


def test_cost_known_answer():
    seconds, points = cost.cost(LOG)
    assert seconds == pytest.approx(4.0)
    assert points == pytest.approx(100)


@pytest.mark.parametrize("text", [LOG.split("Transient analysis time = 92.5")[0], LOG.replace("92.5", "10.0"), ""])
def test_cost_refuses_a_partial_log(text):
    with pytest.raises(MeasurementError):
        cost.cost(text)


def test_held_level_is_read_before_the_strobe_kick():
    # VS holds 0.9 V, then the strobe's edge kicks it up by 30 mV from 20 ps
    # before CLKC's mid-supply crossing at 1 ns
    time = np.linspace(0, 2e-9, 2001)
    vs = np.where(time < 0.98e-9, 0.9, 0.93)
    held = trips_bench.held_levels(time, vs, [1e-9])
    assert held[0] == pytest.approx(0.9, abs=1e-6)


def test_held_levels_follow_their_strobes_in_order():
    time = np.linspace(0, 4e-9, 4001)
    vs = np.where(time < 2e-9, 0.8, 1.0)
    low_first = trips_bench.held_levels(time, vs, [1e-9, 3e-9])
    high_first = trips_bench.held_levels(time, vs, [3e-9, 1e-9])
    assert low_first == pytest.approx([0.8, 1.0])
    assert high_first == pytest.approx([1.0, 0.8])
