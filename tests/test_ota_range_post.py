import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / 'benches' / 'ota_range_post.py'
PLATEAU = 300e-6
STEP = 10e-6
GAIN = 2000.0
PLATEAUS = 120


def staircase(direction, limit, gain=GAIN, plateaus=PLATEAUS):
    """wrdata lines of an output limited by limit tanh(x / limit), ten samples a plateau."""
    lines = []
    for index in range(plateaus * 10 + 1):
        time = index * PLATEAU / 10
        level = direction * STEP * math.floor(time / PLATEAU + 1e-9)
        lines.append(' %.10e  %.10e ' % (time, limit * math.tanh(gain * level / limit)))
    return '\n'.join(lines) + '\n'


def run(folder, high=0.8, low=0.6, log=None, files=None):
    folder.mkdir(exist_ok=True)
    (folder / 'run.log').write_text(log if log is not None else
                                    'range_plateau_s = %g\nrange_step_v = %g\n' % (PLATEAU, STEP))
    contents = files if files is not None else {1: staircase(1, high), -1: staircase(-1, low)}
    for direction, text in contents.items():
        (folder / ('range_up' if direction == 1 else 'range_down')).write_text(text)
    return subprocess.run([sys.executable, str(POST), str(folder / 'run.log')],
                          capture_output=True, text=True, cwd=ROOT)


def figure(result, name):
    assert result.returncode == 0, result.stderr
    for line in result.stdout.splitlines():
        key, value = line.split('=')
        if key.strip() == name:
            return float(value)
    raise AssertionError('no %s in %r' % (name, result.stdout))


def test_range_of_a_tanh_limit(tmp_path):
    # the gain of limit tanh(x / limit) halves at limit tanh(asinh(1)), 0.7071 limit
    result = run(tmp_path)
    assert figure(result, 'range_high_mv') == pytest.approx(800 * math.tanh(math.asinh(1)), rel=0.01)
    assert figure(result, 'range_low_mv') == pytest.approx(600 * math.tanh(math.asinh(1)), rel=0.01)


@pytest.mark.parametrize('high, low', [(0.8, 0.6), (0.6, 0.8)])
def test_least_side_either_way(tmp_path, high, low):
    assert figure(run(tmp_path, high, low), 'out_range_mv') == pytest.approx(424.3, rel=0.01)


def test_gain_just_past_half_is_found_and_just_short_is_not(tmp_path):
    # a ramp whose gain falls to 0.49 of its start crosses half; one that stops at 0.51 never does
    def falling(direction, floor):
        lines, out = [], 0.0
        for index in range(PLATEAUS * 10 + 1):
            time = index * PLATEAU / 10
            steps = math.floor(time / PLATEAU + 1e-9)
            gain = GAIN * max(floor, 1 - steps / 100)
            out = sum(direction * STEP * GAIN * max(floor, 1 - k / 100) for k in range(1, steps + 1))
            lines.append(' %.10e  %.10e ' % (time, out))
        return '\n'.join(lines) + '\n'

    crossing = run(tmp_path / 'past', files={1: falling(1, 0.49), -1: falling(-1, 0.49)})
    assert crossing.returncode == 0, crossing.stderr
    short = run(tmp_path / 'short', files={1: falling(1, 0.51), -1: falling(-1, 0.51)})
    assert short.returncode == 1 and 'never halves' in short.stderr


def test_output_against_the_step_fails(tmp_path):
    result = run(tmp_path, files={1: staircase(-1, 0.8), -1: staircase(-1, 0.6)})
    assert result.returncode == 1 and 'against the test step' in result.stderr


def test_missing_waveform_fails(tmp_path):
    result = run(tmp_path, files={1: staircase(1, 0.8)})
    assert result.returncode == 1 and 'range_down' in result.stderr


def test_garbled_waveform_fails(tmp_path):
    garbled = staircase(1, 0.8).replace('e-04', 'x-04', 1)
    result = run(tmp_path, files={1: garbled, -1: staircase(-1, 0.6)})
    assert result.returncode == 1 and 'not a number' in result.stderr


def test_short_run_fails(tmp_path):
    short = staircase(1, 0.8, plateaus=20)
    result = run(tmp_path, files={1: short, -1: staircase(-1, 0.6)})
    assert result.returncode == 1 and 'never halves' in result.stderr


def test_missing_step_in_log_fails(tmp_path):
    result = run(tmp_path, log='range_plateau_s = 0.0003\n')
    assert result.returncode == 1 and 'range_step_v' in result.stderr
