import math

import pytest

from conftest import ROOT
from measure.errors import MeasureError
from model.bench import TUNING_CODES, BenchError, capacitances, defined_cells, inline, run_model, transconductance, tuning_curve
from model.params import write_params

pytestmark = pytest.mark.filterwarnings("error")


def gm_file(folder, g2=lambda code: 3e-9 * code, g3=lambda code: 2.9e-9 * code, skip=None, extra=None,
            iref=lambda code: 20e-9):
    lines = ["hz_per_code = 37"]
    for code in range(1, 64):
        values = {
            "g2_real": g2(code),
            "g2_imag": -0.01 * g2(code),
            "g3_real": g3(code),
            "g3_imag": 0.01 * g3(code),
            "iref": iref(code),
        }
        for name, value in values.items():
            if f"{name}_{code}" != skip:
                lines.append(f"{name}_{code} = {value}")
    lines += extra or []
    (folder / "gm.txt").write_text("\n".join(lines) + "\n")
    return folder


def test_transconductance_known_answer(tmp_path):
    g2, g3 = transconductance(gm_file(tmp_path))
    assert len(g2) == len(g3) == 64
    assert g2[0] == g3[0] == 0
    assert g2[27] == pytest.approx(3e-9 * 27 * math.hypot(1, 0.01))
    assert g3[10] == pytest.approx(2.9e-9 * 10 * math.hypot(1, 0.01))


@pytest.mark.parametrize(
    "options",
    [
        {"g2": lambda code: -3e-9 * code},
        {"g3": lambda code: -2.9e-9 * code if code == 40 else 2.9e-9 * code},
        {"g2": lambda code: 3e-6 * code},
        {"g3": lambda code: 1e-13 * code},
    ],
    ids=["inverted g2", "inverted g3 at one code", "g2 far too large", "g3 far too small"],
)
def test_transconductance_refuses_bad_values(tmp_path, options):
    with pytest.raises(BenchError):
        transconductance(gm_file(tmp_path, **options))


def test_transconductance_reads_code_1_off(tmp_path):
    g2, g3 = transconductance(gm_file(tmp_path, g2=lambda code: 2e-12 if code == 1 else 3e-9 * code,
                                      g3=lambda code: 5e-13 if code == 1 else 2.9e-9 * code))
    assert g2[1] == g3[1] == 0
    assert g2[2] == pytest.approx(6e-9 * math.hypot(1, 0.01))


@pytest.mark.parametrize(
    "options",
    [
        {"g2": lambda code: 2e-12 if code == 2 else 3e-9 * code},
        {"g2": lambda code: 2e-12 if code == 1 else 3e-9 * code},
    ],
    ids=["off at code 2", "g2 off and g3 running"],
)
def test_transconductance_off_only_at_code_1_and_both(tmp_path, options):
    with pytest.raises(BenchError):
        transconductance(gm_file(tmp_path, **options))


def test_transconductance_leaves_a_lost_reference_unmeasured_below_code_4(tmp_path):
    g2, g3 = transconductance(gm_file(tmp_path, g2=lambda code: 5e-12 if code == 2 else 3e-9 * code,
                                      iref=lambda code: 1e-15 if code == 2 else 20e-9))
    assert g2[2] == g3[2] == 0
    assert g2[3] == pytest.approx(9e-9 * math.hypot(1, 0.01))


@pytest.mark.parametrize("iref", [1e-15, 80e-9], ids=["reference off", "reference far too high"])
def test_transconductance_stops_on_a_lost_reference_at_a_used_code(tmp_path, iref):
    with pytest.raises(BenchError):
        transconductance(gm_file(tmp_path, iref=lambda code: iref if code == 10 else 20e-9))


def tuning_file(folder, iref=lambda code: 20e-9, zero=lambda code: 35.0 * code):
    lines = ["* phase zero of bp over vin by code"]
    for code in TUNING_CODES:
        lines += [f"zero_{code} = {zero(code)}", f"iref_{code} = {iref(code)}"]
    (folder / "tuning.txt").write_text("\n".join(lines) + "\n")
    return folder


def test_tuning_curve_known_answer_and_lost_reference(tmp_path):
    curve = tuning_curve(tuning_file(tmp_path))
    assert curve[32] == pytest.approx(1120.0)
    assert sorted(curve) == sorted(TUNING_CODES)
    curve = tuning_curve(tuning_file(tmp_path, iref=lambda code: 1e-15 if code == 1 else 20e-9, zero=lambda code: 2789.0 if code == 1 else 35.0 * code))
    assert 1 not in curve and curve[2] == pytest.approx(70.0)
    with pytest.raises(BenchError):
        tuning_curve(tuning_file(tmp_path, iref=lambda code: 1e-15 if code == 8 else 20e-9))
    (tmp_path / "tuning.txt").write_text("zero_1 = 40\n")
    with pytest.raises(MeasureError):
        tuning_curve(tmp_path)


def test_transconductance_refuses_missing_or_garbled_lines(tmp_path):
    with pytest.raises(MeasureError):
        transconductance(gm_file(tmp_path, skip="g3_real_33"))
    with pytest.raises(MeasureError):
        transconductance(gm_file(tmp_path, skip="iref_12"))
    with pytest.raises(MeasureError):
        transconductance(gm_file(tmp_path, extra=["g2_real_5 = nan"]))
    with pytest.raises(MeasureError):
        transconductance(gm_file(tmp_path, extra=["g2_real_5 = 3e-9 S"]))
    (tmp_path / "gm.txt").unlink()
    with pytest.raises(MeasureError):
        transconductance(tmp_path)


