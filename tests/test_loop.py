import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from system import loop, study

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases' / 'system'
COEFFICIENTS = ROOT / 'system' / 'coefficients.toml'


def sweep(figures):
    return {amplitude: (figure, False) for amplitude, figure in figures}


RISING = [(-6.0, 80.0), (-5.5, 81.0), (-5.0, 79.0), (-4.5, 60.0), (-4.0, 82.0)]


@pytest.mark.parametrize('order', [RISING, RISING[::-1], RISING[2:] + RISING[:2]])
def test_stable_amplitude_stops_at_the_first_failure_in_any_order(order):
    assert loop.stable_amplitude(sweep(order)) == -5.0


@pytest.mark.parametrize('figure, expected', [(67.99, -6.0), (68.0, -5.5)])
def test_stable_amplitude_just_past_68_db(figure, expected):
    results = sweep([(-6.0, 75.0), (-5.5, figure), (-5.0, 40.0)])
    assert loop.stable_amplitude(results) == expected


def test_diverged_run_is_not_stable_whatever_its_figure():
    results = sweep([(-6.0, 75.0), (-5.0, 75.0)])
    results[-5.5] = (90.0, True)
    assert loop.stable_amplitude(results) == -6.0


def test_whole_sweep_stable_reaches_0_dbfs():
    assert loop.stable_amplitude(sweep([(step / 2, 70.0) for step in range(-12, 1)])) == 0.0


@pytest.mark.parametrize('order', [[(-8.0, 75.0), (-7.0, 60.0), (-6.0, 50.0)],
                                   [(-6.0, 50.0), (-7.0, 60.0), (-8.0, 75.0)]])
def test_failing_minus_6_dbfs_looks_below(order):
    assert loop.stable_amplitude(sweep(order)) == -8.0


def test_nothing_stable_gives_a_figure_below_the_floor():
    assert loop.stable_amplitude(sweep([(-6.0, 10.0), (-7.0, 12.0)])) == -30.5


def test_sweep_without_minus_6_dbfs_fails():
    with pytest.raises(ValueError, match='-6 dBFS'):
        loop.stable_amplitude(sweep([(-5.0, 80.0)]))


RULE = [(phase, signal_bin) for phase in loop.STABLE_PHASES_DEG for signal_bin in loop.STABLE_BINS]


def rule_sweeps(special=None, figures=None):
    """Every sweep of the rule stable to -2.0 dBFS, and special with its own figures."""
    plain = sweep([(step / 2, 80.0 if step <= -4 else 50.0) for step in range(-12, 1)])
    return {key: (sweep(figures) if key == special else dict(plain)) for key in RULE}


@pytest.mark.parametrize('special', [RULE[0], RULE[-1]])
@pytest.mark.parametrize('reverse', [False, True])
def test_least_stable_takes_the_least_sweep_in_either_order(special, reverse):
    sweeps = rule_sweeps(special, [(-6.0, 80.0), (-5.5, 80.0), (-5.0, 80.0), (-4.5, 80.0), (-4.0, 60.0)])
    if reverse:
        sweeps = dict(reversed(list(sweeps.items())))
    assert loop.least_stable(sweeps) == -4.5


@pytest.mark.parametrize('figure, expected', [(67.99, -6.0), (68.0, -2.0)])
def test_least_stable_just_past_68_db(figure, expected):
    figures = [(step / 2, 80.0 if step <= -4 else 50.0) for step in range(-12, 1)]
    figures[1] = (-5.5, figure)
    assert loop.least_stable(rule_sweeps((90.0, 127), figures)) == expected


@pytest.mark.parametrize('missing', [(90.0, 113), (270.0, 127)])
def test_least_stable_without_a_phase_or_bin_fails(missing):
    sweeps = rule_sweeps()
    del sweeps[missing]
    with pytest.raises(ValueError, match='start phase %g deg and bin %d' % missing):
        loop.least_stable(sweeps)


def test_least_stable_refuses_a_sweep_outside_the_rule():
    sweeps = rule_sweeps()
    sweeps[(45.0, 113)] = sweeps[(0.0, 113)]
    with pytest.raises(ValueError, match='not part of the rule'):
        loop.least_stable(sweeps)


