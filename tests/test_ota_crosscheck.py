import math
import re

import pytest

import benchdecks
from system import files, kit

OTA = 'ota1'
BIAS_AMPS = 0.5e-6
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
LOW_HZ, HIGH_HZ = 20.0, 10e3
PAIR_DEVICE = 'msky130_fd_pr__pfet_01v8_lvt'


def fingers(subckt, gate):
    """Devices of a tiler subcircuit whose gate is the given port."""
    text = (benchdecks.ROOT / 'build' / 'spice' / 'nevis.spice').read_text()
    body = re.search(r'^\.subckt %s .*?^\.ends' % re.escape(subckt), text, re.M | re.S)
    assert body, 'no subcircuit %s' % subckt
    names = [line.split()[0].lower() for line in body.group(0).splitlines()
             if line.startswith('XM') and line.split()[2] == gate]
    assert names, 'no device of %s with gate %s' % (subckt, gate)
    return names


def pair_fingers():
    subckt = benchdecks.cell_of(OTA, 'Xinput')
    return fingers(subckt, 'ga'), fingers(subckt, 'gb')


def probe(name, value):
    return '@m.xdut.xinput.%s.%s[%s]' % (name, PAIR_DEVICE, value)


def miller_farads():
    counts = re.fullmatch(r'miller_w5_l5_(\d+)_(\d+)', benchdecks.cell_of(OTA, 'Xmiller'))
    assert counts and counts.group(1) == counts.group(2), benchdecks.cell_of(OTA, 'Xmiller')
    return int(counts.group(1)) * kit.capacitor_farads(5, 5)


def sources_units():
    ratios = re.fullmatch(r'sources_pmos_w2_l1_m([0-9_]+)_f2_i', benchdecks.cell_of(OTA, 'Xsources'))
    assert ratios, benchdecks.cell_of(OTA, 'Xsources')
    return [int(ratio) for ratio in ratios.group(1).split('_')]


@pytest.fixture(scope='module')
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp('bench')
    output = kit.run_deck(folder, benchdecks.bench(OTA, benchdecks.schematic(OTA)))
    return files.read_figures(output, ['gain_db', 'ugf_hz', 'supply_ua'])


@pytest.mark.sim
def test_gain_against_open_loop_dc_sweep(figures, tmp_path):
    bench = (benchdecks.ROOT / 'benches' / (OTA + '_ac.sp')).read_text()
    loads = [line for line in bench.splitlines()
             if re.match(r'^X(next|forward|inp|inn|dac)', line)]
    lines = [
        '* %s open loop, gates driven from VCM, the bench loads and its dc feedback to the strings' % OTA,
        kit.model_section('tt'),
        benchdecks.schematic(OTA),
        benchdecks.BIAS,
        'vsupply vdd 0 1.8',
        'vcm vcm 0 0.9',
        'vdrive drivep vcm 0',
        'edriven driven vcm drivep vcm 1',
        'vdiff diff 0 0',
        'einp inp vcm diff 0 0.5',
        'einn inn vcm diff 0 -0.5',
        'xbias ibias vdd vdd vdd 0 bias',
        'xdut inp inn outp outn vcm ibias vdd 0 %s' % OTA,
        'rfeedp vgp outn 5e6',
        'rfeedn vgn outp 5e6',
    ] + loads + [
        '.control',
        'dc vdiff -1m 1m 2u',
        'let slope = deriv(v(outp) - v(outn))',
        'meas dc centre find slope at=0',
        'let dc_gain_db = db(centre)',
        'print dc_gain_db',
        '.endc',
        '.end',
        '',
    ]
    assert len(loads) == 8, loads
    swept = files.read_figures(kit.run_deck(tmp_path, '\n'.join(lines)), ['dc_gain_db'])['dc_gain_db']
    print('gain at 1 Hz %.2f dB, open-loop dc slope %.2f dB' % (figures['gain_db'], swept))
    assert figures['gain_db'] == pytest.approx(swept, abs=1.0)


@pytest.mark.sim
def test_ugf_against_pair_gm_over_miller_capacitor(figures, tmp_path):
    side, _ = pair_fingers()
    control = '.control\nop\nlet gm = %s\nprint gm\n.endc' % ' + '.join(probe(name, 'gm') for name in side)
    gm = files.read_figures(kit.run_deck(tmp_path, benchdecks.bench(OTA, benchdecks.schematic(OTA), control)),
                            ['gm'])['gm']
    hand = gm / (2 * math.pi * miller_farads())
    print('ugf %.4g Hz, gm1 %.4g S over 2 pi Cc %.4g F gives %.4g Hz' % (figures['ugf_hz'], gm, miller_farads(), hand))
    assert figures['ugf_hz'] == pytest.approx(hand, rel=0.2)


