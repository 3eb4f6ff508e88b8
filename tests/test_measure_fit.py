import numpy as np
import pytest

from measure import MeasureError
from measure.fit import bandpass, fit_bandpass, fit_lowpass, lowpass, response_peak
from measure.raw import read_traces


def sweep(center, points_per_decade=50, span=30):
    decades = np.log10(span * span)
    return np.logspace(np.log10(center / span), np.log10(center * span), int(decades * points_per_decade) + 1)


@pytest.mark.parametrize("fc", [200.0, 1000.0, 7300.0])
@pytest.mark.parametrize("q", [0.7, 2.6, 9.0])
def test_biquad_recovered(fc, q):
    freq = sweep(fc)
    result = fit_bandpass(freq, bandpass(freq, fc, q, 0.8))
    assert result.fc_hz == pytest.approx(fc, rel=1e-3)
    assert result.q3 == pytest.approx(q, rel=1e-3)
    assert result.gain == pytest.approx(0.8, rel=1e-3)
    assert result.residual < 1e-6


@pytest.mark.parametrize("fc, q, seed", [(1000.0, 2.6, 1), (450.0, 1.5, 2), (3100.0, 5.0, 3)])
def test_biquad_recovered_with_noise(fc, q, seed):
    generator = np.random.default_rng(seed)
    freq = sweep(fc)
    clean = bandpass(freq, fc, q, 1.0)
    noise = 0.0003 * np.abs(clean) * (generator.standard_normal(len(freq)) + 1j * generator.standard_normal(len(freq)))
    result = fit_bandpass(freq, clean + noise)
    assert result.fc_hz == pytest.approx(fc, rel=1e-3)
    assert result.q3 == pytest.approx(q, rel=1e-3)
    assert 2e-4 < result.residual < 1e-3


def test_swapped_sign_is_negative_gain():
    freq = sweep(1000)
    result = fit_bandpass(freq, bandpass(freq, 1000, 2.6, -1.0))
    assert result.gain == pytest.approx(-1.0, rel=1e-3)
    assert result.peak_db == pytest.approx(0.0, abs=0.01)
    assert result.fc_hz == pytest.approx(1000, rel=1e-3)


def test_double_gain_is_six_db():
    freq = sweep(1000)
    result = fit_bandpass(freq, bandpass(freq, 1000, 2.6, 2.0))
    assert result.gain == pytest.approx(2.0, rel=1e-3)
    assert result.peak_db == pytest.approx(6.0206, abs=0.01)


def test_double_centre_is_seen():
    freq = sweep(1000, span=100)
    result = fit_bandpass(freq, bandpass(freq, 2000, 2.6, 1.0))
    assert result.fc_hz == pytest.approx(2000, rel=1e-3)


def test_peak_at_sweep_end():
    freq = np.logspace(1, np.log10(500), 60)
    with pytest.raises(MeasureError, match="end of the sweep"):
        fit_bandpass(freq, bandpass(freq, 1000, 2.6, 1.0))


def test_fourth_order_is_refused():
    freq = sweep(1000)
    with pytest.raises(MeasureError, match="residual"):
        fit_bandpass(freq, bandpass(freq, 1000, 2.6, 1.0) ** 2)


def test_lowpass_recovered():
    freq = np.logspace(1, 5, 161)
    result = fit_lowpass(freq, lowpass(freq, 730.0, -0.5))
    assert result.fc_hz == pytest.approx(730.0, rel=1e-3)
    assert result.gain == pytest.approx(-0.5, rel=1e-3)


def test_lowpass_corner_outside_sweep():
    freq = np.logspace(1, 2, 40)
    with pytest.raises(MeasureError, match="3 dB"):
        fit_lowpass(freq, lowpass(freq, 5000.0, 1.0))


def test_second_order_lowpass_is_refused():
    freq = np.logspace(1, 5, 161)
    with pytest.raises(MeasureError, match="residual"):
        fit_lowpass(freq, lowpass(freq, 1000.0, 1.0) ** 2)


