import sys
from pathlib import Path

# python puts only benches/ on the path; the figure reader lives in system/
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from system import files

FIGURES = ('offset_zero_mv', 'offset_top_mv', 'offset_bottom_mv')


def figures(text):
    worst = files.worst(files.read_figures(text, FIGURES))[1]
    return ['offset_mv = %.4f' % worst]


if __name__ == '__main__':
    files.post('offset_post', figures)
