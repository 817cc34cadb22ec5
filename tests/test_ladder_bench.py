import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases' / 'ladder'
sys.path.insert(0, str(ROOT / 'benches'))

import ladder as bench
import netlist

VDD = 1.8
GAIN = 0.21875
STEP = VDD / 32
DRAWN = {k: ('tap%d' % (k - 1), 'tap%d' % (7 - k)) for k in range(1, 8)}


def elements(name):
    return netlist.flatten(netlist.subcircuits((CASES / name).read_text()), 'quantizer')


def pins(name):
    return bench.reference_pins(elements(name))


# pins

def test_flat_netlist_gives_each_comparator_its_drawn_taps():
    assert pins('flat.spice') == DRAWN


def test_hierarchy_gives_the_same_pins_and_a_port_as_a_pin():
    assert pins('hierarchy.spice') == {**DRAWN, 6: ('tap5', 'vrefn')}


def test_tiler_dummies_are_never_candidates():
    devices = netlist.transistors(elements('hierarchy.spice'))
    assert bench.gates_between(devices, 'xcompare3.x', 'xcompare3.tail') == {'inp', 'tap4'}
    assert bench.gates_between(devices, 'xcompare3.x', 'vss') == set()


def test_gate_on_bulk_between_y_and_tail_is_a_dummy():
    devices = netlist.transistors(elements('flat.spice'))
    assert 'vss' not in bench.gates_between(devices, 'xcompare2_y', 'xcompare2_tail')


def test_missing_pin_fails():
    with pytest.raises(bench.BenchError, match='comparator 5: REFN on no gate'):
        pins('missing_refn.spice')


def test_two_candidate_nets_fail():
    with pytest.raises(bench.BenchError, match='comparator 2: REFP on tap1, tap2'):
        pins('two_refp.spice')


def test_missing_comparator_fails():
    with pytest.raises(bench.BenchError, match='xcompare7: net x not found'):
        pins('missing_comparator.spice')


def test_net_in_both_forms_fails():
    with pytest.raises(bench.BenchError, match='found twice'):
        bench.inner_net({'xcompare1_x', 'xcompare1.x'}, 'xcompare1', 'x')


def test_missing_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match='no subcircuit quantizer'):
        netlist.flatten(netlist.subcircuits('.subckt other a b\nR1 a b 1k\n.ends\n'), 'quantizer')


def test_unclosed_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match='not closed'):
        netlist.subcircuits('.subckt quantizer a b\nR1 a b 1k\n')


def test_first_of_two_definitions_is_kept():
    text = '.subckt quantizer a b\nR1 a b 1k\n.ends\n.subckt quantizer a b\nC1 a b 1f\n.ends\n'
    assert [element.name for element in netlist.flatten(netlist.subcircuits(text), 'quantizer')] == ['r1']


def test_instance_with_wrong_node_count_fails():
    text = '.subckt pair a b\nR1 a b 1k\n.ends\n.subckt quantizer a b c\nX1 a b c pair\n.ends\n'
    with pytest.raises(netlist.NetlistError, match='gives 3 nodes to pair of 2 ports'):
        netlist.flatten(netlist.subcircuits(text), 'quantizer')


# deck

def test_deck_probes_inner_nets_and_ports():
    ports = netlist.subcircuits((CASES / 'hierarchy.spice').read_text())['quantizer'].ports
    deck = bench.deck('header.spice', 'cells.spice', ports, pins('hierarchy.spice'))
    assert deck.startswith('threshold ladder')
    assert 'let refp_1 = v(xdut.tap0)' in deck
    assert 'let refn_6 = v(vrefn)' in deck
    assert 'Xdut inp inn clk vrefp vrefn outp1' in deck and deck.count(' 0 quantizer') == 1


def test_pin_on_ground_reads_zero():
    deck = bench.deck('h', 'n', ['inp', 'vss'], {1: ('vss', 'inp')})
    assert 'let refp_1 = 0' in deck and 'let refn_1 = v(inp)' in deck


def test_port_the_bench_does_not_drive_fails():
    with pytest.raises(bench.BenchError, match='ports the bench does not drive: trim'):
        bench.deck('h', 'n', ['inp', 'trim'], DRAWN)


# figures

