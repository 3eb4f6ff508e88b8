import pytest

from measure import MeasureError
from measure.placement import bank_centres, placements, read_centres


def linear_centres(fc_at_32=1000.0):
    return {code: fc_at_32 * code / 32 for code in range(1, 64)}


def write_centres(path, centres, order=1):
    path.write_text("".join(f"{code} {fc:.6f}\n" for code, fc in sorted(centres.items())[::order]))
    return path


def test_bank_centres():
    centres = bank_centres()
    assert len(centres) == 16
    assert centres[0] == pytest.approx(100)
    assert centres[-1] == pytest.approx(8000)
    assert centres[7:10] == pytest.approx([772.9, 1035.1, 1386.3], abs=0.05)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_read_centres(tmp_path, order):
    centres = linear_centres()
    read = read_centres(write_centres(tmp_path / "centres.txt", centres, order))
    assert list(read) == list(range(1, 64))
    assert read == pytest.approx(centres, rel=1e-9)


def test_placements_pick_the_nearer_neighbour_both_ways():
    # 772.9 Hz lies at code 24.73 and 1035.1 Hz at 33.12, so one rounds up and one down
    placed = placements(linear_centres())
    assert [item.code for item in placed] == [25, 33, 44]
    assert placed[0].fc_hz == pytest.approx(781.25)
    assert placed[0].error_pct == pytest.approx(100 * (781.25 / 772.87 - 1), abs=0.01)
    assert placed[1].error_pct == pytest.approx(100 * (1031.25 / 1035.10 - 1), abs=0.01)
    assert placed[0].error_pct > 0 > placed[1].error_pct


@pytest.mark.parametrize("below, above, code", [(20.0, 5.0, 2), (5.0, 20.0, 1), (10.0, 10.0, 1)])
def test_placements_around_one_centre(below, above, code):
    centre = bank_centres()[8]
    (placed,) = placements({1: centre - below, 2: centre + above}, 900, 1100)
    assert placed.code == code
    assert placed.centre_hz == pytest.approx(1035.10, abs=0.01)
    expected = -below if code == 1 else above
    assert placed.error_pct == pytest.approx(100 * expected / centre)


def test_placements_scale_with_the_model():
    # a model twice as fast puts every centre at half the code
    codes = [item.code for item in placements(linear_centres(2000.0))]
    assert codes == [12, 17, 22]


def test_placements_need_a_centre_in_the_window():
    with pytest.raises(MeasureError, match="no bank centre"):
        placements(linear_centres(), 1400, 1500)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_centres(tmp_path / "centres.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "centres.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="no code"):
        read_centres(path)


@pytest.mark.parametrize(
    "line, message",
    [
        ("7 abc", "not a `code fc_hz` line"),
        ("7", "not a `code fc_hz` line"),
        ("7 218.75 1", "not a `code fc_hz` line"),
        ("7.5 218.75", "not a `code fc_hz` line"),
        ("7 nan", "not a `code fc_hz` line"),
        ("7 -218.75", "centre of"),
        ("64 2000", "outside"),
        ("0 0", "outside"),
        ("8 250", "twice"),
    ],
)
def test_garbled_line(tmp_path, line, message):
    path = write_centres(tmp_path / "centres.txt", linear_centres())
    lines = path.read_text().splitlines()
    lines[6] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        read_centres(path)


def test_missing_code(tmp_path):
    centres = linear_centres()
    del centres[40]
    with pytest.raises(MeasureError, match="code 40"):
        read_centres(write_centres(tmp_path / "centres.txt", centres))
