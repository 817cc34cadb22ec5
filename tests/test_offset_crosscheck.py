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


def shifted(text):
    # the comparator's INP sits 5 mV above the bench's INP
    pattern = re.compile(r'^Xdut\s+inp\s+(.*comparator)\s*$', re.M | re.I)
    replacement = 'Xdut inpshift \\1\nVshift inpshift inp %gm' % SHIFT_MV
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


def offset_zero(process):
    output, _ = process.communicate(timeout=600)
    assert process.returncode == 0, output[-2000:]
    found = re.findall(r'^offset_zero_mv = (\S+)\s*$', output, re.M)
    assert len(found) == 1, output[-2000:]
    return float(found[0])


@pytest.mark.sim
def test_input_shift_moves_flip_point(tmp_path):
    assert shutil.which('ngspice'), 'ngspice not found'
    base = runnable(BENCH.read_text(), netlist())
    plain = start(tmp_path / 'plain', base)
    moved = start(tmp_path / 'shifted', shifted(base))
    reference = offset_zero(plain)
    shifted_offset = offset_zero(moved)
    assert shifted_offset - reference == pytest.approx(-SHIFT_MV, abs=0.3)
