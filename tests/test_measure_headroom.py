import shutil

import pytest
from conftest import CASES, run_post

from measure import MeasureError
from measure.checks import paired
from measure.headroom import (
    assign_needs,
    main,
    margins,
    mos_devices,
    read_needs,
    read_netlist,
    read_schematics,
    vdss_script,
)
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
# 4 and 8 ut of saturation voltage at 25 mv
VDSS = {"xdut.xa.xt": 0.1, "xdut.xb.xt": 0.2, "xdut.xa.xu0_1": 0.1, "xdut.xb.xu0_1": 0.1}


def assigned_from(path=CELLS, needs=CELLS):
    subcircuits, top = read_netlist(path)
    return assign_needs(mos_devices(subcircuits, top, "xdut"), read_needs(needs))


def test_margins_of_known_voltages():
    found = {m.device: m.margin_ut for m in margins(assigned_from(), VOLTAGES, 0.025, 33, VDSS)}
    expected = {
        "xdut.xa.xl1": 7,
        "xdut.xa.xm1_1": 20,
        "xdut.xa.xm1_2": 20,
        "xdut.xa.xm2_1": 15,
        "xdut.xa.xt": 7,
        "xdut.xa.xu0_1": 23,
        "xdut.xb.xl1": 7,
        "xdut.xb.xm1_1": 20,
        "xdut.xb.xm1_2": 20,
        "xdut.xb.xm2_1": 16,
        "xdut.xb.xt": 3,
        "xdut.xb.xu0_1": 23,
    }
    assert found.keys() == expected.keys()
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-9), name


def test_saturation_rule_is_never_looser_than_4_ut():
    # 2 ut of vdss would ask only 3 ut, so the flat 4 ut stands
    low = dict(VDSS, **{"xdut.xa.xt": 0.05})
    found = {m.device: m for m in margins(assigned_from(), VOLTAGES, 0.025, 33, low)}
    assert found["xdut.xa.xt"].margin_ut == pytest.approx(8, abs=1e-9)
    assert found["xdut.xa.xt"].need_ut == pytest.approx(4, abs=1e-9)
    assert found["xdut.xb.xt"].need_ut == pytest.approx(9, abs=1e-9)


def test_missing_or_garbled_saturation_voltage_is_refused():
    for bad in ({k: v for k, v in VDSS.items() if k != "xdut.xb.xt"}, dict(VDSS, **{"xdut.xb.xt": float("nan")}), None):
        with pytest.raises(MeasureError, match="xdut.xb.xt|saturation"):
            margins(assigned_from(), VOLTAGES, 0.025, 33, bad)


def test_vdss_row_is_parsed_with_its_bit(tmp_path):
    needs = {(n.cell, n.device): n for n in read_needs(CELLS)}
    assert needs[("amp", "xt")].vdss and needs[("amp", "xt")].bit is None
    assert needs[("amp", "xu0")].vdss and needs[("amp", "xu0")].bit == 0
    assert not needs[("amp", "xl1")].vdss and needs[("amp", "xl1")].ut == 5


def test_unit_counts_only_while_its_bit_is_on():
    names = {m.device for m in margins(assigned_from(), VOLTAGES, 0.025, 32, VDSS)}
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
        ("*@ amp   xt3     four", "neither a number nor vdss"),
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


# the drawn tails are x4 and x12, and the drawn units x5 and x13
DRAWN_VDSS = {"xdut.x4": 0.1, "xdut.x12": 0.2, "xdut.x5": 0.1, "xdut.x13": 0.1}


def test_drawn_core_meets_the_schematic_rows():
    # an extraction names the inner net d1 of xa as xa_d1, and numbers the devices afresh
    voltages = {name.replace("xdut.xa.", "xdut.xa_").replace("xdut.xb.", "xdut.xb_"): value for name, value in VOLTAGES.items()}
    schematic = sorted(m.margin_ut for m in margins(assigned_from(), VOLTAGES, 0.025, 33, VDSS))
    drawn = margins(drawn_from(), voltages, 0.025, 33, DRAWN_VDSS)
    assert sorted(m.margin_ut for m in drawn) == pytest.approx(schematic, abs=1e-9)
    names = {m.device: m.margin_ut for m in drawn}
    assert names["xdut.xa.xm2_1 (drawn x3)"] == pytest.approx(15, abs=1e-9)
    assert names["xdut.xb.xm2_1 (drawn x11)"] == pytest.approx(16, abs=1e-9)


