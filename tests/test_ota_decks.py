import re
import tomllib
from pathlib import Path

import pytest

import benchdecks
from system import kit

ROOT = Path(__file__).resolve().parent.parent
COEFFICIENTS = tomllib.loads((ROOT / 'system' / 'coefficients.toml').read_text())
UNITS = COEFFICIENTS['units']
STRINGS = COEFFICIENTS['strings']
CAPACITORS = COEFFICIENTS['capacitors']
ELEMENTS = 7

# every string of each bench: instance, coefficient string, unit length key, elements in parallel
DECKS = {
    'ota1': {'capacitor': 'c1', 'strings': [
        ('Xinp', 'in1', 'integrator1_length_um', 1), ('Xdacp', 'dac1', 'integrator1_length_um', ELEMENTS),
        ('Xnextp', 'c2', 'integrator2_length_um', 1), ('Xforwardp', 'f2', 'integrator3_length_um', 1)],
        'inputs': ['Xinp', 'Xdacp']},
    'ota2': {'capacitor': 'c2', 'strings': [
        ('Xinp', 'c2', 'integrator2_length_um', 1), ('Xnextp', 'c3', 'integrator3_length_um', 1)],
        'inputs': ['Xinp']},
    'ota3': {'capacitor': 'c3', 'strings': [
        ('Xinp', 'in3', 'integrator3_length_um', 1), ('Xsecondp', 'c3', 'integrator3_length_um', 1),
        ('Xforwardp', 'f2', 'integrator3_length_um', 1), ('Xdacap', 'dac3a', 'integrator3_length_um', ELEMENTS),
        ('Xdacbp', 'dac3b', 'integrator3_length_um', ELEMENTS)],
        'inputs': ['Xinp', 'Xsecondp', 'Xforwardp', 'Xdacap', 'Xdacbp']},
}


def deck(ota):
    return (ROOT / 'benches' / (ota + '_ac.sp')).read_text()


def length(text, instance):
    found = re.findall(r'^%s\s.*\bl=(\S+)' % instance, text, re.M)
    assert len(found) == 1, 'no single %s with l=' % instance
    return float(found[0])


@pytest.mark.parametrize('ota', sorted(DECKS))
def test_strings_and_capacitor_follow_the_coefficients(ota):
    text = deck(ota)
    plan = DECKS[ota]
    assert benchdecks.parameter(text, 'ncap') == CAPACITORS[plan['capacitor']]
    for instance, string, unit, parallel in plan['strings']:
        wanted = STRINGS[string] * UNITS[unit] / parallel
        assert length(text, instance) == pytest.approx(wanted, abs=0.01), instance
        assert length(text, instance[:-1] + 'n') == length(text, instance)


@pytest.mark.parametrize('ota', sorted(DECKS))
def test_feedback_is_ten_times_the_input_resistance(ota):
    text = deck(ota)
    conductance = sum(1 / kit.resistor_ohms(length(text, name)) for name in DECKS[ota]['inputs'])
    assert benchdecks.parameter(text, 'rfeedback') * conductance == pytest.approx(10, rel=0.03)


@pytest.mark.parametrize('ota', sorted(DECKS))
def test_replica_is_the_tail(ota):
    found = re.fullmatch(r'sources_pmos_w([0-9p]+)_l([0-9p]+)_m([0-9_]+)_f([0-9]+)_i',
                         benchdecks.cell_of(ota, 'Xsources'))
    assert found, benchdecks.cell_of(ota, 'Xsources')
    width, size, ratios, fingers = found.groups()
    tail = int(ratios.split('_')[1]) * int(fingers)
    replica = re.findall(r'^Xreplica\s.*sky130_fd_pr__pfet_01v8 w=(\S+) l=(\S+) m=(\d+)$', deck(ota), re.M)
    assert replica == [(width.replace('p', '.'), size.replace('p', '.'), str(tail))]


@pytest.mark.parametrize('ota', sorted(DECKS))
def test_swing_is_the_output_range_row(ota):
    config = tomllib.loads((ROOT / 'signoff' / 'ctdsm3.toml').read_text())
    rows = [row for row in config['spec'] if row['name'] == ota + '_out_range']
    assert len(rows) == 1
    assert benchdecks.parameter(deck(ota), 'swing') * 1000 == pytest.approx(rows[0]['min'])
