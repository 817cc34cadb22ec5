import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from system import design, files, kit, loopfilter

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases' / 'system'
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope='module')
def committed():
    return design.read_design()


@pytest.mark.parametrize('text, message', [
    (None, 'cannot read'),
    ('[loop\nclock_hz = 1', 'not valid TOML'),
])
def test_unreadable_design_fails(tmp_path, text, message):
    path = tmp_path / 'design.toml'
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        design.read_design(path)


def edited(tmp_path, old, new):
    text = design.DESIGN_FILE.read_text()
    assert text.count(old) == 1
    path = tmp_path / 'design.toml'
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize('old, new, message', [
    ('osr = 32\n', '', 'loop.osr'),
    ('osr = 32\n', 'osr = "32"\n', 'loop.osr'),
    ('ota1_uv = 20.0', 'ota1_uv = nan', 'noise.ota1_uv'),
    ('capacitor_units = [20, 26]', 'capacitor_units = [26, 20]', 'range'),
    ('capacitor_units = [20, 26]', 'capacitor_units = 22', 'range'),
])
def test_bad_design_entries_fail(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        design.read_design(edited(tmp_path, old, new))


@pytest.mark.parametrize('limit, inner, expected', [
    (0.21875, 1, (0.21875, 13)),
    (0.2187, 1, (7 / 34, 14)),
    (0.5, 1, (0.5, 4)),
    (0.3, 2, (14 / 48, 18)),
])
def test_ladder_gain_takes_the_largest_whole_ladder_below_the_limit(limit, inner, expected):
    gain, ends = design.ladder_gain(limit, inner)
    assert gain == pytest.approx(expected[0])
    assert ends == expected[1]
    assert gain <= limit + 1e-12


def test_ladder_gain_needs_a_positive_limit():
    with pytest.raises(ValueError):
        design.ladder_gain(0.0, 1)


def test_string_lag_by_hand(committed):
    assert design.string_lag(committed, 'integrator1', 1) == 0
    ohms = kit.resistor_ohms(34.0)
    farads = kit.resistor_model_farads(34.0)
    hand = farads * ohms * 99 / 6 * 640e3
    assert design.string_lag(committed, 'integrator1', 10) == pytest.approx(hand)


def test_fit_without_lags_is_the_plain_recomputation():
    numerator, denominator = loopfilter.documented_ntf()
    products, residual = design.fit_products(design.target_response(numerator, denominator))
    continuous = loopfilter.continuous_coefficients(numerator, denominator)
    assert products['k1'] == pytest.approx(continuous['delayed'][0], rel=1e-9)
    assert products['k2'] == pytest.approx(continuous['delayed'][1], rel=1e-9)
    assert products['k3'] == pytest.approx(continuous['delayed'][2], rel=1e-9)
    assert products['kd'] == pytest.approx(continuous['direct'], rel=1e-9)
    assert residual < 1e-9


class Plain:
    units = {'in1': 4, 'dac1': 28, 'dac3a': 55, 'dac3b': 116, 'ladder_inner': 2, 'ladder_end': 26}


def test_resistor_noise_by_hand(committed):
    quiet = dict(committed, noise={'ota1_uv': 0.0})
    figure = design.noise_rms(quiet, Plain) * 1.8
    ohms = 4 * kit.resistor_ohms(34.0)
    hand = math.sqrt(2 * 4 * BOLTZMANN * 300.15 * ohms * 2 * 10e3)
    assert figure == pytest.approx(hand, rel=1e-6)
    assert 25e-6 < hand < 27e-6


def test_first_dac_current_by_hand(committed):
    figures = design.currents(committed, Plain)
    assert figures['dac1'] == pytest.approx(7 * 0.9 / (28 * kit.resistor_ohms(34.0)))
    assert figures['dac1'] == pytest.approx(0.898e-6, rel=1e-3)
    ladder = 6 * 2 + 2 * 26
    assert figures['ladder'] == pytest.approx(1.8 / (ladder * kit.resistor_ohms(8.5)))


def test_first_dac_element_must_be_seven_inputs(committed):
    broken = dict(committed, integrator1=dict(committed['integrator1'], dac_units=27))
    with pytest.raises(ValueError, match='seven times'):
        design.size_with(broken, {'k3': 0.2, 'k2': 0.8, 'k1': 1.5, 'kd': 0.7}, [0.7, 0.6, 1.8], 22)


def test_committed_coefficients_are_the_generator_output(tmp_path):
    output = tmp_path / 'coefficients.toml'
    result = subprocess.run([sys.executable, '-m', 'system.coefficients', '--output', str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    committed_text = (ROOT / 'system' / 'coefficients.toml').read_text()
    assert same_to_last_digit(output.read_text(), committed_text), 'run make coefficients and commit the result'


NUMBER = re.compile(r'(?<![\w.])-?\d+(?:\.(\d+))?(?:e([-+]?\d+))?')


def same_to_last_digit(generated, committed):
    """Equal text, each number within one unit of the committed file's last
    printed digit, since a value on a rounding edge prints either way on
    different floating-point hardware."""
    if NUMBER.sub('#', generated) != NUMBER.sub('#', committed):
        return False
    for new, old in zip(NUMBER.finditer(generated), NUMBER.finditer(committed)):
        decimals = len(old.group(1) or '') - int(old.group(2) or 0)
        if abs(float(new.group(0)) - float(old.group(0))) > 1.0001 * 10.0 ** -decimals:
            return False
    return True


def test_last_digit_comparison():
    assert same_to_last_digit('peak = [367.445]\n', 'peak = [367.446]\n')
    assert same_to_last_digit('peak = [367.446]\n', 'peak = [367.445]\n')
    assert not same_to_last_digit('peak = [367.444]\n', 'peak = [367.446]\n')
    assert not same_to_last_digit('g = 0.21876\n', 'g = 0.21874\n')
    assert same_to_last_digit('c = 2.06045e-13\n', 'c = 2.06046e-13\n')
    assert not same_to_last_digit('c = 2.06043e-13\n', 'c = 2.06046e-13\n')
    assert not same_to_last_digit('k1 = 1.5\n', 'k2 = 1.5\n')
    assert not same_to_last_digit('k1 = 1.5\n', '')


def test_generator_refuses_a_bad_design(tmp_path):
    result = subprocess.run([sys.executable, '-m', 'system.coefficients', '--design',
                             str(tmp_path / 'absent.toml'), '--output', str(tmp_path / 'out.toml')],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert 'cannot read' in result.stderr
    assert not (tmp_path / 'out.toml').exists()


def test_string_lag_against_ngspice(committed, tmp_path):
    units = 24
    lines = ['* string of %d res_xhigh_po units into a virtual ground' % units,
             kit.model_section('tt'),
             'vdrive node0 0 dc 0 ac 1']
    for index in range(units):
        lines.append('xunit%d node%d node%d 0 sky130_fd_pr__res_xhigh_po_0p35 l=34.0'
                     % (index, index, index + 1))
    lines += ['vground node%d 0 dc 0' % units,
              '.control', 'set numdgt=12', 'ac lin 1 20e3 20e3',
              'let delay = -cph(i(vground)) / (2 * pi * frequency)',
              'let seconds = real(delay)', 'print seconds', '.endc', '.end', '']
    output = kit.run_deck(tmp_path / 'lag', '\n'.join(lines))
    simulated = files.read_figures(output, ['seconds'])['seconds']
    expected = design.string_lag(committed, 'integrator1', units) / 640e3
    print("string lag: ngspice %.5g s, first moment %.5g s" % (simulated, expected))
    assert simulated == pytest.approx(expected, rel=0.05)


class Fake:
    def __init__(self, rounding):
        self.rounding = rounding


@pytest.mark.parametrize('errors, chosen', [
    ({20: 0.02, 21: 0.005, 22: 0.011}, 21),
    ({20: 0.011, 21: 0.005, 22: 0.02}, 21),
    ({20: 0.004, 21: 0.005, 22: 0.02}, 20),
    ({20: 0.02, 21: 0.005, 22: 0.004}, 22),
])
def test_size_takes_the_capacitor_count_that_rounds_best(committed, monkeypatch, errors, chosen):
    limited = dict(committed, integrator3=dict(committed['integrator3'], capacitor_units=[20, 22]))
    monkeypatch.setattr(design, 'size_with', lambda *arguments: Fake(errors[arguments[3]]))
    assert design.size(limited, {}, []).rounding == errors[chosen]


class Result:
    def __init__(self, peaks, diverged=False):
        self.peaks = np.array(peaks)
        self.diverged = diverged


@pytest.mark.parametrize('order', [1, -1])
def test_peaks_take_the_greatest_of_each_state_in_either_order(monkeypatch, order):
    results = [Result([0.5, 0.2, 1.0]), Result([0.3, 0.6, 1.2]), Result([0.4, 0.1, 1.1])][::order]
    monkeypatch.setattr(design.loop, 'simulate', lambda runs: results)
    products = {'k3': 0.2, 'k2': 0.8, 'k1': 1.5, 'kd': 0.7}
    assert design.peaks(products, (), 0.72, -3.0).tolist() == [0.5, 0.6, 1.2]


def test_peaks_refuse_a_diverging_loop(monkeypatch):
    monkeypatch.setattr(design.loop, 'simulate', lambda runs: [Result([1.0, 1.0, 1.0], True)])
    with pytest.raises(ValueError, match='diverges'):
        design.peaks({'k3': 0.2, 'k2': 0.8, 'k1': 1.5, 'kd': 0.7}, (), 0.72, -3.0)