def log(voltages, ladder='4.5e-01'):
    lines = ['Doing analysis at TEMP = 27.000000 and TNOM = 27.000000']
    for k, (refp, refn) in voltages.items():
        lines += ['refp_%d = %s' % (k, refp), 'refn_%d = %s' % (k, refn)]
    return '\n'.join(lines + ['ladder_ua = %s' % ladder]) + '\n'


def ideal_voltages(**errors_mv):
    """Tap voltages of an ideal ladder, with REFP of some comparators moved by errors in mV."""
    voltages = {}
    for k in range(1, 8):
        refp = VDD / 2 + (k - 4) * STEP + errors_mv.get('k%d' % k, 0) / 1000
        refn = VDD / 2 - (k - 4) * STEP
        voltages[k] = ('%.10e' % refp, '%.10e' % refn)
    return voltages


def figures(text):
    voltages, ladder_ua = bench.read_log(text)
    lines = bench.ladder_figures(DRAWN, voltages, ladder_ua, VDD, GAIN)
    return dict(line.split(' = ') for line in lines if ' = ' in line), lines


def test_ideal_ladder_reads_no_error():
    values, lines = figures(log(ideal_voltages()))
    assert all(abs(float(values['ladder_error_mv_%d' % k])) < 1e-6 for k in range(1, 8))
    assert float(values['ladder_ua']) == pytest.approx(0.45)
    assert 'comparator 3 reads REFP on tap2 and REFN on tap4' in lines


@pytest.mark.parametrize('errors, worst', [
    ({'k1': 1.05, 'k7': -0.4}, 1.05),
    ({'k1': -0.4, 'k7': 1.05}, 1.05),
    ({'k2': -1.05, 'k6': 0.4}, -1.05),
    ({'k2': 0.4, 'k6': -1.05}, -1.05),
])
def test_worst_error_keeps_its_sign_in_either_order(errors, worst):
    values, _ = figures(log(ideal_voltages(**errors)))
    assert float(values['ladder_error_mv']) == pytest.approx(worst, abs=1e-4)


def test_slip_of_one_tap_reads_one_step():
    voltages = ideal_voltages()
    voltages[3] = (voltages[2][0], voltages[3][1])
    values, _ = figures(log(voltages))
    assert float(values['ladder_error_mv_3']) == pytest.approx(-STEP * 1000, abs=1e-4)
    assert float(values['ladder_error_mv']) == pytest.approx(-56.25, abs=1e-4)


def test_garbled_voltage_fails():
    voltages = ideal_voltages()
    voltages[3] = ('8.4e-01x', voltages[3][1])
    with pytest.raises(bench.BenchError, match='refp_3 is not a number'):
        bench.read_log(log(voltages))


def test_missing_voltage_fails():
    text = '\n'.join(line for line in log(ideal_voltages()).splitlines() if not line.startswith('refn_5'))
    with pytest.raises(bench.BenchError, match='refn_5 is missing'):
        bench.read_log(text)


def test_repeated_voltage_fails():
    with pytest.raises(bench.BenchError, match='refp_1 appears 2 times'):
        bench.read_log(log(ideal_voltages()) + 'refp_1 = 0.7\n')


def test_nan_current_fails():
    with pytest.raises(bench.BenchError, match='ladder_ua is not a finite number'):
        bench.read_log(log(ideal_voltages(), ladder='nan'))


def test_empty_log_fails():
    with pytest.raises(bench.BenchError, match='missing'):
        bench.read_log('')


# coupling

def test_coupling_sums_capacitors_in_either_order():
    table = bench.coupling(elements('flat.spice'))
    assert table['tap6', 'clk'] == pytest.approx(24.5)
    assert table['tap0', 'tap6'] == table['tap6', 'tap0'] == pytest.approx(36.91)
    assert table['tap0', 'inn'] == pytest.approx(23.7)
    assert table['tap3', 'clk'] == 0 and ('tap3', 'vss') not in table


def test_coupling_figures_name_the_worst_pair():
    lines = bench.coupling_figures(bench.coupling(elements('flat.spice')))
    assert 'tap_coupling_ff = 36.9100' in lines
    assert 'worst tap coupling: tap0 to tap6' in lines
    assert 'tap_coupling_ff_6_clk = 24.5000' in lines
    assert len([line for line in lines if line.startswith('tap_coupling_ff_')]) == 7 * 9


