import math
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'benches'))

import quantizer as bench

VDD = 1.8
GAIN = 0.21875
IDEAL = [bench.ideal_mv(k, VDD, GAIN) for k in bench.COMPARATORS]


def thermometer(input_mv, flips):
    return [1 if input_mv > flip else 0 for flip in flips]


def simulated(flips, centres=IDEAL):
    """Codes of an ideal quantizer with the given flip points over the bench's sequence."""
    values, parts = bench.ramp(centres)
    kick_sequence = bench.kicks(centres)
    sequence = values + [level for level, _, _ in kick_sequence]
    codes = [thermometer(value, flips) for value in sequence]
    return values, parts, kick_sequence, codes


def run_figures(flips, codes=None, centres=IDEAL, currents=(2.0, 0.45)):
    values, parts, kick_sequence, ideal_codes = simulated(flips, centres)
    lines = bench.figures(centres, values, parts, kick_sequence, codes or ideal_codes, VDD, GAIN, currents)
    return dict(line.split(' = ') for line in lines)


def test_ideal_thresholds_sit_midway_between_levels():
    assert IDEAL == pytest.approx([-337.5, -225, -112.5, 0, 112.5, 225, 337.5])


def test_deck_gain_is_the_coefficients_gain():
    coefficients = tomllib.loads((ROOT / 'system' / 'coefficients.toml').read_text())
    deck = (ROOT / 'benches' / 'thresholds.sp').read_text()
    assert bench.gain_of(deck) == pytest.approx(coefficients['quantizer']['g'], abs=1e-9)


def test_schematic_ladder_holds_the_coefficients_units():
    coefficients = tomllib.loads((ROOT / 'system' / 'coefficients.toml').read_text())
    quantizer = coefficients['quantizer']
    units = coefficients['units']
    text = (ROOT / 'blocks' / 'quantizer' / 'quantizer.spice').read_text()
    name = re.search(r'^\+\s*(ladder_\S+)', text, re.M).group(1)
    expected = 'ladder_w%s_l%s_%d_%s_%d' % (
        ('%g' % units['resistor_width_um']).replace('.', 'p'), ('%g' % units['ladder_length_um']).replace('.', 'p'),
        quantizer['ladder_end_units'], '_'.join(['%d' % quantizer['ladder_inner_units']] * 6),
        quantizer['ladder_end_units'])
    assert name.startswith(expected + '_r') or name == expected


def test_flip_points_of_an_exact_quantizer_lie_within_half_a_step():
    figures = run_figures([value + 0.3 for value in IDEAL])
    assert abs(float(figures['threshold_error_mv'])) <= bench.RAMP_STEP_MV / 2 + 0.3 + 1e-9
    assert figures['bubbles'] == '0'
    assert figures['kickback_errors'] == '0'


def shifted(offsets):
    """Centres and flip points that sit offsets mV from the ideal thresholds, each flip
    0.3 mV above its centre, so each flip point reads offset + 0.5 mV."""
    centres = [ideal + offset for ideal, offset in zip(IDEAL, offsets)]
    return centres, [centre + 0.3 for centre in centres]


@pytest.mark.parametrize('sign', [1, -1])
def test_worst_error_keeps_its_sign_in_either_position(sign):
    offsets = [0.0] * 7
    offsets[1] = sign * 6.0 - 0.5
    offsets[5] = -sign * 3.0 - 0.5
    centres, flips = shifted(offsets)
    figures = run_figures(flips, centres=centres)
    assert float(figures['threshold_error_mv']) == pytest.approx(sign * 6.0)


def test_larger_error_is_taken_in_both_orders():
    first = [0.0] * 7
    first[0], first[6] = 7.5, -4.5
    second = [0.0] * 7
    second[0], second[6] = -4.5, 7.5
    for offsets in (first, second):
        centres, flips = shifted(offsets)
        assert float(run_figures(flips, centres=centres)['threshold_error_mv']) == pytest.approx(8.0)


def test_flip_outside_its_window_is_no_figure():
    flips = list(IDEAL)
    flips[2] += bench.RAMP_WINDOW_MV + 20
    figures = run_figures(flips)
    assert math.isnan(float(figures['flip_up_mv_3']))
    assert math.isnan(float(figures['threshold_error_mv']))