@pytest.mark.parametrize("fc, q, gain", [(1000, 2.6, 1), (1370, 4.2, -1), (640, 1.1, 2)])
def test_gm_c_biquad_from_ngspice(spice, fc, q, gain):
    path = spice("biquad_ac", fc=fc, q=q, gain=gain, fstart=fc / 30, fstop=fc * 30) / "ac.raw"
    traces = read_traces(path, ["frequency", "v(bp)", "v(lp)", "v(vin)"])
    result = fit_bandpass(traces["frequency"], traces["v(bp)"] / traces["v(vin)"])
    assert result.fc_hz == pytest.approx(fc, rel=1e-3)
    assert result.q3 == pytest.approx(q, rel=1e-3)
    assert result.gain == pytest.approx(gain, rel=1e-3)

    lp = fit_lowpass(traces["frequency"], traces["v(lp)"] / traces["v(vin)"])
    assert lp.fc_hz == pytest.approx(300, rel=1e-3)
    assert lp.gain == pytest.approx(1, rel=1e-3)


def test_rlc_from_ngspice(spice):
    inductance, capacitance, resistance = 0.1, 253.3e-9, 241.6
    traces = read_traces(spice("rlc_ac") / "rlc.raw", ["frequency", "v(out)", "v(in)"])
    result = fit_bandpass(traces["frequency"], traces["v(out)"] / traces["v(in)"])
    assert result.fc_hz == pytest.approx(1 / (2 * np.pi * np.sqrt(inductance * capacitance)), rel=1e-3)
    assert result.q3 == pytest.approx(np.sqrt(inductance / capacitance) / resistance, rel=1e-3)
    assert result.gain == pytest.approx(1.0, rel=1e-3)


def with_pole(freq, fc, q, pole_hz):
    return bandpass(freq, fc, q, 1.0) / (1 + 1j * np.asarray(freq) / pole_hz)


def with_lossy_integrator(freq, fc, q, zero_hz):
    # numerator s + wz: the gyrator's integrator leaks, as with a finite transconductor gain
    s = 2j * np.pi * np.asarray(freq)
    wc, wz = 2 * np.pi * fc, 2 * np.pi * zero_hz
    return (wc / q) * (s + wz) / (s * s + (wc / q) * s + wc * wc)


def exact_band(response):
    """Peak level in dB and the -3 dB centre and Q3 of a response, on a dense grid."""
    freq = np.logspace(2, 4, 400001)
    magnitude = np.abs(response(freq))
    peak = int(np.argmax(magnitude))
    below = magnitude < magnitude[peak] / np.sqrt(2)
    low = freq[:peak][below[:peak]][-1]
    high = freq[peak:][below[peak:]][0]
    centre = np.sqrt(low * high)
    return 20 * np.log10(magnitude[peak]), centre, centre / (high - low)


SKEWED = {
    "pole_10k": lambda f: with_pole(f, 1000.0, 2.6, 10000.0),
    "pole_5k": lambda f: with_pole(f, 1000.0, 2.6, 5000.0),
    "lossy_30": lambda f: with_lossy_integrator(f, 1000.0, 2.6, 30.0),
    "lag_3deg": lambda f: bandpass(f, 1000.0, 2.6, 1.0) * np.exp(-1j * np.radians(3)),
}


@pytest.mark.parametrize("density", [40, 400])
@pytest.mark.parametrize("name", list(SKEWED))
def test_skewed_response_peak_and_band(name, density):
    response = SKEWED[name]
    peak_db, centre, q3 = exact_band(response)
    freq = np.logspace(2, 4, 2 * density + 1)
    h = response(freq)
    assert response_peak(freq, h)[1] == pytest.approx(peak_db, abs=0.01)

    # the fit follows the -3 dB points, not the skirts
    result = fit_bandpass(freq, h)
    assert result.fc_hz == pytest.approx(centre, rel=2e-3)
    assert result.q3 == pytest.approx(q3, rel=5e-3)
    assert result.peak_db == pytest.approx(peak_db, abs=0.02)


