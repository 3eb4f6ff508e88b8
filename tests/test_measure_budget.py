import math
import shutil

import pytest
from conftest import CASES, ROOT, figures, run_deck, run_post

from measure import MeasureError
from measure.budget import inversion_level, log_terms, matches, probe_script, read_groups, select, supply_moves, temperature_slopes
from measure.headroom import mos_devices, read_netlist, read_schematics

CELLS = CASES / "headroom_cells.sp"
INVERSION_GROUPS = [group for group, (_, inversion) in read_groups(ROOT / "benches" / "budget.sp").items() if inversion]
DRAWN = CASES / "headroom_drawn.sp"

# trim point; each quantity then moves by its own slope in ppm/K and its own per cent over the supply
BASE = {"iref": 20e-9, "dac": 27e-9, "tail": 13.5e-9, "g": 75e-9, "c": 12.5e-12}
TEMP_PPM = {"iref": 2000.0, "dac": 1700.0, "tail": 1500.0, "g": -300.0, "c": 40.0}
SUPPLY_PCT = {"iref": 0.4, "dac": 0.9, "tail": 1.1, "g": 1.5, "c": 0.0}
SHAPE_PPM = -250.0
SHAPE_PCT = -0.3


def quantities(temp, vdd):
    """Quantities of an ideal point, log-linear in temperature and supply."""
    dt, dv = temp - 27, (vdd - 1.2) / 0.24
    values = {name: BASE[name] * math.exp(TEMP_PPM[name] * 1e-6 * dt + SUPPLY_PCT[name] / 100 * dv) for name in BASE}
    shape = math.exp(SHAPE_PPM * 1e-6 * dt + SHAPE_PCT / 100 * dv)
    values["zero_hz"] = shape * values["g"] / (2 * math.pi * values["c"])
    values["fit_hz"] = values["zero_hz"]
    return values


def expected_temperature():
    terms = {
        "iref": TEMP_PPM["iref"],
        "dac": TEMP_PPM["dac"] - TEMP_PPM["iref"],
        "tail": TEMP_PPM["tail"] - TEMP_PPM["dac"],
        "gm": TEMP_PPM["g"] - TEMP_PPM["tail"],
        "shape": SHAPE_PPM,
        "inv_c": -TEMP_PPM["c"],
    }
    return terms | {"sum": sum(terms.values())}


CONDITIONS = [(27, 1.2), (27, 1.08), (27, 1.32), (-20, 1.2), (70, 1.2)]


def test_temperature_terms_of_known_slopes():
    points = {condition: quantities(*condition) for condition in CONDITIONS}
    slopes = temperature_slopes(points)
    for name, value in expected_temperature().items():
        assert slopes[name] == pytest.approx(value, abs=1e-6), name
    assert slopes["fit"] == pytest.approx(slopes["sum"], abs=1e-6)
    assert slopes["residue"] == pytest.approx(0, abs=1e-6)


def test_supply_terms_of_known_moves():
    points = {condition: quantities(*condition) for condition in CONDITIONS}
    moves = supply_moves(points)
    assert moves["iref"] == pytest.approx(SUPPLY_PCT["iref"], abs=1e-9)
    assert moves["gm"] == pytest.approx(SUPPLY_PCT["g"] - SUPPLY_PCT["tail"], abs=1e-9)
    assert moves["shape"] == pytest.approx(SHAPE_PCT, abs=1e-9)
    assert moves["sum"] == pytest.approx(SUPPLY_PCT["g"] - SUPPLY_PCT["c"] + SHAPE_PCT, abs=1e-9)


def test_slope_sign_follows_the_quantity():
    low, high = quantities(-20, 1.2), quantities(70, 1.2)
    falling = log_terms(low, high | {"iref": low["iref"] * 0.99})
    rising = log_terms(low, high | {"iref": low["iref"] * 1.01})
    assert falling["iref"] == pytest.approx(math.log(0.99))
    assert rising["iref"] == pytest.approx(math.log(1.01))
    # a larger c lowers the centre, so its term is negative
    assert log_terms(low, high | {"c": low["c"] * 1.01})["inv_c"] == pytest.approx(-math.log(1.01))


def test_residue_is_the_fit_less_the_sum():
    low, high = quantities(-20, 1.2), quantities(70, 1.2)
    terms = log_terms(low, high | {"fit_hz": high["zero_hz"] * 1.0009})
    assert terms["residue"] == pytest.approx(math.log(1.0009), rel=1e-9)
    slopes = temperature_slopes({(-20, 1.2): low, (70, 1.2): high | {"fit_hz": high["zero_hz"] * 1.0009}})
    assert slopes["residue"] == pytest.approx(1e6 * math.log(1.0009) / 90, rel=1e-9)