def test_drawn_device_with_drain_and_source_swapped_keeps_its_sign():
    voltages = {name.replace("xdut.xa.", "xdut.xa_").replace("xdut.xb.", "xdut.xb_"): value for name, value in VOLTAGES.items()}
    names = {m.device: m.margin_ut for m in margins(drawn_from(), voltages, 0.025, 33, DRAWN_VDSS)}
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
        margins(assigned_from(), voltages, 0.025, 33, VDSS)


def test_vdss_script_names_schematic_and_drawn_devices():
    schematic = vdss_script(assigned_from()).splitlines()
    assert schematic[0] == "*ng_script"
    assert 'echo "xdut.xb.xt = $&@n.xdut.xb.xt.nsg13_lv_nmos[vdss]" >> vdss_{$case}.txt' in schematic
    assert 'echo "xdut.xa.xu0_1 = $&@n.xdut.xa.xu0_1.nsg13_lv_pmos[vdss]" >> vdss_{$case}.txt' in schematic
    assert len(schematic) == 5
    drawn = vdss_script(drawn_from()).splitlines()
    assert 'echo "xdut.x12 = $&@n.xdut.x12.nsg13_lv_nmos[vdss]" >> vdss_{$case}.txt' in drawn
    assert len(drawn) == 5


def test_vdss_script_in_a_run(tmp_path):
    script = tmp_path / "vdss.ctl"
    assert main([str(CELLS), str(CELLS), str(script)]) == 0
    assert "xdut.xa.xt" in script.read_text()
    assert main([str(tmp_path / "run.sp"), str(CELLS), str(tmp_path / "other.ctl")]) == 1
    assert not (tmp_path / "other.ctl").exists()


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
    assert values["g1_loaded_db"] == pytest.approx(40.0)


@pytest.mark.parametrize("first, second", [(0.3, 0.25), (0.25, 0.3)])
def test_least_saturation_margin_in_both_orders(spice, first, second):
    # 12 ut of vds against 12 ut of vdss plus 1
    folder = op_folder(spice, first_vdss=first, second_vdss=second)
    assert measure_op(folder, CELLS)["sat_margin_ut"] == pytest.approx(-1.0, abs=1e-4)


def test_op_post_refuses_a_missing_saturation_voltage(spice):
    folder = op_folder(spice)
    (folder / "vdss_1.txt").unlink()
    with pytest.raises(MeasureError, match="vdss_1.txt"):
        measure_op(folder, CELLS)


def test_op_post_refuses_a_failed_reference(spice):
    folder = op_folder(spice, failures=1)
    with pytest.raises(MeasureError, match="failed operating points"):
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


STACK = CASES / "headroom_stack.sp"
# 0.8 v on top, segments 5, 5, 5 and 130 mv, the stack's gate and bottom drain at 0.655 v
STACK_VOLTAGES = {
    "v(top)": 0.8,
    "v(xdut.n1)": 0.795,
    "v(xdut.n2)": 0.79,
    "v(xdut.n3)": 0.785,
    "v(xdut.g)": 0.655,
}


def test_series_stack_is_judged_across_its_ends():
    assigned = assigned_from(STACK, STACK)
    found = {m.device: m for m in margins(assigned, STACK_VOLTAGES, 0.025, 32, {"xdut.xs": 0.1})}
    stack = found["xdut.xb (4 in series)"]
    # 145 mv over the stack is 5.8 ut against the diode's 5, though no segment alone holds 5
    assert stack.vds_ut == pytest.approx(5.8)
    assert stack.margin_ut == pytest.approx(0.8)
    assert not any(name.startswith("xdut.xb_") for name in found)
    assert found["xdut.xs"].margin_ut == pytest.approx(0.655 / 0.025 - 5)


def test_series_stack_that_is_not_one_chain_is_refused(tmp_path):
    path = tmp_path / "stack.sp"
    path.write_text(STACK.read_text().replace("xb_3 n3 g n2 top", "xb_3 n3 g n1 top"))
    with pytest.raises(MeasureError, match="not one series chain"):
        margins(assigned_from(path, path), STACK_VOLTAGES, 0.025, 32, {"xdut.xs": 0.1})


def test_series_stack_judged_by_vdss_is_refused(tmp_path):
    path = tmp_path / "stack.sp"
    path.write_text(STACK.read_text().replace("xb      5 stack", "xb      vdss stack"))
    with pytest.raises(MeasureError, match="stack judged by vdss"):
        read_needs(path)


def test_series_stack_without_one_gate_is_refused(tmp_path):
    path = tmp_path / "stack.sp"
    path.write_text(STACK.read_text().replace("xb_2 n2 g n1 top", "xb_2 n2 vb n1 top"))
    with pytest.raises(MeasureError, match="do not share one gate"):
        margins(assigned_from(path, path), STACK_VOLTAGES, 0.025, 32, {"xdut.xs": 0.1})
