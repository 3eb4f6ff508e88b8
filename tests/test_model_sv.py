import math
import subprocess

import pytest

from conftest import CASES, ROOT
from model.params import write_params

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


def run(program, params, code=27, tone_hz=None):
    command = ["vvp", "-n", str(program), f"+params={params}", f"+code={code}"]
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


def params_file(path, c1=12e-12, c2=12e-12, c3=12e-12, q3=2.6, gain=1.0, unit=UNIT_GM):
    notes = {name: name for name in ("c1", "c2", "c3", "q3", "gain", "gm")}
    write_params(path, {"c1": c1, "c2": c2, "c3": c3, "q3": q3, "gain": gain}, [unit * code for code in range(64)], notes, ["test"])
    return path


@pytest.fixture
def ideal(tmp_path):
    """12 pF everywhere, Q3 of 2.6 and gm proportional to the code with 1 kHz at code 27."""
    return params_file(tmp_path / "ideal.params")


def upper_band_edge(fc, q):
    return fc * (math.sqrt(1 + 1 / (4 * q * q)) + 1 / (2 * q))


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
    ],
    ids=["no c2", "no gm 63", "trailing text", "nan", "negative", "extra field", "fractional code", "gm without value",
         "negative gm", "repeated code", "repeated name", "unknown name"],
)
def test_bad_parameter_file_stops(program, tmp_path, old, new):
    result = run(program, ideal_with(tmp_path, old, new))
    assert result.returncode != 0
    assert "FATAL" in result.stdout


def test_missing_parameter_file_stops(program, tmp_path):
    result = run(program, tmp_path / "absent.params")
    assert result.returncode != 0
    assert "can't open" in result.stdout
