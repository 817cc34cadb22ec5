import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from system import files, kit

CORNERS = ('nom', 'high', 'low')
R3_TEMPERATURES = (-40, 27, 125)
LONG_UNIT_UM = 34.0
MIM_SIDE_UM = 10.0

GOOD_LOG = '''
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
ohms_0 = 9.936217868671e+04
farads = 2.060450000000e-13
'''


@pytest.fixture(scope='module')
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp('kit')
    jobs = {
        'r3': (kit.measure_resistor, root / 'r3', 13.5, 0.35, 'nom', R3_TEMPERATURES),
        'wide': (kit.measure_resistor, root / 'wide', 20.0, 2.85, 'nom'),
    }
    for corner in CORNERS:
        jobs['resistor', corner] = (
            kit.measure_resistor, root / ('resistor_' + corner), LONG_UNIT_UM, 0.35, corner)
        jobs['capacitor', corner] = (
            kit.measure_capacitor, root / ('capacitor_' + corner), MIM_SIDE_UM, MIM_SIDE_UM, corner)

    # each ngspice is held to one thread, so the decks can share the machine
    with ThreadPoolExecutor(max_workers=min(len(jobs), os.cpu_count() or 1)) as pool:
        futures = {key: pool.submit(*job) for key, job in jobs.items()}
        yield futures


def resistor_at_27(runs, key):
    return runs[key].result()[27]


def test_r3_ngspice_drops_xhigh_po_tempco_so_one_unit_reads_the_same_from_minus_40_to_125_c(runs):
    readings = runs['r3'].result()
    assert sorted(readings) == sorted(R3_TEMPERATURES)

    nominal = readings[27]
    assert abs(nominal / 99.36e3 - 1) < 0.005, (
        'R3: one 0.35 x 13.5 um res_xhigh_po unit should read about 99.36 kOhm at 27 C, '
        'read %.2f Ohm' % nominal)

    # the heads keep their own tempco, which moves a unit by 0.04 % over the range
    heads = 2 * 188.2 / (0.35 - 0.056 - 0.0672 * 0.34 + 1.41)
    for temperature, reading in readings.items():
        rise = temperature - 25
        expected = kit.resistor_ohms(13.5) + heads * (-4.3e-4 * rise - 1.3e-5 * rise * rise)
        assert abs(reading - expected) < 2.0, (
            'R3: at %g C the unit read %.2f Ohm, body without tempco and heads with theirs give '
            '%.2f Ohm' % (temperature, reading, expected))

    # the body's tc1 of -2.47e-3/K would move the unit by +17 % and -22 % on silicon
    spread = (max(readings.values()) - min(readings.values())) / nominal
    assert spread < 5e-4, (
        'R3: ngspice drops the res_xhigh_po body tempco, so the unit should read the same within '
        '0.05 %% at -40, 27 and 125 C; readings %s Ohm spread %.4f %%'
        % ({key: round(value, 2) for key, value in readings.items()}, 100 * spread))


@pytest.mark.parametrize('key, corner, width, length', [
    (('resistor', 'nom'), 'nom', 0.35, LONG_UNIT_UM),
    (('resistor', 'high'), 'high', 0.35, LONG_UNIT_UM),
    (('resistor', 'low'), 'low', 0.35, LONG_UNIT_UM),
    ('wide', 'nom', 2.85, 20.0),
])
def test_resistor_hand_formula_matches_ngspice(runs, key, corner, width, length):
    measured = resistor_at_27(runs, key)
    hand = kit.resistor_ohms(length, width, corner)
    assert abs(hand / measured - 1) < 0.02, (
        '%g x %g um at %s: hand %.2f Ohm, ngspice %.2f Ohm' % (width, length, corner, hand, measured))


@pytest.mark.parametrize('corner', CORNERS)
def test_capacitor_hand_formula_matches_ngspice(runs, corner):
    measured = runs['capacitor', corner].result()
    hand = kit.capacitor_farads(MIM_SIDE_UM, MIM_SIDE_UM, corner)
    assert abs(hand / measured - 1) < 0.02, (
        '10 x 10 um MiM at %s: hand %.4g F, ngspice %.4g F' % (corner, hand, measured))


