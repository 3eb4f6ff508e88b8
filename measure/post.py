import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.budget import inversion_level, read_groups, supply_moves, temperature_slopes
from measure.errors import MeasureError
from measure.fit import fit_bandpass, fit_lowpass, response_peak
from measure.modes import bandpass_run, end_code_figures, mode_figures, sleep_figures
from measure.headroom import assign_needs, margins, mos_devices, read_needs, read_netlist, read_schematics
from measure.noise import integrated_noise
from measure.raw import read_plots, read_traces
from measure.thd import compression_level, level_at, thd_percent, tone_amplitude, value_at

ROOT = Path(__file__).resolve().parents[1]
MIN_RPPD_NOISE_RATIO = 0.9


def measure_ac(folder: Path) -> dict[str, float]:
    traces = read_traces(folder / "ac.raw", ["frequency", "v(bp)", "v(lp)", "v(vin)"])
    freq, vin = traces["frequency"], traces["v(vin)"]
    if np.any(vin == 0):
        raise MeasureError("v(vin) is zero at some frequency")
    response = traces["v(bp)"] / vin
    bandpass = fit_bandpass(freq, response)
    lowpass = fit_lowpass(freq, traces["v(lp)"] / vin)
    if bandpass.gain < 0 or lowpass.gain < 0:
        raise MeasureError("inverted response: the channel output is out of phase with its input")
    _, peak_db = response_peak(freq, response)
    return {
        "fc_hz": bandpass.fc_hz,
        "q3": bandpass.q3,
        "peak_db": peak_db,
        "lp_fc_hz": lowpass.fc_hz,
    }


# codes.txt runs in order: the peak-gain codes 8 and 63, then the codes for 772.9 and 1386.3 Hz
PEAK_RUNS = (0, 1)
Q3_RUNS = (2, 3)
PEAK_CENTRES = ("code8_fc_hz", "code63_fc_hz")


def measure_codes(folder: Path) -> list[tuple[str, float]]:
    """Peak gain at codes 8 and 63 and Q3 at the bank's end codes, each under one name twice,
    then the fitted centres at codes 8 and 63 under names of their own."""
    runs = _count(read_settings(folder / "codes.txt", ["runs"])["runs"], "runs")
    if runs != len(PEAK_RUNS) + len(Q3_RUNS):
        raise MeasureError(f"codes.txt: {runs} runs, not {len(PEAK_RUNS) + len(Q3_RUNS)}")
    codes = read_settings(folder / "codes.txt", [f"code_{index}" for index in range(runs)])
    codes = [codes[f"code_{index}"] for index in range(runs)]
    if [codes[index] for index in PEAK_RUNS] != [8, 63]:
        raise MeasureError(f"codes.txt: peak-gain runs at codes {codes[0]:g} and {codes[1]:g}, not 8 and 63")

    figures, centres = [], []
    for index in range(runs):
        fit, peak_db = bandpass_run(folder / f"codes_{index}.raw")
        if index in PEAK_RUNS:
            figures.append(("peak_db", peak_db))
            centres.append((PEAK_CENTRES[index], fit.fc_hz))
        else:
            figures += [("code", codes[index]), ("fc_hz", fit.fc_hz), ("q3", fit.q3)]
    return figures + centres


def measure_core(folder: Path) -> dict[str, float]:
    traces = read_traces(folder / "core.raw", ["frequency", "v(bp)", "v(vin)"])
    if np.any(traces["v(vin)"] == 0):
        raise MeasureError("v(vin) is zero at some frequency")
    response = traces["v(bp)"] / traces["v(vin)"]
    fit = fit_bandpass(traces["frequency"], response)
    if fit.gain < 0:
        raise MeasureError("inverted response: the core output is out of phase with its input")
    return {"fc_hz": fit.fc_hz, "q3": fit.q3, "peak_db": response_peak(traces["frequency"], response)[1]}


def measure_drift(folder: Path) -> dict[str, float]:
    return drift_figures(drift_points(folder))


