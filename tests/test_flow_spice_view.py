import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# net capacitance in the form the flow writes it, written by hand for four nets of trim_reg_gates.v
NET_CAPACITANCE = r"""*SPEF "ieee 1481-1999"
*DESIGN "trim_reg"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 _00_
*2 shift\[0\]
*3 clk
*4 net1

*D_NET *1 0.0012

*CONN
*I _10_:Y O

*END

*D_NET *2 0.0025

*END

*D_NET *3 0.004

*END

*D_NET *4 0.0005

*END
"""

spec = importlib.util.spec_from_file_location("spice_view", ROOT / "flow" / "spice_view.py")
spice_view = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spice_view)


def convert(text=None, spef=None):
    text = text if text is not None else (CASES / "trim_reg_gates.v").read_text()
    cells = spice_view.read_cells(CASES / "trim_reg_cells.spice")
    capacitance = spice_view.read_spef(spef) if spef is not None else None
    return spice_view.spice(text, cells, capacitance=capacitance)


def instance(result, name):
    lines = [line for line in result.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, name
    return lines[0].split()


def test_nodes_follow_the_library_pin_order():
    result = convert()
    assert ".subckt trim_reg vdd vss clk reset_n serial_in load serial_out b5 b4 b3 b2 b1 b0 rng q" in result

    # verilog lists RESET_B, D, Q, CLK; the kit's order is Q CLK D RESET_B VDD VSS
    flop = instance(result, "xshift_0___DFFE_PN0N_")
    assert flop[1:] == ["shift_0_", "clk", "serial_in", "reset_n", "vdd", "vss", "sg13g2_dfrbpq_1"]
    assert instance(result, "x_10_")[1:3] == ["_00_", "shift_0_"]


def test_assigns_join_nets_and_constants_tie_to_rails():
    result = convert()

    # net1 is assigned to the port b0, so the inverter drives b0 itself
    assert instance(result, "x_11_")[1:3] == ["b0", "_00_"]
    assert instance(result, "x_12_")[1:6] == ["serial_out", "_12__q_n_open", "clk", "b0", "reset_n"]
    assert "net1" not in result.split()
    assert instance(result, "x_13_")[1:3] == ["b4", "vss"]


def test_only_used_cells_are_copied():
    result = convert()
    assert result.count(".subckt sg13g2_inv_1 ") == 1
    assert result.count(".subckt sg13g2_dfrbpq_1 ") == 1


def test_spef_capacitance_in_farads():
    result = convert(spef=NET_CAPACITANCE)
    caps = {line.split()[1]: float(line.split()[3]) for line in result.splitlines() if line.startswith("cw_")}
    assert caps["_00_"] == pytest.approx(1.2e-15, rel=1e-3)
    assert caps["shift_0_"] == pytest.approx(2.5e-15, rel=1e-3)
    assert caps["clk"] == pytest.approx(4.0e-15, rel=1e-3)
    assert caps["b0"] == pytest.approx(0.5e-15, rel=1e-3)


def test_spef_in_femtofarads_scales():
    text = NET_CAPACITANCE.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    caps = {line.split()[1]: float(line.split()[3])
            for line in convert(spef=text).splitlines() if line.startswith("cw_")}
    assert caps["clk"] == pytest.approx(4.0e-18, rel=1e-3)


@pytest.mark.parametrize("change", [
    ("sg13g2_inv_1 _10_", "sg13g2_inv_9 _10_"),
    ("sg13g2_inv_1 _11_ (.A(_00_),", "sg13g2_inv_1 _11_ (.A(_00_), .Z(net1),"),
    (" assign _01_ = 1'b0;", " assign _01_ = b4 & b3;"),
    (" assign b0 = net1;", " assign b0 = net1;\n assign b1 = 1'b0;"),
    ("input serial_in;", "input serial_in;\n junk here;"),
    ("output serial_out;", "output [1:0] serial_out;"),
    ("serial_out);", "serial_out, spare);"),
    ("module trim_reg", "module other_reg"),
])
def test_garbled_netlist_fails(change):
    text = (CASES / "trim_reg_gates.v").read_text().replace(*change)
    with pytest.raises(spice_view.NetlistError):
        convert(text)


@pytest.mark.parametrize("change", [("b0, b1", "b1"), ("q, reset_n, rng,", "reset_n,")])
def test_missing_port_fails(change):
    text = (CASES / "trim_reg_gates.v").read_text().replace(*change)
    with pytest.raises(spice_view.NetlistError):
        convert(text)


def test_spef_net_outside_the_netlist_fails():
    text = NET_CAPACITANCE.replace("*4 net1", "*4 net99")
    with pytest.raises(spice_view.NetlistError):
        convert(spef=text)


def test_spef_without_unit_fails():
    text = NET_CAPACITANCE.replace("*C_UNIT 1 PF\n", "")
    with pytest.raises(spice_view.NetlistError):
        convert(spef=text)


def test_empty_library_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(spice_view.NetlistError):
        spice_view.read_cells(empty)


def test_command_line_writes_the_view(tmp_path):
    out = tmp_path / "trim_reg.sp"
    spef = tmp_path / "trim_reg.spef"
    spef.write_text(NET_CAPACITANCE)
    spice_view.main(["spice_view.py", str(CASES / "trim_reg_gates.v"),
                     str(CASES / "trim_reg_cells.spice"), str(out), str(spef)])
    assert ".ends trim_reg" in out.read_text()
    with pytest.raises(SystemExit):
        spice_view.main(["spice_view.py", str(tmp_path / "missing.v"),
                         str(CASES / "trim_reg_cells.spice"), str(out)])
