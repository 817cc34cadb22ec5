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
SWING = 0.4


def plateau_index(time):
    """Plateau that a sample belongs to; each step lands just after a plateau's
    end, so the end itself still holds the settled level."""
    return max(0, math.ceil(time / PLATEAU - 1e-9) - 1)


def staircase(direction, limit, gain=GAIN, plateaus=PLATEAUS):
    """wrdata lines of an output limited by limit tanh(x / limit), ten samples a plateau."""
    lines = []
    for index in range(plateaus * 10 + 1):
        time = index * PLATEAU / 10
        level = direction * STEP * plateau_index(time)
        lines.append(' %.10e  %.10e ' % (time, limit * math.tanh(gain * level / limit)))
    return '\n'.join(lines) + '\n'


def common(direction, slope=0.0, limit=0.8, gain=GAIN, plateaus=PLATEAUS):
    """wrdata lines of an output common mode of 0.9 V plus slope times the
    differential output of staircase()."""
    lines = []
    for index in range(plateaus * 10 + 1):
        time = index * PLATEAU / 10
        level = direction * STEP * plateau_index(time)
        output = limit * math.tanh(gain * level / limit)
        lines.append(' %.10e  %.10e ' % (time, 0.9 + slope * output))
    return '\n'.join(lines) + '\n'


def run(folder, high=0.8, low=0.6, log=None, files=None, commons=None):
    folder.mkdir(exist_ok=True)
    (folder / 'run.log').write_text(log if log is not None else 'range_plateau_s = %g\nrange_step_v = %g\n'
                                    'range_swing_v = %g\n' % (PLATEAU, STEP, SWING))
    contents = files if files is not None else {1: staircase(1, high), -1: staircase(-1, low)}
    for direction, text in contents.items():
        (folder / ('range_up' if direction == 1 else 'range_down')).write_text(text)
    shifts = commons if commons is not None else {1: common(1, limit=high), -1: common(-1, limit=low)}
    for direction, text in shifts.items():
        (folder / ('cm_up' if direction == 1 else 'cm_down')).write_text(text)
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
    result = run(tmp_path, log='range_plateau_s = 0.0003\nrange_swing_v = 0.4\n')
    assert result.returncode == 1 and 'range_step_v' in result.stderr


def swing_at(limit):
    """Input level of staircase() at which the output reaches SWING."""
    return limit * math.atanh(SWING / limit) / GAIN


def test_common_shift_of_a_linear_conversion(tmp_path):
    # common mode of 0.9 V + output / 14 reads plus and minus SWING / 14 at the swing
    result = run(tmp_path, commons={1: common(1, 1 / 14, limit=0.8), -1: common(-1, 1 / 14, limit=0.6)})
    assert figure(result, 'cm_shift_high_mv') == pytest.approx(1000 * SWING / 14, rel=0.01)
    assert figure(result, 'cm_shift_low_mv') == pytest.approx(-1000 * SWING / 14, rel=0.01)


@pytest.mark.parametrize('first, second', [(1, 2), (2, 1)])
def test_common_shift_is_the_larger_side_with_its_sign(tmp_path, first, second):
    # one slope throughout raises the high side and lowers the low side
    commons = {1: common(1, first / 14, limit=0.8), -1: common(-1, second / 14, limit=0.6)}
    result = run(tmp_path, commons=commons)
    larger = max(first, second)
    sign = 1 if first > second else -1
    assert figure(result, 'cm_shift_mv') == pytest.approx(sign * 1000 * larger * SWING / 14, rel=0.01)


def bump(start, stop, height=0.05):
    """wrdata lines of a common mode of 0.9 V, raised by height from plateau start
    up to plateau stop."""
    lines = []
    for index in range(PLATEAUS * 10 + 1):
        time = index * PLATEAU / 10
        raised = start <= plateau_index(time) < stop
        lines.append(' %.10e  %.10e ' % (time, 0.9 + (height if raised else 0.0)))
    return '\n'.join(lines) + '\n'


def test_common_shift_stops_at_the_swing(tmp_path):
    # a 50 mV step of the common mode just past the swing is not read; one just before it is
    steps = int(swing_at(0.8) / STEP)
    past = run(tmp_path / 'past', commons={1: bump(steps + 2, PLATEAUS), -1: common(-1, limit=0.6)})
    assert figure(past, 'cm_shift_mv') == pytest.approx(0, abs=0.01)
    before = run(tmp_path / 'before', commons={1: bump(steps, PLATEAUS), -1: common(-1, limit=0.6)})
    assert figure(before, 'cm_shift_mv') == pytest.approx(50, abs=0.01)


def test_common_shift_is_the_largest_on_the_way(tmp_path):
    # a rise that has gone again by the swing still counts
    result = run(tmp_path, commons={1: common(1, limit=0.8), -1: bump(5, 10, -0.03)})
    assert figure(result, 'cm_shift_low_mv') == pytest.approx(-30, abs=0.01)
    assert figure(result, 'cm_shift_mv') == pytest.approx(-30, abs=0.01)


def test_swing_past_the_range_fails(tmp_path):
    # the output of 0.8 tanh never reaches a swing of 0.81 V
    log = 'range_plateau_s = %g\nrange_step_v = %g\nrange_swing_v = 0.81\n' % (PLATEAU, STEP)
    result = run(tmp_path, log=log)
    assert result.returncode == 1 and 'never reaches' in result.stderr


def test_missing_common_mode_fails(tmp_path):
    result = run(tmp_path, commons={1: common(1)})
    assert result.returncode == 1 and 'cm_down' in result.stderr


def test_garbled_common_mode_fails(tmp_path):
    garbled = common(-1, limit=0.6).replace('e-01', 'e-0l', 1)
    result = run(tmp_path, commons={1: common(1), -1: garbled})
    assert result.returncode == 1 and 'not a number' in result.stderr


def test_short_common_mode_fails(tmp_path):
    result = run(tmp_path, commons={1: common(1, plateaus=60), -1: common(-1, limit=0.6)})
    assert result.returncode == 1 and 'common-mode run ends' in result.stderr


def test_missing_swing_in_log_fails(tmp_path):
    result = run(tmp_path, log='range_plateau_s = %g\nrange_step_v = %g\n' % (PLATEAU, STEP))
    assert result.returncode == 1 and 'range_swing_v' in result.stderr