def test_one_bubble_is_counted():
    values, parts, kick_sequence, codes = simulated(IDEAL)
    codes[3] = [1, 0, 1, 0, 0, 0, 0]
    figures = run_figures(IDEAL, codes)
    assert figures['bubbles'] == '1'


def test_undecided_comparator_counts_as_a_bubble():
    values, parts, kick_sequence, codes = simulated(IDEAL)
    codes[0] = [1, None, 0, 0, 0, 0, 0]
    assert run_figures(IDEAL, codes)['bubbles'] == '1'


def test_reversal_on_the_ramp_is_no_figure():
    values, parts, kick_sequence, codes = simulated(IDEAL)
    up = [index for index, part in enumerate(parts) if part == 'up']
    last_high = [index for index in up if codes[index][0] == 1][-1]
    codes[last_high][0] = 0
    codes[last_high][1] = 0
    codes[last_high][2] = 0
    figures = run_figures(IDEAL, codes)
    assert math.isnan(float(figures['flip_up_mv_1']))


def test_kickback_counts_a_decision_moved_by_a_millivolt():
    # comparator 5 flips 1.2 mV high only right after a far clock
    values, parts, kick_sequence, codes = simulated(IDEAL)
    for clock, (_, k, expected) in enumerate(kick_sequence, len(parts)):
        if k == 5 and expected == 1:
            codes[clock][4] = 0
    assert run_figures(IDEAL, codes)['kickback_errors'] == '1'


def test_kickback_holds_just_inside():
    flips = list(IDEAL)
    flips[3] += bench.KICK_PAST_MV - 0.01
    assert run_figures(flips)['kickback_errors'] == '0'


def test_kickback_fails_just_past():
    flips = list(IDEAL)
    flips[3] += bench.KICK_PAST_MV + 0.01
    assert run_figures(flips)['kickback_errors'] == '1'


def test_supply_adds_the_ladder():
    figures = run_figures(IDEAL, currents=(2.0, 0.45))
    assert float(figures['supply_ua']) == pytest.approx(2.45)
    assert float(figures['ladder_ua']) == pytest.approx(0.45)


def test_pwl_reaches_each_level_before_its_edge():
    points = bench.pwl([0.0, 10.0, 20.0]).split()
    times = [float(value) for value in points[0::2]]
    assert times == sorted(times)
    assert times[-1] < 2.5 * bench.PERIOD


def test_mean_of_a_ramp_is_its_midpoint():
    times = [0.0, 1.0, 2.0, 4.0]
    values = [0.0, 1.0, 2.0, 4.0]
    assert bench.mean(times, values, 0.5, 3.5) == pytest.approx(2.0)


def write(path, text):
    path.write_text(text)
    return path


def test_table_reads_named_columns(tmp_path):
    table = bench.read_table(write(tmp_path / 'a.txt', 'time v(a)\n0 1\n1 2\n2 3\n'))
    assert table['v(a)'] == [1, 2, 3]


def test_missing_table_fails(tmp_path):
    with pytest.raises(bench.BenchError, match='cannot read'):
        bench.read_table(tmp_path / 'none.txt')


def test_garbled_table_fails(tmp_path):
    with pytest.raises(bench.BenchError, match='garbled'):
        bench.read_table(write(tmp_path / 'b.txt', 'time v(a)\n0 1\n1 x\n2 3\n'))


def test_short_row_fails(tmp_path):
    with pytest.raises(bench.BenchError, match='fields'):
        bench.read_table(write(tmp_path / 'c.txt', 'time v(a)\n0 1\n1\n2 3\n'))


def test_missing_outputs_fail():
    with pytest.raises(bench.BenchError, match='comparator 1'):
        bench.decisions({'time': [0.0, 1.0]}, 1, VDD)


def test_deck_without_gain_fails():
    with pytest.raises(bench.BenchError, match='gain'):
        bench.gain_of('title\n.param cmshift=1m\n')


def test_pruning_drops_only_devices_on_one_net():
    text = """.subckt quantizer A B VSS
X1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X2 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 A VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C1 A A 1f
C2 A VSS 1f
.ends
"""
    kept, dropped = bench.pruned(text)
    assert dropped == 3
    assert [line.split()[0] for line in kept.splitlines()] == ['.subckt', 'X2', 'X4', 'C2', '.ends']


