import numpy as np
from scipy.interpolate import CubicSpline

from measure.checks import paired
from measure.errors import MeasureError

MIN_POINTS_PER_PERIOD = 20
HARMONICS = range(2, 10)
MIN_SAMPLES = 4096


def thd_percent(t, v, f0, cycles) -> float:
    """THD over the last whole periods of f0, harmonics 2 to 9."""
    cycles = _whole(cycles, "cycles")
    if not f0 > 0:
        raise MeasureError(f"fundamental of {f0} Hz")
    samples = _resample(t, v, cycles / f0, cycles)
    spectrum = np.abs(np.fft.rfft(samples))
    fundamental = spectrum[cycles]
    if fundamental == 0:
        raise MeasureError(f"no component at {f0:.6g} Hz")
    harmonics = spectrum[[order * cycles for order in HARMONICS]]
    return float(100 * np.sqrt(np.sum(harmonics**2)) / fundamental)


def tone_amplitude(t, v, f, window_s) -> float:
    """Amplitude of the tone at f over the last window_s seconds."""
    periods = f * window_s
    if not abs(periods - round(periods)) <= 1e-6 * max(1.0, periods):
        raise MeasureError(f"{f:.6g} Hz is not a whole number of cycles in {window_s:.6g} s")
    periods = int(round(periods))
    if periods < 1:
        raise MeasureError(f"{f:.6g} Hz has no whole cycle in {window_s:.6g} s")
    samples = _resample(t, v, window_s, periods)
    phase = np.exp(-2j * np.pi * periods * np.arange(len(samples)) / len(samples))
    return float(2 * abs(np.mean(samples * phase)))


def _whole(value, what):
    if not (value >= 1 and float(value) == int(value)):
        raise MeasureError(f"{what} must be a whole number of at least 1, not {value}")
    return int(value)


def _resample(t, v, window_s, periods):
    t, v = paired(t, v, "time and waveform", min_points=4)
    v = v.astype(float)
    if not window_s > 0:
        raise MeasureError(f"window of {window_s} s")
    step = np.diff(t)
    if np.any(step < 0):
        raise MeasureError("time is not increasing")

    # drop repeated time points, which a spline cannot take
    keep = np.concatenate(([True], step > 0))
    t, v = t[keep], v[keep]

    # window at the end of the record
    stop = t[-1]
    start = stop - window_s
    if start < t[0]:
        if t[0] - start > 1e-9 * window_s:
            raise MeasureError(f"record of {stop - t[0]:.6g} s is shorter than the {window_s:.6g} s window")
        start = t[0]
    inside = np.count_nonzero(t >= start)
    if inside < MIN_POINTS_PER_PERIOD * periods:
        raise MeasureError(
            f"{inside / periods:.1f} points per period in the window, fewer than {MIN_POINTS_PER_PERIOD}"
        )

    # uniform resampling
    first = max(int(np.searchsorted(t, start)) - 3, 0)
    spline = CubicSpline(t[first:], v[first:])
    count = max(MIN_SAMPLES, 4 * inside)
    return spline(start + window_s * np.arange(count) / count)


def level_at(levels, thd_pct, target=2.0) -> float:
    """Input level at which THD first reaches target, by log-log interpolation along a rising ladder."""
    levels, thd_pct = paired(levels, thd_pct, "levels and THD")
    thd_pct = thd_pct.astype(float)
    if levels[0] <= 0 or np.any(np.diff(levels) <= 0):
        raise MeasureError("levels are not positive and increasing")
    if np.any(thd_pct <= 0):
        raise MeasureError("THD is not positive at every level")
    if thd_pct[0] >= target:
        raise MeasureError(f"THD is {thd_pct[0]:.3g}% at the lowest level, {levels[0]:.6g}")
    above = np.nonzero(thd_pct >= target)[0]
    if not len(above):
        raise MeasureError(f"THD stays below {target:g}% up to {levels[-1]:.6g} ({thd_pct[-1]:.3g}%)")
    high = int(above[0])
    low = high - 1
    slope = np.log(thd_pct[high] / thd_pct[low]) / np.log(levels[high] / levels[low])
    return float(levels[low] * (target / thd_pct[low]) ** (1 / slope))


def compression_level(levels, gain_db, small_signal_db, drop_db=1.0) -> float:
    """Input level at which the gain first falls drop_db below its small-signal value.

    Interpolated in dB against log level between the two rungs that bracket the drop."""
    levels, gain_db = paired(levels, gain_db, "levels and gains")
    gain_db = gain_db.astype(float)
    if levels[0] <= 0 or np.any(np.diff(levels) <= 0):
        raise MeasureError("levels are not positive and increasing")
    if not (np.isfinite(small_signal_db) and drop_db > 0):
        raise MeasureError(f"small-signal gain of {small_signal_db} dB or a drop of {drop_db} dB")
    drop = gain_db - small_signal_db
    if drop[0] <= -drop_db:
        raise MeasureError(f"the gain is {-drop[0]:.3g} dB compressed at the lowest level, {levels[0]:.6g}")
    below = np.nonzero(drop <= -drop_db)[0]
    if not len(below):
        raise MeasureError(f"the gain falls only {-drop.min():.3g} dB up to {levels[-1]:.6g}")
    high = int(below[0])
    low = high - 1
    fraction = (-drop_db - drop[low]) / (drop[high] - drop[low])
    return float(levels[low] * (levels[high] / levels[low]) ** fraction)


def value_at(levels, values, level) -> float:
    """A positive quantity of a ladder at one level inside it, by log-log interpolation."""
    levels, values = paired(levels, values, "levels and values")
    values = values.astype(float)
    if levels[0] <= 0 or np.any(np.diff(levels) <= 0) or np.any(values <= 0):
        raise MeasureError("levels or values are not positive, or levels not increasing")
    if not levels[0] <= level <= levels[-1]:
        raise MeasureError(f"level {level:.6g} lies outside the ladder {levels[0]:.6g} to {levels[-1]:.6g}")
    return float(np.exp(np.interp(np.log(level), np.log(levels), np.log(values))))
