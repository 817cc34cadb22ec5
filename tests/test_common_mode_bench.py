import math
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'benches'))

import common_mode as bench

VDD = 1.8
COEFFICIENTS = tomllib.loads((ROOT / 'system' / 'coefficients.toml').read_text())


def operating_log(cm=1.5, early=1.5, nodes=None, drop=None):
    values = {'cm_mv': cm, 'diff_mv': -12.25, 'cm_early_mv': early}
    values.update({'node_' + node: 0.9 for node in bench.NODES})
    values.update(nodes or {})
    lines = ['%s = %s' % (name, value) for name, value in values.items() if name != drop]
    return 'Doing analysis at TEMP = 27\n' + '\n'.join(lines) + '\n'


def search_log(values):
    return '\n'.join('flip_mv_%d = %s' % (k, value) for k, value in zip(bench.COMPARATORS, values)) + '\n'


def test_integrator_takes_the_ac_decks_strings_and_sizes():
    text = bench.INTEGRATOR.read_text()
    strings, sizes = bench.integrator(text)
    assert len(strings) == 10
    assert all(re.match(r'^X\w+ vg[pn] vcm 0 sky130_fd_pr__res_xhigh_po_0p35 l=', line) for line in strings)
    assert sizes == {'ncap': str(COEFFICIENTS['capacitors']['c3']), 'rfeedback': '1.9e6'}


def test_integrator_without_strings_or_sizes_fails():
    text = bench.INTEGRATOR.read_text()
    with pytest.raises(bench.BenchError, match='strings'):
        bench.integrator(re.sub(r'^X\w+ vg[pn] vcm 0 .*\n', '', text, flags=re.M))
    with pytest.raises(bench.BenchError, match='strings'):
        bench.integrator(re.sub(r'^Xinn vgn .*\n', '', text, flags=re.M))
    with pytest.raises(bench.BenchError, match='rfeedback'):
        bench.integrator(text.replace('rfeedback=', 'feedback='))


def test_operating_deck_closes_ota3_and_holds_its_virtual_grounds_for_the_start():
    strings, sizes = bench.integrator(bench.INTEGRATOR.read_text())
    deck = bench.operating_deck('header.spice', 'ota3.spice', 'bias.spice', strings, sizes)
    assert deck.splitlines()[0].startswith('ota3 in its integrator')
    assert re.search(r'^Xdut vgp vgn outp outn ref ibias vdd 0 ota3$', deck, re.M)
    assert re.search(r'^\.ic v\(vgp\)=\{vdd/2\} v\(vgn\)=\{vdd/2\}', deck, re.M)
    assert '.param ncap=%s rfeedback=1.9e6' % COEFFICIENTS['capacitors']['c3'] in deck
    assert all(line in deck for line in strings)


def test_operating_point_reads_the_common_mode():
    assert bench.operating_point(operating_log(), VDD) == (1.5, -12.25)


def test_operating_point_refuses_a_node_past_the_rails():
    inside = bench.operating_point(operating_log(nodes={'node_outp': VDD + bench.RAIL_MARGIN - 0.001}), VDD)
    assert inside[0] == 1.5
    for value in (VDD + bench.RAIL_MARGIN + 0.001, -bench.RAIL_MARGIN - 0.001):
        with pytest.raises(bench.BenchError, match='outside the rails'):
            bench.operating_point(operating_log(nodes={'node_vgn': value}), VDD)


def test_operating_point_refuses_a_common_mode_still_moving():
    just_inside = bench.SETTLED_MV - 0.001
    assert bench.operating_point(operating_log(cm=1.5, early=1.5 - just_inside), VDD)[0] == 1.5
    assert bench.operating_point(operating_log(cm=1.5, early=1.5 + just_inside), VDD)[0] == 1.5
    past = bench.SETTLED_MV + 0.001
    for early in (1.5 - past, 1.5 + past):
        with pytest.raises(bench.BenchError, match='still moved'):
            bench.operating_point(operating_log(cm=1.5, early=early), VDD)


