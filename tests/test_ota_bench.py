import cmath
import math
import re
from pathlib import Path

import pytest

import benchdecks
import ota_range_post
from system import files, kit

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# behavioural stand-in with known figures: gain a0 with poles at p1 and p2,
# tanh limits of satp and satn on the differential output, a common-mode
# integrator of unity frequency cmunity with a pole at cmpole on the sense
# node, resistors of rnoise in series with the gates, the tail 0.3 V under
# VDD, the bias input 0.9 V under it, 5 uA from VDD to VSS, and the currents
# of cvcm from VCM and csupply from VDD into the first stage
STANDIN = '''
.subckt ota1 INP INN OUTP OUTN VCM IBIAS VDD VSS
.param a0=2000 p1=1k p2=20meg satp=0.8 satn=0.6 cmunity=1meg cmpole=2meg rnoise=1meg
.param cvcm=31.83n csupply=3.183n
Rnoisep INP gatep {rnoise}
Rnoisen INN gaten {rnoise}
Gfirst 0 first gatep gaten {a0/1k}
Rfirst first 0 1k
Cfirst first 0 {1/(6.283185307*p1*1k)}
Esecond second 0 first 0 1
Rsecond second pole 1k
Cpole pole 0 {1/(6.283185307*p2*1k)}
Blimit out 0 V = v(pole) > 0 ? satp*tanh(v(pole)/satp) : satn*tanh(v(pole)/satn)
Gcommon 0 common VCM sense {6.283185307*cmunity*1p}
Ccommon common 0 1p
Rcommon common 0 1e12
Boutp OUTP 0 V = v(common) + v(out)/2
Boutn OUTN 0 V = v(common) - v(out)/2
Bmiddle middle 0 V = (v(OUTP) + v(OUTN))/2
Rsense middle sense 1k
Csense sense 0 {1/(6.283185307*cmpole*1k)}
Cvcm VCM vcmleak {cvcm}
Vvcm vcmleak 0 0
Fvcm 0 first Vvcm 1
Csupply VDD supplyleak {csupply}
Vsupply supplyleak 0 0
Fsupply 0 first Vsupply 1
Vtail VDD tail 0.3
Vreference VDD IBIAS 0.9
Isupply VDD VSS 5u
.ends
'''

FIGURES = ['supply_ua', 'tail_margin_mv', 'gain_db', 'ugf_hz', 'phase_margin_deg',
           'cm_phase_margin_deg', 'noise_uv', 'out_range_mv', 'vcm_rejection_db', 'supply_rejection_db',
           'cm_shift_mv']


def run(folder, standin):
    """The bench's log with the range post script's figures added; the swing is
    lowered to 0.3 V, within the stand-in's limits."""
    deck, count = re.subn(r'^(\.param .*) swing=[0-9.]+$', r'\1 swing=0.3', benchdecks.bench('ota1', standin),
                          flags=re.M)
    assert count == 1
    output = kit.run_deck(folder, deck)
    return output + '\n'.join(ota_range_post.figures(output, folder)) + '\n'


def hand_loop():
    """UGF and phase margin of a0/((1 + s/p1)(1 + s/p2)) times the feedback
    factor of ota1's integrator, from the kit's resistor and capacitor."""
    bench = (ROOT / 'benches' / 'ota1_ac.sp').read_text()
    gain, first, second = 2000.0, 1e3, 20e6
    feedback = benchdecks.parameter(bench, 'rfeedback')
    capacitor = benchdecks.parameter(bench, 'ncap') * kit.capacitor_farads(10, 10)
    inputs = kit.resistor_ohms(136) / 2

    def loop(frequency):
        s = 2j * math.pi * frequency
        amplifier = gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))
        around = 1 / (1 / feedback + s * capacitor)
        return amplifier * inputs / (inputs + around)

    low, high = 1e5, 1e8
    assert abs(loop(low)) > 1 > abs(loop(high))
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(loop(low)))


def leak_rejection_db(farads, frequency=10e3):
    return 20 * math.log10(2000 / 1e3 / (2 * math.pi * frequency * farads))


def hand_common():
    """Unity frequency and margin of (wu/s) / (1 + s/wp) with wu 1 MHz, wp 2 MHz."""
    ratio = 1.0 / 2.0
    squared = (-1 + math.sqrt(1 + 4 * ratio ** 2)) / 2
    return 180 - 90 - math.degrees(math.atan(math.sqrt(squared)))


def replica_saturation(folder):
    lines = [
        '* tail replica alone at 0.9 V gate and 0.3 V drain below the source',
        kit.model_section('tt'),
        'vsource s 0 1.8',
        'vgate g 0 0.9',
        'vdrain d 0 1.5',
        'xreplica d g s s sky130_fd_pr__pfet_01v8 w=2 l=1 m=2',
        '.control',
        'op',
        'let vdsat = abs(@m.xreplica.msky130_fd_pr__pfet_01v8[vdsat])',
        'print vdsat',
        '.endc',
        '.end',
        '',
    ]
    return files.read_figures(kit.run_deck(folder, '\n'.join(lines)), ['vdsat'])['vdsat']


