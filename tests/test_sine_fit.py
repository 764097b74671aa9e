# ------------------------------------------------------------------------------
# test_sine_fit.py  known answers for the sine fit and the yield count
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from meas import sine_fit
from meas.taps import MeasurementError

SAMPLES = 4096
CYCLES = 1021


def tone(amplitude, phase, offset, noise, cycles=CYCLES, samples=SAMPLES, seed=3):
    n = np.arange(samples)
    rng = np.random.default_rng(seed)
    return offset + amplitude * np.cos(2 * np.pi * cycles * n / samples + phase) + rng.normal(0, noise, samples)


# ------------------------------------------------------------------------------
# four-parameter fit
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("amplitude, noise", [(3.0, 0.01), (1.5, 0.01), (3.0, 0.04)])
def test_fit_recovers_a_known_tone(amplitude, noise):
    result = sine_fit.fit(tone(amplitude, 0.7, 1.25, noise), CYCLES)
    expected_sinad = 20 * np.log10(amplitude / np.sqrt(2) / noise)
    assert result["amplitude"] == pytest.approx(amplitude, rel=2e-3)
    assert result["phase"] == pytest.approx(0.7, abs=2e-3)
    assert result["offset"] == pytest.approx(1.25, abs=2e-3)
    assert result["cycles"] == pytest.approx(CYCLES, abs=1e-3)
    assert sine_fit.sinad_db(result) == pytest.approx(expected_sinad, abs=0.1)
    assert sine_fit.enob(sine_fit.sinad_db(result)) == pytest.approx((expected_sinad - 1.76) / 6.02, abs=0.02)


def test_fit_finds_the_frequency_from_a_wrong_guess():
    samples = tone(2.0, -1.2, 0.0, 0.01, cycles=CYCLES + 0.3)
    result = sine_fit.fit(samples, CYCLES)
    assert result["cycles"] == pytest.approx(CYCLES + 0.3, abs=1e-3)
    assert result["phase"] == pytest.approx(-1.2, abs=5e-3)
    assert sine_fit.sinad_db(result) == pytest.approx(20 * np.log10(2.0 / np.sqrt(2) / 0.01), abs=0.1)


# A fine quantiser follows the textbook's N less the backoff over 6.02 dB.
def test_ideal_ten_bit_quantiser_at_minus_half_dbfs():
    samples = tone(512 * 10 ** (-0.5 / 20), 0.3, 511.5, 0.0, cycles=1021, samples=4096)
    codes = np.clip(np.floor(samples + 0.5), 0, 1023)
    enob = sine_fit.enob(sine_fit.sinad_db(sine_fit.fit(codes, 1021)))
    assert enob == pytest.approx(10 - 0.5 / 6.02, abs=0.05)


@pytest.mark.parametrize("samples", [
    np.arange(8.0),
    np.concatenate([tone(1.0, 0, 0, 0.01)[:100], [np.nan]]),
    np.full(512, 3.0),
    np.ones((16, 32)),
])
def test_fit_refuses_a_record_without_a_tone(samples):
    with pytest.raises(MeasurementError):
        sine_fit.fit(samples, 5)


def test_fit_refuses_a_guess_beyond_nyquist():
    with pytest.raises(MeasurementError):
        sine_fit.fit(tone(1.0, 0, 0, 0.01), SAMPLES // 2 + 1)


def test_sinad_refuses_a_perfect_fit():
    with pytest.raises(MeasurementError):
        sine_fit.sinad_db(sine_fit.fit(tone(1.0, 0.2, 0.0, 0.0), CYCLES))


# ------------------------------------------------------------------------------
# yield count
# ------------------------------------------------------------------------------
def test_yield_counts_the_bar_itself_in_both_orders():
    enobs = [3.62, 3.49, 3.5, 3.1]
    assert sine_fit.yield_pct(enobs, 3.5, above=True) == pytest.approx(50.0)
    assert sine_fit.yield_pct(enobs[::-1], 3.5, above=True) == pytest.approx(50.0)
    dnls = [0.2, 0.6, 0.61]
    assert sine_fit.yield_pct(dnls, 0.6, above=False) == pytest.approx(200 / 3)
    assert sine_fit.yield_pct(dnls[::-1], 0.6, above=False) == pytest.approx(200 / 3)


def test_yield_counts_a_missing_figure_as_a_miss():
    assert sine_fit.yield_pct([3.9, np.nan, 3.8, 3.7], 3.5, above=True) == pytest.approx(75.0)
    assert sine_fit.yield_pct([np.nan, 0.1], 0.6, above=False) == pytest.approx(50.0)


@pytest.mark.parametrize("figures", [[], [[3.6, 3.7]]])
def test_yield_refuses_no_instances(figures):
    with pytest.raises(MeasurementError):
        sine_fit.yield_pct(figures, 3.5, above=True)
