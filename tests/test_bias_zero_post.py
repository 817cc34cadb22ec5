import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import benchdecks

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / 'benches' / 'bias_zero_post.py'
CASES = ROOT / 'tests' / 'cases' / 'bias_zero'

RELEASE = 1e-6
END = 41e-6
FLOOR = 0.025
HELD = 1e-5


def run_post(*arguments, environment=None):
    return subprocess.run([sys.executable, str(POST), *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def write_case(folder, points, release=RELEASE, floor=FLOOR):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / 'run.log').write_text('release_s = %r\nfloor_ua = %r\n' % (release, floor))
    (folder / 'unit_current').write_text(''.join(' %.10e  %.10e \n' % point for point in points))
    return folder / 'run.log'


def rise(final, start=2e-6, width=2e-6, tail=()):
    """Held current until start, a straight rise to final over width, then
    final to the end, with tail points (time, current) replacing the flat end."""
    points = [(0.0, HELD), (RELEASE, HELD), (start, HELD), (start + width, final), (10e-6, final)]
    points += sorted(tail) if tail else [(20e-6, final), (END, final)]
    return points


def crossing(final, start=2e-6, width=2e-6):
    return start + width * (0.9 * final - HELD) / (final - HELD) - RELEASE


def test_good_case():
    found = benchdecks.printed(run_post(str(CASES / 'good' / 'log.txt')))
    # 0.2 uA at 3.0 us and 0.24 uA at 3.5 us put 90 % of 0.25 uA at 3.3125 us
    assert found['start_us'] == pytest.approx(2.3125, abs=1e-4)
    assert found['iref_ua'] == pytest.approx(0.25)
    assert found['held_pa'] == pytest.approx(9.786)


def test_signoff_folder(tmp_path):
    shutil.copytree(CASES / 'good', tmp_path / 'run')
    (tmp_path / 'run' / 'log.txt').rename(tmp_path / 'run' / 'run.log')
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / 'run'))
    assert benchdecks.printed(run_post(environment=environment))['start_us'] == pytest.approx(2.3125, abs=1e-4)


@pytest.mark.parametrize('start', [1.5e-6, 20e-6, 30e-6])
def test_start_time_follows_the_rise(tmp_path, start):
    log = write_case(tmp_path, rise(0.25, start=start) if start < 10e-6 else
                     [(0.0, HELD), (RELEASE, HELD), (start, HELD), (start + 2e-6, 0.25), (END, 0.25)])
    assert benchdecks.printed(run_post(str(log)))['start_us'] == pytest.approx(crossing(0.25, start) * 1e6, abs=1e-4)


@pytest.mark.parametrize('final, started', [(FLOOR * 1.01, True), (FLOOR * 0.99, False)])
def test_floor(tmp_path, final, started):
    found = benchdecks.printed(run_post(str(write_case(tmp_path, rise(final)))))
    assert math.isnan(found['start_us']) != started
    assert found['iref_ua'] == pytest.approx(final)


@pytest.mark.parametrize('spread, started', [(0.0099, True), (0.0101, False)])
def test_steady_tail(tmp_path, spread, started):
    # the tail is the last tenth of the time after the release, from 37 us
    tail = [(20e-6, 0.25 * (1 + spread)), (37.5e-6, 0.25 * (1 + spread)), (END, 0.25)]
    found = benchdecks.printed(run_post(str(write_case(tmp_path, rise(0.25, tail=tail)))))
    assert math.isnan(found['start_us']) != started


@pytest.mark.parametrize('first, second', [(0.26, 0.24), (0.24, 0.26)])
def test_tail_spread_either_way(tmp_path, first, second):
    tail = [(38e-6, first), (39e-6, second), (END, 0.25)]
    found = benchdecks.printed(run_post(str(write_case(tmp_path, rise(0.25, tail=tail)))))
    assert math.isnan(found['start_us'])


@pytest.mark.parametrize('early, late', [(3e-6, 7e-6), (3.5e-6, 6e-6)])
def test_last_rise_through_the_level_counts(tmp_path, early, late):
    # up through the level, back below it, and up again for good
    points = [(0.0, HELD), (RELEASE, HELD), (early - 1e-6, HELD), (early, 0.25),
              (early + 0.5e-6, 0.1), (late - 1e-6, 0.1), (late, 0.25), (END, 0.25)]
    found = benchdecks.printed(run_post(str(write_case(tmp_path, points))))
    expected = late - 1e-6 + 1e-6 * (0.225 - 0.1) / (0.25 - 0.1) - RELEASE
    assert found['start_us'] == pytest.approx(expected * 1e6, abs=1e-4)


@pytest.mark.parametrize('held, fails', [(FLOOR * 0.99, False), (FLOOR, True)])
def test_held_state(tmp_path, held, fails):
    points = [(0.0, held), (RELEASE, held), (2e-6, held), (4e-6, 0.25), (END, 0.25)]
    result = run_post(str(write_case(tmp_path, points)))
    assert (result.returncode == 1) == fails
    if fails:
        assert 'was not held' in result.stderr


@pytest.mark.parametrize('release', [0.0 - 1e-9, END])
def test_release_outside_the_run_fails(tmp_path, release):
    result = run_post(str(write_case(tmp_path, rise(0.25), release=release)))
    assert result.returncode == 1 and 'outside the run' in result.stderr


def test_time_that_does_not_rise_fails(tmp_path):
    points = rise(0.25)
    points[3], points[4] = points[4], points[3]
    result = run_post(str(write_case(tmp_path, points)))
    assert result.returncode == 1 and 'time does not rise' in result.stderr


def test_garbled_waveform_fails():
    result = run_post(str(CASES / 'garbled' / 'log.txt'))
    assert result.returncode == 1 and 'not a number' in result.stderr
    assert result.stdout == ''


def test_missing_figure_fails():
    result = run_post(str(CASES / 'missing' / 'log.txt'))
    assert result.returncode == 1 and 'floor_ua is missing' in result.stderr


def test_missing_waveform_fails(tmp_path):
    shutil.copy(CASES / 'good' / 'log.txt', tmp_path / 'run.log')
    result = run_post(str(tmp_path / 'run.log'))
    assert result.returncode == 1 and 'cannot read' in result.stderr


def test_nan_in_waveform_fails(tmp_path):
    log = write_case(tmp_path, rise(0.25))
    (tmp_path / 'unit_current').write_text((tmp_path / 'unit_current').read_text().replace('2.5000000000e-01', 'nan', 1))
    result = run_post(str(log))
    assert result.returncode == 1 and 'not a finite number' in result.stderr
