import math

import numpy as np
import pytest
from conftest import figures, run_post

from measure import MeasureError
from measure.post import drift_figures, read_settings, worst_rejection


def db(ratio):
    return 20 * math.log10(ratio)


def test_ac(spice):
    folder = spice("biquad_ac", fc=1130, q=2.45, gain=1.05, fclp=410)
    result = run_post("ac", folder)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["fc_hz", "q3", "peak_db", "lp_fc_hz"]
    assert values["fc_hz"] == pytest.approx(1130, rel=1e-3)
    assert values["q3"] == pytest.approx(2.45, rel=1e-3)
    assert values["peak_db"] == pytest.approx(db(1.05), abs=0.01)
    assert values["lp_fc_hz"] == pytest.approx(410, rel=1e-3)


def test_ac_peak_with_an_extra_pole(spice):
    folder = spice("biquad_ac", fc=1000, q=2.6, fpole=4000, density=40, fstart=100, fstop=10e3)
    result = run_post("ac", folder)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    # exact peak of the biquad behind an rc pole
    freq = np.logspace(2, 4, 400001)
    s = 2j * np.pi * freq
    wc = 2 * np.pi * 1000
    response = (wc / 2.6) * s / (s * s + (wc / 2.6) * s + wc * wc) / (1 + s / (2 * np.pi * 4000))
    assert values["peak_db"] == pytest.approx(20 * np.log10(np.abs(response).max()), abs=0.01)


def test_ac_double_gain(spice):
    values = figures(run_post("ac", spice("biquad_ac", gain=2)).stdout)
    assert values["peak_db"] == pytest.approx(6.0206, abs=0.01)


def test_ac_inverted_output(spice):
    check_refused(run_post("ac", spice("biquad_ac", gain=-1)))


