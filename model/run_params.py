"""Copies the model bench's parameters from a transistor run into model/CORNER.params.

usage: run_params.py RUN_FOLDER [OUTPUT]
RUN_FOLDER is the model bench's folder of one corner, for example
build/signoff/guavox.sim.model/spec/model/tt after `signoff sim signoff/guavox.toml model --corner tt`.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.errors import MeasureError  # noqa: E402
from measure.post import read_settings  # noqa: E402
from model.params import read_params, write_params  # noqa: E402


def netlists(cells: Path) -> str:
    """How each cell of the run was simulated, from the comments that the sign-off writes above it."""
    text = cells.read_text(errors="replace")
    names = re.findall(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if not names:
        raise MeasureError(f"{cells}: no subcircuit")
    extracted = set(re.findall(r"^\*\s*(\S+), extracted by (\w+)", text, re.MULTILINE))
    drawn = {name for name, _ in extracted}
    parts = [f"{name} extracted by {tool}" for name, tool in sorted(extracted)]
    schematic = [name for name in names if name not in drawn]
    if schematic:
        parts.append(f"{', '.join(schematic)} as schematics")
    return "; ".join(parts)


def main(argv: list[str]) -> int:
    if len(argv) not in (1, 2):
        print(__doc__.strip(), file=sys.stderr)
        return 1
    folder = Path(argv[0])
    try:
        values, gm, notes, heading = read_params(folder / "model.params")
        found = re.fullmatch(r"parameters of guavox_model at corner (\w+)", heading[0] if heading else "")
        if not found:
            raise MeasureError(f"{folder / 'model.params'}: no corner in its first line")
        corner = found.group(1)
        run = next((line for line in heading if line.startswith("run of commit ")), None)
        if run is None:
            raise MeasureError(f"{folder / 'model.params'}: no commit line")
        channel = read_settings(folder / "channel.txt", ["code", "centre_zero_hz"])
        cells = netlists(folder / "cells.spice")
    except (MeasureError, OSError) as err:
        print(f"run_params: {err}", file=sys.stderr)
        return 1

    output = Path(argv[1]) if len(argv) == 2 else ROOT / "model" / f"{corner}.params"
    write_params(
        output,
        values,
        gm,
        notes,
        [
            f"parameters of guavox_model at corner {corner}, from a transistor run; generated, do not edit",
            f"made by `python3 model/run_params.py {folder}`",
            f"from `signoff sim signoff/guavox.toml model --corner {corner}`, {run}",
            f"netlist: {cells}",
            f"transistors: code {int(channel['code'])} trimmed, phase zero at {channel['centre_zero_hz']:.6g} Hz",
        ],
    )
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