def test_missing_or_bad_quantity_is_refused():
    low, high = quantities(-20, 1.2), quantities(70, 1.2)
    for bad in (0.0, -1e-9, math.nan):
        with pytest.raises(MeasureError, match="tail"):
            log_terms(low, high | {"tail": bad})
    with pytest.raises(MeasureError, match="dac"):
        log_terms(low, {name: value for name, value in high.items() if name != "dac"})
    with pytest.raises(MeasureError, match="two temperatures"):
        temperature_slopes({(27, 1.2): low, (27, 1.08): high})
    with pytest.raises(MeasureError, match="two supplies"):
        supply_moves({(27, 1.2): low, (-20, 1.2): high})


def test_inversion_level():
    # weak inversion at n = 1.4 reads 1/n
    ut = 8.617333e-5 * 300.15
    assert inversion_level(1e-9 / (1.4 * ut), 1e-9, 27) == pytest.approx(1 / 1.4)
    with pytest.raises(MeasureError):
        inversion_level(1e-8, 0.0, 27)


def test_pattern_covers_every_finger_and_no_other_device():
    assert matches("xdut.xdac.xd_26", "xdut.xdac.xd")
    assert matches("xdut.xdac.xd", "xdut.xdac.xd")
    assert not matches("xdut.xdac.xdl_1", "xdut.xdac.xd")
    assert matches("xdut.xdac.xs5", "xdut.xdac.xs[0-5]")
    assert not matches("xdut.xdac.xs6", "xdut.xdac.xs[0-5]")


def test_groups_find_schematic_and_drawn_devices():
    groups = {"pair": (["xdut.xa.xm1"], True), "tail": (["xdut.xa.xt", "xdut.xb.xt"], False)}
    subcircuits, top = read_netlist(CELLS)
    schematic = select(mos_devices(subcircuits, top, "xdut"), groups)
    assert [device.instance for device in schematic["pair"]] == ["xdut.xa.xm1_1", "xdut.xa.xm1_2"]
    assert [device.instance for device in schematic["tail"]] == ["xdut.xa.xt", "xdut.xb.xt"]

    # a drawn core's fingers share their nets, so both take the first finger's name, and both count
    subcircuits, top = read_netlist(DRAWN)
    drawn = select(mos_devices(subcircuits, top, "xdut", read_schematics([CELLS])), groups)
    assert [device.instance for device in drawn["pair"]] == ["xdut.x1", "xdut.x2"]
    assert [device.instance for device in drawn["tail"]] == ["xdut.x12", "xdut.x4"]

    script = probe_script(drawn).splitlines()
    assert script[0] == "*ng_script"
    assert "let probe_ids = probe_ids + abs(@n.xdut.x1.nsg13_lv_nmos[ids])" in script
    assert 'echo "tail_gm_{$label} = $&probe_gm" >> budget.txt' in script

    with pytest.raises(MeasureError, match="matches no device"):
        select(mos_devices(subcircuits, top, "xdut", read_schematics([CELLS])), {"bias": (["xdut.xa.xd"], True)})


