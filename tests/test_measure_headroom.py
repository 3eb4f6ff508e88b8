import shutil

import pytest
from conftest import CASES, run_post

from measure import MeasureError
from measure.checks import paired
from measure.headroom import assign_needs, margins, mos_devices, read_needs, read_netlist, read_schematics
from measure.post import measure_op

CELLS = CASES / "headroom_cells.sp"
DRAWN = CASES / "headroom_drawn.sp"
VOLTAGES = {
    "v(vdd)": 1.2,
    "v(in)": 0.8,
    "v(out)": 0.8,
    "v(xdut.xa.d1)": 0.9,
    "v(xdut.xa.s)": 0.3,
    "v(xdut.xa.u0)": 0.5,
    "v(xdut.xb.d1)": 0.9,
    "v(xdut.xb.s)": 0.3,
    "v(xdut.xb.u0)": 0.5,
    "v(xdut.mid)": 0.8,
}


def assigned_from(path=CELLS, needs=CELLS):
    subcircuits, top = read_netlist(path)
    return assign_needs(mos_devices(subcircuits, top, "xdut"), read_needs(needs))


def test_margins_of_known_voltages():
    found = {m.device: m.margin_ut for m in margins(assigned_from(), VOLTAGES, 0.025, 33)}
    expected = {
        "xdut.xa.xl1": 7,
        "xdut.xa.xm1_1": 20,
        "xdut.xa.xm1_2": 20,
        "xdut.xa.xm2_1": 15,
        "xdut.xa.xt": 8,
        "xdut.xa.xu0_1": 24,
        "xdut.xb.xl1": 7,
        "xdut.xb.xm1_1": 20,
        "xdut.xb.xm1_2": 20,
        "xdut.xb.xm2_1": 16,
        "xdut.xb.xt": 8,
        "xdut.xb.xu0_1": 24,
    }
    assert found.keys() == expected.keys()
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-9), name


def test_unit_counts_only_while_its_bit_is_on():
    names = {m.device for m in margins(assigned_from(), VOLTAGES, 0.025, 32)}
    assert "xdut.xa.xu0_1" not in names
    assert "xdut.xa.xt" in names


def test_device_without_a_row_is_refused(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(CELLS.read_text().replace("xsw vb", "xnew d1 vb vdd vdd sg13_lv_pmos\nxsw vb"))
    with pytest.raises(MeasureError, match="xdut.xa.xnew"):
        assigned_from(path, CELLS)


@pytest.mark.parametrize(
    "row, message",
    [
        ("*@ amp   xold    4  renamed", "match no device"),
        ("*@ amp   xt      5  tail", "two rows"),
        ("*@ amp   xt2     exempt", "no reason"),
        ("*@ amp   xt3     four", "not a number"),
        ("*@ amp   xt4     4 while b7", "unknown bit"),
    ],
)
def test_bad_needs_row_is_refused(tmp_path, row, message):
    path = tmp_path / "cells.sp"
    path.write_text(CELLS.read_text().replace(".subckt amp", row + "\n.subckt amp"))
    with pytest.raises(MeasureError, match=message):
        assigned_from(CELLS, path)


def drawn_from(path=DRAWN):
    subcircuits, top = read_netlist(path)
    devices = mos_devices(subcircuits, top, "xdut", read_schematics([CELLS]))
    return assign_needs(devices, read_needs(CELLS))


def test_drawn_core_meets_the_schematic_rows():
    # an extraction names the inner net d1 of xa as xa_d1, and numbers the devices afresh
    voltages = {name.replace("xdut.xa.", "xdut.xa_").replace("xdut.xb.", "xdut.xb_"): value for name, value in VOLTAGES.items()}
    schematic = sorted(m.margin_ut for m in margins(assigned_from(), VOLTAGES, 0.025, 33))
    drawn = margins(drawn_from(), voltages, 0.025, 33)
    assert sorted(m.margin_ut for m in drawn) == pytest.approx(schematic, abs=1e-9)
    names = {m.device: m.margin_ut for m in drawn}
    assert names["xdut.xa.xm2_1 (drawn x3)"] == pytest.approx(15, abs=1e-9)
    assert names["xdut.xb.xm2_1 (drawn x11)"] == pytest.approx(16, abs=1e-9)


def test_drawn_device_with_drain_and_source_swapped_keeps_its_sign():
    voltages = {name.replace("xdut.xa.", "xdut.xa_").replace("xdut.xb.", "xdut.xb_"): value for name, value in VOLTAGES.items()}
    names = {m.device: m.margin_ut for m in margins(drawn_from(), voltages, 0.025, 33)}
    assert names["xdut.xa.xm1_1 (drawn x1)"] == pytest.approx(20, abs=1e-9)


def test_drawn_device_on_a_wrong_net_is_refused(tmp_path):
    path = tmp_path / "drawn.sp"
    path.write_text(DRAWN.read_text().replace("X9 xb_d1 out xb_s", "X9 xb_d1 in xb_s"))
    with pytest.raises(MeasureError, match="x9"):
        drawn_from(path)


def test_missing_netlist_and_voltage_are_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such netlist"):
        read_netlist(tmp_path / "run.sp")
    voltages = dict(VOLTAGES)
    del voltages["v(xdut.xa.s)"]
    with pytest.raises(MeasureError, match="xdut.xa.s"):
        margins(assigned_from(), voltages, 0.025, 33)


def op_folder(spice, **fields):
    folder = spice("headroom_op", **fields)
    shutil.copy(CELLS, folder / "run.sp")
    return folder


@pytest.mark.parametrize("first, second", [(1.1, 0.9), (0.9, 1.1)])
def test_least_margin_and_gain_in_both_orders(spice, first, second):
    gains = (44.0, 50.0) if first > second else (50.0, 44.0)
    folder = op_folder(spice, first_d1=first, second_d1=second, first_gain=gains[0], second_gain=gains[1])
    values = measure_op(folder, CELLS)
    assert values["sat_margin_ut"] == pytest.approx(-1.0, abs=1e-6)
    assert values["dc_gain_db"] == pytest.approx(44.0)


def test_op_post_refuses_a_failed_reference(spice):
    folder = op_folder(spice, failures=1)
    with pytest.raises(MeasureError, match="reference"):
        measure_op(folder, CELLS)


def test_op_post_refuses_a_missing_point(spice):
    folder = op_folder(spice)
    (folder / "op_1.raw").unlink()
    with pytest.raises(MeasureError, match="op_1.raw"):
        measure_op(folder, CELLS)


def test_op_post_without_a_run(tmp_path):
    result = run_post("op", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize(
    "axis, values",
    [([1.0, 2.0, 3.0], [1.0, 2.0]), ([1.0, float("nan"), 3.0], [1.0, 2.0, 3.0]), ([1.0], [1.0])],
    ids=["unequal", "nan", "short"],
)
def test_paired_refuses_bad_arrays(axis, values):
    with pytest.raises(MeasureError):
        paired(axis, values, "test arrays")


def test_paired_passes_good_arrays():
    axis, values = paired([1, 2, 3], [4.0, 5.0, 6.0], "test arrays")
    assert axis.dtype == float
    assert list(values) == [4.0, 5.0, 6.0]