@pytest.mark.parametrize('corner, expected', [('high', 1.15), ('low', 0.85)])
def test_resistor_corner_factor_as_simulated(runs, corner, expected):
    ratio = resistor_at_27(runs, ('resistor', corner)) / resistor_at_27(runs, ('resistor', 'nom'))
    assert abs(ratio / expected - 1) < 0.01, (
        'R(%s)/R(nom) of a 0.35 x %g um unit is %.4f, the corner table has %.3f'
        % (corner, LONG_UNIT_UM, ratio, expected))


@pytest.mark.parametrize('corner, expected', [('high', 1.145), ('low', 0.867)])
def test_capacitor_corner_factor_as_simulated(runs, corner, expected):
    ratio = runs['capacitor', corner].result() / runs['capacitor', 'nom'].result()
    assert abs(ratio / expected - 1) < 0.01, (
        'C(%s)/C(nom) of a 10 x 10 um MiM unit is %.4f, the corner table has %.3f'
        % (corner, ratio, expected))


def test_corner_libs_pair_typical_fets_with_the_rescap_corner():
    assert kit.CORNER_LIBS == {'nom': 'tt', 'high': 'hh', 'low': 'll'}


def test_body_capacitance_uses_magic_poly_figures():
    expected = (106.13 * 0.35 * 13.5 + 55.27 * 2 * 13.5) * 1e-18
    assert kit.resistor_body_farads(13.5) == pytest.approx(expected, rel=1e-12)


def test_read_figures_reads_a_good_log():
    figures = files.read_figures(GOOD_LOG, ['ohms_0', 'farads'])
    assert figures == {'ohms_0': pytest.approx(99362.17868671), 'farads': pytest.approx(2.06045e-13)}


def test_read_figures_rejects_a_missing_figure():
    with pytest.raises(ValueError, match='ohms_1 is missing'):
        files.read_figures(GOOD_LOG, ['ohms_0', 'ohms_1'])


def test_read_figures_rejects_a_repeated_figure():
    with pytest.raises(ValueError, match='farads appears 2 times'):
        files.read_figures(GOOD_LOG + 'farads = 1e-13\n', ['farads'])


@pytest.mark.parametrize('field', ['nan', '', '1.2.3', '5 mV', 'inf'])
def test_read_figures_rejects_a_garbled_value(field):
    with pytest.raises(ValueError, match='figure farads is not'):
        files.read_figures('farads = %s\n' % field, ['farads'])


@pytest.mark.parametrize('width', [0.5, 1.0, 0.7])
def test_bad_width_is_refused(width):
    message = 'res_xhigh_po has no %r um width' % width
    with pytest.raises(ValueError, match=message):
        kit.resistor_ohms(10.0, width)
    with pytest.raises(ValueError, match=message):
        kit.resistor_body_farads(10.0, width)
    with pytest.raises(ValueError, match=message):
        kit.measure_resistor('unused', 10.0, width)


def test_bad_corner_is_refused():
    with pytest.raises(ValueError, match="unknown corner 'typical'"):
        kit.capacitor_farads(10.0, 10.0, 'typical')


def test_missing_pdk_root_is_named(tmp_path, monkeypatch):
    monkeypatch.delenv('PDK_ROOT', raising=False)
    with pytest.raises(RuntimeError, match='PDK_ROOT is not set'):
        kit.measure_resistor(tmp_path, 13.5)
    with pytest.raises(RuntimeError, match='PDK_ROOT is not set'):
        kit.measure_capacitor(tmp_path, 10.0, 10.0)


def test_pdk_root_without_the_library_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv('PDK_ROOT', str(tmp_path))
    with pytest.raises(RuntimeError, match='PDK_ROOT='):
        kit.measure_capacitor(tmp_path, 10.0, 10.0)