@pytest.mark.sim
def test_pair_noise_against_hand_figure(tmp_path):
    side, other = pair_fingers()
    names = side + other
    first = probe(side[0], 'gm').replace('[gm]', '')
    control = '\n'.join([
        '.control',
        'op',
        'let pair_id = abs(%s)' % ' + '.join(probe(name, 'id') for name in side),
        'let pair_gm = %s' % ' + '.join(probe(name, 'gm') for name in side),
        'print pair_id pair_gm',
        'showmod %s : noia ef toxe' % first.lstrip('@'),
        'noise v(outp,outn) vtest dec 20 %g %g 1' % (LOW_HZ, HIGH_HZ),
        'setplot noise2',
    ] + ['print inoise_total.m.xdut.xinput.%s.%s' % (name, PAIR_DEVICE) for name in names] + ['.endc'])
    output = kit.run_deck(tmp_path, benchdecks.bench(OTA, benchdecks.schematic(OTA), control))
    point = files.read_figures(output, ['pair_id', 'pair_gm'])
    model = {key: files.figure_value(key, value) for key, value in
             re.findall(r'^\s*(noia|ef|toxe)\s+(\S+)\s*$', output, re.M)}
    assert sorted(model) == ['ef', 'noia', 'toxe'], model
    parts = files.read_series(output, r'inoise_total\.m\.xdut\.xinput\.(xm\d+)\.' + PAIR_DEVICE)
    assert sorted(parts) == sorted(names), parts
    simulated = math.sqrt(sum(value ** 2 for value in parts.values()))

    # weak inversion: shot noise 2 q Id and the unified flicker model's number term
    temperature = 27 + KELVIN
    thermal_voltage = BOLTZMANN * temperature / CHARGE
    slope = point['pair_id'] / (point['pair_gm'] * thermal_voltage)
    oxide = 3.9 * 8.8541878128e-12 / model['toxe']
    width = 4e-6 * len(side)
    length = 2e-6
    thermal = 2 * BOLTZMANN * temperature * slope / point['pair_gm']
    flicker = CHARGE ** 3 * model['noia'] * slope * thermal_voltage / (1e10 * oxide ** 2 * width * length)
    exponent = 1 - model['ef']
    band = (HIGH_HZ ** exponent - LOW_HZ ** exponent) / exponent
    hand = math.sqrt(2 * (thermal * (HIGH_HZ - LOW_HZ) + flicker * band))
    print('pair noise %.3f uV simulated, %.3f uV by hand (n %.2f, gm %.3g S, noia %.3g, ef %.2f)'
          % (simulated * 1e6, hand * 1e6, slope, point['pair_gm'], model['noia'], model['ef']))
    assert 1 / 1.5 <= simulated / hand <= 1.5


@pytest.mark.sim
def test_supply_against_designed_branches(figures, tmp_path):
    lines = [
        '* %s at its operating point with a source on every pin' % OTA,
        kit.model_section('tt'),
        benchdecks.schematic(OTA),
        'vsupply vdd 0 1.8',
        'vground vss 0 0',
        'vref vcm 0 0.9',
        'ibias ibias 0 %r' % BIAS_AMPS,
        'vinp outn inp 0',
        'vinn outp inn 0',
        'xdut inp inn outp outn vcm ibias vdd vss %s' % OTA,
        # unity feedback has a second state with the outputs low; start from the working one
        '.nodeset v(outp)=0.9 v(outn)=0.9',
        '.control',
        'op',
        'let supply = i(vsupply)',
        'let ground = i(vground)',
        'let reference = i(vref)',
        'let gate = i(vinp)',
        'print supply ground reference gate',
        '.endc',
        '.end',
        '',
    ]
    pins = files.read_figures(kit.run_deck(tmp_path, '\n'.join(lines)),
                              ['supply', 'ground', 'reference', 'gate'])
    designed = BIAS_AMPS * sum(sources_units()) / sources_units()[0]
    print('pins', pins, 'designed %.3g A, bench %.4g uA' % (designed, figures['supply_ua']))

    # VDD delivers, VSS takes back all but the bias input's current, which leaves by IBIAS
    assert pins['supply'] < 0 < pins['ground']
    assert -pins['supply'] - pins['ground'] == pytest.approx(BIAS_AMPS, rel=0.01)
    assert abs(pins['reference']) < 1e-9 and abs(pins['gate']) < 1e-9
    assert -pins['supply'] == pytest.approx(designed, rel=0.1)
    assert figures['supply_ua'] * 1e-6 == pytest.approx(designed, rel=0.1)