def check_refused(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_ac_missing_file(tmp_path):
    check_refused(run_post("ac", tmp_path))


def test_ac_empty_file(tmp_path):
    (tmp_path / "ac.raw").write_bytes(b"")
    check_refused(run_post("ac", tmp_path))


def test_ac_garbled_file(tmp_path):
    (tmp_path / "ac.raw").write_bytes(bytes(range(256)) * 8)
    check_refused(run_post("ac", tmp_path))


def test_ac_truncated_file(spice):
    folder = spice("biquad_ac")
    path = folder / "ac.raw"
    path.write_bytes(path.read_bytes()[:-200])
    check_refused(run_post("ac", folder))


def test_ac_missing_trace(spice):
    result = run_post("ac", spice("biquad_ac", traces="v(bp) v(vin)"))
    check_refused(result)
    assert "v(lp)" in result.stderr


def test_ac_peak_outside_sweep(spice):
    check_refused(run_post("ac", spice("biquad_ac", fstart=10, fstop=600)))


def test_no_signoff_dir():
    result = run_post("ac", None)
    check_refused(result)
    assert "SIGNOFF_DIR" in result.stderr


def test_unknown_kind(tmp_path):
    check_refused(run_post("drift", tmp_path))


def test_thd(spice):
    result = run_post("thd", spice("harmonics_tran", h2=0.03, h3=0.02))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["thd_pct"]
    assert values["thd_pct"] == pytest.approx(100 * math.hypot(0.03, 0.02), rel=0.01)


def test_thd_short_record(spice):
    check_refused(run_post("thd", spice("harmonics_tran", tstop=8e-3)))


TONES = {"vlow": 0.02, "vmid": 0.01, "vhigh": 0.005}


@pytest.mark.parametrize(
    "blow, bhigh",
    [(0.0012, 0.001), (0.005, 0.0004)],
    ids=["high_tone_worse", "low_tone_worse"],
)
def test_chan(spice, blow, bhigh):
    bmid = 0.012
    folder = spice("tones_tran", blow=blow, bmid=bmid, bhigh=bhigh, **TONES)
    result = run_post("chan", folder)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["bp_gain_db", "reject_db"]

    center = db(bmid / TONES["vmid"])
    low = center - db(blow / TONES["vlow"])
    high = center - db(bhigh / TONES["vhigh"])
    assert abs(low - high) > 5
    assert values["bp_gain_db"] == pytest.approx(center, abs=0.01)
    assert values["reject_db"] == pytest.approx(min(low, high), abs=0.01)


def test_chan_cycles_must_hold_the_low_tone(spice):
    check_refused(run_post("chan", spice("tones_tran", cycles=6)))


@pytest.mark.parametrize("code, loaded", [(27, 26), (26, 27), (27, 59), (32, 0)])
def test_chan_refuses_a_code_other_than_the_trimmed_one(spice, code, loaded):
    check_refused(run_post("chan", spice("tones_tran", code=code, loaded=loaded)))


@pytest.mark.parametrize("code", [0, 1, 32, 63])
def test_chan_reads_the_loaded_code(spice, code):
    result = run_post("chan", spice("tones_tran", code=code, loaded=code))
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("held", [0, 31, 33, 27])
def test_chan_refuses_a_code_other_than_32_before_the_load(spice, held):
    check_refused(run_post("chan", spice("tones_tran", code=27, loaded=27, held=held)))


def test_chan_reads_the_held_code_before_the_switch(spice):
    # the pins switch to 32 only after held_at, so the held code read there is 27
    check_refused(run_post("chan", spice("tones_tran", code=32, loaded=32, held=27, switch=1.5e-3, held_at=1.2e-3)))
    result = run_post("chan", spice("tones_tran", code=27, loaded=27, held=32, switch=1.5e-3, held_at=1.2e-3))
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("held_at", [-1e-3, 11e-3], ids=["before the run", "after the run"])
def test_chan_refuses_a_held_time_outside_the_run(spice, held_at):
    check_refused(run_post("chan", spice("tones_tran", held_at=held_at)))


def test_chan_refuses_a_pin_between_the_rails(spice):
    check_refused(run_post("chan", spice("tones_tran", code=27, loaded=27, sag=0.3)))


def test_dr(spice):
    resistance, capacitance = 100e3, 1.5915494309189535e-9
    folder = spice("dr_ladder", r=resistance, c=capacitance, level2pct=130, gain=0.8, corner=150)
    result = run_post("dr", folder)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["vin_2pct_mv", "vnoise_uv", "dr_db", "vin_1db_mv", "vout_2pct_mv", "dr_out_db"]

    corner = 1 / (2 * math.pi * resistance * capacitance)
    band = corner * (math.atan(20000 / corner) - math.atan(100 / corner))
    vnoise = math.sqrt(4 * 1.380649e-23 * 300.15 * resistance * band)
    assert values["vin_2pct_mv"] == pytest.approx(130, rel=5e-3)
    assert values["vnoise_uv"] == pytest.approx(vnoise * 1e6, rel=1e-3)
    assert values["dr_db"] == pytest.approx(db(130e-3 / vnoise), abs=0.05)

    # the deck's gain falls as 1 / sqrt(1 + (level / 150)^2), 1 dB down at 0.5088 of 150 mV;
    # interpolation between rungs a factor of 1.41 apart costs up to 3% on the curve
    vout = 0.8 * 130 / math.sqrt(1 + (130 / 150) ** 2)
    assert values["vin_1db_mv"] == pytest.approx(150 * math.sqrt(10**0.1 - 1), rel=0.03)
    assert values["vout_2pct_mv"] == pytest.approx(vout, rel=0.01)
    assert values["dr_out_db"] == pytest.approx(db(vout * 1e-3 / vnoise), abs=0.05)


@pytest.mark.parametrize("corner", [60, 300])
def test_dr_compression_moves_with_the_gain(spice, corner):
    values = figures(run_post("dr", spice("dr_ladder", corner=corner)).stdout)
    assert values["vin_1db_mv"] == pytest.approx(corner * math.sqrt(10**0.1 - 1), rel=0.03)
    assert values["vin_2pct_mv"] == pytest.approx(130, rel=5e-3)


@pytest.mark.parametrize("corner", [20, 5000], ids=["compressed_at_first", "never_compressed"])
def test_dr_compression_outside_the_ladder(spice, corner):
    check_refused(run_post("dr", spice("dr_ladder", corner=corner)))


def test_dr_small_signal_gain_of_twice_the_tone(spice):
    # a reference gain twice the tone's puts every rung 6 dB down, so the lowest is already compressed
    folder = spice("dr_ladder", corner=5000)
    settings = folder / "dr.txt"
    settings.write_text(settings.read_text().replace("small_signal_gain = 1.0", "small_signal_gain = 2.0"))
    check_refused(run_post("dr", folder))


@pytest.mark.parametrize("gain", ["0", "-1.0"])
def test_dr_refuses_a_gain_that_is_not_positive(spice, gain):
    check_refused(run_post("dr", spice("dr_ladder", gain=gain)))


def test_dr_level_between_other_rungs(spice):
    values = figures(run_post("dr", spice("dr_ladder", level2pct=62)).stdout)
    assert values["vin_2pct_mv"] == pytest.approx(62, rel=5e-3)


@pytest.mark.parametrize("level2pct", [20, 500], ids=["above_at_first", "never_reached"])
def test_dr_level_outside_the_ladder(spice, level2pct):
    check_refused(run_post("dr", spice("dr_ladder", level2pct=level2pct)))


@pytest.mark.parametrize("ratio", [0.0, 0.5, 0.89])
def test_dr_refuses_silent_rppd(spice, ratio):
    check_refused(run_post("dr", spice("dr_ladder", rppd=ratio)))


def test_dr_missing_rung(spice):
    folder = spice("dr_ladder")
    (folder / "dr_4.raw").unlink()
    check_refused(run_post("dr", folder))


@pytest.mark.parametrize(
    "low, high, worst",
    [(-20.0, -9.0, 9.0), (-9.0, -20.0, 9.0), (-13.5, -13.5, 13.5)],
)
def test_worst_rejection(low, high, worst):
    assert worst_rejection(0.0, low, high) == pytest.approx(worst)
    assert worst_rejection(1.5, low, high) == pytest.approx(worst + 1.5)


def test_settings(tmp_path):
    path = tmp_path / "chan.txt"
    path.write_text("f0 = 1.000000e+03\n\ncycles = 8\n")
    assert read_settings(path, ["f0", "cycles"]) == {"f0": 1000.0, "cycles": 8.0}

    path.write_text("f0 = 1000\n")
    with pytest.raises(MeasureError, match="no cycles"):
        read_settings(path, ["f0", "cycles"])

    path.write_text("f0 = 1k\ncycles = 8\n")
    with pytest.raises(MeasureError, match="name = number"):
        read_settings(path, ["f0", "cycles"])


def test_drift_supply_spread_is_full_range():
    points = [(27, 1.2, 1000.0), (27, 1.08, 985.0), (27, 1.32, 1015.0)]
    figures = drift_figures(points)
    assert figures["supply_pct"] == pytest.approx(3.0)
    assert figures["drift_pct"] == pytest.approx(1.5)


@pytest.mark.parametrize("cold, hot", [(930.0, 1050.0), (1050.0, 930.0)])
def test_drift_worst_in_both_orders(cold, hot):
    points = [(27, 1.2, 1000.0), (27, 1.08, 1000.0), (27, 1.32, 1000.0), (-20, 1.2, cold), (70, 1.2, hot)]
    assert drift_figures(points)["drift_pct"] == pytest.approx(7.0)


def test_drift_needs_trim_point():
    with pytest.raises(MeasureError):
        drift_figures([(27, 1.08, 985.0), (27, 1.32, 1015.0), (-20, 1.2, 990.0)])


@pytest.mark.parametrize("rng, rngend, q, qend", [(0, 1, 0, 0), (0, 0, 0, 1), (1, 0, 0, 0), (0, 0, 1, 0)])
def test_chan_refuses_a_mode_other_than_the_one_shifted_in(spice, rng, rngend, q, qend):
    check_refused(run_post("chan", spice("tones_tran", rng=rng, rngend=rngend, q=q, qend=qend)))


def test_chan_reads_the_modes_shifted_in(spice):
    result = run_post("chan", spice("tones_tran", rng=1, rngend=1, q=1, qend=1))
    assert result.returncode == 0, result.stderr
