# --------------------------------------------------------------------------
# test_band.py
# Tolerance band of the hand checks
# --------------------------------------------------------------------------

import pytest

from sunweave.checks.band import BAND, judge


@pytest.mark.parametrize("measured, estimate, expected", [
    (1.0, 1.0, True),
    (BAND * 1.001, 1.0, False),
    (1 / BAND * 0.999, 1.0, False),
    (0.0, 0.0, False),
    (1.0, -1.0, False),
    (-1.0, -1.0, False),
])
def test_band(measured, estimate, expected):
    assert judge(measured, estimate) is expected
