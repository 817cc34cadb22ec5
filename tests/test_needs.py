import math
from pathlib import Path

import pytest

from system import needs

CASES = Path(__file__).resolve().parent / 'cases' / 'needs'
LOOP = needs.Loop()
EDGE = 10e3


def test_first_integrator_takes_its_own_error():
    assert needs.referral(LOOP, 1, EDGE) == 1.0


def test_second_integrator_error_over_the_first_integrator():
    # e2 s / a1 at 10 kHz, 2 pi 10k/640k/0.6305, and 0.5 % more for the direct term
    hand = 2 * math.pi * 10e3 / 640e3 / 0.630506
    assert hand == pytest.approx(0.1557, abs=1e-4)
    assert needs.referral(LOOP, 2, EDGE) == pytest.approx(hand * math.hypot(1, hand * 0.630506 / 1.01139), rel=1e-6)


def test_third_weight_is_the_sum_of_its_path_weights():
    paths = LOOP.g * (LOOP.c3 + LOOP.f2 + LOOP.k1 + LOOP.dac3a + 2 * LOOP.kd)
    assert LOOP.weight3() == pytest.approx(paths, rel=0.002)
    assert LOOP.weight3() == pytest.approx(1.5936, abs=1e-3)


def test_third_integrator_error_over_the_first_two():
    # at 10 kHz s = 0.09817j: k3/s^2 = -22.25, k2/s = -8.384j, k1 = 1.4795
    s = 0.0981748j
    path = 0.21442 / s ** 2 + 0.82309 / s + 1.47951
    hand = abs(1.5936 + s) / (0.21875 * abs(path))
    assert hand == pytest.approx(0.3259, abs=2e-4)
    assert needs.referral(LOOP, 3, EDGE) == pytest.approx(hand, rel=1e-3)


@pytest.mark.parametrize('stage', [2, 3])
def test_referral_is_greatest_at_the_band_edge(stage):
    ratio, frequency = needs.largest_referral(LOOP, stage)
    assert frequency == pytest.approx(EDGE)
    assert needs.referral(LOOP, stage, 1e3) < ratio


def test_rejection_limits():
    assert needs.rejection_need_db(LOOP) == pytest.approx(60.0)
    assert [needs.rejection_limit_db(LOOP, stage) for stage in (1, 2, 3)] == [60, 44, 51]


def test_unknown_stage_fails():
    with pytest.raises(ValueError):
        needs.referral(LOOP, 4, EDGE)


def test_missing_strings_fail():
    with pytest.raises(ValueError, match='strings'):
        needs.Loop(CASES / 'missing_strings.toml')


def test_garbled_weight_fails():
    with pytest.raises(ValueError, match='coefficients.g'):
        needs.Loop(CASES / 'garbled_g.toml')


@pytest.mark.parametrize('order', [('tt', 'ss'), ('ss', 'tt')])
def test_input_range_takes_the_least_room_either_way(order):
    margins = {order[0]: 445.0, order[1]: 431.0}
    static = {order[0]: 18.0, order[1]: 16.0}
    assert needs.input_range_limit_mv(margins, static, 100, 1.0) == 315
    assert needs.input_range_limit_mv(margins, static, 100, 0.5) == 630


def test_input_range_just_past_the_row_fails():
    assert needs.input_range_limit_mv({'tt': 100.5}, {'tt': 0.0}, 100, 1.0) == 0
    with pytest.raises(ValueError, match='no room'):
        needs.input_range_limit_mv({'tt': 99.5}, {'tt': 0.0}, 100, 1.0)


def test_input_range_with_unmatched_corners_fails():
    with pytest.raises(ValueError, match='same corners'):
        needs.input_range_limit_mv({'tt': 445.0}, {'ss': 16.0}, 100, 1.0)


def test_quantizer_limit():
    # (30 - 3 x 5) / 2 = 7.5 mV at the thresholds, over 2 mV per mV and 0.5 of the swing
    assert needs.quantizer_limit_mv(30, 5, 0.5, 2, 0.5) == pytest.approx(7.5)
    assert needs.quantizer_limit_mv(30, 9.99, 0.5, 2, 0.5) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        needs.quantizer_limit_mv(30, 10.01, 0.5, 2, 0.5)


def test_rows_from_the_datasheet_figures():
    # tail margins and output common modes of doc/opamps.rst at tt, ss and ff, less VCM
    ota2_margin = {'tt': 444.95, 'ss': 431.04, 'ff': 493.59}
    ota3_margin = {'tt': 444.63, 'ss': 430.65, 'ff': 493.32}
    ota1_static = {'tt': 18.28, 'ss': 16.39, 'ff': 18.5}
    ota2_static = {'tt': 24.1, 'ss': 23.52, 'ff': 23.6}
    ota1 = needs.input_range_limit_mv(ota2_margin, ota1_static, 100, 1.0)
    assert ota1 == 314

    shares = LOOP.shares3()
    assert shares['c3'] == pytest.approx(0.0462, abs=1e-4)
    assert shares['f2'] == pytest.approx(0.1792, abs=1e-4)
    ota3_static = {corner: shares['f2'] * (ota1_static[corner] + ota1) + shares['c3'] * ota2_static[corner]
                   for corner in ota3_margin}
    assert needs.input_range_limit_mv(ota3_margin, ota3_static, 100, shares['c3']) == 5857

    assert needs.quantizer_limit_mv(30, 5.08, 0.5, 2.1, 337.5 / 867) == pytest.approx(9.0)
    assert needs.quantizer_limit_mv(30, 5.19, 0.5, 2.1, 337.5 / 867) == pytest.approx(8.8)
