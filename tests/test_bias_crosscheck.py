import math
import re
import shutil

import pytest

import benchdecks
from system import files, kit

ROOT = benchdecks.ROOT
SCHEMATIC = ROOT / 'blocks' / 'bias' / 'bias.spice'
CASES = ROOT / 'tests' / 'cases' / 'bias'

# kT/q at 27 C
THERMAL_VOLTS = 1.380649e-23 * 300.15 / 1.602176634e-19

# source-bulk step for the body effect, about the drop across the resistor
BODY_STEP = 0.1

RESISTOR = re.compile(r'^X\S*\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po_(\w+)\s+(.*)$', re.M)
NFET = re.compile(r'^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__nfet_01v8\s+(.*)$', re.M)


def parameter(text, name):
    found = re.findall(r'(?:^|\s)%s=(\S+)' % name, text)
    if len(found) != 1:
        raise ValueError('no single %s= in %r' % (name, text))
    return float(found[0])


def resistor_string(text, start, end):
    """(width, length) in um of each unit on the one series path from start
    to end; units with both ends on one net are dummies."""
    units = []
    for one, two, width, rest in RESISTOR.findall(text):
        if one != two:
            units.append((one, two, float(width.replace('p', '.')), parameter(rest, 'l')))
    path = []
    node = start
    used = set()
    while node != end:
        leaving = [index for index, unit in enumerate(units) if node in unit[:2] and index not in used]
        if len(leaving) != 1:
            raise ValueError('%d units leave %s, so no single string runs from %s to %s'
                             % (len(leaving), node, start, end))
        index = leaving[0]
        used.add(index)
        one, two, width, length = units[index]
        path.append((width, length))
        node = two if node == one else one
    return path


def width_ratio(text, gate, wide, unit):
    """Total width of the fingers on gate between the nets of wide, over the
    total width of those between the nets of unit."""
    totals = {}
    for drain, finger, source, rest in NFET.findall(text):
        if finger != gate:
            continue
        for name, nets in (('wide', wide), ('unit', unit)):
            if {drain, source} == set(nets):
                totals[name] = totals.get(name, 0.0) + parameter(rest, 'w')
    if 'wide' not in totals or 'unit' not in totals:
        raise ValueError('no fingers on %s between %s and %s' % (gate, wide, unit))
    return totals['wide'] / totals['unit']


def test_string_follows_the_series_path():
    text = (CASES / 'string.spice').read_text()
    assert resistor_string(text, 'top', 'VSS') == [(0.35, 8.5)] * 3


@pytest.mark.parametrize('case, message', [
    ('branched', '2 units leave n1'),
    ('open', '0 units leave n2'),
])
def test_string_that_is_no_single_path_fails(case, message):
    with pytest.raises(ValueError, match=message):
        resistor_string((CASES / (case + '.spice')).read_text(), 'top', 'VSS')


def test_string_unit_without_length_fails():
    with pytest.raises(ValueError, match='no single l='):
        resistor_string((CASES / 'garbled.spice').read_text(), 'top', 'VSS')


def test_width_ratio_counts_fingers_either_way_round():
    text = (CASES / 'widths.spice').read_text()
    assert width_ratio(text, 'ngate', ('pgate', 'rtop'), ('ngate', 'VSS')) == pytest.approx(3.0)
    assert width_ratio(text, 'ngate', ('ngate', 'VSS'), ('pgate', 'rtop')) == pytest.approx(1 / 3.0)


def test_width_ratio_without_fingers_fails():
    with pytest.raises(ValueError, match='no fingers on cascode'):
        width_ratio((CASES / 'widths.spice').read_text(), 'cascode', ('pgate', 'rtop'), ('ngate', 'VSS'))


def bench_deck(path):
    title, body = benchdecks.bias_bench('bias_startup', path)

    # the VSS pin sensed as the VDD pin is, current out of the cell positive
    dut = 'Xdut ib1 ib2 ib3 vddbias 0 bias'
    assert body.count(dut) == 1
    body = body.replace(dut, 'Xdut ib1 ib2 ib3 vddbias vssbias bias\nVground vssbias 0 0')
    assert body.count('.endc') == 1
    body = body.replace('.endc', '\n'.join([
        'meas tran ground find i(vground) at=12m',
        'let groundua = ground*1e6',
        'echo "ground_ua = $&groundua"',
        '.endc']))
    return '%s\n%s' % (title, body)


def unit_device():
    found = re.findall(r'^Xunit\s+ngate\s+ngate\s+VSS\s+VSS\s+sky130_fd_pr__nfet_01v8\s+(.*)$',
                       SCHEMATIC.read_text(), re.M)
    assert len(found) == 1, 'no single diode-connected unit device in %s' % SCHEMATIC
    return {name: parameter(found[0], name) for name in ('w', 'l', 'm')}


