import re
import shutil
import subprocess
import sys

import pytest

import benchdecks
from system import files, kit

ROOT = benchdecks.ROOT
POST = ROOT / 'benches' / 'bias_zero_post.py'
VDD = 1.8

# the second run holds the zero-current state by initial condition, releases it at time
# zero, measures with ngspice alone and steps at a quarter of the bench's limit
HELD_CONTROL = '''.ic v(xdut.pgate)=%r v(xdut.ngate)=0
.control
set num_threads=1
tran 5n 40u 0 5n
let unit = i(vhold2)*1e6
meas tran zero find unit at=0
meas tran final find unit at=40u
let level = 0.9*final
meas tran start when unit=$&level cross=last
let startus = start*1e6
echo "ic_held_ua = $&zero"
echo "ic_final_ua = $&final"
echo "ic_start_us = $&startus"
.endc
''' % VDD

SWITCHES = re.compile(r'^(?:Vrelease|Spgate|Sngate|\.model hold)\s.*\n', re.M)
CONTROL = re.compile(r'^\.control\n.*?^\.endc\n', re.M | re.S)


def bench_deck(path):
    return '\n'.join(benchdecks.bias_bench('bias_zero', path, VDD))


def held_deck(path):
    deck = bench_deck(path)
    assert len(SWITCHES.findall(deck)) == 4, 'expected the release source, two switches and their model'
    deck = SWITCHES.sub('', deck)
    assert len(CONTROL.findall(deck)) == 1
    return CONTROL.sub(lambda match: HELD_CONTROL, deck)


def test_held_deck_drops_the_switches_and_keeps_the_loads(tmp_path):
    deck = held_deck(tmp_path / 'bias.spice')
    assert not re.search(r'^(?:S|Vrelease)', deck, re.M)
    assert deck.count('.control') == 1 and 'ic_start_us' in deck
    assert re.search(r'^Xload2 gate2 gate2 vdd vdd', deck, re.M)
    assert re.search(r'^Vhold2 gate2 ib2 0', deck, re.M)


@pytest.mark.sim
def test_start_against_a_state_held_by_initial_condition(tmp_path):
    assert shutil.which('ngspice'), 'ngspice not found'
    path = benchdecks.extracted('bias')

    folder = tmp_path / 'bench'
    kit.run_deck(folder, bench_deck(path))
    done = subprocess.run([sys.executable, str(POST), str(folder / 'ngspice.log')],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    bench = files.read_figures(done.stdout, ['start_us', 'iref_ua', 'held_pa'])

    output = kit.run_deck(tmp_path / 'held', held_deck(path))
    held = files.read_figures(output, ['ic_held_ua', 'ic_final_ua', 'ic_start_us'])
    print('switches: start %.4f us, final %.5f uA, held %.3f pA; initial condition: start %.4f us (%+.2f %%), '
          'final %.5f uA, held %.3f pA'
          % (bench['start_us'], bench['iref_ua'], bench['held_pa'], held['ic_start_us'],
             (bench['start_us'] / held['ic_start_us'] - 1) * 100, held['ic_final_ua'], held['ic_held_ua'] * 1e6))

    # both start from no current and settle at the same unit current
    assert held['ic_held_ua'] < 1e-3 and bench['held_pa'] < 1e3
    assert bench['iref_ua'] == pytest.approx(held['ic_final_ua'], rel=1e-3)
    assert bench['start_us'] == pytest.approx(held['ic_start_us'], rel=0.10)
