import shutil

import pytest

import benchdecks
import test_comparator_common_mode as common
import test_offset_crosscheck as offset
from system import kit

# benchdecks puts benches/ on the path
import common_mode as bench

SHIFT_MV = 10.0
TOLERANCE_MV = 1.1


def header(folder):
    path = folder / 'header.spice'
    path.write_text('%s\n.param vdd=1.8\n.temp 27\n' % kit.model_section('tt'))
    return path


def run(folder, name, deck):
    folder.mkdir(exist_ok=True)
    return bench.run(folder, name, deck)


@pytest.mark.sim
def test_common_mode_agrees_with_the_ac_bench(tmp_path):
    # the ac bench closes ota3 at dc through its loop-breaking inductors and solves the
    # operating point from nodesets; the common-mode bench settles a transient from held nodes
    assert shutil.which('ngspice'), 'ngspice not found'
    strings, sizes = bench.integrator(bench.INTEGRATOR.read_text())
    deck = bench.operating_deck(header(tmp_path), benchdecks.extracted('ota3'), benchdecks.extracted('bias'), strings, sizes)
    settled, _ = bench.operating_point(run(tmp_path / 'settled', 'operating.sp', deck), 1.8)

    control = '''.control
set num_threads=1
op
let output_cm_mv = ((v(outp) + v(outn))/2 - v(vcm))*1000
echo "output_cm_mv = $&output_cm_mv"
.endc'''
    cells = '.include "%s"\n.include "%s"' % (benchdecks.extracted('ota3'), benchdecks.extracted('bias'))
    text = benchdecks.bench('ota3', cells, control=control, bias='')
    solved = offset.figure(run(tmp_path / 'solved', 'ac.sp', text), 'output_cm_mv')
    print('output common mode: %.4f mV settled, %.4f mV from the operating point' % (settled, solved))
    assert settled == pytest.approx(solved, abs=bench.SETTLED_MV)


@pytest.mark.sim
def test_outer_flip_points_agree_with_the_offset_bench(tmp_path):
    # both benches decide once from the operating point at the quantizer's outer thresholds,
    # with the inputs 10 mV above the references in common mode
    assert shutil.which('ngspice'), 'ngspice not found'
    level = common.outer_threshold_v()
    reference = common.common_moved(
        offset.single(common.at_outer_threshold(offset.runnable(offset.BENCH.read_text(), offset.netlist()))), SHIFT_MV)
    process = offset.start(tmp_path / 'offset', reference)

    settings = {'cmshift': SHIFT_MV / 1000, 't1': -level, 't7': level}
    deck = bench.searched(bench.SEARCH.read_text(), header(tmp_path), offset.netlist(), settings,
                          bench.COMPARATOR_INCLUDE)
    points = bench.flips(run(tmp_path / 'search', 'search.sp', deck))
    figures = offset.offsets(process)
    searched = {'offset_bottom_mv': points[0] + level * 1000, 'offset_top_mv': points[6] - level * 1000}
    print('outer flip points against their thresholds: search %s, offset bench %s' % (searched, figures))
    for name, value in searched.items():
        assert value == pytest.approx(figures[name], abs=TOLERANCE_MV)
        assert abs(value) > 10 * TOLERANCE_MV
