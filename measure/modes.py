import math
from pathlib import Path

import numpy as np

from measure.errors import MeasureError
from measure.fit import fit_bandpass, response_peak
from measure.raw import read_traces

BOLTZMANN_OVER_Q = 8.617333e-5
# slope factor for the wake-up band: the smallest of the tails' keeps the band conservative
SLOPE_FACTOR = 1.2
SETTLE_BAND = 0.01
FLAT_WINDOW_S = 0.3e-3


def bandpass_run(path: Path):
    """Fit of one AC run of bp over vin, with its largest gain in dB."""
    traces = read_traces(path, ["frequency", "v(bp)", "v(vin)"])
    if np.any(traces["v(vin)"] == 0):
        raise MeasureError(f"{path.name}: v(vin) is zero at some frequency")
    response = traces["v(bp)"] / traces["v(vin)"]
    fit = fit_bandpass(traces["frequency"], response)
    if fit.gain < 0:
        raise MeasureError(f"{path.name}: inverted response")
    return fit, response_peak(traces["frequency"], response)[1]


def mode_figures(folder: Path, code: float) -> dict[str, float]:
    """Range ratio and wide mode on the 1 kHz code."""
    range0, _ = bandpass_run(folder / "modes_range0.raw")
    range1, _ = bandpass_run(folder / "modes_range1.raw")
    wide, wide_peak = bandpass_run(folder / "modes_wide.raw")
    return {
        "code": code,
        "fc_hz": range0.fc_hz,
        "fc_4k_hz": range1.fc_hz,
        "range_ratio": range1.fc_hz / range0.fc_hz,
        "peak_db_wide": wide_peak,
        "q3_wide": wide.q3,
    }


def end_code_figures(folder: Path, codes: list[float]) -> list[tuple[str, float]]:
    """Peak gain and Q3 at each of the 4 kHz range's end codes, under one name each."""
    figures = []
    for index, code in enumerate(codes):
        fit, peak = bandpass_run(folder / f"codes4k_{index}.raw")
        figures += [("code", code), ("fc_hz", fit.fc_hz), ("peak_db", peak), ("q3", fit.q3)]
    return figures


def crossing_time(time: np.ndarray, values: np.ndarray, level: float, after: float, rising: bool) -> float:
    """First time after `after` that values cross level in the given direction, interpolated."""
    above = values > level
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if above[index] == rising and above[index - 1] != rising:
            t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def sleep_figures(traces: dict[str, np.ndarray], settings: dict[str, float]) -> dict[str, float]:
    """Supply current in power-down, and the wake-up time: from pd falling to the clamps' release or to
    the tail bias (vtn over foot) staying within the band of 1% in tail current around its value
    before power-down, whichever is later."""
    time = traces["time"]
    if not (np.all(np.diff(time) > 0) and time[0] <= 0 < settings["pd_rise"] < settings["sleep_from"] < settings["sleep_to"] < settings["pd_fall"] < time[-1]):
        raise MeasureError("the sleep run's times are out of order or outside the transient")
    vdd = settings["vdd"]

    window = (time >= settings["sleep_from"]) & (time <= settings["sleep_to"])
    if window.sum() < 10:
        raise MeasureError("fewer than 10 samples in the sleep window")
    sleep_na = -np.trapezoid(traces["i(vdd)"][window], time[window]) / (time[window][-1] - time[window][0]) * 1e9

    pd_fall = crossing_time(time, traces["v(pd)"], vdd / 2, settings["pd_rise"], rising=False)
    released = crossing_time(time, traces["v(xdut.run)"], vdd / 2, pd_fall, rising=True)

    bias = traces["v(xdut.vtn)"] - traces["v(xdut.foot)"]
    before = (time >= settings["pd_rise"] - FLAT_WINDOW_S) & (time < settings["pd_rise"])
    if before.sum() < 10:
        raise MeasureError("fewer than 10 samples before pd rises")
    running = float(np.mean(bias[before]))
    thermal = BOLTZMANN_OVER_Q * (settings["temp"] + 273.15)
    band = SLOPE_FACTOR * thermal * math.log(1 + SETTLE_BAND)
    if np.ptp(bias[before]) > band:
        raise MeasureError("the tail bias was not settled before pd rose")
    after = time > pd_fall
    outside = after & (np.abs(bias - running) > band)
    if not outside.any():
        raise MeasureError("the tail bias never left its band in power-down")
    last_out = int(np.nonzero(outside)[0][-1])
    if time[-1] - time[last_out] < FLAT_WINDOW_S:
        raise MeasureError(f"the tail bias is still outside its band {(time[-1] - time[last_out]) * 1e6:.3g} us before the end")
    settled = float(time[last_out + 1])

    return {
        "sleep_na": sleep_na,
        "release_us": (released - pd_fall) * 1e6,
        "bias_settle_us": (settled - pd_fall) * 1e6,
        "wake_us": (max(released, settled) - pd_fall) * 1e6,
    }