@pytest.mark.parametrize('results, message', [
    ({-6.0: (math.nan, False), -5.5: (80.0, False)}, 'not a number'),
    ({-6.0: (80.0, False), -5.75: (80.0, False)}, '0.5 dB grid'),
])
def test_garbled_sweep_fails(results, message):
    with pytest.raises(ValueError, match=message):
        loop.stable_amplitude(results)


def fake_results(runs, unstable=None, from_dbfs=-4.0):
    """Results at 80 dB, and 50 dB from from_dbfs up for the runs at the
    (start phase, bin) pair unstable."""
    return [loop.Result(None, None, False,
                        50.0 if ((run.start_phase_deg, run.signal_bin) == unstable
                                 and run.amplitude_dbfs >= from_dbfs) else 80.0)
            for run in runs]


def test_sweep_runs_cover_the_rule_and_start_at_minus_6_dbfs():
    runs = loop.sweep_runs(loop.Run(reference(), noise_rms=1e-5))
    assert len(runs) == len(RULE) * len(loop.SWEEP_DBFS)
    assert {(run.start_phase_deg, run.signal_bin, run.amplitude_dbfs) for run in runs} == {
        key + (amplitude,) for key in RULE for amplitude in loop.SWEEP_DBFS}
    assert (runs[0].amplitude_dbfs, runs[0].start_phase_deg, runs[0].signal_bin) == (-6.0, 0.0, 113)
    assert all(run.noise_rms == 1e-5 for run in runs)


@pytest.mark.parametrize('unstable', [RULE[0], RULE[-1]])
def test_stable_dbfs_takes_the_least_over_runs(unstable):
    runs = loop.sweep_runs(loop.Run(reference()))
    results = fake_results(runs, unstable)
    assert loop.stable_dbfs(runs, results) == -4.5
    assert loop.stable_dbfs(runs[::-1], results[::-1]) == -4.5


def test_stable_dbfs_refuses_a_missing_run_or_a_repeated_one():
    runs = loop.sweep_runs(loop.Run(reference()))
    results = fake_results(runs)
    with pytest.raises(ValueError, match='runs but'):
        loop.stable_dbfs(runs, results[:-1])
    with pytest.raises(ValueError, match='two runs'):
        loop.stable_dbfs(runs + runs[:1], results + results[:1])
    with pytest.raises(ValueError, match='must hold -6 dBFS'):
        loop.stable_dbfs(runs[1:], results[1:])


def test_cli_sweep_takes_the_least_over_phases_and_bins(monkeypatch, capsys):
    monkeypatch.setattr(loop, 'simulate', lambda runs, **options: fake_results(runs, (180.0, 127)))
    assert loop.main([str(CASES / 'minimal.toml'), '--sweep']) == 0
    assert 'stable_dbfs = -4.5' in capsys.readouterr().out


def test_start_phase_moves_the_input_in_degrees():
    runs = [loop.Run(reference(), amplitude_dbfs=-1.0, signal_bin=7, start_phase_deg=phase)
            for phase in (0.0, 360.0, 90.0)]
    zero, turn, quarter = [result.codes[:256] for result in loop.simulate(runs, record=2048, stop=256)]
    assert np.array_equal(zero, turn)
    assert not np.array_equal(zero[:16], quarter[:16])


def test_dwa_rotates_by_the_code():
    codes = np.array([3, 5, 2])
    pointers = np.array([0, 3, 1])
    bits = loop.selection(codes, pointers, np.array([True, True, True]))
    assert bits[0].tolist() == [True, True, True, False, False, False, False]
    assert bits[1].tolist() == [True, False, False, True, True, True, True]
    assert bits[2].tolist() == [False, True, True, False, False, False, False]


def test_plain_code_is_a_thermometer():
    bits = loop.selection(np.array([0, 4, 7]), np.zeros(3, dtype=int), None)
    assert bits.sum(axis=1).tolist() == [0, 4, 7]
    assert bits[1].tolist() == [True] * 4 + [False] * 3


def reference(**options):
    return study.ideal_loop(3.2, **options)


def test_diverging_loop_returns_a_figure():
    results = loop.simulate([loop.Run(reference(rc=0.6), amplitude_dbfs=-1.0, signal_bin=7)],
                            settle=64, record=2048)
    assert results[0].diverged
    assert math.isfinite(results[0].sndr_db)
    assert results[0].sndr_db < 20


