import math
from pathlib import Path

from measure.errors import MeasureError

BANK_BASE_HZ = 100.0
BANK_RATIO = 80.0
BANK_CHANNELS = 16
PLACED_LOW_HZ = 700.0
PLACED_HIGH_HZ = 1400.0
CODES = range(1, 64)


def bank_centres(low_hz: float = PLACED_LOW_HZ, high_hz: float = PLACED_HIGH_HZ) -> list[float]:
    """Centres 100 * 80^(k/15) Hz of the 16-channel bank that lie between low_hz and high_hz."""
    centres = [BANK_BASE_HZ * BANK_RATIO ** (k / (BANK_CHANNELS - 1)) for k in range(BANK_CHANNELS)]
    return [centre for centre in centres if low_hz <= centre <= high_hz]


def error_pct(value: float, reference: float) -> float:
    """100 |value - reference| / reference."""
    for what, number in (("value", value), ("reference", reference)):
        if not (math.isfinite(number) and number > 0):
            raise MeasureError(f"{what} {number} is not a positive frequency")
    return 100 * abs(value - reference) / reference


def placement(centres: dict[int, float], targets: list[float]) -> list[tuple[float, int, float]]:
    """For each target, the code whose centre lies nearest and its error in percent."""
    if not centres:
        raise MeasureError("no model centres")
    if not targets:
        raise MeasureError("no bank centres to place")
    placed = []
    for target in targets:
        code = min(centres, key=lambda key: error_pct(centres[key], target))
        placed.append((target, code, error_pct(centres[code], target)))
    return placed


def bank_error_pct(centres: dict[int, float], targets: list[float]) -> float:
    """Worst, over the targets, of the smallest error that any code reaches."""
    return max(error for _, _, error in placement(centres, targets))


def read_centres(path: Path, codes=CODES) -> dict[int, float]:
    """Model centres from lines `code fc_hz`, one for each code."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such centres file")
    centres = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            code, centre = int(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a `code fc_hz` line: {line}") from None
        if code not in codes or code in centres:
            raise MeasureError(f"{path}:{number}: code {code} out of range or repeated")
        if not (math.isfinite(centre) and centre > 0):
            raise MeasureError(f"{path}:{number}: centre {centre} at code {code} is not a positive frequency")
        centres[code] = centre
    missing = [code for code in codes if code not in centres]
    if missing:
        raise MeasureError(f"{path}: no centre for code {', '.join(map(str, missing))}")
    return centres
