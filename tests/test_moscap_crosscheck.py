import os
import re
from pathlib import Path

import pytest

from system import files, gatecap, kit, lod

ROOT = Path(__file__).resolve().parent.parent
WIDTH_UM = 7.5
LENGTH_UM = 8.0
STRONG_GATE = 1.07
TAPS = 7
FREQUENCY = 1e7


def extracted(name, stress=False):
    folder = Path(os.environ.get('NEVIS_TILES_EXTRACTED', ROOT / 'build' / 'extracted'))
    path = (folder / 'stress' / name if stress else folder / name).resolve()
    assert path.is_file(), 'extracted netlist not found: %s' % path
    return path


def finger_deck(capmod):
    """One finger on the kit's own bin card, renamed so it can be used outside
    its subcircuit, with the charge model chosen."""
    path = lod.model_file(gatecap.NFET)
    card = gatecap.nfet_gate(WIDTH_UM, LENGTH_UM).card
    text = path.read_text()
    start = text.index('.model %s ' % card)
    end = text.index('.model ', start + 1)
    body = text[start:end].replace('.model %s ' % card, '.model probe ', 1)
    body = body.replace('{swx_nrds}', '500')
    assert 'capmod = 2' in body
    body = body.replace('capmod = 2', 'capmod = %d' % capmod)
    folder = kit.model_library().parent / 'continuous'
    lines = ['* one nfet_01v8 finger, capmod %d' % capmod,
             '.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1']
    lines += ['.include "%s"' % (folder / name) for name in (
        'parameters_fet_tt.spice', 'parameters_res_nom.spice', 'parameters_cap_nom.spice', 'models_global.spice')]
    lines += [body,
              'vgate gate 0 dc %g ac 1' % STRONG_GATE,
              'm1 0 gate 0 0 probe w=%g l=%g' % (WIDTH_UM, LENGTH_UM),
              '.control', 'set numdgt=12', 'ac lin 1 1e6 1e6',
              'let farads = -imag(i(vgate))/(2*pi*1e6)', 'print farads', '.endc', '.end', '']
    return '\n'.join(lines)


@pytest.mark.sim
def test_finger_oxide_figure_against_the_card_without_its_charge_centroid(tmp_path):
    gate = gatecap.nfet_gate(WIDTH_UM, LENGTH_UM)
    hand = gate.finger_farads(WIDTH_UM, LENGTH_UM)
    area = gate.oxide_farads_per_um2() * (WIDTH_UM - 2 * gate.dwc * 1e6) * (LENGTH_UM - 2 * gate.dlc * 1e6)
    centroid = hand - area * (1 - gate.centroid_ratio(STRONG_GATE, 27))
    inversion = gate.finger_farads(WIDTH_UM, LENGTH_UM, STRONG_GATE, 27)
    plain = files.read_figures(kit.run_deck(tmp_path / 'capmod1', finger_deck(1)), ['farads'])['farads']
    kit_model = files.read_figures(kit.run_deck(tmp_path / 'capmod2', finger_deck(2)), ['farads'])['farads']
    print('finger at %g V: hand %.2f fF, with the centroid %.2f fF, with the surface potential too %.2f fF, '
          'card with capmod 1 %.2f fF, as the kit has it (capmod 2) %.2f fF'
          % (STRONG_GATE, hand * 1e15, centroid * 1e15, inversion * 1e15, plain * 1e15, kit_model * 1e15))
    assert plain == pytest.approx(hand, rel=0.01)

    # capmod 2 puts the inversion charge's centroid below the surface, in series
    # with the oxide, and lowers the inversion charge by the rise of the surface
    # potential with the gate
    assert 0.85 < kit_model / hand < 0.95
    assert kit_model < centroid < hand
    assert 0.93 < kit_model / centroid < 0.97
    assert inversion == pytest.approx(kit_model, rel=0.01)


def tap_deck(quantizer, tile):
    """Every tap of the extracted quantizer at its ladder voltage, and the
    extracted tile_moscap at the middle tap's, each driven by an AC current. CLK is
    held high, so the comparators' switches are open and their hold capacitors are
    not on the taps."""
    text = quantizer.read_text()
    head = re.search(r'^\.subckt quantizer .*$', text, re.M)
    assert head, 'no .subckt quantizer line in %s' % quantizer
    taps = ' '.join('tap%d' % k for k in range(TAPS))
    text = text[:head.end()] + ' ' + taps + text[head.end():]
    lines = ['* tap capacitance of the extracted quantizer and of tile_moscap',
             kit.model_section('tt'),
             text,
             '.include "%s"' % tile,
             'Vvdd vdd 0 1.8', 'Vclk clk 0 1.8', 'Vinp inp 0 0.9', 'Vinn inn 0 0.9',
             'Xq inp inn clk vdd 0 %s vdd 0 %s quantizer' % (' '.join(['nc%d' % k for k in range(14)]), taps),
             'Xtile tiletop 0 tile_moscap',
             'Vtile tiletop 0 dc 0.9 ac 0']
    lines += ['Itap%d 0 tap%d dc 0 ac 0' % (k, k) for k in range(TAPS)]
    lines += ['.control', 'set numdgt=12', 'let omega = 2*pi*%g' % FREQUENCY]
    for k in range(TAPS):
        lines += ['alter @itap%d[acmag] = 1' % k, 'ac lin 1 %g %g' % (FREQUENCY, FREQUENCY),
                  'let tap%d_farads = imag(1/v(tap%d))/omega' % (k, k), 'print tap%d_farads' % k,
                  'alter @itap%d[acmag] = 0' % k]
    lines += ['alter @vtile[acmag] = 1', 'ac lin 1 %g %g' % (FREQUENCY, FREQUENCY),
              'let tile_farads = -imag(i(vtile))/omega', 'print tile_farads', '.endc', '.end', '']
    return '\n'.join(lines)


@pytest.mark.sim
def test_quantizer_taps_against_the_test_structure(tmp_path):
    deck = tap_deck(extracted('quantizer.spice', stress=True), extracted('tile_moscap.spice'))
    output = kit.run_deck(tmp_path, deck)
    names = ['tap%d_farads' % k for k in range(TAPS)] + ['tile_farads']
    found = files.read_figures(output, names)
    for name in names:
        print('%s = %.4f pF' % (name, found[name] * 1e12))

    # the middle tap holds the same cell at the same 0.9 V, and adds comparator
    # 4's open switches and its wiring
    assert found['tap3_farads'] == pytest.approx(found['tile_farads'], rel=0.03)
    for k in range(TAPS):
        assert found['tap%d_farads' % k] == pytest.approx(found['tile_farads'], rel=0.10)