def drift_points(folder: Path) -> list[tuple[float, float, float]]:
    """Temperature, supply and fitted centre of each drift run, in the order of drift.txt."""
    count = read_settings(folder / "drift.txt", ["points"])["points"]
    if count < 1 or count != int(count):
        raise MeasureError(f"drift.txt: {count} points")
    names = [f"{kind}_{index}" for index in range(int(count)) for kind in ("temp", "vdd")]
    settings = read_settings(folder / "drift.txt", names)

    points = []
    for index in range(int(count)):
        traces = read_traces(folder / f"drift_{index}.raw", ["frequency", "v(bp)", "v(vin)"])
        fit = fit_bandpass(traces["frequency"], traces["v(bp)"] / traces["v(vin)"])
        if fit.gain < 0:
            raise MeasureError(f"drift_{index}.raw: inverted response")
        points.append((settings[f"temp_{index}"], settings[f"vdd_{index}"], fit.fc_hz))
    return points


def drift_figures(points: list[tuple[float, float, float]]) -> dict[str, float]:
    """Drift from the 27 C, 1.2 V centre, and the spread over supply at 27 C."""
    reference = [fc for temp, vdd, fc in points if temp == 27 and abs(vdd - 1.2) < 1e-6]
    supply = [fc for temp, vdd, fc in points if temp == 27]
    if len(reference) != 1 or len(supply) < 3:
        raise MeasureError("drift points lack the 27 C, 1.2 V reference or the 27 C supply sweep")
    centre = reference[0]
    return {
        "drift_pct": 100 * max(abs(fc / centre - 1) for _, _, fc in points),
        "supply_pct": 100 * (max(supply) - min(supply)) / centre,
    }


# in-place gm probes that read outside these are refused, as the model bench does
GM_RANGE = (1e-11, 1e-6)
MAX_GM_PHASE = 0.2
CAPACITANCE_RANGE = (6e-12, 30e-12)
IREF_RANGE = (10e-9, 40e-9)
BUDGET_TERMS = ("iref", "dac", "tail", "gm", "shape", "inv_c", "sum", "fit", "residue")


def measure_budget(folder: Path, deck: Path = ROOT / "benches" / "budget.sp") -> list[tuple[str, float]]:
    """Drift budget of the held code over temperature and supply, and the inversion levels at codes 32 and the top code."""
    inversion_groups = [group for group, (_, inversion) in read_groups(deck).items() if inversion]
    path = folder / "budget.txt"
    settings = read_settings(path, ["code", "code_top", "temp_corner", "points"])
    count = _count(settings["points"], "points")
    points = {}
    for index in range(count):
        condition, quantities = budget_point(path, folder / f"budget_{index}.raw", index)
        if condition in points:
            raise MeasureError(f"{path}: two points at {condition[0]:g} C and {condition[1]:g} V")
        points[condition] = quantities
        print(
            f"budget: {condition[0]:g} C, {condition[1]:g} V: Iref {quantities['iref'] * 1e9:.5g} nA, "
            f"Idac {quantities['dac'] * 1e9:.5g} nA, Itail {quantities['tail'] * 1e9:.5g} nA, "
            f"G {quantities['g'] * 1e9:.5g} nS, C {quantities['c'] * 1e12:.5g} pF, "
            f"phase zero {quantities['zero_hz']:.6g} Hz, fit {quantities['fit_hz']:.6g} Hz",
            file=sys.stderr,
        )

    temperature = temperature_slopes(points)
    supply = supply_moves(points)
    figures = [("code", settings["code"]), ("code_top", settings["code_top"])]
    figures += [(f"temp_{name}_ppm_k", temperature[name]) for name in BUDGET_TERMS]
    figures.append(("temp_residue_abs_ppm_k", abs(temperature["residue"])))
    figures += [(f"supply_{name}_pct", supply[name]) for name in BUDGET_TERMS]

    temp = settings["temp_corner"]
    for name, code in (("32", 32), ("top", settings["code_top"])):
        label = f"code{code:g}"
        iref = read_settings(path, [f"iref_ids_{label}"])[f"iref_ids_{label}"]
        if not IREF_RANGE[0] <= iref <= IREF_RANGE[1]:
            raise MeasureError(f"{path}: reference current {iref:g} A at code {code:g}, so the operating point is not the running one")
        keys = [f"{group}_{kind}_{label}" for group in inversion_groups for kind in ("gm", "ids")]
        values = read_settings(path, keys)
        for group in inversion_groups:
            level = inversion_level(values[f"{group}_gm_{label}"], values[f"{group}_ids_{label}"], temp)
            figures.append((f"inversion_{group}_{name}", level))
    return figures