@pytest.mark.parametrize("density", [40, 400])
def test_peak_behind_a_near_pole(density):
    peak_db, _, _ = exact_band(lambda f: with_pole(f, 1000.0, 2.6, 2000.0))
    freq = np.logspace(2, 4, 2 * density + 1)
    h = with_pole(freq, 1000.0, 2.6, 2000.0)
    assert response_peak(freq, h)[1] == pytest.approx(peak_db, abs=0.01)

    # 27 deg of lag at the centre is no second-order bandpass
    with pytest.raises(MeasureError):
        fit_bandpass(freq, h)


def test_skewed_response_off_by_a_factor_of_two():
    freq = np.logspace(2, 4, 81)
    h = 2 * with_pole(freq, 1000.0, 2.6, 5000.0)
    peak_db, _, _ = exact_band(lambda f: with_pole(f, 1000.0, 2.6, 5000.0))
    assert response_peak(freq, h)[1] == pytest.approx(peak_db + 6.0206, abs=0.01)
    assert fit_bandpass(freq, -h).gain < 0


@pytest.mark.parametrize("low_gain, high_gain", [(1.0, 0.8), (0.8, 1.0)])
def test_peak_is_the_larger_of_two(low_gain, high_gain):
    freq = np.logspace(2, 4, 81)
    h = bandpass(freq, 500.0, 6.0, low_gain) + bandpass(freq, 2000.0, 6.0, high_gain)
    frequency, level = response_peak(freq, h)
    dense = np.logspace(2, 4, 200001)
    magnitude = np.abs(bandpass(dense, 500.0, 6.0, low_gain) + bandpass(dense, 2000.0, 6.0, high_gain))
    assert level == pytest.approx(20 * np.log10(magnitude.max()), abs=0.01)
    assert frequency == pytest.approx(dense[np.argmax(magnitude)], rel=5e-3)


def test_peak_at_sweep_end_is_refused():
    freq = np.logspace(1, np.log10(500), 60)
    with pytest.raises(MeasureError, match="end of the sweep"):
        response_peak(freq, bandpass(freq, 1000, 2.6, 1.0))


@pytest.mark.parametrize("bad", [np.nan, np.inf, 0.0])
def test_peak_of_a_garbled_response_is_refused(bad):
    freq = np.logspace(2, 4, 81)
    h = bandpass(freq, 1000, 2.6, 1.0)
    h[40] = bad
    with pytest.raises(MeasureError):
        response_peak(freq, h)


def test_peak_of_an_empty_response_is_refused():
    with pytest.raises(MeasureError):
        response_peak(np.array([]), np.array([], dtype=complex))


def test_large_phase_offset_is_refused():
    freq = np.logspace(2, 4, 81)
    with pytest.raises(MeasureError, match="deg off"):
        fit_bandpass(freq, bandpass(freq, 1000.0, 2.6, 1.0) * np.exp(-1j * np.radians(35)))


@pytest.mark.parametrize("pole_hz", [30e3, 100e3])
def test_lowpass_behind_a_far_pole(pole_hz):
    freq = np.logspace(2, 4, 201)
    h = lowpass(freq, 1000.0, 1.0) / (1 + 1j * freq / pole_hz)
    dense = np.logspace(1, 4, 300001)
    magnitude = np.abs(lowpass(dense, 1000.0, 1.0) / (1 + 1j * dense / pole_hz))
    corner = dense[np.argmax(magnitude < 1 / np.sqrt(2))]
    result = fit_lowpass(freq, h)
    assert result.fc_hz == pytest.approx(corner, rel=5e-3)
    assert result.gain == pytest.approx(1.0, rel=5e-3)
    assert fit_lowpass(freq, -h).gain == pytest.approx(-1.0, rel=5e-3)
