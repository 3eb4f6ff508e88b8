import math
import subprocess

import pytest

from conftest import CASES, ROOT
from model.params import NAMES, write_params

MODEL = [ROOT / "model" / "guavox_model.sv", ROOT / "model" / "centre_meter.sv"]
UNIT_GM = 2 * math.pi * 1000 * 12e-12 / 27


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    path = folder / "model_tb.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-o", str(path), *map(str, MODEL), str(CASES / "model_tb.sv")],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return path


def run(program, params, code=27, tone_hz=None, rng=0, q=0):
    command = ["vvp", "-n", str(program), f"+params={params}", f"+code={code}", f"+rng={rng}", f"+q={q}"]
    if tone_hz is not None:
        command.append(f"+tone_hz={tone_hz}")
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def figures(program, params, **options):
    result = run(program, params, **options)
    assert result.returncode == 0 and "FATAL" not in result.stdout, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name] = float(number)
    return values


def params_file(path, unit=UNIT_GM, **values):
    values = {"c1": 12e-12, "c2": 12e-12, "c3": 12e-12, "q3": 2.6, "gain": 1.0,
              "c1_4k": 3e-12, "c2_4k": 3e-12, "c3_4k": 3e-12, "q3_4k": 2.6, "gain_4k": 1.0} | values
    write_params(path, values, [unit * code for code in range(64)], {name: name for name in [*NAMES, "gm"]}, ["test"])
    return path


@pytest.fixture
def ideal(tmp_path):
    """12 pF everywhere (3 pF in the 4 kHz range), Q3 of 2.6 and gm proportional to the code with
    1 kHz at code 27."""
    return params_file(tmp_path / "ideal.params")


def upper_band_edge(fc, q):
    return fc * (math.sqrt(1 + 1 / (4 * q * q)) + 1 / (2 * q))


def sampled(gain, tone_hz):
    """Gain as the model passes it: vin runs as straight lines between 10 us samples, which scales a
    tone by sinc^2, 0.5% at 4 kHz."""
    x = math.pi * tone_hz * 10e-6
    return gain * (math.sin(x) / x) ** 2


def test_ideal_centre_and_unity_gain_in_phase(program, ideal):
    values = figures(program, ideal)
    assert values["fc_hz"] == pytest.approx(1000, rel=1e-4)
    assert values["bp_gain"] == pytest.approx(1, abs=2e-3)
    assert abs(values["bp_phase_deg"]) < 0.05
    assert values["lp_gain"] == pytest.approx(1 / math.sqrt(2), abs=2e-3)
    assert values["lp_phase_deg"] == pytest.approx(-45, abs=0.05)


def test_centre_follows_gm_and_capacitance(program, tmp_path, ideal):
    assert figures(program, ideal, code=54)["fc_hz"] == pytest.approx(2000, rel=1e-4)
    assert figures(program, params_file(tmp_path / "double.params", unit=2 * UNIT_GM))["fc_hz"] == pytest.approx(2000, rel=1e-4)
    unequal = params_file(tmp_path / "unequal.params", c1=6e-12, c2=24e-12)
    assert figures(program, unequal)["fc_hz"] == pytest.approx(1000, rel=1e-4)
    larger = params_file(tmp_path / "larger.params", c1=24e-12, c2=24e-12)
    assert figures(program, larger)["fc_hz"] == pytest.approx(500, rel=1e-4)


def test_q3_sets_the_band_edges(program, tmp_path):
    for q in (2.6, 1.3):
        path = params_file(tmp_path / f"q{q}.params", q3=q)
        values = figures(program, path, tone_hz=upper_band_edge(1000, q))
        assert values["bp_gain"] == pytest.approx(1 / math.sqrt(2), abs=2e-3)
        assert values["bp_phase_deg"] == pytest.approx(-45, abs=0.1)


def test_gain_scales_the_peak(program, tmp_path):
    values = figures(program, params_file(tmp_path / "gain.params", gain=0.9))
    assert values["fc_hz"] == pytest.approx(1000, rel=1e-4)
    assert values["bp_gain"] == pytest.approx(0.9, abs=2e-3)


def test_4k_range_takes_its_own_capacitances(program, tmp_path, ideal):
    values = figures(program, ideal, rng=1)
    assert values["fc_hz"] == pytest.approx(4000, rel=1e-4)
    assert values["bp_gain"] == pytest.approx(sampled(1, 4000), abs=2e-3)
    assert values["lp_gain"] == pytest.approx(sampled(1 / math.sqrt(2), 4000), abs=2e-3)
    assert figures(program, ideal, rng=1, code=54)["fc_hz"] == pytest.approx(8000, rel=1e-3)

    # c3_4k sets the lowpass corner alone, at 2 kHz here
    slower = params_file(tmp_path / "slower.params", c3_4k=6e-12)
    values = figures(program, slower, rng=1)
    assert values["fc_hz"] == pytest.approx(4000, rel=1e-4)
    assert values["lp_gain"] == pytest.approx(sampled(1 / math.sqrt(5), 4000), abs=2e-3)
    assert values["lp_phase_deg"] == pytest.approx(-math.degrees(math.atan(2)), abs=0.1)


