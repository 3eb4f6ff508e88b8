from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from measure.checks import paired
from measure.errors import MeasureError

MAX_RESIDUAL = 0.05
WINDOW_DB = 20.0
FIT_WINDOWS_DB = (6.0, 10.0, 20.0)
MAX_OFFSET_DEG = 20.0
MIN_POINTS = 5


@dataclass(frozen=True)
class BandpassFit:
    fc_hz: float
    q3: float
    gain: float
    peak_db: float
    residual: float


@dataclass(frozen=True)
class LowpassFit:
    fc_hz: float
    gain: float
    residual: float


def bandpass(freq_hz, fc_hz, q, gain):
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    wc = 2 * np.pi * fc_hz
    return gain * (wc / q) * s / (s * s + (wc / q) * s + wc * wc)


def lowpass(freq_hz, fc_hz, gain):
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    return gain / (1 + s / (2 * np.pi * fc_hz))


def fit_bandpass(freq_hz, h_complex, max_residual=MAX_RESIDUAL) -> BandpassFit:
    freq, h = _checked(freq_hz, h_complex)
    magnitude = np.abs(h)
    peak = int(np.argmax(magnitude))
    if peak in (0, len(freq) - 1):
        raise MeasureError(f"bandpass peak at the end of the sweep ({freq[peak]:.6g} Hz)")

    # start values
    level = magnitude[peak] / np.sqrt(2)
    low = _crossing(freq, magnitude, level, peak, -1)
    high = _crossing(freq, magnitude, level, peak, +1)
    if low is not None and high is not None:
        fc_start = np.sqrt(low * high)
        q_start = fc_start / (high - low)
    elif low is not None:
        fc_start = freq[peak]
        q_start = fc_start / (2 * (fc_start - low))
    elif high is not None:
        fc_start = freq[peak]
        q_start = fc_start / (2 * (high - fc_start))
    else:
        fc_start, q_start = freq[peak], 1.0

    # fit window
    # only the magnitude around the -3 dB points, where Q3 is defined, is fitted. The skirts and
    # the phase of the channel carry lossy integrators and mirror poles that a second-order model
    # does not hold, and fitting them pulled Q3 and the gain low
    span = _band(magnitude, magnitude[peak], peak)
    freq, h = freq[span], h[span]

    def residuals(x):
        return np.log(np.abs(bandpass(freq, np.exp(x[0]), np.exp(x[1]), 1.0)) / np.abs(h)) + x[2]

    x = _solve(residuals, [np.log(fc_start), np.log(q_start), np.log(magnitude[peak])], "bandpass")
    fc_hz, q, size = float(np.exp(x[0])), float(np.exp(x[1])), float(np.exp(x[2]))
    if not freq[0] < fc_hz < freq[-1]:
        raise MeasureError(f"bandpass fit centre {fc_hz:.6g} Hz is outside the fitted band")

    # sign and shape from the complex response
    # a constant phase offset up to MAX_OFFSET_DEG is allowed, since the two inputs of a follower
    # reach its output through different mirrors
    model = bandpass(freq, fc_hz, q, size)
    offset = float(np.angle(np.sum(h / model)))
    gain = size
    if abs(offset) > np.pi / 2:
        gain = -size
        offset = float(np.angle(np.exp(1j * (offset - np.pi))))
    if abs(np.degrees(offset)) > MAX_OFFSET_DEG:
        raise MeasureError(f"bandpass phase is {np.degrees(offset):.3g} deg off the second-order response")
    residual = _rms_relative(bandpass(freq, fc_hz, q, gain) * np.exp(1j * offset), h)
    _check_residual(residual, max_residual, "bandpass")

    # for a second-order bandpass the -3 dB bandwidth is exactly fc/Q
    return BandpassFit(fc_hz, q, gain, 20 * np.log10(size), residual)


