import math
import re

import pytest

from conftest import ROOT
from measure.errors import MeasureError
from model.bench import (
    CAPACITANCE_BLOCK,
    MODE_DECK,
    PROBES,
    SUFFIXES,
    TUNING_CODES,
    WIDE_BODY,
    BenchError,
    bandpass_response,
    bank_reach_pct,
    capacitance_keys,
    capacitances,
    defined_cells,
    inline,
    reach,
    run_model,
    transconductance,
    tuning_curve,
    write_reach,
)
from model.params import NAMES, write_params

NOTES = {name: name for name in [*NAMES, "gm"]}
GOOD = {"c1": 12e-12, "c2": 12e-12, "c3": 12e-12, "q3": 2.6, "gain": 1.0,
        "c1_4k": 3e-12, "c2_4k": 3e-12, "c3_4k": 3e-12, "q3_4k": 2.6, "gain_4k": 1.0}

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
    values = {"c1": 12.6e-12, "c2": 12.4e-12, "c3": 12.5e-12, "c1_4k": 2.9e-12, "c2_4k": 2.8e-12, "c3_4k": 2.85e-12}
    assert capacitances(values) == {"c1": 12.6e-12, "c2": 12.4e-12, "c3": 12.5e-12}
    assert capacitances(values, 1) == {"c1_4k": 2.9e-12, "c2_4k": 2.8e-12, "c3_4k": 2.85e-12}
    for wrong in ({"c1": 1e-18}, {"c2": 12.4}, {"c3": -12.5e-12}):
        with pytest.raises(BenchError):
            capacitances(values | wrong)

    # a range switch that stays open leaves the 1 kHz capacitance in place
    for wrong in ({"c1_4k": 12.6e-12}, {"c3_4k": 0.2e-12}):
        with pytest.raises(BenchError):
            capacitances(values | wrong, 1)


def test_bandpass_response_known_answer(spice):
    folder = spice("biquad_ac", fc=4400, q=2.4, gain=0.95, fstart=400, fstop=40e3, density=100)
    response = bandpass_response(folder / "ac.raw")
    assert response["fc_hz"] == pytest.approx(4400, rel=1e-3)
    assert response["q3"] == pytest.approx(2.4, rel=1e-2)
    assert response["peak_db"] == pytest.approx(20 * math.log10(0.95), abs=0.02)


def test_bandpass_response_refuses_an_inverted_or_missing_response(spice, tmp_path):
    folder = spice("biquad_ac", fc=4400, q=2.4, gain=-1, fstart=400, fstop=40e3)
    with pytest.raises(MeasureError):
        bandpass_response(folder / "ac.raw")
    with pytest.raises(MeasureError):
        bandpass_response(tmp_path / "absent.raw")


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
    assert "xdut vdd 0 vin vcm b0 b1 b2 b3 b4 b5 bp lp bp lp rng q pd guavox_open" in text

    # without a supplied cell, the drawn core's schematic is read in
    assert ".subckt bp_core" in inline(ROOT / "benches" / "fixture.sp")


def test_netlist_without_a_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nothing here\n")
    with pytest.raises(BenchError):
        defined_cells(netlist)


def nominal_params(path):
    unit = 2 * math.pi * 1000 * 12e-12 / 27
    write_params(path, GOOD, [unit * code for code in range(64)], NOTES, ["test"])
    return path


def test_run_model_gives_every_centre_in_both_ranges(tmp_path):
    centres, centres_4k = tmp_path / "centres.txt", tmp_path / "centres_4k.txt"
    run_model(tmp_path, nominal_params(tmp_path / "model.params"), centres, centres_4k)
    rows = [line.split() for line in centres.read_text().splitlines()]
    assert [int(code) for code, _ in rows] == list(range(1, 64))
    assert float(rows[26][1]) == pytest.approx(1000, rel=1e-4)
    rows = [line.split() for line in centres_4k.read_text().splitlines()]
    assert [int(code) for code, _ in rows] == list(range(1, 64))
    assert float(rows[26][1]) == pytest.approx(4000, rel=1e-4)


