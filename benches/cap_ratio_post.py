import sys
from pathlib import Path

# python puts only benches/ on the path; the figure reader lives in system/
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from system import files

# capacitors of tile_caparray and their unit counts (blocks/tiles/caparray.tcl)
CAPACITORS = {'c1': 8, 'c2': 8, 'c3': 16, 'c4': 32}
VIEWS = ('terminal', 'top', 'bottom')


def figures(text):
    names = ['%s_%s_farads' % (name, view) for name in CAPACITORS for view in VIEWS]
    found = files.read_figures(text, names)
    worst = {}
    for view in VIEWS:
        farads = {name: found['%s_%s_farads' % (name, view)] for name in CAPACITORS}
        worst[view] = files.worst(files.ratio_errors(farads, CAPACITORS))[1]

    # the capacitance between the terminals is what an integrator sees; the
    # terminal views add each plate's wiring to the other nets
    return ['error_ppm = %.1f' % worst['terminal'],
            'top_error_ppm = %.1f' % worst['top'],
            'bottom_error_ppm = %.1f' % worst['bottom']]


if __name__ == '__main__':
    files.post('cap_ratio_post', figures)
