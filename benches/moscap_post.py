import os
import sys
from pathlib import Path

# python puts only benches/ on the path; the readers live in system/
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from system import files, gatecap

SCHEMATIC = ROOT / 'blocks' / 'tiles' / 'tile_moscap.spice'
LIMITS = ROOT / 'signoff' / 'tiles.limits.toml'
NETLISTS = ROOT / 'build' / 'spice'
CAP_CORNERS = {None: 'nom', 'high': 'high', 'low': 'low'}
BIASES = (('', 'farads'), ('low_', 'low_farads'), ('high_', 'high_farads'))


def tiled_cell(schematic):
    """The tiler's cell that the test structure instantiates."""
    try:
        text = Path(schematic).read_text()
    except OSError as error:
        raise ValueError('cannot read %s: %s' % (schematic, error.strerror)) from None
    targets = [line.split()[-1] for line in text.splitlines() if line[:1] in ('X', 'x')]
    if len(targets) != 1:
        raise ValueError('%s holds %d instances, not one' % (schematic, len(targets)))
    return targets[0]


def corner(name, limits=LIMITS):
    """Process and capacitor corner of a corner of the tiles specification."""
    for entry in files.read_toml(limits).get('corner', []):
        if entry.get('name') == name:
            cap = entry.get('cap')
            if cap not in CAP_CORNERS:
                raise ValueError('%s: corner %s has cap %r' % (limits, name, cap))
            return entry.get('process'), CAP_CORNERS[cap]
    raise ValueError('%s has no corner %r' % (limits, name))


def figures(text, corner_name=None, schematic=SCHEMATIC, netlists=NETLISTS):
    corner_name = corner_name or os.environ.get('SIGNOFF_CORNER')
    if not corner_name:
        raise ValueError('no corner given and SIGNOFF_CORNER is not set')
    found = files.read_figures(text, [name for _, name in BIASES])
    for name, value in found.items():
        if value <= 0:
            raise ValueError('%s is not a positive capacitance: %r' % (name, value))

    process, cap = corner(corner_name)
    cell = tiled_cell(schematic)
    devices = gatecap.subcircuit_devices(Path(netlists) / (cell + '.spice'), cell)
    gate, mim = gatecap.hand_farads(devices, process, cap)
    hand = gate + mim
    lines = ['capacitance_pf = %.4f' % (found['farads'] * 1e12),
             'hand_pf = %.4f' % (hand * 1e12),
             'hand_gate_pf = %.4f' % (gate * 1e12),
             'hand_mim_pf = %.4f' % (mim * 1e12)]
    for prefix, name in BIASES:
        lines.append('%serror_pct = %.3f' % (prefix, (found[name] / hand - 1) * 100))
    return lines


if __name__ == '__main__':
    files.post('moscap_post', figures)