def budget_point(path: Path, raw: Path, index: int) -> tuple[tuple[float, float], dict[str, float]]:
    """Temperature and supply of one budget point, and its currents, G, C and centres."""
    groups = ("iref", "dac", "tail_g2", "tail_g3")
    keys = [f"temp_{index}", f"vdd_{index}", f"zero_hz_{index}", f"c1_{index}", f"c2_{index}"]
    keys += [f"{kind}_{part}_{index}" for kind in ("g2", "g3") for part in ("real", "imag")]
    keys += [f"{group}_ids_{index}" for group in groups]
    values = read_settings(path, keys)

    low, high = CAPACITANCE_RANGE
    for name in ("c1", "c2"):
        if not low <= values[f"{name}_{index}"] <= high:
            raise MeasureError(f"{path}: {name} of point {index} is {values[f'{name}_{index}']:g} F, outside {low:g} to {high:g} F")
    gm = {}
    for kind in ("g2", "g3"):
        real, imag = values[f"{kind}_real_{index}"], values[f"{kind}_imag_{index}"]
        gm[kind] = math.hypot(real, imag)
        if not (real > 0 and abs(math.atan2(imag, real)) <= MAX_GM_PHASE and GM_RANGE[0] <= gm[kind] <= GM_RANGE[1]):
            raise MeasureError(f"{path}: {kind} of point {index} is {real:.4g} {imag:+.4g}j S, negative or out of range")
    iref = values[f"iref_ids_{index}"]
    if not IREF_RANGE[0] <= iref <= IREF_RANGE[1]:
        raise MeasureError(f"{path}: reference current {iref:g} A at point {index}, so the operating point is not the running one")
    if not values[f"zero_hz_{index}"] > 0:
        raise MeasureError(f"{path}: no phase zero at point {index}")

    traces = read_traces(raw, ["frequency", "v(bp)", "v(vin)"])
    if np.any(traces["v(vin)"] == 0):
        raise MeasureError(f"{raw}: v(vin) is zero at some frequency")
    fit = fit_bandpass(traces["frequency"], traces["v(bp)"] / traces["v(vin)"])
    if fit.gain < 0:
        raise MeasureError(f"{raw}: inverted response")

    quantities = {
        "iref": iref,
        "dac": values[f"dac_ids_{index}"],
        "tail": math.sqrt(values[f"tail_g2_ids_{index}"] * values[f"tail_g3_ids_{index}"]),
        "g": math.sqrt(gm["g2"] * gm["g3"]),
        "c": math.sqrt(values[f"c1_{index}"] * values[f"c2_{index}"]),
        "zero_hz": values[f"zero_hz_{index}"],
        "fit_hz": fit.fc_hz,
    }
    return (values[f"temp_{index}"], values[f"vdd_{index}"]), quantities


def measure_thd(folder: Path) -> dict[str, float]:
    settings = read_settings(folder / "thd.txt", ["f0", "cycles"])
    traces = read_traces(folder / "thd.raw", ["time", "v(bp)"])
    return {"thd_pct": thd_percent(traces["time"], traces["v(bp)"], settings["f0"], settings["cycles"])}


CODE_PINS = [f"v(b{bit})" for bit in range(6)]

# the register's code from reset until the first load
MODE_PINS = ["v(rng)", "v(q)"]
RESET_CODE = 32


