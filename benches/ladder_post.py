import sys
from pathlib import Path

# python puts only benches/ on the path; the figure reader lives in system/
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from system import files

COMPARATORS = [str(k) for k in range(1, 8)]


def figures(text):
    errors = files.read_series(text, r'ladder_error_mv_(\d)')
    missing = [k for k in COMPARATORS if k not in errors]
    if missing:
        raise ValueError('no ladder error for comparator %s' % ', '.join(missing))
    return ['ladder_error_mv = %.4f' % files.worst(errors)[1]]


if __name__ == '__main__':
    files.post('ladder_post', figures)