def test_capacitances_in_range():
    assert capacitances({"c1": 12.6e-12, "c2": 12.4e-12, "c3": 12.5e-12}) == {"c1": 12.6e-12, "c2": 12.4e-12, "c3": 12.5e-12}
    for wrong in ({"c1": 1e-18}, {"c2": 12.4}, {"c3": -12.5e-12}):
        with pytest.raises(BenchError):
            capacitances({"c1": 12.6e-12, "c2": 12.4e-12, "c3": 12.5e-12} | wrong)


def test_inline_reads_nested_includes():
    text = inline(ROOT / "benches" / "trim.ctl")
    assert "$ROOT" not in text
    assert ".include" not in text
    assert "meas ac f_zero when phase=0" in text
    assert "alter vb$bit dc = $&bit_level" in text


def test_inline_leaves_out_the_cells_that_the_netlist_supplies(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt bp_core vdd vss vin vcm vtn bp fb\n.ends bp_core\n.SUBCKT ota a b\n.ends\n")
    supplied = defined_cells(netlist)
    assert supplied == {"bp_core", "ota"}

    text = inline(ROOT / "benches" / "fixture.sp", supplied)
    assert ".subckt bp_core" not in text
    assert ".subckt lowpass" in text and ".subckt guavox" in text
    assert "xdut vdd 0 vin vcm b0 b1 b2 b3 b4 b5 bp lp bp lp guavox_open" in text

    # without a supplied cell, the drawn core's schematic is read in
    assert ".subckt bp_core" in inline(ROOT / "benches" / "fixture.sp")


def test_netlist_without_a_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nothing here\n")
    with pytest.raises(BenchError):
        defined_cells(netlist)


def nominal_params(path):
    notes = {name: name for name in ("c1", "c2", "c3", "q3", "gain", "gm")}
    unit = 2 * math.pi * 1000 * 12e-12 / 27
    write_params(path, {"c1": 12e-12, "c2": 12e-12, "c3": 12e-12, "q3": 2.6, "gain": 1.0}, [unit * code for code in range(64)], notes, ["test"])
    return path


def test_run_model_gives_every_centre(tmp_path):
    centres = tmp_path / "centres.txt"
    run_model(tmp_path, nominal_params(tmp_path / "model.params"), centres)
    rows = [line.split() for line in centres.read_text().splitlines()]
    assert [int(code) for code, _ in rows] == list(range(1, 64))
    assert float(rows[26][1]) == pytest.approx(1000, rel=1e-4)


def test_run_model_stops_when_the_model_does_not_compile(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text((ROOT / "model" / "guavox_model.sv").read_text().replace("endmodule", "", 1))
    sources = [str(broken), "model/centre_meter.sv", "model/centres_tb.sv"]
    with pytest.raises(BenchError, match="does not compile"):
        run_model(tmp_path, nominal_params(tmp_path / "model.params"), tmp_path / "centres.txt", sources)


def test_run_model_stops_on_a_bad_parameter_file(tmp_path):
    params = nominal_params(tmp_path / "model.params")
    params.write_text(params.read_text().replace("q3 2.6", "q3 two"))
    with pytest.raises(BenchError, match="stopped"):
        run_model(tmp_path, params, tmp_path / "centres.txt")


@pytest.mark.parametrize("values", [{"c1": 0.0}, {"q3": math.nan}], ids=["zero c1", "nan q3"])
def test_write_params_refuses_bad_values(tmp_path, values):
    notes = {name: name for name in ("c1", "c2", "c3", "q3", "gain", "gm")}
    good = {"c1": 12e-12, "c2": 12e-12, "c3": 12e-12, "q3": 2.6, "gain": 1.0}
    with pytest.raises(MeasureError):
        write_params(tmp_path / "p.params", good | values, [1e-9 * code for code in range(64)], notes, ["test"])


def test_write_params_takes_unmeasured_codes_below_4(tmp_path):
    notes = {name: name for name in ("c1", "c2", "c3", "q3", "gain", "gm")}
    good = {"c1": 12e-12, "c2": 12e-12, "c3": 12e-12, "q3": 2.6, "gain": 1.0}
    write_params(tmp_path / "p.params", good, [0.0 if code < 3 else 1e-9 * code for code in range(64)], notes, ["test"])
    assert "gm 2 0" in (tmp_path / "p.params").read_text()


def test_write_params_refuses_bad_gm(tmp_path):
    notes = {name: name for name in ("c1", "c2", "c3", "q3", "gain", "gm")}
    good = {"c1": 12e-12, "c2": 12e-12, "c3": 12e-12, "q3": 2.6, "gain": 1.0}
    for gm in ([1e-9 * code for code in range(63)], [0.0] * 64, [1e-9 * code for code in range(63)] + [-1e-9],
               [0.0 if code == 4 else 1e-9 * code for code in range(64)]):
        with pytest.raises(MeasureError):
            write_params(tmp_path / "p.params", good, gm, notes, ["test"])
