import pytest

from system import study

VALUES = [30, 40, 50, 60]


@pytest.mark.parametrize('order', [1, -1])
def test_least_passing_value_in_either_order(order):
    figures = [70.0, 79.5, 80.2, 80.0]
    pairs = list(zip(VALUES, figures))[::order]
    values, figures = zip(*pairs)
    assert study.least_passing(values, figures, 79.0) == 40


@pytest.mark.parametrize('figure, expected', [(78.99, 50), (79.0, 40)])
def test_least_passing_just_past_the_floor(figure, expected):
    assert study.least_passing(VALUES, [70.0, figure, 80.2, 80.0], 79.0) == expected


def test_least_passing_stops_at_a_dip():
    assert study.least_passing(VALUES, [80.0, 80.0, 60.0, 80.0], 79.0) == 60


def test_least_passing_none_when_the_largest_fails():
    assert study.least_passing(VALUES, [80.0, 80.0, 80.0, 60.0], 79.0) is None
