import sys
from pathlib import Path

# python puts only benches/ on the path; the figure reader lives in system/
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from system import files

OUTPUTS = ('out1', 'out2')


def figures(text):
    errors = files.read_series(text, r'error_(\w+)_pct')
    if sorted(errors) != sorted(OUTPUTS):
        raise ValueError('outputs %s in the log, expected %s' % (', '.join(sorted(errors)), ', '.join(OUTPUTS)))
    return ['error_pct = %.5f' % files.worst(errors)[1]]


if __name__ == '__main__':
    files.post('mirror_ratio_post', figures)
