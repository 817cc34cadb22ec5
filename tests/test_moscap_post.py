import os
import subprocess
import sys
from pathlib import Path

import pytest

import benchdecks
import moscap_post
from system import gatecap, lod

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

# the charge centroid of nshort_model.2 at tt, gate at vdd/2 = 0.9 V, 27 C:
#   kT/q at tnom 30 C = 8.617087e-5 * 303.15 = 0.026123 V
#   Eg = 1.16 - 7.02e-4 * 303.15^2 / (303.15 + 1108) = 1.114283 eV
#   ni = 1.45e10 * (303.15 / 300.15)^1.5 * exp(21.5565981 - 1.114283 / 0.052246) = 1.8501e10 cm-3
#   phis = 0.4 + 0.026123 * ln(1.7e17 / 1.8501e10) = 0.81884 V
#   k1 = 0.5317726 + 7.2527207e-8 / 8e-6 = 0.54084, so 4 (vth0 - vfb - phis) = 4 k1 sqrt(phis) = 1.95761 V
#   vth = 0.5128170 + 4.9390905e-8 / 8e-6 + (-0.3109326 - 1.6729241e-8 / 8e-6) * (300.15 / 303.15 - 1) = 0.52209 V
#   Vgsteff = 0.9 - 0.52209 + 0.17287 (voffcv) = 0.55078 V
#   X_DC = 1.9e-9 / (1 + ((0.55078 + 1.95761) / (2e8 * 4.148e-9))^0.7) = 0.59945 nm
#   Coxeff / Cox = 1 / (1 + 8.3248e-3 F/m2 * 0.59945e-9 / (11.7 * 8.8541878e-12)) = 0.95404
# and at ss, 0.81 V and 125 C with vth 0.43590 V (0.015 V corner shift), 0.95401
PHIS = 0.81884
THRESHOLD = 0.52209
CENTROID_M = 0.59945e-9
RATIO = {'tt': 0.95404, 'ss': 0.95401}

# the rise of the surface potential and the slope of Qinv at the same bias:
#   kT/q at 27 C = 8.617087e-5 * 300.15 = 0.025864 V
#   K1ox = k1 toxe / toxm = 0.54084 (toxm = toxe), K1ox sqrt(phis) = 0.48940 V
#   moin K1ox^2 kT/q = 6.9 * 0.54084^2 * 0.025864 = 0.052201 V2
#   Vgsteff (Vgsteff + 2 K1ox sqrt(phis)) = 0.55078 * 1.52958 = 0.84246 V2
#   phi_delta = 0.025864 ln(1 + 0.84246 / 0.052201) = 0.07349 V
#   dphi_delta/dVg = 2 * 0.025864 * (0.55078 + 0.48940) / (0.052201 + 0.84246) = 0.060141
#   s = ((0.55078 + 1.95761) / 0.8296)^0.7 = 2.16966
#   dX_DC/dVg = -0.59945 nm * 0.7 * 2.16966 / (3.16966 * 2.50839 V) = -0.114508 nm/V
#   d(Coxeff)/dVg / Cox = 0.95404^2 * 8.3248e-3 * 0.114508e-9 / (11.7 * 8.8541878e-12) = 0.0083755 /V
#   dQinv/dVg / Cox = 0.95404 (1 - 0.060141) + (0.55078 - 0.07349) 0.0083755 = 0.90066
# and at ss, 0.81 V and 125 C (kT/q 0.034309 V, Vgsteff 0.54697 V), 0.88280
SURFACE_RISE = 0.07349
SURFACE_SLOPE = 0.060141
CENTROID_SLOPE = 0.0083755
INVERSION_RATIO = {'tt': 0.90066, 'ss': 0.88280}

# at tt's taps 0 and 6 (0.73125 and 1.06875 V) the same chain gives these
BIAS_RATIO = {'': 0.90066, 'low_': 0.88043, 'high_': 0.91344}


def hand(corner, ratio=None):
    ratio = INVERSION_RATIO[corner] if ratio is None else ratio
    overlap = 2 * 2.449068e-10 * 7.5e-6 * (1 if corner == 'tt' else 4.148 / 4.3)
    mim = 2.0e-15 * 7.74 ** 2 if corner == 'tt' else 2.23e-15 * 7.835 ** 2
    return 2 * (OXIDE * AREA * ratio + overlap) + mim


HAND = {corner: hand(corner) for corner in INVERSION_RATIO}


def log_text(farads, low=None, high=None):
    return ('farads = %.12e\nlow_farads = %.12e\nhigh_farads = %.12e\n'
            % (farads, low or farads, high or farads))


def figures(text, corner='tt', schematic=SCHEMATIC, netlists=NETLISTS, deck=moscap_post.DECK):
    found = {}
    for line in moscap_post.figures(text, corner, schematic, netlists, deck):
        name, value = line.split(' = ')
        found[name] = float(value)
    return found


