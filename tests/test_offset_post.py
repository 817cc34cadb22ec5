import os
import subprocess
import sys
from pathlib import Path

import pytest

from benchdecks import printed

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / 'benches' / 'offset_post.py'
CASES = ROOT / 'tests' / 'cases' / 'offset'


def run_post(*arguments, environment=None):
    return subprocess.run([sys.executable, str(POST), *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def write_log(folder, zero, top, bottom):
    path = folder / 'run.log'
    path.write_text('offset_zero_mv = %s\noffset_top_mv = %s\noffset_bottom_mv = %s\n'
                    'tdec_ns = 2.5\n' % (zero, top, bottom))
    return path


def picked(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith('offset_mv')]
    assert len(lines) == 1, result.stdout
    return float(lines[0].split('=')[1])


@pytest.mark.parametrize('zero, top, bottom, worst', [
    (7.5, 1.25, -2.5, 7.5),
    (1.25, 7.5, -2.5, 7.5),
    (1.25, -2.5, 7.5, 7.5),
    (-9.0, 4.0, 8.5, -9.0),
    (4.0, -9.0, 8.5, -9.0),
    (4.0, 8.5, -9.0, -9.0),
])
def test_worst_pick(tmp_path, zero, top, bottom, worst):
    log = write_log(tmp_path, zero, top, bottom)
    assert picked(run_post(str(log))) == pytest.approx(worst)


def test_signoff_folder(tmp_path):
    write_log(tmp_path, 0.5, -3.25, 2.0)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert picked(run_post(environment=environment)) == pytest.approx(-3.25)


def test_case_file():
    assert picked(run_post(str(CASES / 'good.txt'))) == pytest.approx(-3.4125)


def test_missing_log(tmp_path):
    result = run_post(str(tmp_path / 'run.log'))
    assert result.returncode != 0
    assert 'not found' in result.stderr


def test_missing_signoff_folder(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / 'absent'))
    assert run_post(environment=environment).returncode != 0


@pytest.mark.parametrize('case, message', [
    ('missing.txt', 'missing'),
    ('duplicate.txt', 'appears'),
    ('garbled.txt', 'not a number'),
])
def test_bad_case_fails(case, message):
    result = run_post(str(CASES / case))
    assert result.returncode != 0
    assert message in result.stderr
    assert 'offset_mv' not in result.stdout


@pytest.mark.parametrize('value', ['nan', '', '-inf', '1.2.3', '0x', '5 mV'])
def test_unparsed_value_fails(tmp_path, value):
    log = write_log(tmp_path, 1.0, value, -2.0)
    result = run_post(str(log))
    assert result.returncode != 0
    assert 'offset_mv' not in result.stdout


def write_nominal(folder, values):
    path = folder / 'run.log'
    lines = ['offset_zero_start_mv = 0.1']
    for name, value in values.items():
        lines.append('offset_%s_mv = %s' % (name, value))
    path.write_text('\n'.join(lines + ['tdec_ns = 2.5', '']))
    return path



@pytest.mark.parametrize('low, high, worse', [
    (1.5, -0.25, 1.5),
    (-0.25, 1.5, 1.5),
    (-1.5, 0.25, -1.5),
    (0.25, -1.5, -1.5),
])
def test_nominal_worse_history(tmp_path, low, high, worse):
    for threshold in ('zero', 'top', 'bottom'):
        values = {}
        for other in ('zero', 'top', 'bottom'):
            values[other + '_low'] = 0.05
            values[other + '_high'] = -0.05
        values[threshold + '_low'] = low
        values[threshold + '_high'] = high
        figures = printed(run_post(str(write_nominal(tmp_path, values))))
        assert figures['offset_%s_mv' % threshold] == pytest.approx(worse)
        assert figures['offset_mv'] == pytest.approx(worse)
        assert figures['history_mv'] == pytest.approx(worse)
        assert len(figures) == 5


def test_nominal_case_file():
    figures = printed(run_post(str(CASES / 'nominal.txt')))
    assert figures == pytest.approx({'offset_zero_mv': -0.1465, 'offset_top_mv': 0.2045,
                                     'offset_bottom_mv': -0.205, 'offset_mv': -0.205,
                                     'history_mv': -0.205})


def test_samples_print_no_history():
    # a mismatch sample decides from the operating point alone, so it has no history figure
    result = run_post(str(CASES / 'good.txt'))
    assert result.returncode == 0, result.stderr
    assert 'history_mv' not in result.stdout


@pytest.mark.parametrize('case, message', [
    ('nominal_missing.txt', 'offset_top_high_mv is missing'),
    ('nominal_garbled.txt', 'not a number'),
    ('nominal_mixed.txt', 'beside'),
])
def test_bad_nominal_case_fails(case, message):
    result = run_post(str(CASES / case))
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ''


@pytest.mark.parametrize('value', ['nan', '', '1.2.3'])
def test_unsettled_history_fails(tmp_path, value):
    values = {'zero_low': 0.1, 'zero_high': 0.2, 'top_low': 0.1, 'top_high': value,
              'bottom_low': 0.1, 'bottom_high': 0.2}
    result = run_post(str(write_nominal(tmp_path, values)))
    assert result.returncode != 0
    assert result.stdout == ''
