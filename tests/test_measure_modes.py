import math
import shutil

import numpy as np
import pytest
from conftest import figures, run_deck, run_post

from measure.errors import MeasureError
from measure.modes import BOLTZMANN_OVER_Q, SLOPE_FACTOR, crossing_time, sleep_figures

MODE_RUNS = {
    "modes_range0": {"fc": 1000, "q": 2.6, "gain": 1.0},
    "modes_range1": {"fc": 4400, "q": 2.5, "gain": 0.95},
    "modes_wide": {"fc": 1010, "q": 1.3, "gain": 1.05},
}


def biquad_raw(tmp_path, name, **params):
    work = tmp_path / f"work_{name}"
    work.mkdir()
    run_deck("biquad_ac", work, fstart=100, fstop=40e3, density=100, **params)
    shutil.move(work / "ac.raw", tmp_path / f"{name}.raw")


def modes_folder(tmp_path, runs=MODE_RUNS):
    for name, params in runs.items():
        biquad_raw(tmp_path, name, **params)
    (tmp_path / "modes.txt").write_text("code = 28\n")
    return tmp_path


def test_modes(tmp_path):
    result = run_post("modes", modes_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["code"] == 28
    assert values["range_ratio"] == pytest.approx(4.4, rel=1e-3)
    assert values["q3_wide"] == pytest.approx(1.3, rel=1e-3)
    assert values["peak_db_wide"] == pytest.approx(20 * math.log10(1.05), abs=0.01)


def test_modes_ratio_is_range1_over_range0(tmp_path):
    runs = MODE_RUNS | {"modes_range0": {"fc": 4400, "q": 2.6, "gain": 1.0}, "modes_range1": {"fc": 1000, "q": 2.5, "gain": 0.95}}
    values = figures(run_post("modes", modes_folder(tmp_path, runs)).stdout)
    assert values["range_ratio"] == pytest.approx(1 / 4.4, rel=1e-3)


def test_modes_refuses_a_missing_run(tmp_path):
    modes_folder(tmp_path)
    (tmp_path / "modes_wide.raw").unlink()
    result = run_post("modes", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_modes_refuses_a_garbled_run(tmp_path):
    modes_folder(tmp_path)
    (tmp_path / "modes_range1.raw").write_bytes(b"Title: nothing\nNo. Variables: x\n")
    result = run_post("modes", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_codes4k(tmp_path):
    biquad_raw(tmp_path, "codes4k_0", fc=1850, q=2.4, gain=1.1)
    biquad_raw(tmp_path, "codes4k_1", fc=5970, q=2.8, gain=0.9)
    (tmp_path / "codes4k.txt").write_text("runs = 2\ncode_0 = 10\ncode_1 = 43\n")
    result = run_post("codes4k", tmp_path)
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in pairs] == ["code", "fc_hz", "peak_db", "q3"] * 2
    values = [float(value) for _, value in pairs]
    assert values[0] == 10 and values[4] == 43
    assert values[1] == pytest.approx(1850, rel=1e-3) and values[5] == pytest.approx(5970, rel=1e-3)
    assert values[2] == pytest.approx(20 * math.log10(1.1), abs=0.01)
    assert values[6] == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert values[3] == pytest.approx(2.4, rel=1e-3) and values[7] == pytest.approx(2.8, rel=1e-3)


def test_codes4k_refuses_a_short_list(tmp_path):
    biquad_raw(tmp_path, "codes4k_0", fc=1850, q=2.4, gain=1.1)
    (tmp_path / "codes4k.txt").write_text("runs = 1\ncode_0 = 10\n")
    assert run_post("codes4k", tmp_path).returncode != 0


# sleep: a synthetic run with a known current, release and settling

SETTINGS = {"pd_rise": 0.5e-3, "pd_fall": 3e-3, "sleep_from": 2.5e-3, "sleep_to": 2.9e-3, "temp": 27, "vdd": 1.2}


def sleep_traces(release=3.25e-3, settle=3.2e-3, sleep_current=0.8e-9, running=0.2, step=1e-6):
    time = np.arange(0, 5e-3 + step / 2, step)
    pd = np.where((time > 0.5e-3) & (time < 3e-3), 1.2, 0.0)
    run = np.where((time < 0.5e-3) | (time > release), 1.2, 0.0)
    current = np.where((time > 0.5e-3) & (time < 3e-3), -sleep_current, -100e-9)
    bias = np.where(time < 0.5e-3, running, np.where(time < 3e-3, 0.0, running))
    band = SLOPE_FACTOR * BOLTZMANN_OVER_Q * 300.15 * math.log(1.01)
    waking = (time >= 3e-3) & (time < settle)
    bias = np.where(waking, running - 5 * band, bias)
    return {"time": time, "i(vdd)": current, "v(pd)": pd, "v(xdut.run)": run, "v(xdut.vtn)": bias + 0.01, "v(xdut.foot)": np.full_like(time, 0.01)}


def test_sleep_figures():
    values = sleep_figures(sleep_traces(), SETTINGS)
    assert values["sleep_na"] == pytest.approx(0.8, rel=1e-6)
    assert values["release_us"] == pytest.approx(250, abs=1.5)
    assert values["bias_settle_us"] == pytest.approx(200, abs=1.5)
    assert values["wake_us"] == pytest.approx(250, abs=1.5)


def test_sleep_wake_takes_the_later_of_release_and_settling():
    values = sleep_figures(sleep_traces(release=3.1e-3, settle=3.6e-3), SETTINGS)
    assert values["wake_us"] == pytest.approx(600, abs=1.5)
    values = sleep_figures(sleep_traces(release=3.6e-3, settle=3.1e-3), SETTINGS)
    assert values["wake_us"] == pytest.approx(600, abs=1.5)


def test_sleep_refuses_a_bias_still_moving_at_the_end():
    with pytest.raises(MeasureError):
        sleep_figures(sleep_traces(settle=4.9e-3), SETTINGS)


def test_sleep_refuses_no_release():
    with pytest.raises(MeasureError):
        sleep_figures(sleep_traces(release=6e-3), SETTINGS)


def test_sleep_refuses_times_out_of_order():
    with pytest.raises(MeasureError):
        sleep_figures(sleep_traces(), SETTINGS | {"sleep_to": 3.5e-3})


def test_crossing_time():
    time = np.linspace(0, 1, 11)
    assert crossing_time(time, time, 0.45, 0.0, rising=True) == pytest.approx(0.45)
    assert crossing_time(time, 1 - time, 0.45, 0.0, rising=False) == pytest.approx(0.55)
    with pytest.raises(MeasureError):
        crossing_time(time, time, 0.45, 0.0, rising=False)


def test_sleep_post_refuses_a_missing_raw(tmp_path):
    (tmp_path / "sleep.txt").write_text("\n".join(f"{key} = {value}" for key, value in SETTINGS.items()) + "\n")
    result = run_post("sleep", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