@pytest.mark.sim
def test_standin_figures_against_hand(tmp_path):
    figures = files.read_figures(run(tmp_path / 'bench', STANDIN), FIGURES)
    ugf, margin = hand_loop()
    noise = math.sqrt(2 * 4 * BOLTZMANN * (27 + KELVIN) * 1e6 * (10e3 - 20)) * 1e6
    tail = 300 - 1000 * replica_saturation(tmp_path / 'replica')
    print('bench', figures)
    print('hand ugf %.4g Hz, margin %.2f deg, cm margin %.2f deg, noise %.3f uV, tail %.1f mV, '
          'rejection %.2f and %.2f dB' % (ugf, margin, hand_common(), noise, tail,
                                          leak_rejection_db(31.83e-9), leak_rejection_db(3.183e-9)))

    assert figures['gain_db'] == pytest.approx(20 * math.log10(2000), abs=0.05)
    assert figures['ugf_hz'] == pytest.approx(ugf, rel=0.03)
    assert figures['phase_margin_deg'] == pytest.approx(margin, abs=2)
    assert figures['cm_phase_margin_deg'] == pytest.approx(hand_common(), abs=2)
    assert figures['noise_uv'] == pytest.approx(noise, rel=0.03)
    assert figures['supply_ua'] == pytest.approx(5.5, rel=0.01)
    assert figures['tail_margin_mv'] == pytest.approx(tail, abs=1)
    assert figures['out_range_mv'] == pytest.approx(600 * math.tanh(math.asinh(1)), rel=0.03)

    # the leaks give a0/1k over 2 pi f C, least at the band's top
    assert figures['vcm_rejection_db'] == pytest.approx(leak_rejection_db(31.83e-9), abs=0.05)
    assert figures['supply_rejection_db'] == pytest.approx(leak_rejection_db(3.183e-9), abs=0.05)
    assert abs(figures['cm_shift_mv']) < 0.01


@pytest.mark.sim
def test_range_is_the_smaller_side_either_way(tmp_path):
    swapped = STANDIN.replace('satp=0.8 satn=0.6', 'satp=0.6 satn=0.8')
    assert swapped != STANDIN
    first = files.read_figures(run(tmp_path / 'first', STANDIN), ['out_range_mv'])
    second = files.read_figures(run(tmp_path / 'second', swapped), ['out_range_mv'])
    assert first['out_range_mv'] == pytest.approx(second['out_range_mv'], rel=0.01)
    assert first['out_range_mv'] < 0.75 * 600


@pytest.mark.sim
def test_missing_sense_node_gives_no_margin(tmp_path):
    broken = STANDIN.replace('Rsense middle sense 1k', 'Rsense middle elsewhere 1k').replace(
        'Csense sense 0', 'Csense elsewhere 0').replace('VCM sense', 'VCM elsewhere')
    with pytest.raises((ValueError, RuntimeError)):
        files.read_figures(run(tmp_path, broken), ['cm_phase_margin_deg'])


@pytest.mark.sim
def test_loop_that_never_falls_through_unity_gives_no_ugf(tmp_path):
    wide = STANDIN.replace('a0=2000 p1=1k p2=20meg', 'a0=2000 p1=1meg p2=1g')
    with pytest.raises((ValueError, RuntimeError)):
        files.read_figures(run(tmp_path, wide), ['ugf_hz'])


@pytest.mark.sim
def test_standin_without_leaks_gives_no_rejection(tmp_path):
    # no differential output per volt on VCM or VDD leaves nothing to divide by
    sealed = STANDIN.replace('cvcm=31.83n csupply=3.183n', 'cvcm=0 csupply=0')
    assert sealed != STANDIN
    output = run(tmp_path, sealed)
    for name in ('vcm_rejection_db', 'supply_rejection_db'):
        with pytest.raises(ValueError):
            files.read_figures(output, [name])


@pytest.mark.sim
def test_rejection_is_the_least_at_the_band_bottom_too(tmp_path):
    # a VCM leak through a 10 Hz low-pass, 2 mS from VCM's move into the first stage,
    # rejects 1000 |1 + j f / 10 Hz|, least at 20 Hz; the capacitive leak is least at 10 kHz
    leak = 'Cvcm VCM vcmleak {cvcm}\nVvcm vcmleak 0 0\nFvcm 0 first Vvcm 1\n'
    low = ('Vmiddle middlecm 0 {vdd/2}\nEvcm vcmmove 0 VCM middlecm 1\nRvcm vcmmove vcmslow 1k\n'
           'Cvcmslow vcmslow 0 {1/(6.283185307*10*1k)}\nGvcm 0 first vcmslow 0 2m\n')
    assert STANDIN.count(leak) == 1
    figures = files.read_figures(run(tmp_path, STANDIN.replace(leak, low)), ['vcm_rejection_db'])
    hand = 20 * math.log10(1000 * abs(1 + 2j))
    print('rejection %.2f dB, hand %.2f dB at 20 Hz' % (figures['vcm_rejection_db'], hand))
    assert figures['vcm_rejection_db'] == pytest.approx(hand, abs=0.05)
