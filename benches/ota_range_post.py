import os
import sys
from pathlib import Path

# python puts only benches/ on the path; the figure reader lives in system/
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from system import files

DIRECTIONS = {'up': 1, 'down': -1}


def sample(rows, time):
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise ValueError('no sample at %g s, the run ends at %g s' % (time, rows[-1][0]))


def amplitude(rows, plateau, step, direction):
    """Output amplitude at which the gain per step has fallen to half its
    greatest value. Each plateau is read just before it ends."""
    count = int(rows[-1][0] / plateau + 1e-9)
    if count < 3:
        raise ValueError('the run holds %d plateaus, too few for a gain' % count)
    ends = [sample(rows, (k + 1) * plateau - plateau / 20) for k in range(count)]
    gains = [(ends[k] - ends[k - 1]) / (direction * step) for k in range(1, count)]
    levels = [abs(ends[k] + ends[k - 1]) / 2 for k in range(1, count)]
    if gains[0] <= 0:
        raise ValueError('the output moves against the test step (gain %g)' % gains[0])
    peak = max(gains)
    half = peak / 2
    for k in range(gains.index(peak) + 1, len(gains)):
        if gains[k] < half:
            share = (gains[k - 1] - half) / (gains[k - 1] - gains[k])
            return levels[k - 1] + share * (levels[k] - levels[k - 1])
    raise ValueError('the gain per step never halves over %d plateaus (least %g of %g)'
                     % (count, min(gains), peak))


def common_shift(output, common, plateau, swing, direction):
    """Largest change of the output common mode from the operating point, with
    its sign, while the differential output goes from the operating point to
    direction times swing. Both are read at the plateau ends."""
    count = int(output[-1][0] / plateau + 1e-9)
    if int(common[-1][0] / plateau + 1e-9) != count:
        raise ValueError('the common-mode run ends at %g s, the output run at %g s'
                         % (common[-1][0], output[-1][0]))
    times = [(k + 1) * plateau - plateau / 20 for k in range(count)]
    levels = [direction * sample(output, time) for time in times]
    shifts = [sample(common, time) - sample(common, times[0]) for time in times]
    if levels[0] >= swing:
        raise ValueError('the output starts at %g V, beyond the swing' % (direction * levels[0]))
    for k in range(1, count):
        if levels[k] >= swing:
            share = (swing - levels[k - 1]) / (levels[k] - levels[k - 1])
            reached = shifts[k - 1] + share * (shifts[k] - shifts[k - 1])
            return files.worst(dict(enumerate(shifts[:k] + [reached])))[1]
    raise ValueError('the output never reaches %g V over %d plateaus (last %g V)'
                     % (direction * swing, count, direction * levels[-1]))


def figures(text, folder):
    found = files.read_figures(text, ['range_plateau_s', 'range_step_v', 'range_swing_v'])
    plateau, step, swing = found['range_plateau_s'], found['range_step_v'], found['range_swing_v']
    if plateau <= 0 or step <= 0 or swing <= 0:
        raise ValueError('plateau %g s, step %g V and swing %g V must be positive' % (plateau, step, swing))
    outputs = {side: files.read_waveform(os.path.join(folder, 'range_' + side)) for side in DIRECTIONS}
    commons = {side: files.read_waveform(os.path.join(folder, 'cm_' + side)) for side in DIRECTIONS}
    ranges = {side: amplitude(outputs[side], plateau, step, direction) for side, direction in DIRECTIONS.items()}
    shifts = {side: common_shift(outputs[side], commons[side], plateau, swing, direction)
              for side, direction in DIRECTIONS.items()}
    return ['range_high_mv = %.2f' % (ranges['up'] * 1000),
            'range_low_mv = %.2f' % (ranges['down'] * 1000),
            'out_range_mv = %.2f' % (min(ranges.values()) * 1000),
            'cm_shift_high_mv = %.2f' % (shifts['up'] * 1000),
            'cm_shift_low_mv = %.2f' % (shifts['down'] * 1000),
            'cm_shift_mv = %.2f' % (files.worst(shifts)[1] * 1000)]


if __name__ == '__main__':
    # the waveforms lie beside the log
    files.post('ota_range_post', lambda text: figures(text, os.path.dirname(files.bench_path(sys.argv))))
