import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / 'benches' / 'mirror_ratio_post.py'
CASES = ROOT / 'tests' / 'cases' / 'mirror_ratio'


def post(log):
    return subprocess.run([sys.executable, str(POST), str(log)], capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize('case, figure', [
    ('good', '0.30000'),
    ('swapped', '0.30000'),
    ('negative', '-0.60000'),
    ('negative_swapped', '-0.60000'),
    ('past_limit', '0.50001'),
])
def test_worst_error_keeps_its_sign(case, figure):
    result = post(CASES / (case + '.txt'))
    assert result.returncode == 0, result.stderr
    assert result.stdout == 'error_pct = %s\n' % figure


@pytest.mark.parametrize('case, message', [
    ('garbled', 'error_out2_pct is not a number'),
    ('missing_output', 'outputs out1 in the log'),
    ('extra_output', 'outputs out1, out2, out3 in the log'),
    ('duplicate', 'appears more than once'),
    ('nan', 'not a finite number'),
])
def test_bad_log_fails(case, message):
    result = post(CASES / (case + '.txt'))
    assert result.returncode == 1
    assert result.stdout == ''
    assert message in result.stderr


def test_missing_log_fails(tmp_path):
    result = post(tmp_path / 'run.log')
    assert result.returncode == 1
    assert 'log not found' in result.stderr


def test_log_without_figures_fails(tmp_path):
    log = tmp_path / 'run.log'
    log.write_text('ngspice ran and printed nothing\n')
    result = post(log)
    assert result.returncode == 1
    assert 'no figure matches' in result.stderr
