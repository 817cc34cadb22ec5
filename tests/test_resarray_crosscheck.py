import os
import re
import shutil
from pathlib import Path

import pytest

from system import files, kit

ROOT = Path(__file__).resolve().parent.parent
CELL = 'tile_resarray'
STRING = 'r12'
UNITS = 12


def netlist():
    folder = Path(os.environ.get('NEVIS_TILES_EXTRACTED', ROOT / 'build' / 'extracted'))
    path = folder.resolve() / (CELL + '.spice')
    assert path.is_file(), 'extracted netlist not found: %s' % path
    return path


def ports(text):
    found = re.findall(r'^\.subckt\s+%s\s+(.*)$' % CELL, text, re.M | re.I)
    assert len(found) == 1, 'no single .subckt %s line' % CELL
    return found[0].split()


def deck(path, names):
    assert STRING + '_a' in names and STRING + '_b' in names, 'ports: %s' % names

    # the string from +25 mV per unit to the same below the body, everything else at 0 V
    nets = [{STRING + '_a': 'top', STRING + '_b': 'bottom'}.get(name, '0') for name in names]
    half = 0.025 * UNITS / 2
    return '\n'.join([
        '* %s string of the extracted %s at tt' % (STRING, CELL),
        kit.model_section('tt'),
        '.include "%s"' % path,
        'vtop top 0 dc %r' % half,
        'vbottom bottom 0 dc %r' % -half,
        'xdut %s %s' % (' '.join(nets), CELL),
        '.control',
        'set numdgt=12',
        'op',
        'let ohms = (v(top) - v(bottom)) / (0 - i(vtop))',
        'print ohms',
        '.endc',
        '.end',
        '',
    ])


@pytest.mark.sim
def test_string_against_hand_figure(tmp_path):
    assert shutil.which('ngspice'), 'ngspice not found'
    path = netlist()
    output = kit.run_deck(tmp_path, deck(path, ports(path.read_text())))
    measured = files.read_figures(output, ['ohms'])['ohms']
    hand = UNITS * kit.resistor_ohms(8.5, 0.35, 'nom')
    print('%s of %s: extracted %.1f ohm, hand %.1f ohm, %+.3f %%'
          % (STRING, CELL, measured, hand, (measured / hand - 1) * 100))
    assert measured == pytest.approx(hand, rel=0.02)