def test_clipped_states_stay_at_the_clip():
    clip = 0.3
    result = loop.simulate([loop.Run(reference(rc=0.6, clips=(clip,) * 3), amplitude_dbfs=-1.0,
                                     signal_bin=7)], settle=64, record=2048)[0]
    assert np.all(result.peaks <= clip + 1e-12)
    assert np.any(result.peaks == pytest.approx(clip))


def test_finite_gain_integrator_has_the_op_amp_gain_at_dc():
    single = loop.Loop(a1=1.0, c2=0.0, c3=0.0, f2=0.0, k1=0.0, kd=0.0,
                       gains=(100.0, math.inf, math.inf), bandwidths=(10.0, math.inf, math.inf))
    system, drive = loop.continuous_system(single)
    names = loop.state_names(single)
    first = [names.index('x0'), names.index('q0')]
    steady = np.linalg.solve(system[np.ix_(first, first)], -drive[first, loop.INPUTS.index('u')])
    # the first DAC's resistor, at zero, halves the gain from the input
    assert steady[0] == pytest.approx(50.0)


def test_strong_op_amps_leave_the_loop_response_and_weak_ones_cost_sndr():
    from system import design
    ideal = design.loop_response(reference())
    strong = design.loop_response(reference(gains=(1e5,) * 3, bandwidths=(1e3,) * 3))
    assert np.max(np.abs(strong[1:8] / ideal[1:8] - 1)) < 5e-3
    weak = reference(gains=(10.0, math.inf, math.inf), bandwidths=(100.0, math.inf, math.inf))
    figures = [loop.simulate([loop.Run(design, signal_bin=7)], settle=64, record=2048)[0].sndr_db
               for design in (reference(), weak)]
    assert figures[1] < figures[0] - 5


def test_gain_without_bandwidth_is_refused():
    with pytest.raises(ValueError, match='integrator 2'):
        loop.continuous_system(reference(gains=(math.inf, 1e3, math.inf)))


def test_batch_of_two_duty_cycles_is_refused():
    with pytest.raises(ValueError, match='duty'):
        loop.simulate([loop.Run(reference()), loop.Run(reference(duty=0.4375))], record=2048)


def run_cli(*arguments):
    return subprocess.run([sys.executable, '-m', 'system.loop', *arguments], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize('name, message', [
    ('absent.toml', 'cannot read'),
    ('garbled.toml', 'not valid TOML'),
    ('missing_g.toml', 'coefficients.g'),
    ('nan_lag.toml', 'lags.dac1'),
])
def test_cli_refuses_bad_coefficient_files(name, message):
    result = run_cli(str(CASES / name))
    assert result.returncode == 1
    assert message in result.stderr
    assert 'sndr_db' not in result.stdout


def test_cli_refuses_an_unknown_corner():
    result = run_cli(str(CASES / 'minimal.toml'), '--corner', 'nokit')
    assert result.returncode == 1
    assert 'unknown corner' in result.stderr


def test_coefficient_file_reads_back_at_each_corner():
    tt, noise = loop.read_coefficients(CASES / 'minimal.toml', 'tt')
    ss, _ = loop.read_coefficients(CASES / 'minimal.toml', 'ss')
    assert (tt.rc, ss.rc, tt.g, tt.dac3a) == (1.0, 1.3, 0.22, 2.85)
    assert dict(tt.lags) == {'dac1': 0.02, 'dac3b': 0.04}
    assert tt.clips == pytest.approx((1 / 1.8,) * 3)
    assert noise == pytest.approx(47.6e-6 / 1.8)


def test_committed_coefficients_read_at_every_corner():
    figures = [loop.read_coefficients(COEFFICIENTS, corner)[0].rc for corner in loop.CORNERS]
    assert figures[0] == pytest.approx(1.0)
    assert figures[1] > 1.25 and figures[2] < 0.8


def test_a_run_draws_the_same_noise_in_any_batch():
    def run(seed):
        return loop.Run(reference(), noise_rms=3e-5, seed=seed, signal_bin=7)
    alone = loop.simulate([run(5)], settle=64, record=2048)[0]
    paired = loop.simulate([run(9), run(5)], settle=64, record=2048)[1]
    assert alone.sndr_db == paired.sndr_db
