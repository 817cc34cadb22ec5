import sys
from pathlib import Path

# python puts only benches/ on the path; the figure reader lives in system/
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from system import files

# strings of tile_resarray and their unit counts
STRINGS = {'r4': 4, 'r8': 8, 'r12': 12}


def figures(text):
    found = files.read_figures(text, ['ohms_' + name for name in STRINGS])
    ohms = {name: found['ohms_' + name] for name in STRINGS}
    return ['error_ppm = %.1f' % files.worst(files.ratio_errors(ohms, STRINGS))[1]]


if __name__ == '__main__':
    files.post('string_ratio_post', figures)
