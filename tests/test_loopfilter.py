import numpy as np
import pytest

from system import loop, loopfilter, spectrum, study

RECOMPUTED = {
    'hz_gain': 2.0732, 'hz_z1': -1.21606, 'hz_z0': 0.43682,
    'plain_1': 1.41313, 'plain_2': 1.16759, 'plain_3': 0.45767,
    'delayed_1': 2.05413, 'delayed_2': 1.39643, 'delayed_3': 0.45767, 'direct': 0.86205,
}


@pytest.mark.parametrize('key, value', sorted(RECOMPUTED.items()))
def test_documented_ntf_recomputes_to_the_plan_figures(key, value):
    assert study.recomputed()[key] == pytest.approx(value, rel=2e-5)


def test_only_the_coefficient_list_direct_feedback_is_flagged():
    flagged = [row for row in study.published_rows() if row[-1]]
    assert [(row[0], row[1], row[2]) for row in flagged] == [
        ('direct feedback (NRZ_CAC)', 'list after eq. 5', 0.1862)]


@pytest.mark.parametrize('published, flagged', [
    (1.0011, True), (0.9989, True), (1.0009, False), (0.9991, False)])
def test_flag_level_just_past_a_tenth_of_a_percent(published, flagged):
    assert study.compared(published, 1.0)[1] is flagged


def test_comparison_against_zero_fails():
    with pytest.raises(ValueError):
        study.compared(1.0, 0.0)


def test_chain_response_by_hand():
    assert loopfilter.chain_response(1, 0.0, 1.0, 3) == pytest.approx([0, 1, 1])
    assert loopfilter.chain_response(2, 0.0, 1.0, 3) == pytest.approx([0, 0.5, 1.5])
    assert loopfilter.chain_response(1, 0.5, 1.5, 3) == pytest.approx([0, 0.5, 1])
    assert loopfilter.chain_response(3, 0.5, 1.5, 2) == pytest.approx([0, 0.5 ** 3 / 6])


def test_loop_filter_refuses_a_non_monic_ntf():
    with pytest.raises(ValueError):
        loopfilter.loop_filter([2, -6, 6, -2], loopfilter.DOCUMENTED_DENOMINATOR)


def test_pydsm_reproduces_the_documented_ntf():
    from pydsm.delsig import synthesizeNTF
    zeros, poles, _ = synthesizeNTF(3, 32, 0, 3.2)
    documented = np.sort_complex(np.roots(loopfilter.DOCUMENTED_DENOMINATOR))
    assert np.max(np.abs(np.sort_complex(poles) - documented)) < 1e-4
    assert np.allclose(zeros, 1.0)


def test_continuous_loop_matches_simulate_dsm_within_1_db():
    pole_error, rows = study.pydsm_check()
    continuous = np.mean([row[1] for row in rows])
    discrete = np.mean([row[2] for row in rows])
    assert abs(continuous - discrete) < 1.0, rows
    assert 85 < continuous < 95
