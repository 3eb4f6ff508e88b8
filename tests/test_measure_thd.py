import numpy as np
import pytest

from measure import MeasureError
from measure.raw import read_traces
from measure.thd import compression_level, level_at, thd_percent, tone_amplitude, value_at


def jittered_time(stop, points_per_period, f0, seed=7):
    step = 1 / (f0 * points_per_period)
    generator = np.random.default_rng(seed)
    base = np.arange(0, stop, step)
    t = base + generator.uniform(-0.35, 0.35, len(base)) * step
    t[0] = 0
    return np.append(t[t < stop], stop)


def distorted(t, f0, second, third):
    w = 2 * np.pi * f0
    return 0.2 + np.sin(w * t) + second * np.sin(2 * w * t + 0.5) + third * np.sin(3 * w * t - 1.1)


@pytest.mark.parametrize("points_per_period", [40, 100, 400])
def test_known_harmonics_on_jittered_grid(points_per_period):
    t = jittered_time(12.3e-3, points_per_period, 1000)
    v = distorted(t, 1000, 0.03, 0.02)
    assert thd_percent(t, v, 1000, 10) == pytest.approx(100 * np.hypot(0.03, 0.02), rel=0.01)


def test_pure_sine_is_clean():
    t = jittered_time(12e-3, 100, 1000)
    assert thd_percent(t, distorted(t, 1000, 0, 0), 1000, 10) < 1e-3


def test_only_the_last_periods_count():
    t = jittered_time(20e-3, 100, 1000)
    v = distorted(t, 1000, 0.01, 0)
    v[t < 9e-3] += 0.5 * np.sin(2 * np.pi * 2000 * t[t < 9e-3])
    assert thd_percent(t, v, 1000, 10) == pytest.approx(1.0, rel=0.01)


def test_thd_from_ngspice(spice):
    folder = spice("harmonics_tran", h2=0.05, h3=0.01)
    traces = read_traces(folder / "thd.raw", ["time", "v(bp)"])
    assert thd_percent(traces["time"], traces["v(bp)"], 1000, 10) == pytest.approx(100 * np.hypot(0.05, 0.01), rel=0.01)


def test_record_shorter_than_window():
    t = jittered_time(9.5e-3, 100, 1000)
    with pytest.raises(MeasureError, match="shorter"):
        thd_percent(t, distorted(t, 1000, 0.01, 0), 1000, 10)


def test_too_few_points_per_period():
    t = jittered_time(12e-3, 15, 1000)
    with pytest.raises(MeasureError, match="points per period"):
        thd_percent(t, distorted(t, 1000, 0.01, 0), 1000, 10)


def test_cycles_must_be_whole():
    t = jittered_time(12e-3, 100, 1000)
    with pytest.raises(MeasureError, match="whole number"):
        thd_percent(t, distorted(t, 1000, 0.01, 0), 1000, 2.5)


def test_three_tones():
    f0 = 1000
    t = jittered_time(10e-3, 100, 4 * f0)
    v = (
        0.1 * np.sin(2 * np.pi * f0 / 4 * t + 0.3)
        + 1.0 * np.sin(2 * np.pi * f0 * t - 0.7)
        + 0.3 * np.sin(2 * np.pi * 4 * f0 * t + 2.0)
    )
    window = 8 / f0
    assert tone_amplitude(t, v, f0 / 4, window) == pytest.approx(0.1, rel=1e-3)
    assert tone_amplitude(t, v, f0, window) == pytest.approx(1.0, rel=1e-3)
    assert tone_amplitude(t, v, 4 * f0, window) == pytest.approx(0.3, rel=1e-3)
    assert tone_amplitude(t, v, 2 * f0, window) < 1e-4


def test_tone_must_fit_the_window():
    t = jittered_time(10e-3, 100, 1000)
    with pytest.raises(MeasureError, match="whole number of cycles"):
        tone_amplitude(t, np.sin(2 * np.pi * 1000 * t), 1000 / 3, 8e-3)


LADDER = [25, 35, 50, 71, 100, 141, 200, 283, 400]


