import math
from pathlib import Path

from measure.errors import MeasureError

NAMES = ("c1", "c2", "c3", "q3", "gain")
CODES = 64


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
        if not (math.isfinite(value) and value >= 0) or (code > 0 and value == 0):
            raise MeasureError(f"gm at code {code} is {value}")

    lines = [f"# {text}" for text in heading]
    for name in NAMES:
        lines += ["", f"# {notes[name]}", f"{name} {values[name]:.9g}"]
    lines += ["", f"# {notes['gm']}"]
    lines += [f"gm {code} {value:.9g}" for code, value in enumerate(gm)]
    Path(path).write_text("\n".join(lines) + "\n")
