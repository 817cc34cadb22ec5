import math
import os
import re
import sys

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
    values = {}
    for name in FIGURES:
        found = re.findall(r'^\s*' + name + r'\s*=(.*)$', text, re.M)
        if not found:
            fail(name + ' is missing')
        if len(found) > 1:
            fail(name + ' appears %d times' % len(found))
        field = found[0].strip()
        try:
            value = float(field)
        except ValueError:
            fail('%s is not a number: %r' % (name, field))
        if not math.isfinite(value):
            fail('%s is not a finite number: %r' % (name, field))
        values[name] = value
    return values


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