@pytest.mark.parametrize("level, slope", [(130.0, 2.0), (62.0, 1.0), (333.0, 3.0)])
def test_level_of_a_power_law(level, slope):
    thd = [2.0 * (rung / level) ** slope for rung in LADDER]
    assert level_at(LADDER, thd) == pytest.approx(level, rel=1e-9)


def test_level_is_the_first_crossing():
    thd = [0.5, 0.8, 1.2, 2.5, 1.5, 3.0, 4.0, 5.0, 6.0]
    expected = 50 * (2 / 1.2) ** (np.log(71 / 50) / np.log(2.5 / 1.2))
    assert level_at(LADDER, thd) == pytest.approx(expected, rel=1e-9)
    assert level_at(LADDER, [1.5, 1.6, 1.7, 1.8, 1.9, 1.95, 1.99, 2.0, 9.0]) == pytest.approx(283)


@pytest.mark.parametrize(
    "levels, thd, message",
    [
        (LADDER, [2.5] * 9, "lowest level"),
        (LADDER, [1.0] * 9, "stays below"),
        (LADDER[::-1], [0.5, 0.8, 1.2, 1.5, 2.5, 3.0, 4.0, 5.0, 6.0], "increasing"),
        (LADDER, [0.5, 0.8, float("nan"), 1.5, 2.5, 3.0, 4.0, 5.0, 6.0], "NaN"),
        (LADDER, [0.5, 0.8, 1.2], "shape"),
        (LADDER, [0.5, 0.0, 1.2, 1.5, 2.5, 3.0, 4.0, 5.0, 6.0], "not positive"),
    ],
)
def test_level_refuses_bad_ladders(levels, thd, message):
    with pytest.raises(MeasureError, match=message):
        level_at(levels, thd)


@pytest.mark.parametrize("corner", [80.0, 150.0, 390.0])
def test_compression_of_a_straight_drop(corner):
    # a gain that falls linearly in dB against log level, 1 dB at exactly corner
    gain = [-np.log(rung / corner) / np.log(2) - 1 for rung in LADDER]
    assert compression_level(LADDER, gain, 0.0) == pytest.approx(corner, rel=1e-9)
    assert compression_level(LADDER, [value + 6.0 for value in gain], 6.0) == pytest.approx(corner, rel=1e-9)


def test_compression_is_the_first_drop():
    gain = [0.0, -0.2, -0.5, -1.5, -0.5, -2.0, -3.0, -4.0, -5.0]
    assert compression_level(LADDER, gain, 0.0) == pytest.approx(50 * (71 / 50) ** 0.5, rel=1e-9)
    assert compression_level(LADDER, gain, 0.0, drop_db=2.0) == pytest.approx(141, rel=1e-9)


def test_compression_of_a_soft_limiter():
    # gain 1 / sqrt(1 + (v / corner)^2) falls 1 dB at 0.5088 of corner
    levels = np.geomspace(10, 1000, 41)
    gain = -10 * np.log10(1 + (levels / 200) ** 2)
    assert compression_level(levels, gain, 0.0) == pytest.approx(200 * np.sqrt(10**0.1 - 1), rel=2e-3)


@pytest.mark.parametrize(
    "gain, small, message",
    [
        ([-1.5] * 9, 0.0, "lowest level"),
        ([-0.5] * 9, 0.0, "falls only"),
        ([0.0, -0.2, float("nan"), -1.5, -2, -3, -4, -5, -6], 0.0, "NaN"),
        ([0.0, -0.2, -0.5], 0.0, "shape"),
        ([0.0] * 9, float("nan"), "small-signal"),
    ],
)
def test_compression_refuses_bad_ladders(gain, small, message):
    with pytest.raises(MeasureError, match=message):
        compression_level(LADDER, gain, small)


def test_value_between_rungs():
    values = [0.3 * rung**0.8 for rung in LADDER]
    assert value_at(LADDER, values, 130.0) == pytest.approx(0.3 * 130.0**0.8, rel=1e-9)
    assert value_at(LADDER, values, 25.0) == pytest.approx(0.3 * 25.0**0.8, rel=1e-9)


@pytest.mark.parametrize("level", [20.0, 401.0])
def test_value_outside_the_ladder(level):
    with pytest.raises(MeasureError, match="outside"):
        value_at(LADDER, [1.0] * 9, level)
