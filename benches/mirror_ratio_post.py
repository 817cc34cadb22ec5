import os
import sys
from pathlib import Path

# python puts only benches/ on the path; the figure reader lives in system/
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from system import files

OUTPUTS = ('out1', 'out2')


def fail(message):
    print('mirror_ratio_post: ' + message, file=sys.stderr)
    sys.exit(1)


def log_path():
    if len(sys.argv) > 1:
        return sys.argv[1]
    folder = os.environ.get('SIGNOFF_DIR')
    if not folder:
        fail('no log given and SIGNOFF_DIR is not set')
    return os.path.join(folder, 'run.log')


def main():
    path = log_path()
    if not os.path.isfile(path):
        fail('log not found: ' + path)
    with open(path, errors='replace') as handle:
        text = handle.read()
    try:
        errors = files.read_series(text, r'error_(\w+)_pct')
    except ValueError as error:
        fail(str(error))
    if sorted(errors) != sorted(OUTPUTS):
        fail('outputs %s in the log, expected %s' % (', '.join(sorted(errors)), ', '.join(OUTPUTS)))
    value = files.worst(errors)[1]
    print('error_pct = %.5f' % value)


if __name__ == '__main__':
    main()
