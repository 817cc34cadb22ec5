import os
from pathlib import Path

import pytest

from system import files, kit

ROOT = Path(__file__).resolve().parent.parent
CELL = 'tile_caparray'
PORTS = ('c1_top', 'c1_bottom', 'c2_top', 'c2_bottom', 'c3_top', 'c3_bottom',
         'c4_top', 'c4_bottom', 'dummy', 'b')
CAPACITOR = 'c1'
UNITS = 8
SIDE_UM = 10.0


def netlist():
    folder = Path(os.environ.get('NEVIS_TILES_EXTRACTED', ROOT / 'build' / 'extracted'))
    path = (folder / (CELL + '.spice')).resolve()
    assert path.is_file(), 'extracted netlist not found: %s' % path
    return path


def deck(path):
    lines = [
        '* %s of the extracted %s between its terminals' % (CAPACITOR, CELL),
        kit.model_section('tt'),
        '.include "%s"' % path,
    ]
    for port in PORTS:
        drive = 1 if port == CAPACITOR + '_top' else 0
        lines.append('V%s %s 0 dc 0 ac %d' % (port, port, drive))
    lines += [
        'Xdut %s %s' % (' '.join(PORTS), CELL),
        '.control',
        'set numdgt=12',
        'ac lin 1 1e6 1e6',
        'let farads = imag(i(v%s_bottom))/(2*pi*1e6)' % CAPACITOR,
        'print farads',
        '.endc',
        '.end',
        '',
    ]
    return '\n'.join(lines)


@pytest.mark.sim
def test_capacitor_against_unit_count(tmp_path):
    output = kit.run_deck(tmp_path, deck(netlist()))
    measured = files.read_figures(output, ['farads'])['farads']
    hand = UNITS * kit.capacitor_farads(SIDE_UM, SIDE_UM, 'nom')
    print('%s: extracted %.6e F, %d units from the hand formula %.6e F' % (CAPACITOR, measured, UNITS, hand))
    assert measured == pytest.approx(hand, rel=0.02)
