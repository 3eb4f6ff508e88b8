import math
from pathlib import Path

from measure.errors import MeasureError

# the bare names belong to the 1 kHz range, those ending in _4k to the 4 kHz range (rng = 1)
NAMES = ("c1", "c2", "c3", "q3", "gain", "c1_4k", "c2_4k", "c3_4k", "q3_4k", "gain_4k")
CODES = 64

# the lowest codes may be off, or unmeasured where the operating point lost the reference;
# every code from here up has a gm
FIRST_RUNNING_CODE = 4


def write_params(path: Path, values: dict[str, float], gm: list[float], notes: dict[str, str], heading: list[str]) -> None:
    """Parameter file for guavox_model: `name value` lines and one `gm CODE VALUE` line a code."""
    if sorted(values) != sorted(NAMES):
        raise MeasureError(f"model parameters {sorted(values)} are not {list(NAMES)}")
    if len(gm) != CODES:
        raise MeasureError(f"{len(gm)} gm values, not {CODES}")
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"model parameter {name} is {value}")
    for code, value in enumerate(gm):
        if not (math.isfinite(value) and value >= 0) or (code >= FIRST_RUNNING_CODE and value == 0):
            raise MeasureError(f"gm at code {code} is {value}")

    lines = [f"# {text}" for text in heading]
    for name in NAMES:
        lines += ["", f"# {notes[name]}", f"{name} {values[name]:.9g}"]
    lines += ["", f"# {notes['gm']}"]
    lines += [f"gm {code} {value:.9g}" for code, value in enumerate(gm)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path: Path) -> tuple[dict[str, float], list[float], dict[str, str], list[str]]:
    """A parameter file as write_params writes it: values, gm by code, the note above each, the heading."""
    lines = Path(path).read_text().splitlines()
    heading = []
    while lines and lines[0].startswith("# "):
        heading.append(lines.pop(0)[2:])
    values, gm, notes = {}, {}, {}
    note = None
    for number, line in enumerate(lines, len(heading) + 1):
        if not line.strip():
            continue
        if line.startswith("# "):
            note = line[2:]
            continue
        fields = line.split()
        try:
            if fields[0] == "gm" and len(fields) == 3 and int(fields[1]) not in gm:
                gm[int(fields[1])] = float(fields[2])
                notes.setdefault("gm", note)
            elif fields[0] in NAMES and len(fields) == 2 and fields[0] not in values:
                values[fields[0]] = float(fields[1])
                notes[fields[0]] = note
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"{path}:{number}: not understood: {line}") from None
    if sorted(gm) != list(range(CODES)) or None in notes.values() or sorted(notes) != sorted([*NAMES, "gm"]):
        raise MeasureError(f"{path}: not a complete parameter file")
    return values, [gm[code] for code in range(CODES)], notes, heading
