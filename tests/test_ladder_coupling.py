import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from system import kit

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / 'build' / 'extracted' / 'stress' / 'quantizer.spice'
sys.path.insert(0, str(ROOT / 'benches'))

import ladder as bench
import netlist

VDD = 1.8
FREQUENCY = 1e6
TOLERANCE = 0.03


def exposed(text):
    """The extracted quantizer with its taps added to its ports."""
    text, count = re.subn(r'^(\.subckt quantizer .*)$', r'\1 ' + ' '.join(bench.TAPS), text, flags=re.M | re.I)
    assert count == 1, 'no single .subckt quantizer line'
    return text


def capacitors_only(text, driven, tap):
    """The netlist's capacitors alone, every net but the two compared held at ac ground by a
    large capacitor, so that the ac current is the direct coupling and no path through a third
    net."""
    kept, nets = [], set()
    for line in re.sub(r'\n\+', ' ', text).splitlines():
        words = line.split()
        if words and words[0][0] in 'Xx' and any(word.startswith('sky130_fd_pr__') for word in words):
            continue
        if words and words[0][0] in 'Cc':
            nets.update(word.lower() for word in words[1:3])
        kept.append(line)
    grounded = sorted(nets - {driven, tap, '0', 'vss'})
    holds = ['Cground%d %s 0 1' % (index, net) for index, net in enumerate(grounded)]
    text = '\n'.join(kept) + '\n'
    count = len(re.findall(r'^\.ends', text, re.M | re.I))
    assert count == 1, 'no single .ends'
    return re.sub(r'^(\.ends.*)$', '\n'.join(holds).replace('\\', '\\\\') + r'\n\1', text, flags=re.M | re.I)


def ac_deck(models, driven):
    outputs = ' '.join('p%d' % k for k in range(1, 8)) + ' ' + ' '.join('n%d' % k for k in range(1, 8))
    holds = ['Vhold%d hold%d 0 dc %.6f ac %d' % (j, j, (26 + 2 * j) / 64 * VDD, driven == 'tap%d' % j)
             for j in range(7)]
    sources = {'clk': 'Vclock clk 0 dc 0', 'inp': 'Vinp inp 0 dc %g' % (VDD / 2), 'inn': 'Vinn inn 0 dc %g' % (VDD / 2)}
    lines = [
        'quantizer taps held at ac ground, one net driven',
        models,
        '.include quantizer.spice',
        'Vsupply vdd 0 %g' % VDD,
        'Vrefp vrefp 0 %g' % VDD,
    ] + [source + (' ac 1' if net == driven else '') for net, source in sources.items()] + holds + [
        'Xdut inp inn clk vrefp 0 %s vdd 0 %s quantizer' % (outputs, ' '.join('hold%d' % j for j in range(7))),
        '.control',
        'set num_threads=1',
        'ac lin 1 %g %g' % (FREQUENCY, FREQUENCY),
    ] + ['print imag(i(vhold%d))' % j for j in range(7)] + ['.endc', '.end', '']
    return '\n'.join(lines)


def simulated(tmp_path, driven, bare=None):
    """Capacitance in fF from the driven net into each tap, from the current of its holding source."""
    models = kit.model_section('tt')
    text = exposed(EXTRACTED.read_text())
    (tmp_path / 'quantizer.spice').write_text(capacitors_only(text, driven, bare) if bare else text)
    (tmp_path / 'coupling.sp').write_text(ac_deck(models, driven))
    (tmp_path / '.spiceinit').write_text('set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n')
    result = subprocess.run(['ngspice', '-b', 'coupling.sp'], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600, env=dict(os.environ, OMP_NUM_THREADS='1'))
    assert result.returncode == 0, result.stdout[-2000:]
    farads = {}
    for j in range(7):
        found = re.findall(r'^imag\(i\(vhold%d\)\)\s*=\s*(\S+)' % j, result.stdout, re.M)
        assert len(found) == 1, result.stdout[-2000:]
        farads['tap%d' % j] = float(found[0]) / (2 * math.pi * FREQUENCY) * 1e15
    return farads


# The figure sums the netlist's capacitors, so the ac run that checks it holds the capacitors
# alone; through the transistors CLK reaches a tap by about 0.1 fF more, as much as its
# shielded coupling, and INP and INN by 0.5 to 1.5 fF (next test). The pair compared is the
# greatest and the clock's.
@pytest.mark.sim
@pytest.mark.parametrize('driven, tap', [('tap6', 'tap0'), ('clk', 'tap6')])
def test_summed_capacitance_against_an_ac_run(tmp_path, driven, tap):
    assert shutil.which('ngspice'), 'ngspice not found'
    assert EXTRACTED.is_file(), 'make stress first'
    table = bench.coupling(netlist.flatten(netlist.subcircuits(EXTRACTED.read_text()), 'quantizer'))
    farads = simulated(tmp_path, driven, bare=tap)
    print('%s to %s: %.3f fF summed, %.3f fF from the ac run' % (driven, tap, table[tap, driven], farads[tap]))
    assert farads[tap] == pytest.approx(table[tap, driven], rel=TOLERANCE)


@pytest.mark.sim
@pytest.mark.parametrize('driven', ['inp', 'inn'])
def test_inputs_reach_every_tap_through_the_pairs(tmp_path, driven):
    assert shutil.which('ngspice'), 'ngspice not found'
    assert EXTRACTED.is_file(), 'make stress first'
    table = bench.coupling(netlist.flatten(netlist.subcircuits(EXTRACTED.read_text()), 'quantizer'))
    farads = simulated(tmp_path, driven)
    for tap in bench.TAPS:
        print('%s to %s: %.3f fF summed, %.3f fF from the ac run' % (driven, tap, table[tap, driven], farads[tap]))
        assert 0.5 < farads[tap] - table[tap, driven] < 1.5
