import math
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import klayout.db
import numpy
import pytest

import benchdecks
import ota_range_post
from system import files, kit

ROOT = benchdecks.ROOT
PATCHES = ['tests/faults/ota1_miller_capacitor.patch', 'tests/faults/ota2_sense_string.patch']
LEFT_OUT = ['build', '.venv', '.git', '.pytest_cache', '__pycache__']
SENSE_UNITS = (8, 6)
FREQUENCY = 10e3
SETTLE, STOP = 1.1e-3, 1.5e-3


@pytest.fixture(scope='module')
def slipped(tmp_path_factory):
    """A copy of the project with both op-amp slips applied and the tilers'
    subcircuits rebuilt from the slipped schematics."""
    copy = tmp_path_factory.mktemp('slipped') / 'project'
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(*LEFT_OUT))
    (copy / '.venv').symlink_to((ROOT / '.venv').resolve())
    for patch in PATCHES:
        done = subprocess.run(['patch', '-p1', '-i', str(ROOT / patch)], cwd=copy, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(['make', '-o', '.venv/bin/python', 'build/spice/nevis.spice'], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert benchdecks.cell_of('ota2', 'Xsense') == 'sense_w0p35_l34_8_8'
    assert 'Xsense OUTP sense OUTN sense VSS VSS sense_w0p35_l34_8_6' in (copy / 'blocks/ota/ota2.spice').read_text()
    assert 'Xmiller firstp OUTN firstn OUTP VSS VSS miller_w5_l5_8_6' in (copy / 'blocks/ota/ota1.spice').read_text()
    assert units(copy, 'sense_w0p35_l34_8_6') == {'p': 8, 'n': 6}
    assert units(copy, 'miller_w5_l5_8_6') == {'p': 8, 'n': 6}
    for cell, array in (('ota2', 'sense_w0p35_l34_8_6'), ('ota1', 'miller_w5_l5_8_6')):
        layout = klayout.db.Layout()
        layout.read(str(copy / 'build' / 'gds' / (cell + '.gds')))
        assert layout.cell(array) is not None and layout.cell(array + '_ring') is not None, cell
    return copy


def units(copy, subckt):
    """Devices of a built array on its p and n ports."""
    text = (copy / 'build' / 'spice' / (subckt + '.spice')).read_text()
    counts = {'p': 0, 'n': 0}
    for line in text.splitlines():
        if line.startswith('X'):
            sides = {node.split('_')[0] for node in line.split()[1:3] if node.startswith(('p_', 'n_'))}
            assert len(sides) <= 1, line
            for side in sides:
                counts[side] += 1
    return counts


def bench(folder, ota, root, bias):
    """The bench's figures, the range post script's included, on a schematic."""
    output = kit.run_deck(folder, benchdecks.bench(ota, benchdecks.schematic(ota, root), bias=bias))
    text = output + '\n'.join(ota_range_post.figures(output, folder)) + '\n'
    return text


def both(first, second):
    with ThreadPoolExecutor(2) as pool:
        return [job.result() for job in [pool.submit(*first), pool.submit(*second)]]


@pytest.mark.sim
def test_common_shift_of_the_sense_slip_against_hand(slipped, tmp_path):
    # with ideal bias sinks the slipped ota2's staircase took 220 s against 40 s
    # with the bias reference, through the kit's binned models
    design, slip = both((bench, tmp_path / 'design', 'ota2', ROOT, benchdecks.bias_schematic(ROOT)),
                        (bench, tmp_path / 'slip', 'ota2', slipped, benchdecks.bias_schematic(slipped)))
    names = ['cm_shift_high_mv', 'cm_shift_low_mv', 'cm_shift_mv', 'range_swing_v']
    design, slip = files.read_figures(design, names), files.read_figures(slip, names)

    # the loop holds (Rn OUTP + Rp OUTN) / (Rp + Rn) at VCM, so the common mode moves by
    # vd (Rp - Rn) / (2 (Rp + Rn)), up with OUTP above OUTN
    rp, rn = SENSE_UNITS
    hand = 1000 * slip['range_swing_v'] * (rp - rn) / (2 * (rp + rn))
    print('slipped ota2 %s, hand +-%.2f mV; design %s' % (slip, hand, design))
    assert slip['cm_shift_high_mv'] == pytest.approx(hand, rel=0.1)
    assert slip['cm_shift_low_mv'] == pytest.approx(-hand, rel=0.1)
    assert abs(design['cm_shift_mv']) < 0.03 * hand


# the sources that carry the sine, as the shared bench writes them
SINES = {
    'test': [('Vtest test stair dc 0 ac 1', 'sin(0 %g %g)')],
    'vcm': [('Vref ref 0 {vdd/2} ac 0', 'sin({vdd/2} %g %g)')],
    'supply': [('Vsupply vdd 0 {vdd} ac 0', 'sin({vdd} %g %g)'), ('Vbias vddb 0 {vdd} ac 0', 'sin({vdd} %g %g)')],
}
SINE_CONTROL = '''
.control
set num_threads=1
tran 0.5u %g 0 0.5u
let dout = v(outp) - v(outn)
wrdata sine dout
.endc
''' % STOP


def sine_amplitude(folder, root, source, amplitude):
    """Differential output amplitude at FREQUENCY per volt of a sine on source
    (test, vcm or supply) in ota1's bench on the schematic in root, fitted over
    the last whole periods with an offset and a drift."""
    deck = benchdecks.bench('ota1', benchdecks.schematic('ota1', root), SINE_CONTROL)
    for line, sine in SINES[source]:
        assert deck.count(line + '\n') == 1, line
        deck = deck.replace(line + '\n', '%s %s\n' % (line, sine % (amplitude, FREQUENCY)))
    kit.run_deck(folder, deck)
    rows = files.read_waveform(folder / 'sine')
    time = numpy.array([row[0] for row in rows if row[0] >= SETTLE])
    value = numpy.array([row[1] for row in rows if row[0] >= SETTLE])
    assert len(time) > 400 and time[-1] >= STOP * 0.999
    phase = 2 * math.pi * FREQUENCY * time
    basis = numpy.column_stack([numpy.sin(phase), numpy.cos(phase), numpy.ones_like(time), time - time[0]])
    fit, _, _, _ = numpy.linalg.lstsq(basis, value, rcond=None)
    return math.hypot(fit[0], fit[1]) / amplitude


@pytest.mark.sim
def test_rejection_of_the_miller_slip_against_sines(slipped, tmp_path):
    # ideal bias sinks here: with the bias reference the slipped ota1's staircase took
    # 150 s against 17 s, through the kit's binned models
    figures, gain = both((bench, tmp_path / 'bench', 'ota1', slipped, benchdecks.BIAS),
                         (sine_amplitude, tmp_path / 'test', slipped, 'test', 100e-6))
    figures = files.read_figures(figures, ['vcm_rejection_db', 'supply_rejection_db'])
    vcm, supply = both((sine_amplitude, tmp_path / 'vcm', slipped, 'vcm', 10e-3),
                       (sine_amplitude, tmp_path / 'supply', slipped, 'supply', 50e-3))
    sines = {'vcm_rejection_db': 20 * math.log10(gain / vcm), 'supply_rejection_db': 20 * math.log10(gain / supply)}
    print('slipped ota1 bench %s, sines at %g Hz %s (gain %.4g, vcm %.4g, supply %.4g per volt)'
          % (figures, FREQUENCY, sines, gain, vcm, supply))
    for name in sines:
        assert figures[name] == pytest.approx(sines[name], abs=1.0), name