def test_4k_range_takes_its_own_q3_and_gain(program, tmp_path):
    path = params_file(tmp_path / "own.params", q3_4k=2.0, gain_4k=0.8)
    values = figures(program, path, rng=1, tone_hz=upper_band_edge(4000, 2.0))
    assert values["bp_gain"] == pytest.approx(sampled(0.8 / math.sqrt(2), upper_band_edge(4000, 2.0)), abs=2e-3)
    assert values["bp_phase_deg"] == pytest.approx(-45, abs=0.1)
    values = figures(program, path, tone_hz=upper_band_edge(1000, 2.6))
    assert values["bp_gain"] == pytest.approx(1 / math.sqrt(2), abs=2e-3)
    assert values["bp_phase_deg"] == pytest.approx(-45, abs=0.1)


@pytest.mark.parametrize("rng, fc, q3", [(0, 1000, 2.6), (1, 4000, 2.0)], ids=["1 kHz range", "4 kHz range"])
def test_wide_mode_halves_q3_and_keeps_gain(program, tmp_path, rng, fc, q3):
    path = params_file(tmp_path / "wide.params", q3_4k=2.0, gain=0.9, gain_4k=0.9)
    values = figures(program, path, rng=rng, q=1)
    assert values["fc_hz"] == pytest.approx(fc, rel=1e-4)
    assert values["bp_gain"] == pytest.approx(sampled(0.9, fc), abs=2e-3)
    edge = upper_band_edge(fc, q3 / 2)
    values = figures(program, path, rng=rng, q=1, tone_hz=edge)
    assert values["bp_gain"] == pytest.approx(sampled(0.9 / math.sqrt(2), edge), abs=2e-3)
    assert values["bp_phase_deg"] == pytest.approx(-45, abs=0.1)


def test_code_zero_has_no_centre(program, ideal):
    values = figures(program, ideal, code=0, tone_hz=1000)
    assert values["fc_hz"] == 0
    assert values["bp_gain"] == 0


def ideal_with(tmp_path, old, new):
    text = params_file(tmp_path / "ideal.params").read_text()
    assert old in text
    path = tmp_path / "broken.params"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize(
    "old, new",
    [
        ("c2 1.2e-11\n", ""),
        ("gm 63 ", "# gm 63 "),
        ("c1 1.2e-11", "c1 1.2e-11x"),
        ("c1 1.2e-11", "c1 nan"),
        ("c1 1.2e-11", "c1 -1.2e-11"),
        ("c1 1.2e-11", "c1 1.2e-11 1"),
        ("gm 5 ", "gm 5.5 "),
        ("gm 5 1.3962634e-08", "gm 5"),
        ("gm 5 1.3962634e-08", "gm 5 -1.3962634e-08"),
        ("gm 6 ", "gm 5 "),
        ("q3 2.6", "q3 2.6\nq3 2.6"),
        ("gain 1", "gain 1\ntemperature 27"),
        ("c2_4k 3e-12\n", ""),
        ("gain_4k 1\n", ""),
        ("c1_4k 3e-12", "c1_4k 3e-12pF"),
        ("q3_4k 2.6", "q3_4k -2.6"),
        ("q3_4k 2.6", "q3_4k 2.6\nq3_4k 2.6"),
        ("c3_4k 3e-12", "c3_4k 3e-12\nc4_4k 3e-12"),
    ],
    ids=["no c2", "no gm 63", "trailing text", "nan", "negative", "extra field", "fractional code", "gm without value",
         "negative gm", "repeated code", "repeated name", "unknown name", "no c2_4k", "no gain_4k", "garbled c1_4k",
         "negative q3_4k", "repeated q3_4k", "unknown 4 kHz name"],
)
def test_bad_parameter_file_stops(program, tmp_path, old, new):
    result = run(program, ideal_with(tmp_path, old, new))
    assert result.returncode != 0
    assert "FATAL" in result.stdout


def test_missing_parameter_file_stops(program, tmp_path):
    result = run(program, tmp_path / "absent.params")
    assert result.returncode != 0
    assert "can't open" in result.stdout


def test_missing_4k_parameter_is_named(program, tmp_path):
    result = run(program, ideal_with(tmp_path, "q3_4k 2.6\n", ""))
    assert result.returncode != 0
    assert "no q3_4k" in result.stdout