def test_missing_ngspice_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv('PATH', str(tmp_path))
    with pytest.raises(RuntimeError, match='ngspice is not on PATH'):
        kit.measure_resistor(tmp_path / 'run', 13.5)


def test_failed_run_reports_its_output(tmp_path):
    deck = '* no such part\nvsource top 0 dc 1\nxunit top 0 no_such_part\n.control\nop\n.endc\n.end\n'
    with pytest.raises(RuntimeError, match='ngspice failed with exit') as failure:
        kit.run_deck(tmp_path, deck)
    assert 'no_such_part' in str(failure.value)
    assert (tmp_path / '.spiceinit').read_text() == 'set num_threads=1\n'


LIBRARY = '''* two sections
.lib tt
.param MC_MM_SWITCH=0
* a comment
.include continuous/models_fet.spice
.include "corners/tt.spice"
.endl tt

.lib ss
.include continuous/parameters_fet_ss.spice
.endl ss
'''


def test_model_section_gives_the_corner_s_lines_with_absolute_includes(tmp_path):
    library = tmp_path / 'sky130.lib.spice'
    library.write_text(LIBRARY)
    assert kit.model_section('tt', library).splitlines() == [
        '.param MC_MM_SWITCH=0',
        '.include "%s"' % (tmp_path / 'continuous' / 'models_fet.spice'),
        '.include "%s"' % (tmp_path / 'corners' / 'tt.spice'),
    ]
    assert kit.model_section('ss', library).splitlines() == [
        '.include "%s"' % (tmp_path / 'continuous' / 'parameters_fet_ss.spice')]


@pytest.mark.parametrize('text, message', [
    (LIBRARY.replace('.lib tt', '.lib hh'), 'no closed section tt'),
    (LIBRARY.split('.endl tt')[0], 'no closed section tt'),
    (LIBRARY.replace('.endl tt', ''), 'neither a parameter nor an include'),
    (LIBRARY.replace('* a comment', '.lib other.spice tt'), 'neither a parameter nor an include'),
    (LIBRARY.replace('.include "corners/tt.spice"', '.include'), 'neither a parameter nor an include'),
    (LIBRARY.replace('.include continuous/models_fet.spice', '').replace('.include "corners/tt.spice"', ''),
     'includes no model file'),
])
def test_model_section_refuses_a_garbled_library(tmp_path, text, message):
    library = tmp_path / 'sky130.lib.spice'
    library.write_text(text)
    with pytest.raises(RuntimeError, match=message):
        kit.model_section('tt', library)


def test_model_section_refuses_a_missing_library(tmp_path):
    with pytest.raises(RuntimeError, match='cannot read'):
        kit.model_section('tt', tmp_path / 'sky130.lib.spice')


def test_model_section_loads_what_the_library_section_loads(tmp_path):
    # one deck of each kind of kit device, loaded both ways; every printed figure must be equal
    body = [
        'vdd vdd 0 1.8',
        'vn dn 0 1.8', 'xn dn vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15',
        'vp dp 0 0', 'xp dp 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35',
        'vr r 0 1', 'xr r 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=8.5',
        'vc c 0 dc 0 ac 1', 'xc c 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5',
        '.control', 'set numdgt=12', 'op', 'print i(vn) i(vp) i(vr)',
        'ac lin 1 1e6 1e6', 'print real(mag(i(vc)))', '.endc', '.end', '']
    loaded = {}
    for name, models in (('lib', '.lib "%s" tt' % kit.model_library()), ('section', kit.model_section('tt'))):
        output = kit.run_deck(tmp_path / name, '\n'.join(['* kit devices, loaded by %s' % name, models] + body))
        loaded[name] = files.read_figures(output, ['i(vn)', 'i(vp)', 'i(vr)', 'real(mag(i(vc)))'])
    print(loaded)
    assert loaded['section'] == loaded['lib']
    assert all(value != 0 for value in loaded['lib'].values())
