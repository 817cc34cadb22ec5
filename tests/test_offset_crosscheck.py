import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from system import kit

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / 'benches' / 'offset.sp'
SCHEMATIC = ROOT / 'blocks' / 'comparator' / 'comparator.spice'
SHIFT_MV = 5.0


def netlist():
    chosen = os.environ.get('NEVIS_COMPARATOR_NETLIST')
    path = Path(chosen).resolve() if chosen else SCHEMATIC
    assert path.is_file(), 'comparator netlist not found: %s' % path
    return path


def runnable(text, comparator):
    models = kit.model_section('tt')
    title, body = text.split('\n', 1)
    include = '.include blocks/comparator/comparator.spice'
    assert body.count(include) == 1
    body = body.replace(include, '.include %s' % comparator)
    return '%s\n%s\n.param vdd=1.8\n%s' % (title, models, body)


def shifted(text, shift_mv=SHIFT_MV):
    # the comparator's INP sits shift_mv above the bench's INP
    pattern = re.compile(r'^Xdut\s+inp\s+(.*comparator)\s*$', re.M | re.I)
    replacement = 'Xdut inpshift \\1\nVshift inpshift inp %gm' % shift_mv
    text, count = pattern.subn(replacement, text)
    assert count == 1, 'Xdut line replaced %d times' % count
    return text


def clipped(text):
    # every step ends before its measured clock edge, so no latch settles
    replacements = [('set windows = ( 30n 100n )', 'set windows = ( 3n 4n )'),
                    ('let shortwindow = edge + 25n', 'let shortwindow = edge - 2n'),
                    ('let longwindow = edge + 95n', 'let longwindow = edge - 1n')]
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def zero_only(text):
    # the zero threshold alone, to save time
    old = 'foreach threshold 0 $level -$level'
    assert text.count(old) == 1
    return text.replace(old, 'foreach threshold 0')


def single(text):
    # the mismatch samples' path on nominal models
    old = '.csparam mismatch={MC_MM_SWITCH}'
    assert text.count(old) == 1
    return text.replace(old, '.csparam mismatch=1')


def shortened(text, sampling_ns=100):
    # the histories' sampling phase cut to sampling_ns; the search, its windows and its checks are
    # those of the full phase, in a fraction of the run time
    old = '.csparam sampling={period/2}'
    assert text.count(old) == 1
    return text.replace(old, '.csparam sampling=%gn' % sampling_ns)


def held(text, resistance, capacitance, sampling_ns):
    # INP reaches the comparator through a low pass, which keeps part of the first decision's input,
    # and the histories' sampling phase is cut to sampling_ns, so that the low pass has not settled
    text = shortened(text, sampling_ns)
    pattern = re.compile(r'^Xdut\s+inp\s+(.*comparator)\s*$', re.M | re.I)
    replacement = 'Xdut inpheld \\1\nRheld inp inpheld %g\nCheld inpheld 0 %g' % (resistance, capacitance)
    text, count = pattern.subn(replacement, text)
    assert count == 1, 'Xdut line replaced %d times' % count
    return text