def device_deck(size, current, ratio):
    # gate voltages of the unit device at the unit current and at the wide
    # device's current density, then the latter with its source lifted
    return '\n'.join([
        '* unit device of the bias at tt',
        kit.model_section('tt'),
        'vdrain drain 0 dc 0.5',
        'vgate gate 0 dc 0.4',
        'vsource source 0 dc 0',
        'xunit drain gate source 0 sky130_fd_pr__nfet_01v8 w=%r l=%r m=%d' % (size['w'], size['l'], size['m']),
        '.control',
        'set numdgt=12',
        'dc vgate 0.1 1.0 0.0002',
        'meas dc vunit find v(gate) when i(vdrain)=%r' % -current,
        'meas dc vwide find v(gate) when i(vdrain)=%r' % (-current / ratio),
        'alter vsource dc = %r' % BODY_STEP,
        'alter vdrain dc = %r' % (0.5 + BODY_STEP),
        'dc vgate 0.1 1.1 0.0002',
        'meas dc vlifted find v(gate) when i(vdrain)=%r' % (-current / ratio),
        '.endc',
        '.end',
        '',
    ])


@pytest.fixture(scope='module')
def bench(tmp_path_factory):
    assert shutil.which('ngspice'), 'ngspice not found'
    path = benchdecks.extracted('bias')
    output = kit.run_deck(tmp_path_factory.mktemp('bias_startup'), bench_deck(path))
    figures = files.read_figures(output, ['iref_ua', 'supply_ua', 'ib1_ua', 'ib2_ua', 'ib3_ua', 'ground_ua'])
    return path, figures


@pytest.mark.sim
def test_unit_current_against_beta_multiplier(bench, tmp_path):
    path, figures = bench
    text = path.read_text()
    current = figures['iref_ua'] * 1e-6
    ratio = width_ratio(text, 'ngate', ('pgate', 'rtop'), ('ngate', 'VSS'))
    ohms = sum(kit.resistor_ohms(length, width, 'nom') for width, length in resistor_string(text, 'rtop', 'VSS'))

    output = kit.run_deck(tmp_path, device_deck(unit_device(), current, ratio))
    volts = files.read_figures(output, ['vunit', 'vwide', 'vlifted'])
    slope = (volts['vunit'] - volts['vwide']) / (THERMAL_VOLTS * math.log(ratio))
    body = (volts['vlifted'] - BODY_STEP - volts['vwide']) / BODY_STEP

    # the wide device's source sits above the substrate, so its threshold rises by body times the drop
    plain = slope * THERMAL_VOLTS * math.log(ratio) / ohms
    hand = plain / (1 + body)
    print('K %.3f, R %.0f ohm, n %.4f, body %.4f: unit current %.4f uA, hand %.4f uA (%+.2f %%), '
          'n Ut ln(K) / R alone %.4f uA (%+.2f %%)'
          % (ratio, ohms, slope, body, current * 1e6, hand * 1e6, (current / hand - 1) * 100,
             plain * 1e6, (current / plain - 1) * 100))
    assert current == pytest.approx(hand, rel=0.10)


@pytest.mark.sim
def test_supply_against_branch_currents(bench):
    _, figures = bench

    # every branch of the core is a copy from the p mirror; the start-up carries none once running
    found = re.findall(r'^Xpmirror\s.*_m([0-9]+(?:_[0-9]+)+)_f[0-9]+\S*\s*$', SCHEMATIC.read_text(), re.M)
    assert len(found) == 1, 'no single p mirror in %s' % SCHEMATIC
    ratios = [int(ratio) for ratio in found[0].split('_')]
    branches = sum(ratios) / ratios[0]
    designed = branches * figures['iref_ua']
    outputs = figures['ib1_ua'] + figures['ib2_ua'] + figures['ib3_ua']
    print('VDD pin %.4f uA, %g branches of %.4f uA = %.4f uA (%+.2f %%), VSS pin %.4f uA, outputs %.4f uA'
          % (figures['supply_ua'], branches, figures['iref_ua'], designed,
             (figures['supply_ua'] / designed - 1) * 100, figures['ground_ua'], outputs))

    # current flows into VDD and the outputs and leaves by VSS
    assert figures['supply_ua'] > 0
    assert outputs > 0
    assert figures['ground_ua'] == pytest.approx(figures['supply_ua'] + outputs, rel=1e-3)
    assert figures['supply_ua'] == pytest.approx(designed, rel=0.10)