@pytest.mark.parametrize('clock, input_, worst, pair', [
    (5.0, 6.0, '6.0000', 'tap2 to inp'),
    (6.0, 5.0, '6.0000', 'tap4 to clk'),
])
def test_worst_coupling_in_either_order(clock, input_, worst, pair):
    table = {(tap, other): 0.0 for tap in bench.TAPS for other in bench.NEIGHBOURS}
    table['tap4', 'clk'] = clock
    table['tap2', 'inp'] = input_
    lines = bench.coupling_figures(table)
    assert 'tap_coupling_ff = %s' % worst in lines and 'worst tap coupling: %s' % pair in lines


def test_netlist_without_capacitors_gives_no_coupling_figure():
    lines = bench.coupling_figures(bench.coupling(elements('no_capacitors.spice')))
    assert not [line for line in lines if '=' in line]


def test_garbled_capacitor_fails():
    with pytest.raises(netlist.NetlistError, match="not a number: '2,4e-14'"):
        elements('garbled_capacitor.spice')


def test_missing_tap_fails():
    with pytest.raises(bench.BenchError, match='no net tap6'):
        bench.coupling([netlist.Element('c1', 'capacitor', ['tap%d' % j, 'clk'], value=1e-15) for j in range(6)])


def test_capacitor_values_with_scale_suffixes():
    assert netlist.number('23.7f') == pytest.approx(23.7e-15)
    assert netlist.number('1.2fF') == pytest.approx(1.2e-15)
    assert netlist.number('2meg') == pytest.approx(2e6)
    assert netlist.number('3.69e-14') == pytest.approx(3.69e-14)


# command

def test_bench_without_signoff_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith('SIGNOFF_')}
    done = subprocess.run([sys.executable, str(ROOT / 'benches' / 'ladder.py')], capture_output=True, text=True,
                          env=environment)
    assert done.returncode != 0 and done.stdout == ''
    assert 'signoff environment lacks SIGNOFF_DIR' in done.stderr


def test_bench_on_a_netlist_with_a_missing_pin_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / 'header.spice'),
                       SIGNOFF_NETLIST=str(CASES / 'missing_refn.spice'), SIGNOFF_VDD='1.8')
    done = subprocess.run([sys.executable, str(ROOT / 'benches' / 'ladder.py')], capture_output=True, text=True,
                          env=environment)
    assert done.returncode != 0 and done.stdout == ''
    assert 'comparator 5: REFN on no gate' in done.stderr


# the sampled comparator: each pair gate held on a capacitor and fed through a transmission gate

def sampled(text):
    """flat.spice with every pair gate moved to a held node behind a pfet and an nfet switch."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith('X') and words[-3:-2] != ['l=1'] and 'nfet' in line and 'w=3' in line:
            drain, gate, source = words[1:4]
            if gate != 'VSS':
                k = words[0][1]
                held = 'xcompare%s_h%s' % (k, gate.lower())
                words[2] = held
                lines.append(' '.join(words))
                lines.append('S%s_p%s %s CLK %s VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15' % (k, gate, held, gate))
                lines.append('S%s_n%s %s clkb %s VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15' % (k, gate, held, gate))
                lines.append('S%s_c%s VSS %s VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=8' % (k, gate, held))
                continue
        lines.append(line)
    return '\n'.join(lines).replace('\nS', '\nX') + '\n'


def sampled_pins(text):
    return bench.reference_pins(netlist.flatten(netlist.subcircuits(text), 'quantizer'))


def test_held_gates_are_found_through_their_switches():
    found = sampled_pins(sampled((CASES / 'flat.spice').read_text()))
    assert found == {k: ('xcompare%d_h%s' % (k, p), 'xcompare%d_h%s' % (k, n)) for k, (p, n) in DRAWN.items()}


def test_held_gate_fed_from_two_nets_fails():
    text = sampled((CASES / 'flat.spice').read_text()).replace(
        'X3_ntap2 xcompare3_htap2 clkb tap2', 'X3_ntap2 xcompare3_htap2 clkb tap1')
    with pytest.raises(bench.BenchError, match='xcompare3_htap2 follows tap1, tap2'):
        sampled_pins(text)


def test_signal_behind_its_switch_is_no_reference():
    devices = netlist.transistors(netlist.flatten(netlist.subcircuits(
        sampled((CASES / 'flat.spice').read_text())), 'quantizer'))
    assert bench.source_of(devices, 'xcompare1_hinn') == 'inn'
    assert bench.source_of(devices, 'xcompare1_htap0') == 'tap0'
