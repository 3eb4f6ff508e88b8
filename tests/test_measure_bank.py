import math

import pytest

from measure.bank import bank_centres, bank_error_pct, error_pct, placement, read_centres
from measure.errors import MeasureError


def test_bank_centres_from_the_formula():
    assert bank_centres() == pytest.approx([772.87, 1035.10, 1386.29], abs=0.01)
    everything = bank_centres(0, 1e6)
    assert len(everything) == 16
    assert everything[0] == pytest.approx(100)
    assert everything[-1] == pytest.approx(8000)


def test_error_pct_known_answer():
    assert error_pct(1030, 1000) == pytest.approx(3.0)
    assert error_pct(970, 1000) == pytest.approx(3.0)
    assert error_pct(2000, 1000) == pytest.approx(100.0)
    assert error_pct(1000, 2000) == pytest.approx(50.0)


@pytest.mark.parametrize("value, reference", [(-1000, 1000), (1000, 0), (math.nan, 1000), (1000, math.inf)])
def test_error_pct_refuses_non_frequencies(value, reference):
    with pytest.raises(MeasureError):
        error_pct(value, reference)


def test_placement_picks_the_nearest_code():
    centres = {1: 900.0, 2: 1010.0, 3: 1100.0}
    assert placement(centres, [1000.0]) == [(1000.0, 2, pytest.approx(1.0))]
    assert placement(centres, [1060.0])[0][1] == 3


def test_bank_error_is_the_worst_bank_in_either_order():
    centres = {1: 1010.0, 2: 2100.0}
    assert bank_error_pct(centres, [1000.0, 2000.0]) == pytest.approx(5.0)
    assert bank_error_pct(centres, [2000.0, 1000.0]) == pytest.approx(5.0)
    centres = {1: 1050.0, 2: 2020.0}
    assert bank_error_pct(centres, [1000.0, 2000.0]) == pytest.approx(5.0)
    assert bank_error_pct(centres, [2000.0, 1000.0]) == pytest.approx(5.0)


def test_bank_error_needs_centres_and_targets():
    with pytest.raises(MeasureError):
        bank_error_pct({}, [1000.0])
    with pytest.raises(MeasureError):
        bank_error_pct({1: 1000.0}, [])


def write_centres(path, rows):
    path.write_text("".join(f"{row}\n" for row in rows))
    return path


def test_read_centres(tmp_path):
    path = write_centres(tmp_path / "centres.txt", [f"{code} {37.0 * code}" for code in range(1, 64)])
    centres = read_centres(path)
    assert sorted(centres) == list(range(1, 64))
    assert centres[27] == pytest.approx(999.0)


@pytest.mark.parametrize(
    "change",
    [
        lambda rows: rows[:-1],
        lambda rows: rows + ["63 2331"],
        lambda rows: rows[:5] + ["6 222.0 extra"] + rows[6:],
        lambda rows: rows[:5] + ["6 abc"] + rows[6:],
        lambda rows: rows[:5] + ["6 nan"] + rows[6:],
        lambda rows: rows[:5] + ["6 -222"] + rows[6:],
        lambda rows: rows + ["64 2368"],
        lambda rows: ["0 0"] + rows,
    ],
    ids=["missing code", "repeated code", "extra field", "garbled", "nan", "negative", "code 64", "code 0"],
)
def test_read_centres_refuses_bad_files(tmp_path, change):
    rows = [f"{code} {37.0 * code}" for code in range(1, 64)]
    path = write_centres(tmp_path / "centres.txt", change(rows))
    with pytest.raises(MeasureError):
        read_centres(path)


def test_read_centres_missing_or_empty(tmp_path):
    with pytest.raises(MeasureError):
        read_centres(tmp_path / "absent.txt")
    with pytest.raises(MeasureError):
        read_centres(write_centres(tmp_path / "empty.txt", []))
