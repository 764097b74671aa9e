# ------------------------------------------------------------------------------
# sine_fit.py  four-parameter sine fit, SINAD and ENOB
# ------------------------------------------------------------------------------
import numpy as np

from .taps import MeasurementError

MIN_SAMPLES = 16
MAX_ITERATIONS = 50
CONVERGED = 1e-12


def _three_parameter(samples, omega):
    n = np.arange(len(samples))
    basis = np.column_stack([np.cos(omega * n), np.sin(omega * n), np.ones(len(samples))])
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return solution


def fit(samples, cycles):
    """Four-parameter least-squares sine fit after IEEE 1241, section 4.1.4.

    cycles is the starting guess of whole periods in the record. Returns a dict
    of amplitude, phase (rad, of a cosine), offset, cycles and the residual.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < MIN_SAMPLES:
        raise MeasurementError(f"a sine fit needs {MIN_SAMPLES} or more samples in one record")
    if not np.isfinite(samples).all():
        raise MeasurementError("a sine fit record holds a sample that is not a number")
    if not 0 < cycles < len(samples) / 2:
        raise MeasurementError(f"{cycles} cycles in {len(samples)} samples is not below the Nyquist rate")

    # starting point
    omega = 2 * np.pi * cycles / len(samples)
    a, b, c = _three_parameter(samples, omega)
    if np.ptp(samples) == 0 or np.hypot(a, b) < 1e-6 * np.ptp(samples):
        raise MeasurementError("the record holds no tone")

    # frequency iterations
    n = np.arange(len(samples))
    for _ in range(MAX_ITERATIONS):
        cosine, sine = np.cos(omega * n), np.sin(omega * n)
        basis = np.column_stack([cosine, sine, np.ones(len(samples)), n * (-a * sine + b * cosine)])
        (a, b, c, delta), *_ = np.linalg.lstsq(basis, samples, rcond=None)
        omega += delta
        if abs(delta) < CONVERGED * omega:
            break
    else:
        raise MeasurementError("the four-parameter fit did not converge")

    residual = samples - (a * np.cos(omega * n) + b * np.sin(omega * n) + c)
    return {
        "amplitude": float(np.hypot(a, b)),
        "phase": float(np.arctan2(-b, a)),
        "offset": float(c),
        "cycles": float(omega * len(samples) / (2 * np.pi)),
        "residual": residual,
    }


def sinad_db(result):
    noise = np.sqrt(np.mean(result["residual"] ** 2))
    if noise <= 1e-12 * result["amplitude"]:
        raise MeasurementError("the fit residual is at rounding level, so SINAD has no value")
    return float(20 * np.log10(result["amplitude"] / np.sqrt(2) / noise))


def enob(sinad):
    return (sinad - 1.76) / 6.02


def yield_pct(figures, bar, above):
    """Share of instances whose figure meets the bar, in percent.

    A figure of nan (an instance whose figure could not be taken) is a miss.
    """
    figures = np.asarray(figures, dtype=float)
    if figures.ndim != 1 or len(figures) == 0:
        raise MeasurementError("a yield needs one figure an instance and at least one instance")
    with np.errstate(invalid="ignore"):
        met = figures >= bar if above else figures <= bar
    return float(100.0 * np.count_nonzero(met & np.isfinite(figures)) / len(figures))