def test_run_model_stops_when_the_model_does_not_compile(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text((ROOT / "model" / "guavox_model.sv").read_text().replace("endmodule", "", 1))
    sources = [str(broken), "model/centre_meter.sv", "model/centres_tb.sv"]
    with pytest.raises(BenchError, match="does not compile"):
        run_model(tmp_path, nominal_params(tmp_path / "model.params"), tmp_path / "centres.txt", tmp_path / "centres_4k.txt", sources)


def test_run_model_finds_every_centre_of_a_sharp_4k_range(tmp_path):
    # a tone left ringing at one code once set the next code's search off at 2.6 times its centre
    unit = 2 * math.pi * 1000 * 12e-12 / 27
    params = tmp_path / "model.params"
    write_params(params, GOOD | {"c1_4k": 2.4e-12, "c2_4k": 2.2e-12, "q3_4k": 6.0, "gain_4k": 1.65},
                 [unit * code for code in range(64)], NOTES, ["test"])
    run_model(tmp_path, params, tmp_path / "centres.txt", tmp_path / "centres_4k.txt")
    rows = [line.split() for line in (tmp_path / "centres_4k.txt").read_text().splitlines()]
    exact = {code: unit * code / (2 * math.pi * math.sqrt(2.4e-12 * 2.2e-12)) for code in range(1, 64)}
    assert [int(code) for code, _ in rows] == list(range(1, 64))
    for code, centre in rows:
        assert float(centre) == pytest.approx(exact[int(code)], rel=3e-3)


@pytest.mark.parametrize("old, new", [("q3 2.6", "q3 two"), ("c2_4k 3e-12\n", ""), ("gain_4k 1", "gain_4k one")],
                         ids=["garbled q3", "no c2_4k", "garbled gain_4k"])
def test_run_model_stops_on_a_bad_parameter_file(tmp_path, old, new):
    params = nominal_params(tmp_path / "model.params")
    assert old in params.read_text()
    params.write_text(params.read_text().replace(old, new))
    with pytest.raises(BenchError, match="stopped"):
        run_model(tmp_path, params, tmp_path / "centres.txt", tmp_path / "centres_4k.txt")


@pytest.mark.parametrize("values", [{"c1": 0.0}, {"q3": math.nan}, {"c3_4k": -3e-12}, {"gain_4k": math.inf}],
                         ids=["zero c1", "nan q3", "negative c3_4k", "infinite gain_4k"])
def test_write_params_refuses_bad_values(tmp_path, values):
    with pytest.raises(MeasureError):
        write_params(tmp_path / "p.params", GOOD | values, [1e-9 * code for code in range(64)], NOTES, ["test"])


@pytest.mark.parametrize("name", ["q3_4k", "c1_4k", "gain"])
def test_write_params_refuses_a_missing_value(tmp_path, name):
    values = {key: value for key, value in GOOD.items() if key != name}
    with pytest.raises(MeasureError):
        write_params(tmp_path / "p.params", values, [1e-9 * code for code in range(64)], NOTES, ["test"])


def test_write_params_takes_unmeasured_codes_below_4(tmp_path):
    write_params(tmp_path / "p.params", GOOD, [0.0 if code < 3 else 1e-9 * code for code in range(64)], NOTES, ["test"])
    assert "gm 2 0" in (tmp_path / "p.params").read_text()


def test_write_params_refuses_bad_gm(tmp_path):
    good, notes = GOOD, NOTES
    for gm in ([1e-9 * code for code in range(63)], [0.0] * 64, [1e-9 * code for code in range(63)] + [-1e-9],
               [0.0 if code == 4 else 1e-9 * code for code in range(64)]):
        with pytest.raises(MeasureError):
            write_params(tmp_path / "p.params", good, gm, notes, ["test"])


def scaled(low, high=None):
    """Centres of a gm proportional to the code: low Hz a code in the 1 kHz range, high in the 4 kHz range."""
    centres = {0: {code: low * code for code in range(1, 64)}}
    if high is not None:
        centres[1] = {code: high * code for code in range(1, 64)}
    return centres


def test_reach_takes_the_4k_range_above_the_top_of_the_1k_range():
    reached = reach(scaled(37.0, 160.0), [772.9, 5973.2])
    assert [(which, code) for _, which, code, _ in reached] == [(0, 21), (1, 37)]
    assert reached[0][3] == pytest.approx(100 * abs(37 * 21 - 772.9) / 772.9)
    assert reached[1][3] == pytest.approx(100 * abs(160 * 37 - 5973.2) / 5973.2)


def test_reach_takes_the_nearest_in_log_frequency():
    # 900 Hz is 10% low and 1105 Hz 10.5% high, but 1105 Hz is the nearer in log frequency
    reached = reach({0: {10: 900.0}, 1: {10: 1105.0}}, [1000.0])
    assert reached == [(1000.0, 1, 10, pytest.approx(10.5))]


def test_reach_passes_over_the_lowest_codes():
    centres = {0: {2: 1000.0, 30: 1030.0}, 1: {5: 950.0}}
    reached = reach(centres, [1000.0])
    assert reached[0][1:3] == (0, 30)


@pytest.mark.parametrize("targets", [[1000.0, 2000.0], [2000.0, 1000.0]], ids=["worst second", "worst first"])
def test_bank_reach_is_the_worst_target(targets):
    centres = {0: {10: 1010.0}, 1: {10: 2060.0}}
    reached = reach(centres, targets)
    errors = {target: error for target, _, _, error in reached}
    assert errors[1000.0] == pytest.approx(1.0)
    assert errors[2000.0] == pytest.approx(3.0)
    assert bank_reach_pct(reached) == pytest.approx(3.0)


def test_reach_refuses_no_centres_or_targets():
    with pytest.raises(MeasureError):
        reach({0: {2: 1000.0}, 1: {}}, [1000.0])
    with pytest.raises(MeasureError):
        reach(scaled(37.0), [])
    with pytest.raises(MeasureError):
        reach(scaled(37.0), [math.nan])


def test_reach_file_lists_each_centre(tmp_path):
    centres = scaled(37.0, 160.0)
    reached = reach(centres, [772.9, 5973.2])
    write_reach(tmp_path / "reach.txt", reached, centres, "test")
    lines = (tmp_path / "reach.txt").read_text().splitlines()
    assert lines[0] == "# test"
    assert lines[2].split() == ["772.90", "0", "21", "777.00", f"{reached[0][3]:.3f}"]
    assert lines[3].split() == ["5973.20", "1", "37", "5920.00", f"{reached[1][3]:.3f}"]


@pytest.mark.parametrize("which, settings", [(0, "channel.txt"), (1, "channel_4k.txt")], ids=["1 kHz range", "4 kHz range"])
def test_capacitance_block_writes_the_keys_that_are_read(which, settings):
    block = CAPACITANCE_BLOCK.format(suffix=SUFFIXES[which], settings=settings)
    written = re.findall(r'^echo "(\w+) = \$&\w+" >> (\S+)$', block, re.MULTILINE)
    assert sorted(name for name, _ in written) == sorted(capacitance_keys(which) + capacitance_keys(which, "iref"))
    assert {path for _, path in written} == {settings}


@pytest.mark.parametrize("pin", ["vrng", "vq"])
def test_mode_deck_raises_its_pin_before_the_first_analysis(pin):
    deck = MODE_DECK.format(mode="mode", header="header.spice", netlist="cells.spice", fixture="* fixture", probes=PROBES,
                            code=28, setcode=inline(ROOT / "benches" / "setcode.ctl"), pin=pin, settings="mode.txt",
                            body=WIDE_BODY)
    control = deck[deck.index(".control"):]
    assert control.index(f"alter {pin} dc = $level") < control.index("\nac ")
    assert control.index(f"alter @{pin}[pwl] = [ 0 $level 1 $level ]") < control.index("\nac ")
    assert control.index("set apply = 28") < control.index("alter vb$bit dc") < control.index("\nac ")
