import os
import sys
from pathlib import Path

# python puts only benches/ on the path; the figure reader lives in system/
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from system import files

# capacitors of tile_caparray and their unit counts (blocks/tiles/caparray.tcl)
CAPACITORS = (('c1', 8), ('c2', 8), ('c3', 16), ('c4', 32))
VIEWS = ('terminal', 'top', 'bottom')


def fail(message):
    print('cap_ratio_post: ' + message, file=sys.stderr)
    sys.exit(1)


def log_path():
    if len(sys.argv) > 1:
        return sys.argv[1]
    folder = os.environ.get('SIGNOFF_DIR')
    if not folder:
        fail('no log given and SIGNOFF_DIR is not set')
    return os.path.join(folder, 'run.log')


def read_capacitances(text):
    names = ['%s_%s_farads' % (name, view) for name, _ in CAPACITORS for view in VIEWS]
    try:
        values = files.read_figures(text, names)
    except ValueError as error:
        fail(str(error))
    for name, value in values.items():
        if value <= 0:
            fail('figure %s is no capacitance: %r' % (name, value))
    return values


# each capacitor's capacitance per unit against that of all capacitors
# together, in ppm; the worst keeps its sign

def worst_error(values, view):
    farads = {name: values['%s_%s_farads' % (name, view)] for name, _ in CAPACITORS}
    pooled = sum(farads.values()) / sum(count for _, count in CAPACITORS)
    errors = [(farads[name] / count / pooled - 1) * 1e6 for name, count in CAPACITORS]
    return max(errors, key=abs)


def main():
    path = log_path()
    if not os.path.isfile(path):
        fail('log not found: ' + path)
    with open(path, errors='replace') as handle:
        values = read_capacitances(handle.read())
    worst = {view: worst_error(values, view) for view in VIEWS}

    # the capacitance between the terminals is what an integrator sees; the
    # terminal views add each plate's wiring to the other nets
    print('error_ppm = %.1f' % worst['terminal'])
    print('top_error_ppm = %.1f' % worst['top'])
    print('bottom_error_ppm = %.1f' % worst['bottom'])


if __name__ == '__main__':
    main()
