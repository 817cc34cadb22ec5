import os
import subprocess
import sys
from pathlib import Path

import pytest

import benchdecks
import moscap_post
from system import gatecap

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / 'benches' / 'moscap_post.py'
CASES = ROOT / 'tests' / 'cases' / 'moscap'
SCHEMATIC = CASES / 'one.spice'
NETLISTS = CASES / 'netlists'

# two 7.5 x 8 um fingers and one 7.59 um mim square by hand from the kit's
# files: toxe 4.148 nm and epsrox 3.9, dlc 9.87908 nm, cgso = cgdo =
# 2.449068e-10 F/m over the oxide ratio (1 at tt, 4.3 / 4.148 at ss), and
# the mim's 2.0 or 2.23 fF/um2 on its side plus 0.15 or 0.245 um
OXIDE = 8.8541878128e-12 * 3.9 / 4.148e-9 * 1e-12
AREA = 7.5 * (8 - 2 * 9.87908e-3)
HAND = {
    'tt': 2 * (OXIDE * AREA + 2 * 2.449068e-10 * 7.5e-6) + 2.0e-15 * 7.74 ** 2,
    'ss': 2 * (OXIDE * AREA + 2 * 2.449068e-10 * 4.148 / 4.3 * 7.5e-6) + 2.23e-15 * 7.835 ** 2,
}


def log_text(farads, low=None, high=None):
    return ('farads = %.12e\nlow_farads = %.12e\nhigh_farads = %.12e\n'
            % (farads, low or farads, high or farads))


def figures(text, corner='tt', schematic=SCHEMATIC, netlists=NETLISTS):
    found = {}
    for line in moscap_post.figures(text, corner, schematic, netlists):
        name, value = line.split(' = ')
        found[name] = float(value)
    return found


def run_post(*arguments, environment=None):
    return subprocess.run([sys.executable, str(POST), *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


@pytest.mark.parametrize('corner', ['tt', 'ss'])
def test_hand_figure_against_the_kit_numbers(corner):
    found = figures(log_text(1e-12), corner)
    assert found['hand_pf'] == pytest.approx(HAND[corner] * 1e12, abs=1e-4)
    assert found['hand_gate_pf'] + found['hand_mim_pf'] == pytest.approx(found['hand_pf'], abs=2e-4)


@pytest.mark.parametrize('scale, error', [(1.0501, 5.01), (0.9499, -5.01), (1.0499, 4.99), (0.9501, -4.99)])
def test_error_just_inside_and_past_the_row(scale, error):
    found = figures(log_text(HAND['tt'] * scale))
    assert found['error_pct'] == pytest.approx(error, abs=1e-3)


def test_biases_are_kept_apart():
    hand = HAND['tt']
    found = figures(log_text(hand * 0.93, hand * 0.89, hand * 0.95))
    assert (found['error_pct'], found['low_error_pct'], found['high_error_pct']) == pytest.approx((-7, -11, -5), abs=1e-3)
    found = figures(log_text(hand * 0.93, hand * 0.95, hand * 0.89))
    assert (found['low_error_pct'], found['high_error_pct']) == pytest.approx((-5, -11), abs=1e-3)


def test_case_file():
    found = figures((CASES / 'good.txt').read_text())
    assert found['capacitance_pf'] == pytest.approx(10.386, abs=1e-3)


@pytest.mark.parametrize('case, message', [
    ('missing.txt', 'high_farads is missing'),
    ('garbled.txt', 'not a number'),
])
def test_bad_case_fails(case, message):
    with pytest.raises(ValueError, match=message):
        figures((CASES / case).read_text())


@pytest.mark.parametrize('value', ['0', '-1.0e-11', 'nan'])
def test_unusable_capacitance_fails(value):
    text = log_text(1e-11).replace('farads = 1.000000000000e-11\nlow', 'farads = %s\nlow' % value, 1)
    with pytest.raises(ValueError):
        figures(text)


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="no corner 'nokit'"):
        figures(log_text(1e-11), 'nokit')


def test_schematic_with_two_instances_fails():
    with pytest.raises(ValueError, match='2 instances'):
        figures(log_text(1e-11), schematic=CASES / 'two.spice')


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match='cannot read'):
        figures(log_text(1e-11), netlists=tmp_path)


def test_device_without_formula_fails():
    with pytest.raises(ValueError, match='no hand figure for model sky130_fd_pr__res_xhigh_po_0p35'):
        figures(log_text(1e-11), netlists=CASES / 'resistor')


def test_missing_corner_fails(tmp_path):
    (tmp_path / 'run.log').write_text(log_text(1e-11))
    environment = {key: value for key, value in os.environ.items() if key != 'SIGNOFF_CORNER'}
    result = run_post(str(tmp_path / 'run.log'), environment=environment)
    assert result.returncode != 0
    assert 'SIGNOFF_CORNER' in result.stderr
    assert 'error_pct' not in result.stdout


def test_missing_log(tmp_path):
    result = run_post(str(tmp_path / 'run.log'), environment=dict(os.environ, SIGNOFF_CORNER='tt'))
    assert result.returncode != 0
    assert 'not found' in result.stderr
    assert 'error_pct' not in result.stdout


def test_evaluate_reads_quotients_and_refuses_unknown_names():
    parameters = {'ratio': '{tox/nominal}', 'tox': '{4.3e-9+corner*0}', 'nominal': '4.148e-9', 'corner': '1'}
    assert gatecap.evaluate('{2.449068E-10/ratio}', parameters, 'case') == pytest.approx(2.449068e-10 * 4.148 / 4.3)
    with pytest.raises(ValueError, match='nowhere is not among'):
        gatecap.evaluate('{1/nowhere}', parameters, 'case')
    with pytest.raises(ValueError, match='cannot read'):
        gatecap.evaluate('{1 +* 2}', parameters, 'case')
    with pytest.raises(ValueError, match='divides by zero'):
        gatecap.evaluate('{1/(corner-1)}', parameters, 'case')


def test_bin_on_the_shared_length_limit_is_the_lower_one():
    assert gatecap.nfet_gate(7.5, 8, 'tt').card == 'nshort_model.2'
    assert gatecap.nfet_gate(7.5, 8.5, 'tt').card == 'nshort_model.1'


def test_unknown_process_fails():
    with pytest.raises(ValueError, match="unknown process 'nokit'"):
        gatecap.nfet_gate(7.5, 8, 'nokit')
