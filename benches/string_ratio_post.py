import math
import os
import sys
from pathlib import Path

# python puts only benches/ on the path; the figure reader lives in system/
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from system import files

# strings of tile_resarray and their unit counts
STRINGS = (('r4', 4), ('r8', 8), ('r12', 12))


def fail(message):
    print('string_ratio_post: ' + message, file=sys.stderr)
    sys.exit(1)


def log_path():
    if len(sys.argv) > 1:
        return sys.argv[1]
    folder = os.environ.get('SIGNOFF_DIR')
    if not folder:
        fail('no log given and SIGNOFF_DIR is not set')
    return os.path.join(folder, 'run.log')


def read_ohms(text):
    names = ['ohms_' + name for name, _ in STRINGS]
    try:
        figures = files.read_figures(text, names)
    except ValueError as error:
        fail(str(error))
    for name in names:
        if figures[name] <= 0:
            fail('figure %s is not a positive resistance: %r' % (name, figures[name]))
    return {name: figures['ohms_' + name] for name, _ in STRINGS}


def errors(ohms):
    total = sum(ohms.values()) / sum(count for _, count in STRINGS)
    return {name: (ohms[name] / count / total - 1) * 1e6 for name, count in STRINGS}


def main():
    path = log_path()
    if not os.path.isfile(path):
        fail('log not found: ' + path)
    with open(path, errors='replace') as handle:
        ohms = read_ohms(handle.read())
    found = errors(ohms)
    worst = max(found.values(), key=abs)
    if not math.isfinite(worst):
        fail('ratio error is not finite')
    print('error_ppm = %.1f' % worst)


if __name__ == '__main__':
    main()