def start(folder, deck):
    folder.mkdir()
    (folder / 'offset.sp').write_text(deck)
    (folder / '.spiceinit').write_text('set num_threads=1\n')
    environment = dict(os.environ, OMP_NUM_THREADS='1')
    return subprocess.Popen(['ngspice', '-b', 'offset.sp'], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish(process):
    output, _ = process.communicate(timeout=900)
    assert process.returncode == 0, output[-2000:]
    return output


def figure(output, name):
    found = re.findall(r'^%s = (\S+)\s*$' % name, output, re.M)
    assert len(found) == 1, '%s: %s' % (name, output[-2000:])
    return float(found[0])


def offsets(process):
    output = finish(process)
    return {name: figure(output, name) for name in ('offset_zero_mv', 'offset_top_mv', 'offset_bottom_mv')}


def histories(process):
    output = finish(process)
    return {history: figure(output, 'offset_zero_%s_mv' % history)
            for history in ('start', 'low', 'high')}


def base():
    assert shutil.which('ngspice'), 'ngspice not found'
    return zero_only(runnable(BENCH.read_text(), netlist()))


@pytest.fixture(scope='module')
def plain(tmp_path_factory):
    # the zero threshold's histories on the base deck, which two tests compare against
    return histories(start(tmp_path_factory.mktemp('offset') / 'plain', base()))


@pytest.mark.sim
def test_input_shift_moves_flip_point(tmp_path, plain):
    moved = start(tmp_path / 'shifted', shifted(base()))
    reference = plain
    shifted_offsets = histories(moved)
    print('zero threshold %s mV, with INP %g mV higher %s mV' % (reference, SHIFT_MV, shifted_offsets))
    for history in reference:
        assert shifted_offsets[history] - reference[history] == pytest.approx(-SHIFT_MV, abs=0.3)


# the window-edge, wrong-side and unsettled cases test the search alone, so they run the
# shortened phase
@pytest.mark.sim
def test_flip_point_past_window_edge(tmp_path):
    deck = shortened(base())
    inside = start(tmp_path / 'inside', shifted(deck, 45))
    outside = start(tmp_path / 'outside', shifted(deck, 65))
    for value in histories(inside).values():
        assert value == pytest.approx(-45, abs=1)
    for value in histories(outside).values():
        assert math.isnan(value)


@pytest.mark.sim
def test_first_decision_on_wrong_side(tmp_path):
    # 55 mV of offset turns the first decision meant below the zero threshold over
    figures = histories(start(tmp_path / 'turned', shifted(shortened(base()), 55)))
    assert math.isnan(figures['low'])
    assert figures['start'] == pytest.approx(-55, abs=1)
    assert figures['high'] == pytest.approx(-55, abs=1)


@pytest.mark.sim
def test_unsettled_steps_void_search(tmp_path):
    # the search alone again, on the shortened phase
    deck = shortened(runnable(BENCH.read_text(), netlist()))
    output = finish(start(tmp_path / 'clipped', clipped(deck)))
    for threshold in ('zero', 'top', 'bottom'):
        for history in ('start', 'low', 'high'):
            assert math.isnan(figure(output, 'offset_%s_%s_mv' % (threshold, history)))


@pytest.mark.sim
def test_samples_decide_once(tmp_path, plain):
    sample = start(tmp_path / 'sample', single(base()))
    reference = plain['start']
    output = finish(sample)
    assert figure(output, 'offset_zero_mv') == reference
    assert not re.search(r'^(offset_\w+_(start|low|high)_mv|tdec_ns|charge_fc) =', output, re.M)


# listed miss nevis:test:held_input_split in signoff/pending
@pytest.mark.sim
@pytest.mark.xfail(strict=True, reason='nevis:test:held_input_split in signoff/pending')
def test_held_input_remembers_first_decision(tmp_path):
    # With 50 ns on INP alone and a sampling phase of 100 ns, the held input keeps k of the step
    # from the prior input (threshold -+ 50 mV) to the step's level, so the flip point moves by
    # -+ 50 mV x (k/2)/(1 - k/2) after a decision below or above. The latch samples somewhere
    # between its clock edge, 100 ns after the step, and its output crossing, tdec later.
    output = finish(start(tmp_path / 'held', held(base(), 5e3, 10e-12, 100)))
    figures = {history: figure(output, 'offset_zero_%s_mv' % history) for history in ('start', 'low', 'high')}
    delay = figure(output, 'tdec_ns')
    bounds = []
    for elapsed in (100 + delay, 100):
        remaining = math.exp(-elapsed / 50)
        bounds.append(50 * (remaining / 2) / (1 - remaining / 2))
    print('held input: %s mV, hand figures %.2f to %.2f mV' % (figures, bounds[0], bounds[1]))

    # Half the split between low and high leaves out the low pass's own kickback offset, which
    # history start shows as well. Two flip points, each on its bisection's 0.06 mV grid.
    split = (figures['low'] - figures['high']) / 2
    assert bounds[0] - 0.06 <= split <= bounds[1] + 0.06
