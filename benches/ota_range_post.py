import os
import sys
from pathlib import Path

# python puts only benches/ on the path; the figure reader lives in system/
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from system import files

DIRECTIONS = {'up': 1, 'down': -1}


def waveform(path):
    """Time and differential output from a wrdata file of one vector."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError('cannot read %s: %s' % (path, error.strerror))
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError('%s line %d: expected a time and a value, got %r' % (path, number, line))
        rows.append((files.figure_value('time', fields[0]), files.figure_value('output', fields[1])))
    if len(rows) < 2:
        raise ValueError('%s holds no waveform' % path)
    for (before, _), (after, _) in zip(rows, rows[1:]):
        if after <= before:
            raise ValueError('%s: time does not rise at %g s' % (path, after))
    return rows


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


def figures(text, folder):
    found = files.read_figures(text, ['range_plateau_s', 'range_step_v'])
    plateau, step = found['range_plateau_s'], found['range_step_v']
    if plateau <= 0 or step <= 0:
        raise ValueError('plateau %g s and step %g V must be positive' % (plateau, step))
    ranges = {side: amplitude(waveform(os.path.join(folder, 'range_' + side)), plateau, step, direction)
              for side, direction in DIRECTIONS.items()}
    return ['range_high_mv = %.2f' % (ranges['up'] * 1000),
            'range_low_mv = %.2f' % (ranges['down'] * 1000),
            'out_range_mv = %.2f' % (min(ranges.values()) * 1000)]


if __name__ == '__main__':
    # the waveforms lie beside the log
    files.post('ota_range_post', lambda text: figures(text, os.path.dirname(files.bench_path(sys.argv))))
