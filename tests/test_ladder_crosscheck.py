import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from system import kit

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / 'build' / 'extracted' / 'stress' / 'quantizer.spice'
VREF = 1.8
TAPS = ['tap%d' % j for j in range(7)]
RESISTOR = re.compile(r'^X\S*\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po_0p35\s.*\bl=(\S+)', re.I)


def resistors(text):
    """(node, node, ohms) of every res_xhigh_po unit with two different ends."""
    found = []
    for line in text.splitlines():
        match = RESISTOR.match(line)
        if match and match.group(1) != match.group(2):
            found.append((match.group(1), match.group(2), kit.resistor_ohms(float(match.group(3)))))
    return found


def divider(units, fixed):
    """Node voltages of a resistor network with some nodes held."""
    nodes = sorted({node for a, b, _ in units for node in (a, b)} - set(fixed))
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    current = np.zeros(len(nodes))
    for a, b, ohms in units:
        conductance = 1 / ohms
        for here, there in ((a, b), (b, a)):
            if here not in index:
                continue
            matrix[index[here], index[here]] += conductance
            if there in index:
                matrix[index[here], index[there]] -= conductance
            else:
                current[index[here]] += conductance * fixed[there]
    return dict(zip(nodes, np.linalg.solve(matrix, current)))


def test_divider_of_two_units_by_hand():
    voltages = divider([('top', 'mid', 1.0), ('mid', 'bottom', 3.0)], {'top': 4.0, 'bottom': 0.0})
    assert voltages['mid'] == pytest.approx(3.0)


def test_unit_with_both_ends_on_one_net_is_left_out():
    text = 'X1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5\nX2 a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5\n'
    assert [(a, b) for a, b, _ in resistors(text)] == [('a', 'b')]


@pytest.mark.sim
def test_tap_voltages_against_the_extracted_resistances(tmp_path):
    assert shutil.which('ngspice'), 'ngspice not found'
    assert EXTRACTED.is_file(), 'make stress first'
    text = EXTRACTED.read_text()
    hand = divider(resistors(text), {'VREFP': VREF, 'VREFN': 0.0})

    outputs = ' '.join('p%d' % k for k in range(1, 8)) + ' ' + ' '.join('n%d' % k for k in range(1, 8))
    deck = '\n'.join([
        'quantizer taps at the operating point',
        kit.model_section('tt'),
        '.include %s' % EXTRACTED,
        'Vsupply vdd 0 1.8',
        'Vrefp vrefp 0 %g' % VREF,
        'Vinp inp 0 0.9',
        'Vinn inn 0 0.9',
        'Vclock clk 0 0',
        'Xdut inp inn clk vrefp 0 %s vdd 0 quantizer' % outputs,
        '.control',
        'op',
        'print %s' % ' '.join('v(xdut.%s)' % tap for tap in TAPS),
        '.endc',
        '.end', ''])
    (tmp_path / 'taps.sp').write_text(deck)
    (tmp_path / '.spiceinit').write_text('set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n')
    result = subprocess.run(['ngspice', '-b', 'taps.sp'], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600, env=dict(os.environ, OMP_NUM_THREADS='1'))
    assert result.returncode == 0, result.stdout[-2000:]
    for tap in TAPS:
        found = re.findall(r'^v\(xdut\.%s\)\s*=\s*(\S+)' % tap, result.stdout, re.M)
        assert len(found) == 1, result.stdout[-2000:]
        simulated = float(found[0])
        print('%s: %.3f mV simulated, %.3f mV from the resistances' % (tap, simulated * 1000, hand[tap] * 1000))
        assert abs(simulated - hand[tap]) < 1e-3