def run_post(*arguments, environment=None):
    return subprocess.run([sys.executable, str(POST), *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


@pytest.mark.parametrize('corner', ['tt', 'ss'])
def test_hand_figure_against_the_kit_numbers(corner):
    found = figures(log_text(1e-12), corner)
    assert found['hand_pf'] == pytest.approx(HAND[corner] * 1e12, abs=2e-4)
    assert found['hand_gate_pf'] + found['hand_mim_pf'] == pytest.approx(found['hand_pf'], abs=2e-4)
    oxide = hand(corner, ratio=1.0) - (found['hand_mim_pf'] * 1e-12)
    assert found['hand_oxide_gate_pf'] == pytest.approx(oxide * 1e12, abs=2e-4)


def test_centroid_terms_against_the_hand_chain():
    gate = gatecap.nfet_gate(7.5, 8, 'tt')
    assert gate.surface_potential() == pytest.approx(PHIS, abs=1e-5)
    assert gate.threshold(27) == pytest.approx(THRESHOLD, abs=1e-5)
    assert gate.centroid_metres(0.9, 27) == pytest.approx(CENTROID_M, rel=1e-4)
    assert gate.centroid_ratio(0.9, 27) == pytest.approx(RATIO['tt'], abs=1e-5)
    assert gatecap.nfet_gate(7.5, 8, 'ss').centroid_ratio(0.81, 125) == pytest.approx(RATIO['ss'], abs=1e-5)


def test_inversion_slope_against_the_hand_chain():
    gate = gatecap.nfet_gate(7.5, 8, 'tt')
    rise, slope = gate.surface_rise(0.9, 27)
    assert rise == pytest.approx(SURFACE_RISE, abs=1e-5)
    assert slope == pytest.approx(SURFACE_SLOPE, abs=1e-5)
    assert gate.centroid_slope(0.9, 27) == pytest.approx(CENTROID_SLOPE, rel=1e-3)
    assert gate.inversion_ratio(0.9, 27) == pytest.approx(INVERSION_RATIO['tt'], abs=1e-5)
    assert gatecap.nfet_gate(7.5, 8, 'ss').inversion_ratio(0.81, 125) == pytest.approx(INVERSION_RATIO['ss'], abs=1e-5)


def test_inversion_slope_is_the_derivative_of_the_charge():
    gate = gatecap.nfet_gate(7.5, 8, 'ss')

    def charge(volts):
        return gate.centroid_ratio(volts, 125) * (gate.drive(volts, 125) - gate.surface_rise(volts, 125)[0])

    step = 1e-5
    slope = (charge(0.81 + step) - charge(0.81 - step)) / (2 * step)
    assert gate.inversion_ratio(0.81, 125) == pytest.approx(slope, abs=1e-6)


@pytest.mark.parametrize('step, passes', [(1e-3, True), (-1e-3, False)])
def test_gate_just_either_side_of_inversion(step, passes):
    gate = gatecap.nfet_gate(7.5, 8, 'tt')
    volts = THRESHOLD - 0.17287 + step
    if passes:
        assert 0 < gate.centroid_ratio(volts, 27) < 1
    else:
        with pytest.raises(ValueError, match='short of inversion'):
            gate.centroid_ratio(volts, 27)


@pytest.mark.parametrize('scale, error', [(1.0501, 5.01), (0.9499, -5.01), (1.0499, 4.99), (0.9501, -4.99)])
def test_error_just_inside_and_past_the_row(scale, error):
    found = figures(log_text(HAND['tt'] * scale))
    assert found['error_pct'] == pytest.approx(error, abs=1e-3)


def test_biases_are_kept_apart():
    middle, low, high = (hand('tt', BIAS_RATIO[prefix]) for prefix in ('', 'low_', 'high_'))
    found = figures(log_text(middle * 0.93, low * 0.89, high * 0.95))
    assert (found['error_pct'], found['low_error_pct'], found['high_error_pct']) == pytest.approx((-7, -11, -5), abs=2e-3)
    found = figures(log_text(middle * 0.93, low * 0.95, high * 0.89))
    assert (found['low_error_pct'], found['high_error_pct']) == pytest.approx((-5, -11), abs=2e-3)


def test_gate_voltages_come_from_the_bench():
    volts = [moscap_post.gate_volts(moscap_post.DECK, source, 1.8) for source in ('vtop', 'vlowtop', 'vhightop')]
    assert volts == pytest.approx([0.9, 0.73125, 1.06875])


@pytest.mark.parametrize('text, message', [
    ('* bench\nVother top 0 dc 0.9\n', '0 sources vtop'),
    ('* bench\nVtop top 0 dc 0.9\nVtop top 0 dc 0.8\n', '2 sources vtop'),
    ('* bench\nVtop top 0 ac 1\n', 'no dc value'),
    ('* bench\nVtop top 0 dc {vdd/}\n', 'cannot read'),
])
def test_bad_gate_source_fails(tmp_path, text, message):
    (tmp_path / 'bench.sp').write_text(text)
    with pytest.raises(ValueError, match=message):
        figures(log_text(1e-11), deck=tmp_path / 'bench.sp')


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


def edited_cards(**changes):
    """The kit's nfet_01v8 cards with values of the 7.5 x 8 um bin set, or removed where None."""
    cards = lod.read_cards(lod.model_file(gatecap.NFET), gatecap.NFET)
    picked = lod.pick_bin(cards, 7.5, 8)
    values = dict(picked.values)
    for name, value in changes.items():
        if value is None:
            values.pop(name, None)
        else:
            values[name] = value
    return tuple(lod.Card(card.name, card.polarity, values, card.path) if card is picked else card for card in cards)


@pytest.mark.parametrize('name', ['k1', 'ndep', 'vth0', 'voffcv', 'kt1', 'tnom'])
def test_missing_centroid_value_fails(name):
    with pytest.raises(ValueError, match='has no %s' % name):
        gatecap.nfet_gate(7.5, 8, 'tt', cards=edited_cards(**{name: None}))


@pytest.mark.parametrize('name, value, message', [
    ('vth0', '0.51x', 'cannot read'),
    ('k1', '{k1_nowhere}', 'k1_nowhere is not among'),
    ('bdos', '0', 'bdos 0 must be positive'),
    ('ndep', '1.7e23', 'must be in cm-3'),
])
def test_garbled_centroid_value_fails(name, value, message):
    with pytest.raises(ValueError, match=message):
        gatecap.nfet_gate(7.5, 8, 'tt', cards=edited_cards(**{name: value}))


@pytest.mark.parametrize('value, message', [
    (None, 'has no moin'),
    ('6.9x', 'cannot read'),
    ('{moin_nowhere}', 'moin_nowhere is not among'),
    ('0', 'moin 0 must be positive'),
    ('-6.9', 'moin -6.9 must be positive'),
])
def test_missing_or_garbled_moin_fails(value, message):
    with pytest.raises(ValueError, match=message):
        gatecap.nfet_gate(7.5, 8, 'tt', cards=edited_cards(moin=value))


def test_moin_and_toxm_move_the_surface_term():
    plain = gatecap.nfet_gate(7.5, 8, 'tt')
    assert (plain.moin, plain.toxm) == (6.9, 4.148e-9)
    _, slope = plain.surface_rise(0.9, 27)

    # a larger moin or a thinner toxm, so a larger K1ox, lowers the slope
    stiffer = gatecap.nfet_gate(7.5, 8, 'tt', cards=edited_cards(moin='13.8'))
    assert stiffer.surface_rise(0.9, 27)[1] < slope
    thinner = gatecap.nfet_gate(7.5, 8, 'tt', cards=edited_cards(toxm='3.5e-9'))
    assert thinner.surface_rise(0.9, 27)[1] < slope
    assert gatecap.nfet_gate(7.5, 8, 'tt', cards=edited_cards(toxm=None)).toxm == plain.toxe


@pytest.mark.parametrize('ndep, passes', [('1e20', True), ('1.001e20', False)])
def test_doping_just_either_side_of_the_unit_limit(ndep, passes):
    cards = edited_cards(ndep=ndep)
    if passes:
        assert gatecap.nfet_gate(7.5, 8, 'tt', cards=cards).ndep == 1e20
    else:
        with pytest.raises(ValueError, match='must be in cm-3'):
            gatecap.nfet_gate(7.5, 8, 'tt', cards=cards)


def test_missing_corner_threshold_shift_fails():
    parameters = gatecap.read_parameters(gatecap.parameter_files('tt'))
    del parameters['sw_vth0_' + gatecap.NFET]
    with pytest.raises(ValueError, match='is not among'):
        gatecap.nfet_gate(7.5, 8, 'tt', parameters=parameters)


def test_card_values_that_bsim4_defaults_are_used_when_given():
    plain = gatecap.nfet_gate(7.5, 8, 'tt')
    assert (plain.toxp, plain.ados, plain.bdos, plain.vfb) == (4.148e-9, 1.0, 1.0, None)

    # the flat band BSIM4 derives, given on the card, leaves the centroid where it was
    vfb = plain.vth0 - PHIS - plain.k1 * PHIS ** 0.5
    given = gatecap.nfet_gate(7.5, 8, 'tt', cards=edited_cards(vfb=repr(vfb)))
    assert given.centroid_metres(0.9, 27) == pytest.approx(CENTROID_M, rel=1e-4)

    doubled = gatecap.nfet_gate(7.5, 8, 'tt', cards=edited_cards(ados='2'))
    assert doubled.centroid_metres(0.9, 27) == pytest.approx(2 * CENTROID_M, rel=1e-4)
    thinner = gatecap.nfet_gate(7.5, 8, 'tt', cards=edited_cards(dtox='0.148e-9'))
    assert thinner.toxp == pytest.approx(4e-9)