def measure_chan(folder: Path) -> dict[str, float]:
    settings = read_settings(folder / "chan.txt", ["f0", "cycles", "code", "rng", "q", "held_at"])
    traces = read_traces(folder / "chan.raw", ["time", "v(bp)", "v(vin)", "v(vdd)", *CODE_PINS, *MODE_PINS])
    f0, cycles = settings["f0"], settings["cycles"]

    held = code_at(traces, settings["held_at"])
    if held != RESET_CODE:
        raise MeasureError(f"the register holds code {held} at {settings['held_at'] * 1e6:.6g} us, before the load, not the reset code {RESET_CODE}")
    loaded = code_at(traces, traces["time"][-1])
    if loaded != settings["code"]:
        raise MeasureError(f"the register holds code {loaded} at the end of the run, not the trimmed {settings['code']:g}")
    for pin, name in zip(MODE_PINS, ("rng", "q")):
        level = pin_level(traces, pin, traces["time"][-1])
        if level != settings[name]:
            raise MeasureError(f"{name} ends at {level}, not the {settings[name]:g} shifted in")
    window_s = cycles / f0

    gains = {}
    for tone in (f0 / 4, f0, 4 * f0):
        output = tone_amplitude(traces["time"], traces["v(bp)"], tone, window_s)
        source = tone_amplitude(traces["time"], traces["v(vin)"], tone, window_s)
        if output == 0 or source == 0:
            raise MeasureError(f"no tone at {tone:.6g} Hz in v(bp) or v(vin)")
        gains[tone] = 20 * math.log10(output / source)

    return {
        "bp_gain_db": gains[f0],
        "reject_db": worst_rejection(gains[f0], gains[f0 / 4], gains[4 * f0]),
    }


def code_at(traces: dict[str, np.ndarray], time: float) -> int:
    """Code on the pins b5 to b0 at the last sample at or before time; each pin must sit within 10% of a rail."""
    return sum(pin_level(traces, pin, time) << bit for bit, pin in enumerate(CODE_PINS))


def pin_level(traces: dict[str, np.ndarray], pin: str, time: float) -> int:
    """Logic level of a pin at the last sample at or before time, which must sit within 10% of a rail."""
    times = traces["time"]
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"no sample at {time:g} s, the run spans {times[0]:g} to {times[-1]:g} s")
    index = int(np.searchsorted(times, time, side="right")) - 1
    supply = traces["v(vdd)"][index]
    if not supply > 0:
        raise MeasureError(f"supply of {supply:g} V at {times[index]:g} s")
    level = traces[pin][index]
    high = level > supply / 2
    if abs(level - supply * high) > 0.1 * supply:
        raise MeasureError(f"{pin} is at {level:.3g} V at {times[index]:g} s, not within 10% of a rail")
    return int(high)


def measure_dr(folder: Path) -> dict[str, float]:
    freq, density = noise_density(folder)
    ladder = read_ladder(folder)
    for level, percent, output, gain in zip(*ladder):
        print(f"dr: {level:g} mV rms gives {percent:.4g}% THD, {output:.4g} mV rms at bp, gain {gain:.3f} dB", file=sys.stderr)
    levels, thd, outputs, gains = ladder
    vin_mv = level_at(levels, thd)
    vout_mv = value_at(levels, outputs, vin_mv)

    small_signal = read_settings(folder / "dr.txt", ["small_signal_gain"])["small_signal_gain"]
    if not small_signal > 0:
        raise MeasureError(f"small-signal gain of {small_signal:g}")
    vin_1db_mv = compression_level(levels, gains, 20 * math.log10(small_signal))

    vnoise = integrated_noise(freq, density)
    if vnoise <= 0:
        raise MeasureError("output noise is not positive")
    return {
        "vin_2pct_mv": vin_mv,
        "vnoise_uv": vnoise * 1e6,
        "dr_db": 20 * math.log10(vin_mv * 1e-3 / vnoise),
        "vin_1db_mv": vin_1db_mv,
        "vout_2pct_mv": vout_mv,
        "dr_out_db": 20 * math.log10(vout_mv * 1e-3 / vnoise),
    }


