import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / 'benches' / 'string_ratio_post.py'
CASES = ROOT / 'tests' / 'cases' / 'string_ratio'
COUNTS = {'r4': 4, 'r8': 8, 'r12': 12}


def run_post(*arguments, environment=None):
    return subprocess.run([sys.executable, str(POST), *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def write_log(folder, per_unit):
    path = folder / 'run.log'
    lines = ['ohms_%s = %.12e' % (name, COUNTS[name] * per_unit[name]) for name in COUNTS]
    path.write_text('No. of Data Rows : 1\n' + '\n'.join(lines) + '\n')
    return path


def expected(per_unit):
    mean = sum(COUNTS[name] * per_unit[name] for name in COUNTS) / sum(COUNTS.values())
    errors = [(per_unit[name] / mean - 1) * 1e6 for name in COUNTS]
    return max(errors, key=abs)


def picked(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith('error_ppm')]
    assert len(lines) == 1, result.stdout
    return float(lines[0].split('=')[1])


@pytest.mark.parametrize('r4, r8, r12', [
    (62550.0, 62500.0, 62490.0),
    (62490.0, 62500.0, 62550.0),
    (62450.0, 62500.0, 62510.0),
    (62510.0, 62500.0, 62450.0),
    (62500.0, 62560.0, 62500.0),
    (62500.0, 62440.0, 62500.0),
])
def test_worst_pick(tmp_path, r4, r8, r12):
    per_unit = {'r4': r4, 'r8': r8, 'r12': r12}
    log = write_log(tmp_path, per_unit)
    worst = picked(run_post(str(log)))
    assert worst == pytest.approx(expected(per_unit), abs=0.05)
    assert worst * expected(per_unit) > 0


def test_equal_strings(tmp_path):
    log = write_log(tmp_path, {'r4': 62500.0, 'r8': 62500.0, 'r12': 62500.0})
    assert picked(run_post(str(log))) == pytest.approx(0.0, abs=0.05)


def test_signoff_folder(tmp_path):
    per_unit = {'r4': 62500.0, 'r8': 62520.0, 'r12': 62500.0}
    write_log(tmp_path, per_unit)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert picked(run_post(environment=environment)) == pytest.approx(expected(per_unit), abs=0.05)


def test_case_file():
    assert picked(run_post(str(CASES / 'good.txt'))) == pytest.approx(150.1, abs=0.05)


def test_past_limit_is_printed():
    # the post script prints the figure; signoff judges it against the row
    assert picked(run_post(str(CASES / 'past_limit.txt'))) == pytest.approx(1000.5, abs=0.05)


def test_missing_log(tmp_path):
    result = run_post(str(tmp_path / 'run.log'))
    assert result.returncode != 0
    assert 'not found' in result.stderr
    assert 'error_ppm' not in result.stdout


def test_missing_signoff_folder(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / 'absent'))
    result = run_post(environment=environment)
    assert result.returncode != 0
    assert 'error_ppm' not in result.stdout


def test_no_signoff_folder():
    environment = {key: value for key, value in os.environ.items() if key != 'SIGNOFF_DIR'}
    result = run_post(environment=environment)
    assert result.returncode != 0
    assert 'SIGNOFF_DIR' in result.stderr


@pytest.mark.parametrize('case, message', [
    ('missing.txt', 'ohms_r12 is missing'),
    ('duplicate.txt', 'appears'),
    ('garbled.txt', 'not a number'),
])
def test_bad_case_fails(case, message):
    result = run_post(str(CASES / case))
    assert result.returncode != 0
    assert message in result.stderr
    assert 'error_ppm' not in result.stdout


@pytest.mark.parametrize('value', ['nan', '', 'inf', '-2.5e+05', '0', '2.5e+05 ohm', '1.2.3'])
def test_unparsed_or_unphysical_value_fails(tmp_path, value):
    log = write_log(tmp_path, {'r4': 62500.0, 'r8': 62500.0, 'r12': 62500.0})
    text = log.read_text().splitlines()
    text[2] = 'ohms_r8 = %s' % value
    log.write_text('\n'.join(text) + '\n')
    result = run_post(str(log))
    assert result.returncode != 0
    assert 'error_ppm' not in result.stdout
