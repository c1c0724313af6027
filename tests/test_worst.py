import math

import pytest

from tank.worst import worst


@pytest.mark.parametrize("figures", [{"tt": -112.0, "ss_hot": -108.5}, {"ss_hot": -108.5, "tt": -112.0}])
def test_largest_is_worst(figures):
    assert worst(figures, "max") == ("ss_hot", -108.5)


@pytest.mark.parametrize("figures", [{"tt": 2.4, "ss_hot": 1.9}, {"ss_hot": 1.9, "tt": 2.4}])
def test_smallest_is_worst(figures):
    assert worst(figures, "min") == ("ss_hot", 1.9)


@pytest.mark.parametrize("values", [[0.6, 1.3, 0.9], [0.9, 1.3, 0.6]])
def test_sequence_in_both_orders(values):
    assert worst(values, "max") == (1, 1.3)
    assert worst(values, "min")[1] == 0.6


@pytest.mark.parametrize("figures", [{}, {"tt": math.nan}, {"tt": None}, {"tt": "-110"}])
def test_bad_figures_fail(figures):
    with pytest.raises(ValueError):
        worst(figures, "max")


def test_bad_direction_fails():
    with pytest.raises(ValueError):
        worst([1.0, 2.0], "largest")
