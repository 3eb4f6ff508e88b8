import importlib.util
import json
import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
REPORTS = CASES / "flow_reports"

spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

BASE = "ihp-sg13g2/trim_reg/base"

# a DRC report in the form KLayout writes it, written by hand: two density items and three others
DRC_REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>design rules: sg13g2_maximal | layout cell: trim_reg</description>
 <categories>
 </categories>
 <cells>
 </cells>
 <items>
  <item>
   <category>'M1Fil.h/k'</category>
   <cell>trim_reg</cell>
   <multiplicity>1</multiplicity>
  </item>
  <item>
   <category>'M2.j/k'</category>
   <cell>trim_reg</cell>
   <multiplicity>1</multiplicity>
  </item>
  <item>
   <category>'M1.b'</category>
   <cell>trim_reg</cell>
   <multiplicity>2</multiplicity>
  </item>
  <item>
   <category>'V1.a'</category>
   <cell>trim_reg</cell>
   <multiplicity>1</multiplicity>
  </item>
 </items>
</report-database>
"""


# trim_reg_gates.v in pW: one dfrbpq_1, one dfrbp_1, three inv_1, five tielo and one tiehi
GATES_LEAKAGE_NW = (510.517 + 567.01 + 3 * 63.0032 + 5 * 57.848 + 58.0661) * 1e-3


@pytest.fixture
def flow(tmp_path, monkeypatch):
    """A project with its sources, then a flow folder written after them, and a kit with its typical Liberty."""
    root = tmp_path / "project"
    for source in figures.SOURCES:
        (root / source).parent.mkdir(parents=True, exist_ok=True)
        (root / source).write_text("source\n")
        os.utime(root / source, (1_000_000, 1_000_000))

    work = tmp_path / "flow"
    (work / "reports" / BASE).mkdir(parents=True)
    (work / "logs" / BASE).mkdir(parents=True)
    shutil.copy(REPORTS / "slow.timing", work / "trim_reg_slow.timing")
    shutil.copy(REPORTS / "fast.timing", work / "trim_reg_fast.timing")
    (work / "reports" / BASE / "6_drc.lyrdb").write_text(DRC_REPORT)
    shutil.copy(REPORTS / "route.json", work / "logs" / BASE / "5_2_route.json")
    (work / "results" / BASE).mkdir(parents=True)
    shutil.copy(CASES / "trim_reg_gates.v", work / "results" / BASE / "6_final.v")

    kit = tmp_path / "pdk"
    liberty = kit / figures.TYPICAL_LIBERTY
    liberty.parent.mkdir(parents=True)
    shutil.copy(REPORTS / "typical.lib", liberty)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    return root, work


def test_known_reports(flow):
    root, work = flow
    slack, violations, leakage, detail = figures.figures(work, root)

    # fast hold is the least of the four slacks
    assert slack == pytest.approx(0.2320)

    # route 4 + antenna 1 + M1.b twice + V1.a + capacitance 2 + slew 1; density rules left out
    assert violations == 11
    assert detail["density_not_judged"] == {"M1Fil.h/k": 1, "M2.j/k": 1}

    # the cells' own cell_leakage_power, never a state's leakage_power
    assert leakage == pytest.approx(GATES_LEAKAGE_NW)
    assert detail["cells"]["sg13g2_tielo"] == 5


@pytest.mark.parametrize("corner, other", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_at_either_corner(flow, corner, other):
    root, work = flow
    (work / f"trim_reg_{corner}.timing").write_text(
        "setup_ns = -0.5\nhold_ns = 3.0\nslew = 0\ncapacitance = 0\nfanout = 0\n")
    (work / f"trim_reg_{other}.timing").write_text(
        "setup_ns = 2.0\nhold_ns = -0.25\nslew = 0\ncapacitance = 0\nfanout = 0\n")
    slack, _, _, _ = figures.figures(work, root)
    assert slack == pytest.approx(-0.5)


def test_clean_block_counts_zero(flow):
    root, work = flow
    for corner in ("slow", "fast"):
        (work / f"trim_reg_{corner}.timing").write_text(
            "setup_ns = 1.0\nhold_ns = 0.1\nslew = 0\ncapacitance = 0\nfanout = 0\n")
    drc = DRC_REPORT
    drc = drc.replace("'M1.b'", "'M3Fil.h/k'").replace("'V1.a'", "'TM1.c/d'")
    (work / "reports" / BASE / "6_drc.lyrdb").write_text(drc)
    (work / "logs" / BASE / "5_2_route.json").write_text(json.dumps(
        {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}))
    _, violations, _, _ = figures.figures(work, root)
    assert violations == 0


@pytest.mark.parametrize("path", [
    "trim_reg_slow.timing",
    "trim_reg_fast.timing",
    f"reports/{BASE}/6_drc.lyrdb",
    f"logs/{BASE}/5_2_route.json",
    f"results/{BASE}/6_final.v",
])
def test_missing_report_fails(flow, path):
    root, work = flow
    (work / path).unlink()
    with pytest.raises(figures.ReportError):
        figures.figures(work, root)


@pytest.mark.parametrize("text", [
    "",
    "setup_ns = 1.0\nhold_ns = 0.1\nslew = 0\ncapacitance = 0\n",
    "setup_ns = 1.0\nhold_ns = nothing\nslew = 0\ncapacitance = 0\nfanout = 0\n",
    "setup_ns = 1.0\nhold_ns = 0.1\nhold_ns = 0.2\nslew = 0\ncapacitance = 0\nfanout = 0\n",
    "setup 1.0\nhold_ns = 0.1\nslew = 0\ncapacitance = 0\nfanout = 0\n",
    "setup_ns = INF\nhold_ns = INF\nslew = 0\ncapacitance = 0\nfanout = 0\n",
    "setup_ns = 1.0\nhold_ns = nan\nslew = 0\ncapacitance = 0\nfanout = 0\n",
])
def test_garbled_timing_fails(flow, text):
    root, work = flow
    (work / "trim_reg_fast.timing").write_text(text)
    with pytest.raises((figures.ReportError, ValueError)):
        figures.figures(work, root)


def test_cut_drc_report_fails(flow):
    root, work = flow
    path = work / "reports" / BASE / "6_drc.lyrdb"
    path.write_text(path.read_text().replace("</report-database>", ""))
    with pytest.raises(figures.ReportError):
        figures.figures(work, root)


def test_drc_report_without_items_fails(flow):
    root, work = flow
    path = work / "reports" / BASE / "6_drc.lyrdb"
    text = path.read_text()
    path.write_text(text[:text.index(" <items>")] + text[text.index(" </items>") + len(" </items>\n"):])
    with pytest.raises(figures.ReportError):
        figures.figures(work, root)


def test_empty_drc_report_counts_no_violation(flow):
    root, work = flow
    path = work / "reports" / BASE / "6_drc.lyrdb"
    text = path.read_text()
    path.write_text(text[:text.index(" <items>")] + " <items/>\n" + text[text.index(" </items>") + len(" </items>\n"):])
    slack, violations, _, detail = figures.figures(work, root)
    # route 4 + antenna 1 + capacitance 2 + slew 1
    assert violations == 8
    assert detail["drc"] == {} and detail["density_not_judged"] == {}


def test_route_metrics_without_count_fail(flow):
    root, work = flow
    (work / "logs" / BASE / "5_2_route.json").write_text('{"detailedroute__antenna__violating__nets": 0}')
    with pytest.raises(figures.ReportError):
        figures.figures(work, root)


def test_report_older_than_the_rtl_fails(flow):
    root, work = flow
    os.utime(root / "rtl" / "trim_reg.sv", None)
    os.utime(work / "trim_reg_slow.timing", (1_000, 1_000))
    with pytest.raises(figures.ReportError):
        figures.figures(work, root)


def test_command_prints_three_figures(flow, capsys, monkeypatch):
    root, work = flow
    monkeypatch.chdir(root)
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    figures.main(["figures.py", str(work)])
    assert capsys.readouterr().out.splitlines() == [
        "slack_ns = 0.2320", "violations = 11", f"leakage_nw = {GATES_LEAKAGE_NW:.2f}"]
    assert json.loads((work / "flow_figures.json").read_text())["route"]


def test_drc_report_of_another_deck_fails(flow):
    root, work = flow
    path = work / "reports" / BASE / "6_drc.lyrdb"
    path.write_text(path.read_text().replace("sg13g2_maximal", "sg13g2_minimal"))
    with pytest.raises(figures.ReportError):
        figures.figures(work, root)


def test_leakage_in_nanowatts_from_the_unit(flow):
    root, work = flow
    liberty = Path(os.environ["PDK_ROOT"]) / figures.TYPICAL_LIBERTY
    liberty.write_text(liberty.read_text().replace('"1pW"', '"1nW"'))
    _, _, leakage, _ = figures.figures(work, root)
    assert leakage == pytest.approx(GATES_LEAKAGE_NW * 1e3)


@pytest.mark.parametrize("change", [
    ("  cell (sg13g2_tiehi) {\n    area : 7.2576;\n    cell_leakage_power : 58.0661;\n  }\n", ""),
    ("    cell_leakage_power : 58.0661;\n", ""),
    ('  leakage_power_unit : "1pW";\n', ""),
    ("cell_leakage_power : 57.848;", "cell_leakage_power : many;"),
])
def test_liberty_without_a_cell_leakage_fails(flow, change):
    root, work = flow
    liberty = Path(os.environ["PDK_ROOT"]) / figures.TYPICAL_LIBERTY
    text = liberty.read_text()
    assert change[0] in text
    liberty.write_text(text.replace(*change))
    with pytest.raises(figures.ReportError):
        figures.figures(work, root)


def test_missing_kit_fails(flow, monkeypatch):
    root, work = flow
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(figures.ReportError):
        figures.figures(work, root)
    monkeypatch.setenv("PDK_ROOT", str(work / "nothing"))
    with pytest.raises(figures.ReportError):
        figures.figures(work, root)


def test_netlist_without_cells_fails(flow):
    root, work = flow
    (work / "results" / BASE / "6_final.v").write_text("module trim_reg (clk);\n input clk;\nendmodule\n")
    with pytest.raises(figures.ReportError):
        figures.figures(work, root)
