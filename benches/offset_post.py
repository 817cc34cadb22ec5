import re
import sys
from pathlib import Path

# python puts only benches/ on the path; the figure reader lives in system/
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from system import files

THRESHOLDS = ('zero', 'top', 'bottom')
HISTORIES = ('low', 'high')


def figures(text):
    # the nominal runs print the flip point after a decision below and after one above
    nominal = re.search(r'^\s*offset_\w+_(%s)_mv\s*=' % '|'.join(HISTORIES), text, re.M)
    lines = []
    flips = {}
    for threshold in THRESHOLDS:
        name = 'offset_%s_mv' % threshold
        if not nominal:
            flips.update(files.read_figures(text, [name]))
            continue
        if re.search(r'^\s*' + name + r'\s*=', text, re.M):
            raise ValueError('figure %s is printed beside its histories' % name)
        pair = ['offset_%s_%s_mv' % (threshold, history) for history in HISTORIES]
        flips[name] = files.worst(files.read_figures(text, pair))[1]
        lines.append('%s = %.4f' % (name, flips[name]))
    worst = files.worst(flips)[1]
    lines.append('offset_mv = %.4f' % worst)
    if nominal:
        # the same worst under the history rows' own name
        lines.append('history_mv = %.4f' % worst)
    return lines


if __name__ == '__main__':
    files.post('offset_post', figures)
