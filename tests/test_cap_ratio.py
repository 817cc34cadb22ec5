import os
import subprocess
import sys
from pathlib import Path

import pytest

import benchdecks

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / 'benches' / 'cap_ratio_post.py'
CASES = ROOT / 'tests' / 'cases' / 'cap_ratio'
COUNTS = {'c1': 8, 'c2': 8, 'c3': 16, 'c4': 32}
UNIT_FARADS = 206.045e-15
QUIET = (0.0, 0.0, 0.0, 0.0)
FIGURES = ('error_ppm', 'top_error_ppm', 'bottom_error_ppm')


def run_post(*arguments, environment=None, post=POST):
    return subprocess.run([sys.executable, str(post), *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


# errors in ppm for c1 to c4 in each view; with the count-weighted sum at
# zero the pooled capacitance per unit is exactly UNIT_FARADS, so each
# capacitor's error is the one given

def write_log(folder, terminal, top=QUIET, bottom=QUIET):
    lines = []
    for view, errors in (('terminal', terminal), ('top', top), ('bottom', bottom)):
        assert sum(count * error for count, error in zip(COUNTS.values(), errors)) == pytest.approx(0, abs=1e-6)
        for (name, count), error in zip(COUNTS.items(), errors):
            lines.append('%s_%s_farads = %.12e' % (name, view, count * UNIT_FARADS * (1 + error * 1e-6)))
    path = folder / 'run.log'
    path.write_text('\n'.join(lines) + '\n')
    return path


def figures(result):
    found = benchdecks.printed(result)
    assert sorted(found) == sorted(FIGURES), result.stdout
    return found


@pytest.mark.parametrize('terminal, worst', [
    ((300, -100, -50, -25), 300),
    ((-300, 100, 50, 25), -300),
    ((-120, 40, 80, -20), -120),
    ((40, 80, -120, 30), -120),
    ((60, -40, 100, -55), 100),
    ((-60, 40, -100, 55), -100),
])
def test_worst_capacitor(tmp_path, terminal, worst):
    found = figures(run_post(str(write_log(tmp_path, terminal))))
    assert found['error_ppm'] == pytest.approx(worst, abs=0.1)


@pytest.mark.parametrize('top, bottom', [
    ((900, -100, -200, -100), (-1200, 200, 300, 100)),
    ((-1200, 200, 300, 100), (900, -100, -200, -100)),
    ((2500, -500, -500, -250), QUIET),
    (QUIET, (-2001, 0, 500.25, 250.125)),
])
def test_terminal_views_are_printed_apart(tmp_path, top, bottom):
    found = figures(run_post(str(write_log(tmp_path, (150, -50, -25, -12.5), top, bottom))))
    assert found['error_ppm'] == pytest.approx(150, abs=0.1)
    assert found['top_error_ppm'] == pytest.approx(max(top, key=abs), abs=0.1)
    assert found['bottom_error_ppm'] == pytest.approx(max(bottom, key=abs), abs=0.1)


@pytest.mark.parametrize('terminal, worst', [
    ((2001, 0, -500.25, -250.125), 2001),
    ((-2001, 0, 500.25, 250.125), -2001),
    ((2000, 0, -500, -250), 2000),
])
def test_terminal_figure_at_the_bound(tmp_path, terminal, worst):
    found = figures(run_post(str(write_log(tmp_path, terminal))))
    assert found['error_ppm'] == pytest.approx(worst, abs=0.1)


def test_signoff_folder(tmp_path):
    write_log(tmp_path, (-120, 40, 80, -20))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert figures(run_post(environment=environment))['error_ppm'] == pytest.approx(-120, abs=0.1)


def test_case_file():
    found = figures(run_post(str(CASES / 'good.txt')))
    assert found['error_ppm'] == pytest.approx(-178.3, abs=0.05)
    assert found['top_error_ppm'] == pytest.approx(4150.0, abs=0.05)
    assert found['bottom_error_ppm'] == pytest.approx(8308.8, abs=0.05)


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


@pytest.mark.parametrize('case, message', [
    ('missing.txt', 'c3_terminal_farads is missing'),
    ('garbled.txt', 'not a number'),
])
def test_bad_case_fails(case, message):
    result = run_post(str(CASES / case))
    assert result.returncode != 0
    assert message in result.stderr
    assert 'error_ppm' not in result.stdout


@pytest.mark.parametrize('value', ['nan', '', '-inf', '0', '-1.6e-12', '1.6 pF'])
def test_unusable_value_fails(tmp_path, value):
    log = write_log(tmp_path, (300, -100, -50, -25))
    lines = ['c4_bottom_farads = ' + value if line.startswith('c4_bottom_farads') else line
             for line in log.read_text().splitlines()]
    log.write_text('\n'.join(lines) + '\n')
    result = run_post(str(log))
    assert result.returncode != 0
    assert 'error_ppm' not in result.stdout


def test_repeated_figure_fails(tmp_path):
    log = write_log(tmp_path, (300, -100, -50, -25))
    log.write_text(log.read_text() + 'c1_top_farads = 1.6e-12\n')
    result = run_post(str(log))
    assert result.returncode != 0
    assert 'appears 2 times' in result.stderr