def test_operating_point_with_a_missing_or_garbled_figure_fails():
    with pytest.raises(bench.BenchError, match='cm_early_mv is missing'):
        bench.operating_point(operating_log(drop='cm_early_mv'), VDD)
    with pytest.raises(bench.BenchError, match='not a number'):
        bench.operating_point(operating_log().replace('cm_mv = 1.5', 'cm_mv = 1.5.3'), VDD)
    with pytest.raises(bench.BenchError, match='appears 2 times'):
        bench.operating_point(operating_log() + 'diff_mv = 3\n', VDD)
    with pytest.raises(bench.BenchError, match='not a finite number'):
        bench.operating_point(operating_log(nodes={'node_outn': 'nan'}), VDD)


def test_flips_keep_a_search_without_figure_as_nan():
    points = bench.flips(search_log([-336.5, 'nan', -111.5, 1, 111.5, 224, 336.5]))
    assert points[0] == -336.5 and math.isnan(points[1]) and points[6] == 336.5


def test_flips_missing_repeated_or_garbled_fail():
    with pytest.raises(bench.BenchError, match='flip_mv_7 0 times'):
        bench.flips(search_log([1, 2, 3, 4, 5, 6]))
    with pytest.raises(bench.BenchError, match='flip_mv_3 2 times'):
        bench.flips(search_log([1, 2, 3, 4, 5, 6, 7]) + 'flip_mv_3 = 3\n')
    with pytest.raises(bench.BenchError, match='garbled'):
        bench.flips(search_log([1, 2, '3x', 4, 5, 6, 7]))


def test_offsets_are_in_units_of_the_loops_full_scale():
    # one LSB of the quantizer, 112.5 mV at tt, is 2/7 of the loop's full scale
    gain = COEFFICIENTS['coefficients']['g']
    assert bench.offsets([112.5, -112.5, 0], gain, VDD) == pytest.approx((2 / 7, -2 / 7, 0))
    # the thresholds scale with VDD, and so does the full scale
    assert bench.offsets([123.75], gain, 1.98) == pytest.approx((2 / 7,))


def test_search_deck_takes_the_common_mode_thresholds_and_comparator():
    settings = {'cmshift': 0.0125, 't1': -0.3375, 't7': 0.3375}
    deck = bench.searched(bench.SEARCH.read_text(), 'header.spice', 'comparator.spice', settings,
                          bench.COMPARATOR_INCLUDE)
    assert '.include comparator.spice' in deck and bench.COMPARATOR_INCLUDE not in deck
    assert re.search(r'^\.param cmshift=0\.0125 ', deck, re.M)
    assert 't1=-0.3375' in deck and 't7=0.3375' in deck
    assert len(re.findall(r'^Xcompare\d inp(\d) inn\1 refp\1 refn\1 clk outp\1 outn\1 vdd 0 comparator$',
                          deck, re.M)) == 7
    with pytest.raises(bench.BenchError, match='window8'):
        bench.searched(bench.SEARCH.read_text(), 'h', 'c', {'window8': 1}, bench.COMPARATOR_INCLUDE)


def test_bench_without_its_environment_or_netlists_fails(tmp_path, monkeypatch):
    for name in ('SIGNOFF_DIR', 'SIGNOFF_HEADER', 'SIGNOFF_VDD', 'SIGNOFF_CORNER', 'SIGNOFF_NETLIST'):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match='environment incomplete'):
        bench.main('bias.spice', 'comparator.spice')
    netlist = tmp_path / 'ota3.spice'
    netlist.write_text('* ota3\n')
    monkeypatch.setenv('SIGNOFF_DIR', str(tmp_path))
    monkeypatch.setenv('SIGNOFF_HEADER', str(tmp_path / 'header.spice'))
    monkeypatch.setenv('SIGNOFF_VDD', '1.8')
    monkeypatch.setenv('SIGNOFF_CORNER', 'tt')
    monkeypatch.setenv('SIGNOFF_NETLIST', str(netlist))
    with pytest.raises(bench.BenchError, match='netlist not found: .*missing.spice'):
        bench.main(str(netlist), str(tmp_path / 'missing.spice'))
