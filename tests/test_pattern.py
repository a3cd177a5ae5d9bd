# --------------------------------------------------------------------------
# test_pattern.py
# Common-centroid row patterns
# --------------------------------------------------------------------------

import pytest

from sunweave.pattern import PatternError, centroid, row_pattern

GRID  = 0.005
PITCH = 1.53


@pytest.mark.parametrize("counts", [(10, 10), (4, 8), (8, 4), (5, 2), (2, 5), (3, 12), (12, 3), (1, 1 + 1)])
def test_centroids_coincide(counts):
    row = row_pattern({"A": counts[0], "B": counts[1]}, dummies=2)
    assert abs(centroid(row, "A", PITCH) - centroid(row, "B", PITCH)) <= GRID


@pytest.mark.parametrize("counts", [(4, 8), (8, 4)])
def test_unequal_counts_keep_their_units(counts):
    row = row_pattern({"A": counts[0], "B": counts[1]}, dummies=1)
    assert row.count("A") == counts[0] and row.count("B") == counts[1]
    assert row[0] == row[-1] == "X"


def test_equal_counts_interleave():
    row = row_pattern({"A": 10, "B": 10}, dummies=1)
    assert "".join(row) == "XABABABABABBABABABABAX"


def test_dummies_at_both_ends():
    row = row_pattern({"A": 4, "B": 4}, dummies=3)
    assert row[:3] == ["X"] * 3 and row[-3:] == ["X"] * 3
    assert "X" not in row[3:-3]


@pytest.mark.parametrize("counts", [(3, 5), (5, 3), (1, 1)])
def test_two_odd_counts_are_refused(counts):
    with pytest.raises(PatternError, match="cannot share one centroid"):
        row_pattern({"A": counts[0], "B": counts[1]})


@pytest.mark.parametrize("count", [0, -2, 2.5, "4", True])
def test_bad_counts_are_refused(count):
    with pytest.raises(PatternError, match="whole number"):
        row_pattern({"A": count, "B": 4})
