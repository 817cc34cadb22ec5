import os
import sys
from pathlib import Path

# python puts only benches/ on the path; the figure reader lives in system/
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from system import files

FIGURES = ('offset_zero_mv', 'offset_top_mv', 'offset_bottom_mv')


def fail(message):
    print('offset_post: ' + message, file=sys.stderr)
    sys.exit(1)


def log_path():
    if len(sys.argv) > 1:
        return sys.argv[1]
    folder = os.environ.get('SIGNOFF_DIR')
    if not folder:
        fail('no log given and SIGNOFF_DIR is not set')
    return os.path.join(folder, 'run.log')


def read_figures(text):
    try:
        return files.read_figures(text, FIGURES)
    except ValueError as error:
        fail(str(error))


def main():
    path = log_path()
    if not os.path.isfile(path):
        fail('log not found: ' + path)
    with open(path, errors='replace') as handle:
        values = read_figures(handle.read())
    worst = max(values.values(), key=abs)
    print('offset_mv = %.4f' % worst)


if __name__ == '__main__':
    main()
