import math
import shutil

import numpy as np
import pytest
from conftest import run_deck

from measure import MeasureError
from measure.post import drift_points, noise_density, read_ladder

DRIFT = [(27, 1.2, 1000.0), (27, 1.08, 990.0), (27, 1.32, 1012.0), (-20, 1.2, 1031.0), (70, 1.2, 968.0)]


def drift_folder(tmp_path, points, gains=None):
    folder = tmp_path / "drift"
    folder.mkdir()
    lines = [f"points = {len(points)}"]
    for index, (temp, vdd, fc) in enumerate(points):
        run = tmp_path / f"run_{index}"
        run.mkdir()
        gain = 1 if gains is None else gains[index]
        run_deck("biquad_ac", run, fc=fc, gain=gain, density=40, fstart=100, fstop=10e3)
        shutil.copy(run / "ac.raw", folder / f"drift_{index}.raw")
        lines += [f"temp_{index} = {temp}", f"vdd_{index} = {vdd}"]
    (folder / "drift.txt").write_text("\n".join(lines) + "\n")
    return folder


def test_drift_points(tmp_path):
    points = drift_points(drift_folder(tmp_path, DRIFT))
    assert [(temp, vdd) for temp, vdd, _ in points] == [(temp, vdd) for temp, vdd, _ in DRIFT]
    assert [fc for _, _, fc in points] == pytest.approx([fc for _, _, fc in DRIFT], rel=1e-3)


def test_drift_points_refuse_an_inverted_run(tmp_path):
    with pytest.raises(MeasureError, match="drift_3.raw: inverted"):
        drift_points(drift_folder(tmp_path, DRIFT, gains=[1, 1, 1, -1, 1]))


def test_drift_points_refuse_an_empty_run(tmp_path):
    folder = drift_folder(tmp_path, DRIFT[:3])
    (folder / "drift_1.raw").write_bytes(b"")
    with pytest.raises(MeasureError, match="empty"):
        drift_points(folder)


def test_drift_points_need_every_setting(tmp_path):
    folder = drift_folder(tmp_path, DRIFT[:3])
    text = (folder / "drift.txt").read_text()
    (folder / "drift.txt").write_text(text.replace("vdd_2 = 1.32\n", ""))
    with pytest.raises(MeasureError, match="no vdd_2"):
        drift_points(folder)


def test_ladder(spice):
    # the ladder deck's second harmonic gives 2% at 130 mV rms and grows with the square of the level,
    # and its gain of 0.8 falls as 1 / sqrt(1 + (level / 180)^2)
    levels, thd, outputs, gains = read_ladder(spice("dr_ladder", level2pct=130, gain=0.8, corner=180))
    assert levels == [25, 35, 50, 71, 100, 141, 200, 283, 400]
    assert thd == pytest.approx([2 * (level / 130) ** 2 for level in levels], rel=1e-2)
    assert outputs == pytest.approx([0.8 * level / math.sqrt(1 + (level / 180) ** 2) for level in levels], rel=1e-3)
    assert gains == pytest.approx([20 * math.log10(0.8 / math.sqrt(1 + (level / 180) ** 2)) for level in levels], abs=0.01)


def test_ladder_missing_rung(spice):
    folder = spice("dr_ladder")
    (folder / "dr_2.raw").unlink()
    with pytest.raises(MeasureError, match="dr_2.raw"):
        read_ladder(folder)


def test_noise_density(spice):
    resistance, capacitance = 100e3, 1.5915494309189535e-9
    freq, density = noise_density(spice("dr_ladder", r=resistance, c=capacitance))
    corner = 1 / (2 * math.pi * resistance * capacitance)
    white = math.sqrt(4 * 1.380649e-23 * 300.15 * resistance)
    assert density == pytest.approx(white / np.sqrt(1 + (freq / corner) ** 2), rel=1e-3)


@pytest.mark.parametrize("ratio", [0.0, 0.5])
def test_noise_density_refuses_silent_rppd(spice, ratio):
    with pytest.raises(MeasureError, match="rppd"):
        noise_density(spice("dr_ladder", rppd=ratio))


def test_noise_density_garbled_file(spice):
    folder = spice("dr_ladder")
    (folder / "noise.raw").write_text("Title: noise\nNo. Variables: x\n")
    with pytest.raises(MeasureError, match="noise.raw"):
        noise_density(folder)
