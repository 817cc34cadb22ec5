import os
import sys
from pathlib import Path

# python puts only benches/ on the path; the figure reader lives in system/
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from system import files

WAVEFORM = 'unit_current'

# share of the final current that counts as started
LEVEL = 0.9

# the final current is read over the last tenth of the time after the release, and
# must stay within 1 % there, which puts the 90 % level within 1 % as well
TAIL = 0.1
STEADY = 0.01


def held(rows, release):
    """Current at the last sample at or before the release."""
    if not rows[0][0] <= release < rows[-1][0]:
        raise ValueError('release at %g s lies outside the run, %g to %g s' % (release, rows[0][0], rows[-1][0]))
    return [current for time, current in rows if time <= release][-1]


def start(rows, release, floor):
    """Time in s from the release until the current stays at or above 90 % of
    its final value, and that final value; None for the time when the
    current has not settled above floor by the end of the run."""
    if held(rows, release) >= floor:
        raise ValueError('the reference was not held: %g uA at the release, against a floor of %g uA'
                         % (held(rows, release), floor))
    end = rows[-1][0]
    final = rows[-1][1]
    tail = [current for time, current in rows if time >= end - TAIL * (end - release)]
    if final < floor or max(tail) - min(tail) > STEADY * final:
        return None, final

    # the last rise through the level, interpolated between samples
    level = LEVEL * final
    after = [index for index, (time, _) in enumerate(rows) if time <= release][-1]
    crossing = None
    for (t0, i0), (t1, i1) in zip(rows[after:], rows[after + 1:]):
        if i0 < level <= i1:
            crossing = t0 + (t1 - t0) * (level - i0) / (i1 - i0)
    if crossing is None:
        raise ValueError('the current never rises through %g uA after the release' % level)
    return max(crossing, release) - release, final


def figures(text, folder):
    found = files.read_figures(text, ['release_s', 'floor_ua'])
    if found['floor_ua'] <= 0:
        raise ValueError('floor %g uA must be positive' % found['floor_ua'])
    rows = files.read_waveform(os.path.join(folder, WAVEFORM))
    seconds, final = start(rows, found['release_s'], found['floor_ua'])
    lines = ['start_us = %.4f' % (seconds * 1e6) if seconds is not None else 'start_us = nan',
             'iref_ua = %.5g' % final,
             'held_pa = %.3f' % (held(rows, found['release_s']) * 1e6)]
    return lines


if __name__ == '__main__':
    # the waveform lies beside the log
    files.post('bias_zero_post', lambda text: figures(text, os.path.dirname(files.bench_path(sys.argv))))
