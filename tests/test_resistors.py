import pytest

from lenta_sizer import sizes
from lenta_sizer.blocks.bandgap import resistors


@pytest.mark.parametrize("r2, r5", [(r2, r5) for r2 in range(1, 9) for r5 in range(0, r2 + 1) if not (r2 % 2 and r5 % 2)])
def test_every_drawn_split_is_mirrored_about_one_centre(r2, r5):
    row = resistors.ptat_row(r2, r5)
    assert row == row[::-1]
    assert (row.count("R2"), row.count("R5")) == (r2, r5)
    if r5:
        assert resistors.centroid(row, "R2") == resistors.centroid(row, "R5") == (r2 + r5 - 1) / 2


def test_the_quarter_split_interleaves_r5_among_r2():
    assert resistors.ptat_row(6, 2) == ["R2", "R2", "R5", "R2", "R2", "R5", "R2", "R2"]
    assert resistors.ptat_row(2, 2) == ["R2", "R5", "R5", "R2"]


@pytest.mark.parametrize("r2, r5", [(3, 1), (1, 1), (5, 3)])
def test_both_counts_odd_are_refused(r2, r5):
    with pytest.raises(resistors.RowError, match=rf"R2 of {r2} and R5 of {r5} segments are both odd"):
        resistors.ptat_row(r2, r5)


@pytest.mark.parametrize("r2, r5", [(2, 3), (4, 5), (0, 0)])
def test_r5_above_r2_or_no_r2_is_refused(r2, r5):
    with pytest.raises(resistors.RowError):
        resistors.ptat_row(r2, r5)


@pytest.mark.parametrize("r2, r5", [(2.0, 2), (2, -1), ("2", 2), (True, 0)])
def test_a_garbled_count_is_refused(r2, r5):
    with pytest.raises(resistors.RowError, match="a count of at least"):
        resistors.ptat_row(r2, r5)


def test_the_splits_are_those_that_the_row_draws():
    assert resistors.splits(8) == [(8, 0), (6, 2), (4, 4)]
    assert resistors.splits(4) == [(4, 0), (2, 2)]
    assert resistors.splits(5) == [(5, 0), (4, 1), (3, 2)]


def test_the_split_of_the_sizes(shipped):
    assert resistors.split(shipped) == (shipped["resistor"]["r2_segments"], shipped["resistor"]["r5_segments"])
    shipped["resistor"].update(r2_segments=3, r5_segments=1)
    with pytest.raises(resistors.RowError, match="sizes: R2 of 3 and R5 of 1 segments are both odd"):
        resistors.split(shipped)
    del shipped["resistor"]["r5_segments"]
    with pytest.raises(sizes.SizesError, match="resistor.r5_segments is missing"):
        resistors.split(shipped)
