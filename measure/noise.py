import numpy as np

from measure.checks import paired
from measure.errors import MeasureError


def integrated_noise(freq_hz, spectrum_v_per_rthz, f_lo=100.0, f_hi=20000.0) -> float:
    """Rms voltage of a noise density between f_lo and f_hi."""
    freq, density = paired(freq_hz, spectrum_v_per_rthz, "noise frequency and spectrum")
    density = density.astype(float)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("noise frequencies are not positive and increasing")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    if not 0 < f_lo < f_hi:
        raise MeasureError(f"band {f_lo:.6g} to {f_hi:.6g} Hz is empty")
    if freq[0] > f_lo * (1 + 1e-9) or freq[-1] < f_hi * (1 - 1e-9):
        raise MeasureError(
            f"sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz does not cover {f_lo:.6g} to {f_hi:.6g} Hz"
        )

    # band edges
    power = density**2
    inner = (freq > f_lo) & (freq < f_hi)
    edges = [_power_at(freq, power, f_lo), _power_at(freq, power, f_hi)]
    freq = np.concatenate(([f_lo], freq[inner], [f_hi]))
    power = np.concatenate(([edges[0]], power[inner], [edges[1]]))

    return float(np.sqrt(np.sum(_segments(freq, power))))


def _power_at(freq, power, f):
    index = int(np.clip(np.searchsorted(freq, f), 1, len(freq) - 1))
    f1, f2 = freq[index - 1], freq[index]
    p1, p2 = power[index - 1], power[index]
    ratio = np.log(f / f1) / np.log(f2 / f1)
    if p1 > 0 and p2 > 0:
        return float(np.exp(np.log(p1) + ratio * np.log(p2 / p1)))
    return float(p1 + ratio * (p2 - p1))


def _segments(freq, power):
    # each segment is taken as a power law, which is exact for white and 1/f noise
    f1, f2 = freq[:-1], freq[1:]
    p1, p2 = power[:-1], power[1:]
    trapezoid = 0.5 * (p1 + p2) * (f2 - f1)
    positive = (p1 > 0) & (p2 > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        span = np.log(f2 / f1)
        exponent = np.log(p2 / p1) / span + 1
        x = exponent * span
        growth = np.where(np.abs(x) < 1e-8, 1 + x / 2, np.expm1(x) / x)
        power_law = p1 * f1 * span * growth
    return np.where(positive, power_law, trapezoid)