def test_deck_groups_are_read(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n*@ group inversion patterns\n*@ tail yes xdut.xa.xt xdut.xb.xt\n*@ iref no xdut.xref.xn3\n")
    assert read_groups(deck) == {"tail": (["xdut.xa.xt", "xdut.xb.xt"], True), "iref": (["xdut.xref.xn3"], False)}
    for row in ("*@ tail yes", "*@ tail maybe xdut.xa.xt"):
        deck.write_text(f"title\n*@ group inversion patterns\n{row}\n")
        with pytest.raises(MeasureError, match="not `group"):
            read_groups(deck)
    with pytest.raises(MeasureError, match="no such deck"):
        read_groups(tmp_path / "none.sp")


# the post on a folder as the deck writes it, with biquad raw files at the points' centres

def budget_folder(tmp_path, conditions=CONDITIONS, fit_scale=None):
    folder = tmp_path / "budget"
    folder.mkdir()
    lines = ["code = 23", "code_top = 36", "temp_corner = 70", f"points = {len(conditions)}"]
    for index, (temp, vdd) in enumerate(conditions):
        values = quantities(temp, vdd)
        run = tmp_path / f"run_{index}"
        run.mkdir()
        centre = values["zero_hz"] * (fit_scale or {}).get((temp, vdd), 1.0)
        run_deck("biquad_ac", run, fc=centre, density=40, fstart=100, fstop=10e3)
        shutil.copy(run / "ac.raw", folder / f"budget_{index}.raw")
        c1, c2 = values["c"] * 1.1, values["c"] / 1.1
        g2, g3 = values["g"] / 1.05, values["g"] * 1.05
        tail2, tail3 = values["tail"] * 1.02, values["tail"] / 1.02
        lines += [
            f"temp_{index} = {temp}",
            f"vdd_{index} = {vdd}",
            f"iref_ids_{index} = {values['iref']!r}",
            f"dac_ids_{index} = {values['dac']!r}",
            f"tail_g2_ids_{index} = {tail2!r}",
            f"tail_g3_ids_{index} = {tail3!r}",
            f"zero_hz_{index} = {values['zero_hz']!r}",
            f"c1_{index} = {c1!r}",
            f"c2_{index} = {c2!r}",
            f"g2_real_{index} = {g2 * math.cos(0.05)!r}",
            f"g2_imag_{index} = {g2 * math.sin(0.05)!r}",
            f"g3_real_{index} = {g3!r}",
            f"g3_imag_{index} = 0",
        ]
    for index, code in enumerate((32, 36)):
        lines.append(f"iref_ids_code{code} = 2.5e-08")
        for number, group in enumerate(INVERSION_GROUPS):
            ut = 8.617333e-5 * (70 + 273.15)
            ids = 1e-9 * (number + 1)
            lines += [f"{group}_ids_code{code} = {ids!r}", f"{group}_gm_code{code} = {(0.3 + 0.1 * index) * ids / ut!r}"]
    (folder / "budget.txt").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("conditions", [CONDITIONS, CONDITIONS[::-1]])
def test_post_of_known_slopes_in_both_orders(tmp_path, conditions):
    result = run_post("budget", budget_folder(tmp_path, conditions))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["code"] == 23 and values["code_top"] == 36
    for name, value in expected_temperature().items():
        assert values[f"temp_{name}_ppm_k"] == pytest.approx(value, abs=0.5), name
    assert values["temp_residue_abs_ppm_k"] < 0.5
    assert values["supply_gm_pct"] == pytest.approx(SUPPLY_PCT["g"] - SUPPLY_PCT["tail"], abs=1e-4)
    assert values["inversion_pair_g2_32"] == pytest.approx(0.3, rel=1e-5)
    assert values["inversion_ref_p2_top"] == pytest.approx(0.4, rel=1e-5)


@pytest.mark.parametrize("scale, residue", [(1.002, 1e6 * math.log(1.002) / 90), (1 / 1.002, -1e6 * math.log(1.002) / 90)])
def test_post_residue_keeps_its_sign(tmp_path, scale, residue):
    folder = budget_folder(tmp_path, fit_scale={(70, 1.2): scale})
    values = figures(run_post("budget", folder).stdout)
    assert values["temp_residue_ppm_k"] == pytest.approx(residue, abs=0.5)
    assert values["temp_residue_abs_ppm_k"] == pytest.approx(abs(residue), abs=0.5)


def test_post_g_is_the_geometric_mean(tmp_path):
    # doubling g2 at the hot end moves ln g by ln 2 / 2, not ln 2
    folder = budget_folder(tmp_path)
    path = folder / "budget.txt"
    text = path.read_text().splitlines()
    for number, line in enumerate(text):
        name, _, value = line.partition(" = ")
        if name in ("g2_real_4", "g2_imag_4"):
            text[number] = f"{name} = {2 * float(value)!r}"
    path.write_text("\n".join(text) + "\n")
    values = figures(run_post("budget", folder).stdout)
    assert values["temp_gm_ppm_k"] == pytest.approx(expected_temperature()["gm"] + 1e6 * math.log(2) / 2 / 90, abs=0.5)
    assert values["temp_shape_ppm_k"] == pytest.approx(SHAPE_PPM - 1e6 * math.log(2) / 2 / 90, abs=0.5)


def check_refused(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_post_refuses_a_missing_raw_file(tmp_path):
    folder = budget_folder(tmp_path)
    (folder / "budget_3.raw").unlink()
    check_refused(run_post("budget", folder))


def test_post_refuses_a_garbled_settings_file(tmp_path):
    folder = budget_folder(tmp_path)
    path = folder / "budget.txt"
    path.write_text(path.read_text().replace("c2_4 = ", "c2_4 = x"))
    check_refused(run_post("budget", folder))


def test_post_refuses_a_missing_settings_file(tmp_path):
    folder = budget_folder(tmp_path)
    (folder / "budget.txt").unlink()
    check_refused(run_post("budget", folder))


def test_post_refuses_a_failed_phase_zero(tmp_path):
    folder = budget_folder(tmp_path)
    path = folder / "budget.txt"
    text = "\n".join(
        "zero_hz_2 = -1" if line.startswith("zero_hz_2 = ") else line for line in path.read_text().splitlines()
    )
    path.write_text(text + "\n")
    check_refused(run_post("budget", folder))


def test_post_refuses_an_inverted_gm(tmp_path):
    folder = budget_folder(tmp_path)
    path = folder / "budget.txt"
    text = path.read_text().replace("g3_real_1 = ", "g3_real_1 = -")
    path.write_text(text)
    check_refused(run_post("budget", folder))


def test_post_refuses_a_reference_that_is_off(tmp_path):
    folder = budget_folder(tmp_path)
    path = folder / "budget.txt"
    path.write_text(path.read_text().replace("iref_ids_code36 = 2.5e-08", "iref_ids_code36 = 2.5e-12"))
    check_refused(run_post("budget", folder))