def test_continuation_lines_are_joined_before_pruning():
    kept, dropped = bench.pruned('.subckt q A VSS\nX1 VSS VSS\n+ VSS sky130_fd_pr__res_xhigh_po_0p35 l=8.5\n.ends\n')
    assert dropped == 1


def test_reference_flips_need_seven_numbers(tmp_path):
    good = write(tmp_path / 'good.toml', '[tt]\nflip_mv = [1, 2, 3, 4, 5, 6, 7]\n')
    assert bench.reference_flips(good, 'tt') == [1, 2, 3, 4, 5, 6, 7]
    with pytest.raises(bench.BenchError, match='corner ss'):
        bench.reference_flips(good, 'ss')
    short = write(tmp_path / 'short.toml', '[tt]\nflip_mv = [1, 2, 3]\n')
    with pytest.raises(bench.BenchError, match='seven'):
        bench.reference_flips(short, 'tt')
    garbled = write(tmp_path / 'garbled.toml', '[tt\nflip_mv = 1\n')
    with pytest.raises(bench.BenchError, match='not valid TOML'):
        bench.reference_flips(garbled, 'tt')


def test_search_settings_replace_each_parameter_once():
    deck = (ROOT / 'benches' / 'thresholds.sp').read_text()
    text = bench.searched(deck, 'header.spice', 'cells.spice', {'window': 0.024, 'halvings': 4, 'shift3': -0.0125})
    assert re.search(r'^\.param .*window=0\.024 halvings=4', text, re.M)
    assert 'shift3=-0.0125' in text
    assert '.include cells.spice' in text and '.include header.spice' in text
    with pytest.raises(bench.BenchError, match='nothing'):
        bench.searched(deck, 'h', 'c', {'nothing': 1})


def test_search_figures_keep_a_missing_flip_as_nan():
    log = '\n'.join(['flip_mv_%d = %s' % (k, 'nan' if k == 2 else '1.5') for k in range(1, 8)] +
                    ['error_mv_%d = %s' % (k, 'nan' if k == 2 else '0.5') for k in range(1, 8)])
    lines = bench.searched_figures(log)
    assert 'flip_mv_2 = nan' in lines and 'error_mv_7 = 0.5000' in lines


@pytest.mark.parametrize('log, message', [('flip_mv_1 = 1\n', 'times'), ('\n'.join(
    ['flip_mv_%d = x' % k for k in range(1, 8)]), 'garbled')])
def test_search_figures_refuse_a_short_or_garbled_log(log, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.searched_figures(log)


def test_mean_up_to_a_stop_a_rounding_error_past_the_last_point():
    times = [0.0, 1e-6, 1.1249999999e-4]
    assert bench.mean(times, [1.0, 1.0, 1.0], 0.0, 1.125e-4) == pytest.approx(1.0)


def test_moment_well_past_the_waveform_fails():
    with pytest.raises(bench.BenchError, match='no waveform'):
        bench.at([0.0, 1e-6], [1.0, 1.0], 1.1e-6)


def test_marks_cover_every_decision_near_a_flip_point_on_short_steps():
    centres = [-100.0, 100.0]
    values = [-100.5, 0.0, 100.0 + bench.NEAR_MV - 0.01, 100.0 + bench.NEAR_MV]
    times = [float(value) for value in bench.marks(values, centres).replace('\n+', ' ').split()[0::2]]
    assert times == sorted(times)
    per_clock = round(bench.DECISION / bench.DECISION_STEP) + 1
    assert len(times) == 2 * per_clock
    for chosen, clock in ((times[:per_clock], 0), (times[per_clock:], 2)):
        edge = (clock + 0.5) * bench.PERIOD
        assert chosen[0] == pytest.approx(edge)
        assert chosen[-1] == pytest.approx(edge + bench.DECISION)
        assert max(b - a for a, b in zip(chosen, chosen[1:])) == pytest.approx(bench.DECISION_STEP)


def test_sequence_far_from_every_flip_point_fails():
    with pytest.raises(bench.BenchError, match='no clock'):
        bench.marks([300.0, -300.0], [0.0])


def test_sequence_deck_carries_the_marks():
    deck = bench.sequence_deck('header.spice', 'cells.spice', [0.0, 1.0, -1.0], 0.0013, [0.0])
    assert re.search(r'^Vmarks marks 0 PWL\(', deck, re.M)
    assert deck.count('\n+ ') >= 3 * round(bench.DECISION / bench.DECISION_STEP) // 16
