import math

import pytest

from system import loop, loopfilter, study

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


@pytest.fixture(scope='module')
def nominal():
    return study.ideal_loop(2.2)


@pytest.mark.parametrize('out_of_band_gain', [2.2, 3.2])
def test_ntf_peak_of_the_ideal_loop_is_its_out_of_band_gain(out_of_band_gain):
    assert study.ntf_peak(study.ideal_loop(out_of_band_gain), points=256)[0] == pytest.approx(
        out_of_band_gain, rel=1e-6)


def test_sampled_loop_has_the_loop_filter_impulse_response(nominal):
    system, drive, output = study.sampled_loop(nominal)
    numerator, denominator = loopfilter.loop_filter(*study.ntf_of(2.2))
    target = loopfilter.impulse_response(numerator, denominator, 12)
    state = drive.copy()
    response = [0.0]
    for _ in range(11):
        response.append(-output @ state)
        state = system @ state
    assert response == pytest.approx(list(target), abs=1e-9)


def test_time_scaled_loop_peaks_below_a_plain_gain_change(nominal):
    scaled, radius = study.ntf_peak(study.ideal_loop(2.2, rc=0.72), points=512)
    raised, _ = study.ntf_peak(nominal, gain=1 / 0.72, points=512)
    assert scaled == pytest.approx(3.37, abs=0.005)
    assert raised == pytest.approx(4.125, abs=0.005)
    assert radius < 1


@pytest.mark.parametrize('gain, points', [(0.0, 64), (-1.0, 64), (math.nan, 64), (1.0, 15)])
def test_ntf_peak_refuses_a_garbled_request(nominal, gain, points):
    with pytest.raises(ValueError):
        study.ntf_peak(nominal, gain=gain, points=points)


def result(figure):
    return loop.Result(None, None, False, figure)


@pytest.mark.parametrize('order', [1, -1])
def test_sndr_at_picks_the_zero_phase_run_in_bin_113(order):
    runs = loop.sweep_runs(loop.Run(None), amplitudes=(-6.0, -5.5))
    results = [result(70.0 + index) for index in range(len(runs))]
    assert study.sndr_at(runs[::order], results[::order]) == 70.0
    assert study.sndr_at(runs[::order], results[::order], -5.5) == 71.0


def test_sndr_at_without_its_run_fails():
    runs = loop.sweep_runs(loop.Run(None), amplitudes=(-6.0, -5.5))
    with pytest.raises(ValueError, match='no run at -6 dBFS'):
        study.sndr_at(runs[1:], [result(70.0)] * (len(runs) - 1))


def test_sweeps_split_a_batch_and_refuse_a_ragged_one():
    runs = list(range(6))
    assert study.sweeps(runs, runs, 3) == [([0, 1], [0, 1]), ([2, 3], [2, 3]), ([4, 5], [4, 5])]
    with pytest.raises(ValueError, match='do not split'):
        study.sweeps(runs, runs, 4)
    with pytest.raises(ValueError, match='do not split'):
        study.sweeps(runs, runs[:-2], 3)