def response_peak(freq_hz, h) -> tuple[float, float]:
    """Frequency and level in dB of the largest |h|, refined between sweep points."""
    freq, h = _checked(freq_hz, h)
    level_db = 20 * np.log10(np.abs(h))
    peak = int(np.argmax(level_db))
    if peak in (0, len(freq) - 1):
        raise MeasureError(f"response peak at the end of the sweep ({freq[peak]:.6g} Hz)")

    # parabola in dB over log frequency through the largest point and its neighbours
    x = np.log(freq[peak - 1 : peak + 2])
    y = level_db[peak - 1 : peak + 2]
    curve = np.polyfit(x - x[1], y, 2)
    if curve[0] >= 0:
        return float(freq[peak]), float(y[1])
    shift = float(np.clip(-curve[1] / (2 * curve[0]), x[0] - x[1], x[2] - x[1]))
    return float(freq[peak] * np.exp(shift)), float(np.polyval(curve, shift))


def fit_lowpass(freq_hz, h, max_residual=MAX_RESIDUAL) -> LowpassFit:
    freq, h = _checked(freq_hz, h)
    magnitude = np.abs(h)

    # start values
    corner = _crossing(freq, magnitude, magnitude[0] / np.sqrt(2), 0, +1)
    if corner is None:
        raise MeasureError("lowpass does not fall 3 dB inside the sweep")
    gain_start = _signed(h[0])

    # fit window, the magnitude down to 6 dB below the start as for the bandpass
    span = _band(magnitude, magnitude[0], 0)
    freq, h = freq[span], h[span]

    def residuals(x):
        return np.log(np.abs(lowpass(freq, np.exp(x[0]), 1.0)) / np.abs(h)) + x[1]

    x = _solve(residuals, [np.log(corner), np.log(magnitude[0])], "lowpass")
    fc_hz, gain = float(np.exp(x[0])), float(np.exp(x[1])) * np.sign(gain_start)
    if not freq[0] < fc_hz < freq[-1]:
        raise MeasureError(f"lowpass fit corner {fc_hz:.6g} Hz is outside the fitted band")
    residual = _rms_relative(lowpass(freq, fc_hz, gain), h)
    _check_residual(residual, max_residual, "lowpass")
    return LowpassFit(fc_hz, gain, residual)


def _checked(freq_hz, h):
    freq, h = paired(freq_hz, h, "frequency and response", min_points=MIN_POINTS)
    h = h.astype(complex)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("sweep frequencies are not positive and increasing")
    if np.any(h == 0):
        raise MeasureError("response is zero at some frequency")
    return freq, h


def _crossing(freq, magnitude, level, start, step):
    index = start
    while 0 <= index + step < len(freq):
        nxt = index + step
        if magnitude[nxt] < level:
            ratio = np.log(level / magnitude[index]) / np.log(magnitude[nxt] / magnitude[index])
            return float(np.exp(np.log(freq[index]) + ratio * np.log(freq[nxt] / freq[index])))
        index = nxt
    return None


def _window(magnitude, reference, start, window_db=WINDOW_DB, required=True):
    floor = reference * 10 ** (-window_db / 20)
    first = start
    while first > 0 and magnitude[first - 1] >= floor:
        first -= 1
    last = start
    while last < len(magnitude) - 1 and magnitude[last + 1] >= floor:
        last += 1
    if last - first + 1 < MIN_POINTS:
        if not required:
            return None
        raise MeasureError(f"only {last - first + 1} points within {window_db:g} dB of the reference")
    return slice(first, last + 1)


def _band(magnitude, reference, start):
    # the narrowest window that holds enough points; a sharp response on a coarse sweep needs a wider one
    for window_db in FIT_WINDOWS_DB[:-1]:
        span = _window(magnitude, reference, start, window_db, required=False)
        if span is not None:
            return span
    return _window(magnitude, reference, start, FIT_WINDOWS_DB[-1])


def _signed(value):
    return abs(value) * (-1.0 if value.real < 0 else 1.0)


def _stack(values):
    return np.concatenate((values.real, values.imag))


def _solve(residuals, start, what):
    try:
        result = least_squares(residuals, np.array(start, dtype=float), method="lm", x_scale="jac")
    except (ValueError, np.linalg.LinAlgError) as err:
        raise MeasureError(f"{what} fit failed ({err})") from err
    if not result.success or not np.all(np.isfinite(result.x)):
        raise MeasureError(f"{what} fit did not converge ({result.message})")
    return result.x


def _rms_relative(model, h):
    return float(np.sqrt(np.mean(np.abs((model - h) / h) ** 2)))


def _check_residual(residual, bound, what):
    if not residual <= bound:
        raise MeasureError(f"{what} fit residual {residual:.3g} is above {bound:.3g}")
