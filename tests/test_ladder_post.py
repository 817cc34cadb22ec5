import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / 'benches' / 'ladder_post.py'


def run_post(folder, errors):
    path = folder / 'run.log'
    path.write_text(''.join('ladder_error_mv_%d = %s\n' % (k, value) for k, value in errors.items())
                    + 'ladder_ua = 0.45\n')
    return subprocess.run([sys.executable, str(POST), str(path)], capture_output=True, text=True)


def picked(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith('ladder_error_mv')]
    assert len(lines) == 1, result.stdout
    return float(lines[0].split('=')[1])


def errors(**changes):
    values = {k: 0.001 for k in range(1, 8)}
    values.update({int(key[1:]): value for key, value in changes.items()})
    return values


@pytest.mark.parametrize('changes, worst', [
    ({'k1': 1.05, 'k7': -0.4}, 1.05),
    ({'k1': -0.4, 'k7': 1.05}, 1.05),
    ({'k2': -1.05, 'k6': 0.4}, -1.05),
    ({'k2': 0.4, 'k6': -1.05}, -1.05),
])
def test_worst_difference_keeps_its_sign_in_either_order(tmp_path, changes, worst):
    assert picked(run_post(tmp_path, errors(**changes))) == pytest.approx(worst)


def test_missing_comparator_fails(tmp_path):
    values = errors()
    del values[4]
    result = run_post(tmp_path, values)
    assert result.returncode != 0 and 'comparator 4' in result.stderr


def test_garbled_figure_fails(tmp_path):
    result = run_post(tmp_path, errors(k3='0.1x'))
    assert result.returncode != 0 and result.stdout == ''


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(POST), str(tmp_path / 'none.log')], capture_output=True, text=True)
    assert result.returncode != 0 and 'not found' in result.stderr
