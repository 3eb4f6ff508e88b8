#!/usr/bin/env python3
"""Figures of the routed trim register from what `make flow` built: slack_ns, violations and leakage_nw.

usage: figures.py FLOW_DIR
"""

import json
import math
import os
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
TIMING_NAMES = ("setup_ns", "hold_ns", "slew", "capacitance", "fanout")

# the kit's full deck, which config.mk names; the platform's default is its minimal one
DECK = "sg13g2_maximal"

# global density and coverage rules are judged on the whole chip after its fill, never on a block
DENSITY_RULE = re.compile(r"^(?:[A-Za-z0-9]+Fil\.|M\d\.j/k$|TM\d\.c/d$)")

# leakage at the typical corner, from the kit's own Liberty
TYPICAL_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
POWER_UNITS = {"W": 1e9, "mW": 1e6, "uW": 1e3, "nW": 1.0, "pW": 1e-3, "fW": 1e-6}
NETLIST_KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign"}

SOURCES = ("rtl/trim_reg.sv", "flow/config.mk", "flow/trim_reg.sdc", "flow/make_tracks.tcl",
           "flow/fastroute.tcl", "flow/sta.tcl", "flow/run.sh")


class ReportError(Exception):
    pass


def read_timing(path):
    """One corner's timing file as a dict; every name must be there once, as a number."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not found or found.group(1) not in TIMING_NAMES or found.group(1) in values:
            raise ReportError(f"{path}: line not understood: {line!r}")
        try:
            values[found.group(1)] = float(found.group(2))
        except ValueError:
            raise ReportError(f"{path}: not a number: {line!r}") from None
        # an unconstrained block reports infinite slack, which must not read as met
        if not math.isfinite(values[found.group(1)]):
            raise ReportError(f"{path}: not a finite number: {line!r}")
    missing = set(TIMING_NAMES) - set(values)
    if missing:
        raise ReportError(f"{path}: missing {sorted(missing)}")
    return values


def read_drc(path):
    """Items of the KLayout DRC report, by rule, split into geometric and density rules."""
    text = Path(path).read_text()
    if "<report-database>" not in text or "</report-database>" not in text:
        raise ReportError(f"{path}: not a complete KLayout report")
    deck = re.search(r"<description>design rules: (\S+)", text)
    if not deck or deck.group(1) != DECK:
        raise ReportError(f"{path}: not a report of the {DECK} deck")
    # a report without its items section says nothing about the layout, so it is no pass
    found = re.search(r"<items\s*/>|<items>(.*?)</items>", text, flags=re.S)
    if not found:
        raise ReportError(f"{path}: no items section")
    rules = {}
    for item in re.findall(r"<item>(.*?)</item>", found.group(1) or "", flags=re.S):
        category = re.search(r"<category>'?([^<']*)'?</category>", item)
        if not category:
            raise ReportError(f"{path}: an item without a rule")
        multiplicity = re.search(r"<multiplicity>(\d+)</multiplicity>", item)
        count = int(multiplicity.group(1)) if multiplicity else 1
        rules[category.group(1)] = rules.get(category.group(1), 0) + count
    geometric = {rule: count for rule, count in rules.items() if not DENSITY_RULE.match(rule)}
    density = {rule: count for rule, count in rules.items() if DENSITY_RULE.match(rule)}
    return geometric, density


def read_route(path):
    """Violations left by the detailed router and its antenna check."""
    metrics = json.loads(Path(path).read_text())
    names = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    missing = [name for name in names if name not in metrics]
    if missing:
        raise ReportError(f"{path}: missing {missing}")
    return {name: int(metrics[name]) for name in names}


def read_leakage(path):
    """cell_leakage_power of every cell in a Liberty file, in nW."""
    text = Path(path).read_text()
    unit = re.search(r'^\s*leakage_power_unit\s*:\s*"1(\w+)"\s*;', text, flags=re.M)
    if not unit or unit.group(1) not in POWER_UNITS:
        raise ReportError(f"{path}: no leakage_power_unit")
    scale = POWER_UNITS[unit.group(1)]
    leakage = {}
    cell = None
    for line in text.splitlines():
        found = re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line)
        if found:
            cell = found.group(1)
            continue
        found = re.match(r"\s*cell_leakage_power\s*:\s*([^;\s]+)\s*;", line)
        if found and cell is not None and cell not in leakage:
            try:
                leakage[cell] = float(found.group(1)) * scale
            except ValueError:
                raise ReportError(f"{path}: not a number: {line.strip()!r}") from None
    if not leakage:
        raise ReportError(f"{path}: no cell_leakage_power")
    return leakage


def read_cells(path):
    """Instances of each cell in a flat gate-level netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", Path(path).read_text(), flags=re.S)
    counts = {}
    for statement in text.split(";"):
        words = statement.split()
        if len(words) < 2 or words[0] in NETLIST_KEYWORDS:
            continue
        counts[words[0]] = counts.get(words[0], 0) + 1
    if not counts:
        raise ReportError(f"{path}: no cell instance")
    return counts