def read_ladder(folder: Path) -> tuple[list[float], list[float], list[float], list[float]]:
    """Input level in mV rms of each dr run, its THD in %, the tone at bp in mV rms and the gain in dB."""
    settings = read_settings(folder / "dr.txt", ["f0", "cycles", "levels"])
    count = _count(settings["levels"], "levels")
    levels = read_settings(folder / "dr.txt", [f"level_{index}" for index in range(count)])
    f0, cycles = settings["f0"], settings["cycles"]
    thd, outputs, gains = [], [], []
    for index in range(count):
        traces = read_traces(folder / f"dr_{index}.raw", ["time", "v(bp)", "v(vin)"])
        thd.append(thd_percent(traces["time"], traces["v(bp)"], f0, cycles))
        output = tone_amplitude(traces["time"], traces["v(bp)"], f0, cycles / f0)
        source = tone_amplitude(traces["time"], traces["v(vin)"], f0, cycles / f0)
        if not (output > 0 and source > 0):
            raise MeasureError(f"dr_{index}.raw: no tone at {f0:.6g} Hz at bp or vin")
        outputs.append(1e3 * output / math.sqrt(2))
        gains.append(20 * math.log10(output / source))
    return [levels[f"level_{index}"] for index in range(count)], thd, outputs, gains


