import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from harvest.tune import TuneError, peak


def parabola(peak_at, values):
    return [(x, 5.0 - 0.02 * (x - peak_at) ** 2) for x in values]


def test_parabola_peak_between_samples():
    points = parabola(91.3, [60, 70, 80, 90, 100, 110, 120])
    assert peak(points) == pytest.approx(91.3, abs=1e-9)


def test_order_of_points_does_not_matter():
    points = parabola(84.0, [60, 70, 80, 90, 100])
    assert peak(list(reversed(points))) == pytest.approx(84.0, abs=1e-9)


def test_peak_at_low_end():
    assert peak(parabola(40.0, [60, 70, 80, 90])) == 60


def test_peak_at_high_end():
    assert peak(parabola(150.0, [60, 70, 80, 90])) == 90


def test_minimum_is_not_taken_for_a_peak():
    points = [(x, 0.02 * (x - 75) ** 2) for x in [60, 70, 80, 90]]
    assert peak(points) == 60


@pytest.mark.parametrize("missing", [None, math.nan])
def test_missing_figure_fails(missing):
    points = parabola(91.3, [60, 70, 80, 90, 100])
    points[2] = (80, missing)
    with pytest.raises(TuneError):
        peak(points)


def test_too_few_points_fail():
    with pytest.raises(TuneError):
        peak([(60, 1.0), (70, 2.0)])