def leakage_nw(netlist, liberty):
    """Sum of the Liberty's leakage over the cells of the netlist."""
    counts = read_cells(netlist)
    leakage = read_leakage(liberty)
    unknown = sorted(set(counts) - set(leakage))
    if unknown:
        raise ReportError(f"{liberty}: no leakage for {unknown}")
    return sum(count * leakage[cell] for cell, count in counts.items()), counts


def figures(flow_dir, root=Path(".")):
    flow_dir = Path(flow_dir)
    base = "ihp-sg13g2/trim_reg/base"
    timing_files = {corner: flow_dir / f"trim_reg_{corner}.timing" for corner in CORNERS}
    drc_file = flow_dir / "reports" / base / "6_drc.lyrdb"
    route_file = flow_dir / "logs" / base / "5_2_route.json"
    netlist = flow_dir / "results" / base / "6_final.v"
    if not os.environ.get("PDK_ROOT"):
        raise ReportError("PDK_ROOT is not set")
    liberty = Path(os.environ["PDK_ROOT"]) / TYPICAL_LIBERTY
    if not liberty.is_file():
        raise ReportError(f"missing {liberty}")

    # reports older than their sources are from another design
    for path in [*timing_files.values(), drc_file, route_file, netlist]:
        if not path.is_file():
            raise ReportError(f"missing {path}; run make flow")
        for source in SOURCES:
            if (root / source).stat().st_mtime > path.stat().st_mtime:
                raise ReportError(f"{path} is older than {source}; run make flow")

    timing = {corner: read_timing(path) for corner, path in timing_files.items()}
    geometric, density = read_drc(drc_file)
    route = read_route(route_file)

    slack = min(min(values["setup_ns"], values["hold_ns"]) for values in timing.values())
    electrical = sum(values[name] for values in timing.values()
                     for name in ("slew", "capacitance", "fanout"))
    violations = sum(route.values()) + sum(geometric.values()) + int(electrical)
    leakage, cells = leakage_nw(netlist, liberty)
    detail = {"timing": timing, "route": route, "drc_deck": DECK, "drc": geometric, "density_not_judged": density,
              "leakage_liberty": str(liberty), "cells": cells}
    return slack, violations, leakage, detail


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__.strip())
    try:
        slack, violations, leakage, detail = figures(argv[1])
    except (OSError, ValueError, ReportError) as error:
        sys.exit(f"error: {error}")
    # the breakdown goes beside the figures, never onto stdout
    detail_file = Path(os.environ.get("SIGNOFF_DIR", argv[1])) / "flow_figures.json"
    detail_file.write_text(json.dumps(detail, indent=1) + "\n")
    print(f"slack_ns = {slack:.4f}")
    print(f"violations = {violations}")
    print(f"leakage_nw = {leakage:.2f}")


if __name__ == "__main__":
    main(sys.argv)