def noise_density(folder: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and output noise density in V/rtHz of the dr run's .noise."""
    ratio = read_settings(folder / "dr.txt", ["rppd_noise_ratio"])["rppd_noise_ratio"]
    # a kit whose rppd is silent in .noise would read the noise low and the range high
    if not ratio >= MIN_RPPD_NOISE_RATIO:
        raise MeasureError(f"rppd noise is {ratio:.3g} of 4kTR, so the noise figure is not trusted")
    traces = read_traces(folder / "noise.raw", ["frequency", "onoise_spectrum"])
    return traces["frequency"], traces["onoise_spectrum"]


# g1 in place only bounds its own gain from below, since its output shares bp with g3's
GAINS = ("g1copy", "g2", "g3", "lp")


def measure_op(folder: Path, needs_path: Path = ROOT / "benches" / "op.sp") -> dict[str, float]:
    settings = read_settings(folder / "op.txt", ["ut", "cases", "gain_points", "failures"])
    if settings["failures"] != 0:
        raise MeasureError(f"{settings['failures']:g} failed operating points or gain runs")
    cases, points = _count(settings["cases"], "cases"), _count(settings["gain_points"], "gain points")

    subcircuits, top = read_netlist(folder / "run.sp")
    schematics = read_schematics(sorted((ROOT / "circuits").glob("*.sp")))
    assigned = assign_needs(mos_devices(subcircuits, top, "xdut", schematics), read_needs(needs_path))

    ut = settings["ut"]
    keys = [f"{kind}_{index}" for index in range(cases) for kind in ("code", "vdd", "vcm", "offset")]
    keys += [f"gain_{kind}_{index}" for index in range(points) for kind in ("code", "vdd", "offset")]
    keys += [f"gain_{name}_db_{index}" for index in range(points) for name in GAINS + ("g1",)]
    settings = read_settings(folder / "op.txt", keys)

    worst = None
    for index in range(cases):
        voltages = {name: float(np.real(values[0])) for name, values in _op_traces(folder / f"op_{index}.raw").items()}
        vdss = read_settings(folder / f"vdss_{index}.txt")
        for margin in margins(assigned, voltages, ut, settings[f"code_{index}"], vdss):
            if worst is None or margin.margin_ut < worst[0].margin_ut:
                worst = (margin, index)

    margin, index = worst
    case = ", ".join(f"{kind} {settings[f'{kind}_{index}']:g}" for kind in ("code", "vdd", "vcm", "offset"))
    print(f"op: least margin {margin.margin_ut:.3g} UT at {margin.describe()}, {case}", file=sys.stderr)

    gains = [(settings[f"gain_{name}_db_{index}"], name, index) for index in range(points) for name in GAINS]
    gain, name, index = min(gains)
    case = ", ".join(f"{kind} {settings[f'gain_{kind}_{index}']:g}" for kind in ("code", "vdd", "offset"))
    print(f"op: least gain {gain:.3g} dB of {name}, {case}", file=sys.stderr)
    loaded = min(settings[f"gain_g1_db_{index}"] for index in range(points))
    return {"sat_margin_ut": margin.margin_ut, "dc_gain_db": gain, "g1_loaded_db": loaded}


def _count(value: float, what: str) -> int:
    if value < 1 or value != int(value):
        raise MeasureError(f"{value:g} {what}")
    return int(value)


def _op_traces(path: Path) -> dict[str, np.ndarray]:
    plots = read_plots(path)
    traces = plots[0].traces
    if any(values.size != 1 for values in traces.values()):
        raise MeasureError(f"{path}: not a single operating point")
    return traces


def worst_rejection(center_db: float, low_db: float, high_db: float) -> float:
    return min(center_db - low_db, center_db - high_db)


def read_settings(path: Path, keys: list[str] | None = None) -> dict[str, float]:
    """Numbers from the `name = value` lines a deck writes beside its raw files; every one without keys."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such settings file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        if not line or line.startswith(("*", "#")):
            continue
        name, equals, text = line.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: not a `name = number` line: {line}")
        values[name.strip().lower()] = value
    if keys is None:
        if not values:
            raise MeasureError(f"{path}: no values")
        return values
    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return {key: values[key] for key in keys}


def measure_modes(folder: Path) -> dict[str, float]:
    return mode_figures(folder, read_settings(folder / "modes.txt", ["code"])["code"])


def measure_codes4k(folder: Path) -> list[tuple[str, float]]:
    runs = _count(read_settings(folder / "codes4k.txt", ["runs"])["runs"], "runs")
    if runs != 2:
        raise MeasureError(f"codes4k.txt: {runs} runs, not 2")
    codes = read_settings(folder / "codes4k.txt", ["code_0", "code_1"])
    return end_code_figures(folder, [codes["code_0"], codes["code_1"]])


def measure_sleep(folder: Path) -> dict[str, float]:
    settings = read_settings(folder / "sleep.txt", ["pd_rise", "pd_fall", "sleep_from", "sleep_to", "temp", "vdd"])
    traces = read_traces(folder / "sleep.raw", ["time", "i(vdd)", "v(pd)", "v(xdut.run)", "v(xdut.vtn)", "v(xdut.foot)"])
    return sleep_figures(traces, settings)


KINDS = {
    "ac": measure_ac,
    "op": measure_op,
    "drift": measure_drift,
    "thd": measure_thd,
    "chan": measure_chan,
    "dr": measure_dr,
    "codes": measure_codes,
    "core": measure_core,
    "budget": measure_budget,
    "modes": measure_modes,
    "codes4k": measure_codes4k,
    "sleep": measure_sleep,
}


def main(argv: list[str]) -> int:
    if len(argv) != 1 or argv[0] not in KINDS:
        print(f"usage: python3 -m measure.post {{{','.join(KINDS)}}}", file=sys.stderr)
        return 2
    kind = argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{kind}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        figures = KINDS[kind](Path(folder))
    except MeasureError as err:
        print(f"{kind}: {err}", file=sys.stderr)
        return 1
    return print_figures(kind, figures)


def print_figures(kind: str, figures: dict[str, float] | list[tuple[str, float]]) -> int:
    """Print `name = value` lines for the sign-off; none at all if any figure is not finite."""
    pairs = list(figures.items()) if isinstance(figures, dict) else list(figures)
    bad = [name for name, value in pairs if not math.isfinite(value)]
    if bad:
        print(f"{kind}: {', '.join(bad)} not finite", file=sys.stderr)
        return 1
    for name, value in pairs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
