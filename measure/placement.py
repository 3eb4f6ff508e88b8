import math
from dataclasses import dataclass
from pathlib import Path

from measure.errors import MeasureError

CODES = range(1, 64)
BANK_CHANNELS = 16
BANK_LOW_HZ = 100.0
BANK_HIGH_HZ = 8000.0
PLACED_LOW_HZ = 700.0
PLACED_HIGH_HZ = 1400.0


@dataclass(frozen=True)
class Placement:
    centre_hz: float
    code: int
    fc_hz: float
    error_pct: float


def bank_centres() -> list[float]:
    """Centres of the 16-channel bank, spaced exponentially from 100 Hz to 8 kHz."""
    ratio = BANK_HIGH_HZ / BANK_LOW_HZ
    return [BANK_LOW_HZ * ratio ** (k / (BANK_CHANNELS - 1)) for k in range(BANK_CHANNELS)]


def read_centres(path: str | Path) -> dict[int, float]:
    """Centre frequency of every code from the `code fc_hz` lines of a centres.txt."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such centres file")

    centres = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        if not line or line.startswith(("#", "*")):
            continue
        fields = line.split()
        try:
            code, fc_hz = int(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            code, fc_hz = None, math.nan
        if len(fields) != 2 or code is None or not math.isfinite(fc_hz):
            raise MeasureError(f"{path}:{number}: not a `code fc_hz` line: {line}")
        if code not in CODES:
            raise MeasureError(f"{path}:{number}: code {code} is outside {CODES.start} to {CODES.stop - 1}")
        if code in centres:
            raise MeasureError(f"{path}:{number}: code {code} is given twice")
        if not fc_hz > 0:
            raise MeasureError(f"{path}:{number}: centre of {fc_hz:g} Hz for code {code}")
        centres[code] = fc_hz

    missing = [code for code in CODES if code not in centres]
    if len(missing) == len(CODES):
        raise MeasureError(f"{path}: no code in the file")
    if missing:
        raise MeasureError(f"{path}: no centre for code {', '.join(str(code) for code in missing)}")
    return dict(sorted(centres.items()))


def placements(centres: dict[int, float], low_hz=PLACED_LOW_HZ, high_hz=PLACED_HIGH_HZ) -> list[Placement]:
    """Nearest code, by relative error, for each bank centre from low_hz to high_hz."""
    if not centres:
        raise MeasureError("no code centres to place the bank with")
    found = []
    for centre in bank_centres():
        if not low_hz <= centre <= high_hz:
            continue
        # ties go to the lower code
        code = min(sorted(centres), key=lambda code: abs(centres[code] / centre - 1))
        found.append(Placement(centre, code, centres[code], 100 * (centres[code] / centre - 1)))
    if not found:
        raise MeasureError(f"no bank centre between {low_hz:g} and {high_hz:g} Hz")
    return found
