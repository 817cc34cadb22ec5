import re
from pathlib import Path

import pytest

from system import files, kit

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / 'benches' / 'pair_offset.sp'
SCHEMATIC = ROOT / 'blocks' / 'tiles' / 'tile_diffpair.spice'
FINGER = '@m.xdut.xpair.xm2.msky130_fd_pr__pfet_01v8_lvt'
LOAD_STEP = 0.01


def runnable(text):
    title, body = text.split('\n', 1)
    include = '.include blocks/tiles/tile_diffpair.spice'
    assert body.count(include) == 1
    body = body.replace(include, '.include %s' % SCHEMATIC)
    return '%s\n%s\n.param vdd=1.8\n%s' % (title, kit.model_section('tt'), body)


def unbalanced(text):
    # deliberate test change: load a 1 % larger than load b
    text, count = re.subn(r'^(Rloada la 0) \{rload\}$', r'\1 {rload*%g}' % (1 + LOAD_STEP), text, flags=re.M)
    assert count == 1
    return text


def operating_point(text):
    # the finger's gm and gds at zero input, in place of the sweep
    control = '.control\nset num_threads=1\nop\nlet ratio = %s[gds]/%s[gm]\necho "ratio = $&ratio"\n' \
        'let current = i(vsensea)\necho "current = $&current"\n.endc' % (FINGER, FINGER)
    text, count = re.subn(r'^\.control$.*?^\.endc$', control, text, flags=re.M | re.S)
    assert count == 1
    return text


@pytest.mark.sim
def test_one_percent_load_moves_the_offset_by_the_hand_figure(tmp_path):
    assert SCHEMATIC.is_file() and (ROOT / 'build' / 'spice' / 'nevis.spice').is_file(), 'run make first'
    text = runnable(BENCH.read_text())
    honest = files.read_figures(kit.run_deck(tmp_path / 'honest', text), ['offset_uv'])['offset_uv']
    shifted = files.read_figures(kit.run_deck(tmp_path / 'load', unbalanced(text)), ['offset_uv'])['offset_uv']
    point = files.read_figures(kit.run_deck(tmp_path / 'op', operating_point(text)), ['ratio', 'current'])

    # a larger load a lowers a's source-drain voltage by 1 % of its drop, so a
    # loses gds dV of current, and its gate must go gds dV / gm lower
    load = float(re.search(r'^\.param .*rload=(\d+)k', text, re.M).group(1)) * 1e3
    drop = LOAD_STEP * load * abs(point['current'])
    hand = -point['ratio'] * drop * 1e6
    print('offset shift %.2f uV, hand %.2f uV (gds/gm %.4g, drop %.3g mV)'
          % (shifted - honest, hand, point['ratio'], drop * 1e3))
    assert hand < 0
    assert abs((shifted - honest) - hand) < 0.1 * abs(hand)
