import fnmatch
import math
import re
import sys
from pathlib import Path

from measure.errors import MeasureError
from measure.headroom import Device, mos_devices, read_netlist, read_schematics

BOLTZMANN_OVER_CHARGE = 8.617333e-5
KELVIN = 273.15

# log-slope terms of the centre, in the order that they multiply up to it
TERMS = ("iref", "dac", "tail", "gm", "shape", "inv_c")
QUANTITIES = ("iref", "dac", "tail", "g", "c", "zero_hz", "fit_hz")


def read_groups(deck: str | Path) -> dict[str, tuple[list[str], bool]]:
    """Rows `*@ group inversion patterns...` of a deck, the first row being the heading.

    inversion is yes or no: whether the post prints the group's gm UT / I."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such deck")
    rows = [line[2:].split() for line in deck.read_text().splitlines() if line.startswith("*@")]
    groups: dict[str, tuple[list[str], bool]] = {}
    for words in rows[1:]:
        if len(words) < 3 or words[1].lower() not in ("yes", "no"):
            raise MeasureError(f"{deck}: group row is not `group yes|no pattern...`: {' '.join(words)}")
        name = words[0].lower()
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or name in groups:
            raise MeasureError(f"{deck}: group name {name} is not a new word")
        groups[name] = ([pattern.lower() for pattern in words[2:]], words[1].lower() == "yes")
    if not groups:
        raise MeasureError(f"{deck}: no device groups")
    return groups


def schematic_name(device: Device) -> str:
    return ".".join(instance for instance, _ in device.path)


def matches(name: str, pattern: str) -> bool:
    """A pattern names a device with or without its finger number: xdut.xdac.xd covers xd_1 to xd_26."""
    bare = re.sub(r"_\d+$", "", name)
    return fnmatch.fnmatchcase(name, pattern) or fnmatch.fnmatchcase(bare, pattern)


def select(devices: list[Device], groups: dict[str, tuple[list[str], bool]]) -> dict[str, list[Device]]:
    """The devices of each group, one per simulator instance; a group that finds none is an error."""
    chosen = {}
    for group, (patterns, _) in groups.items():
        found = {}
        for device in devices:
            if any(matches(schematic_name(device), pattern) for pattern in patterns):
                found.setdefault(device.instance, device)
        if not found:
            raise MeasureError(f"group {group} ({' '.join(patterns)}) matches no device")
        chosen[group] = [found[instance] for instance in sorted(found)]
    return chosen


def probe_script(chosen: dict[str, list[Device]], output: str = "budget.txt") -> str:
    """ngspice script that appends each group's summed |ids| and gm, labelled by $label, to output."""
    lines = ["*ng_script"]
    for group, devices in chosen.items():
        lines += ["let probe_ids = 0", "let probe_gm = 0"]
        for device in devices:
            handle = f"@n.{device.instance}.n{device.model}"
            lines.append(f"let probe_ids = probe_ids + abs({handle}[ids])")
            lines.append(f"let probe_gm = probe_gm + {handle}[gm]")
        lines.append(f'echo "{group}_ids_{{$label}} = $&probe_ids" >> {output}')
        lines.append(f'echo "{group}_gm_{{$label}} = $&probe_gm" >> {output}')
    return "\n".join(lines) + "\n"


def log_terms(low: dict[str, float], high: dict[str, float]) -> dict[str, float]:
    """ln(high/low) of each budget term, their sum, the fitted centre and the residue.

    The terms multiply up to the phase-zero centre: Iref, Idac/Iref, Itail/Idac, G/Itail,
    2 pi C fc/G and 1/C, so the residue is the fitted centre's move less the phase zero's."""
    for point in (low, high):
        for name in QUANTITIES:
            value = point.get(name)
            if value is None or not math.isfinite(value) or value <= 0:
                raise MeasureError(f"budget quantity {name} is {value}, not a positive number")

    def ratio(kind):
        return {
            "iref": lambda p: p["iref"],
            "dac": lambda p: p["dac"] / p["iref"],
            "tail": lambda p: p["tail"] / p["dac"],
            "gm": lambda p: p["g"] / p["tail"],
            "shape": lambda p: 2 * math.pi * p["c"] * p["zero_hz"] / p["g"],
            "inv_c": lambda p: 1 / p["c"],
        }[kind]

    terms = {kind: math.log(ratio(kind)(high) / ratio(kind)(low)) for kind in TERMS}
    terms["sum"] = sum(terms[kind] for kind in TERMS)
    terms["fit"] = math.log(high["fit_hz"] / low["fit_hz"])
    terms["residue"] = terms["fit"] - terms["sum"]
    return terms


def temperature_slopes(points: dict[tuple[float, float], dict[str, float]], supply: float = 1.2) -> dict[str, float]:
    """End-point log-slopes in ppm/K between the coldest and hottest points at the supply."""
    at_supply = sorted((temp, values) for (temp, vdd), values in points.items() if abs(vdd - supply) < 1e-6)
    if len(at_supply) < 2 or at_supply[0][0] == at_supply[-1][0]:
        raise MeasureError(f"no two temperatures at {supply:g} V for the budget")
    (cold, low), (hot, high) = at_supply[0], at_supply[-1]
    return {name: 1e6 * value / (hot - cold) for name, value in log_terms(low, high).items()}


def supply_moves(points: dict[tuple[float, float], dict[str, float]], temp: float = 27) -> dict[str, float]:
    """Moves from the lowest to the highest supply at temp, as 100 ln of the ratio (per cent)."""
    at_temp = sorted((vdd, values) for (point_temp, vdd), values in points.items() if point_temp == temp)
    if len(at_temp) < 2 or at_temp[0][0] == at_temp[-1][0]:
        raise MeasureError(f"no two supplies at {temp:g} C for the budget")
    return {name: 100 * value for name, value in log_terms(at_temp[0][1], at_temp[-1][1]).items()}


def inversion_level(gm: float, ids: float, temp: float) -> float:
    """gm UT / I of a group, from its summed gm and drain current at temp in C."""
    if not (math.isfinite(gm) and math.isfinite(ids) and ids > 0 and gm > 0):
        raise MeasureError(f"gm {gm:g} S and ids {ids:g} A give no inversion level")
    return gm * BOLTZMANN_OVER_CHARGE * (temp + KELVIN) / ids


def main(argv: list[str]) -> int:
    """python3 -m measure.budget NETLIST DECK SCRIPT: write the probe script of a run's netlist."""
    if len(argv) != 3:
        print("usage: python3 -m measure.budget NETLIST DECK SCRIPT", file=sys.stderr)
        return 2
    netlist, deck, script = (Path(arg) for arg in argv)
    root = Path(__file__).resolve().parents[1]
    try:
        subcircuits, top = read_netlist(netlist)
        schematics = read_schematics(sorted((root / "circuits").glob("*.sp")))
        chosen = select(mos_devices(subcircuits, top, "xdut", schematics), read_groups(deck))
        script.write_text(probe_script(chosen))
    except MeasureError as err:
        print(f"budget: {err}", file=sys.stderr)
        return 1
    for group, devices in chosen.items():
        print(f"budget: {group} sums {len(devices)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
