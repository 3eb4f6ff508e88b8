import math
import shutil

import pytest
from conftest import run_deck, run_post

RUNS = [
    {"code": 8, "fc": 420, "q": 2.7, "gain": 1.06},
    {"code": 63, "fc": 1810, "q": 2.4, "gain": 0.93},
    {"code": 19, "fc": 760, "q": 2.35, "gain": 1.0},
    {"code": 43, "fc": 1390, "q": 2.85, "gain": 1.0},
]


def codes_folder(tmp_path, runs=RUNS):
    for index, run in enumerate(runs):
        work = tmp_path / f"run_{index}"
        work.mkdir()
        params = {key: value for key, value in run.items() if key != "code"}
        run_deck("biquad_ac", work, fstart=50, fstop=10e3, density=100, **params)
        shutil.move(work / "ac.raw", tmp_path / f"codes_{index}.raw")
    lines = [f"runs = {len(runs)}"] + [f"code_{index} = {run['code']}" for index, run in enumerate(runs)]
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    return tmp_path


def lines_of(stdout):
    pairs = []
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        pairs.append((name, float(value)))
    return pairs


def check_refused(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_codes(tmp_path):
    result = run_post("codes", codes_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    pairs = lines_of(result.stdout)
    assert [name for name, _ in pairs] == [
        "peak_db", "peak_db", "code", "fc_hz", "q3", "code", "fc_hz", "q3", "code8_fc_hz", "code63_fc_hz"]
    values = [value for _, value in pairs]
    assert values[0] == pytest.approx(20 * math.log10(1.06), abs=0.01)
    assert values[1] == pytest.approx(20 * math.log10(0.93), abs=0.01)
    assert values[2:5] == [19, pytest.approx(760, rel=1e-3), pytest.approx(2.35, rel=1e-3)]
    assert values[5:8] == [43, pytest.approx(1390, rel=1e-3), pytest.approx(2.85, rel=1e-3)]
    assert values[8:] == [pytest.approx(420, rel=1e-3), pytest.approx(1810, rel=1e-3)]


def test_codes_centres_follow_their_runs(tmp_path):
    runs = [RUNS[0] | {"fc": 1810}, RUNS[1] | {"fc": 420}, *RUNS[2:]]
    values = dict(lines_of(run_post("codes", codes_folder(tmp_path, runs)).stdout))
    assert values["code8_fc_hz"] == pytest.approx(1810, rel=1e-3)
    assert values["code63_fc_hz"] == pytest.approx(420, rel=1e-3)


def test_codes_peak_runs_in_order(tmp_path):
    runs = [RUNS[1] | {"code": 8}, RUNS[0] | {"code": 63}, *RUNS[2:]]
    pairs = lines_of(run_post("codes", codes_folder(tmp_path, runs)).stdout)
    assert pairs[0][1] == pytest.approx(20 * math.log10(0.93), abs=0.01)
    assert pairs[1][1] == pytest.approx(20 * math.log10(1.06), abs=0.01)


def test_codes_refuses_other_peak_codes(tmp_path):
    runs = [RUNS[0] | {"code": 9}, *RUNS[1:]]
    check_refused(run_post("codes", codes_folder(tmp_path, runs)))


def test_codes_refuses_an_inverted_response(tmp_path):
    runs = [*RUNS[:3], RUNS[3] | {"gain": -1}]
    check_refused(run_post("codes", codes_folder(tmp_path, runs)))


def test_codes_refuses_a_garbled_peak_run(tmp_path):
    folder = codes_folder(tmp_path)
    raw = folder / "codes_1.raw"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 3])
    check_refused(run_post("codes", folder))


def test_codes_refuses_a_missing_run(tmp_path):
    folder = codes_folder(tmp_path)
    (folder / "codes_2.raw").unlink()
    check_refused(run_post("codes", folder))


def test_codes_refuses_a_short_list(tmp_path):
    check_refused(run_post("codes", codes_folder(tmp_path, RUNS[:3])))


def test_codes_refuses_a_garbled_settings_file(tmp_path):
    folder = codes_folder(tmp_path)
    (folder / "codes.txt").write_text("runs = four\n")
    check_refused(run_post("codes", folder))


def core_folder(tmp_path, **params):
    run_deck("biquad_ac", tmp_path, traces="v(bp) v(vin)", **params)
    shutil.move(tmp_path / "ac.raw", tmp_path / "core.raw")
    return tmp_path


def test_core(tmp_path):
    result = run_post("core", core_folder(tmp_path, fc=1180, q=2.7, gain=0.97))
    assert result.returncode == 0, result.stderr
    values = dict(lines_of(result.stdout))
    assert values["q3"] == pytest.approx(2.7, rel=1e-3)
    assert values["fc_hz"] == pytest.approx(1180, rel=1e-3)
    assert values["peak_db"] == pytest.approx(20 * math.log10(0.97), abs=0.01)


def test_core_refuses_an_inverted_response(tmp_path):
    check_refused(run_post("core", core_folder(tmp_path, gain=-1)))


def test_core_refuses_a_missing_file(tmp_path):
    check_refused(run_post("core", tmp_path))
