import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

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
    pdk = os.environ.get('PDK_ROOT')
    assert pdk, 'PDK_ROOT is not set'
    models = Path(pdk) / 'sky130A' / 'libs.tech' / 'combined' / 'sky130.lib.spice'
    assert models.is_file(), 'models not found: %s' % models
    title, body = text.split('\n', 1)
    include = '.include blocks/comparator/comparator.spice'
    assert body.count(include) == 1
    body = body.replace(include, '.include %s' % comparator)
    return '%s\n.lib %s tt\n.param vdd=1.8\n%s' % (title, models, body)


def shifted(text, shift_mv=SHIFT_MV):
    # the comparator's INP sits shift_mv above the bench's INP
    pattern = re.compile(r'^Xdut\s+inp\s+(.*comparator)\s*$', re.M | re.I)
    replacement = 'Xdut inpshift \\1\nVshift inpshift inp %gm' % shift_mv
    text, count = pattern.subn(replacement, text)
    assert count == 1, 'Xdut line replaced %d times' % count
    return text


def clipped(text):
    # every step ends before the clock edge at 5 ns, so no latch settles
    pattern = re.compile(r'^(\s*foreach window) 30n 100n\s*$', re.M)
    text, count = pattern.subn(r'\1 3n 4n', text)
    assert count == 1, 'window line replaced %d times' % count
    return text


def start(folder, deck):
    folder.mkdir()
    (folder / 'offset.sp').write_text(deck)
    (folder / '.spiceinit').write_text('set num_threads=1\n')
    environment = dict(os.environ, OMP_NUM_THREADS='1')
    return subprocess.Popen(['ngspice', '-b', 'offset.sp'], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def offsets(process):
    output, _ = process.communicate(timeout=600)
    assert process.returncode == 0, output[-2000:]
    figures = {}
    for name in ('offset_zero_mv', 'offset_top_mv', 'offset_bottom_mv'):
        found = re.findall(r'^%s = (\S+)\s*$' % name, output, re.M)
        assert len(found) == 1, output[-2000:]
        figures[name] = float(found[0])
    return figures


def offset_zero(process):
    return offsets(process)['offset_zero_mv']


@pytest.mark.sim
def test_input_shift_moves_flip_point(tmp_path):
    assert shutil.which('ngspice'), 'ngspice not found'
    base = runnable(BENCH.read_text(), netlist())
    plain = start(tmp_path / 'plain', base)
    moved = start(tmp_path / 'shifted', shifted(base))
    reference = offset_zero(plain)
    shifted_offset = offset_zero(moved)
    assert shifted_offset - reference == pytest.approx(-SHIFT_MV, abs=0.3)


@pytest.mark.sim
def test_flip_point_past_window_edge(tmp_path):
    assert shutil.which('ngspice'), 'ngspice not found'
    base = runnable(BENCH.read_text(), netlist())
    inside = start(tmp_path / 'inside', shifted(base, 55))
    outside = start(tmp_path / 'outside', shifted(base, 65))
    inside_offset = offset_zero(inside)
    outside_offset = offset_zero(outside)
    assert inside_offset == pytest.approx(-55, abs=1)
    assert math.isnan(outside_offset)


@pytest.mark.sim
def test_unsettled_steps_void_search(tmp_path):
    assert shutil.which('ngspice'), 'ngspice not found'
    base = runnable(BENCH.read_text(), netlist())
    figures = offsets(start(tmp_path / 'clipped', clipped(base)))
    assert all(math.isnan(value) for value in figures.values()), figures
