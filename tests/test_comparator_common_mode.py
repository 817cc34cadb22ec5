import re
import shutil
import tomllib

import pytest

import test_offset_crosscheck as offset

COEFFICIENTS = offset.ROOT / 'system' / 'coefficients.toml'

# outer-threshold shift per mV of input common mode that the ota3_cm_shift
# row assumes (doc/opamps.rst, Rejection and common-mode shift)
ASSUMED_SENSITIVITY = 2.1
SHIFT_MV = 10.0


def outer_threshold_v():
    quantizer = tomllib.loads(COEFFICIENTS.read_text())['quantizer']
    return 2 * max(quantizer['tap_offset_mv']) / 1000


def at_outer_threshold(text):
    # the quantizer's outer thresholds in place of the bench's 6/7 VDD/2
    pattern = re.compile(r'^let level = 6/7\*supply/2\s*$', re.M)
    text, count = pattern.subn('let level = %.6g' % outer_threshold_v(), text)
    assert count == 1, 'level line replaced %d times' % count
    return text


def common_moved(text, shift_mv):
    # INP and INN of the comparator sit shift_mv above the bench's, the references stay
    pattern = re.compile(r'^Xdut\s+inp\s+inn\s+(.*comparator)\s*$', re.M | re.I)
    replacement = 'Xdut inpcm inncm \\1\nVcmp inpcm inp %gm\nVcmn inncm inn %gm' % (shift_mv, shift_mv)
    text, count = pattern.subn(replacement, text)
    assert count == 1, 'Xdut line replaced %d times' % count
    return text


def sensitivity(base, moved, shift_mv):
    """Greatest outer-threshold shift per mV of common mode."""
    figures = []
    for name in ('offset_top_mv', 'offset_bottom_mv'):
        values = (base[name], moved[name])
        assert all(value == value for value in values), (base, moved)
        figures.append(abs(values[1] - values[0]) / abs(shift_mv))
    return max(figures)


@pytest.mark.sim
def test_outer_thresholds_follow_the_input_common_mode(tmp_path):
    assert shutil.which('ngspice'), 'ngspice not found'
    # one decision from the operating point, as in the mismatch samples
    base = offset.single(at_outer_threshold(offset.runnable(offset.BENCH.read_text(), offset.netlist())))
    runs = {shift: offset.start(tmp_path / ('shift%+g' % shift), common_moved(base, shift) if shift else base)
            for shift in (0, SHIFT_MV)}
    figures = {shift: offset.offsets(process) for shift, process in runs.items()}
    measured = sensitivity(figures[0], figures[SHIFT_MV], SHIFT_MV)
    print('outer thresholds at +-%.1f mV, %s at VCM and %s with the inputs %g mV higher: %.2f mV per mV'
          % (outer_threshold_v() * 1000, figures[0], figures[SHIFT_MV], SHIFT_MV, measured))
    assert 0 < measured <= ASSUMED_SENSITIVITY
