import os
import sys
from pathlib import Path

# python puts only benches/ on the path; the readers live in system/
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from system import files, gatecap

SCHEMATIC = ROOT / 'blocks' / 'tiles' / 'tile_moscap.spice'
DECK = ROOT / 'benches' / 'moscap.sp'
LIMITS = ROOT / 'signoff' / 'tiles.limits.toml'
NETLISTS = ROOT / 'build' / 'spice'
CAP_CORNERS = {None: 'nom', 'high': 'high', 'low': 'low'}
BIASES = (('', 'farads', 'vtop'), ('low_', 'low_farads', 'vlowtop'), ('high_', 'high_farads', 'vhightop'))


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
    """Process and capacitor corner, vdd and temperature of a corner of the tiles specification."""
    for entry in files.read_toml(limits).get('corner', []):
        if entry.get('name') == name:
            cap = entry.get('cap')
            if cap not in CAP_CORNERS:
                raise ValueError('%s: corner %s has cap %r' % (limits, name, cap))
            for key in ('vdd', 'temp'):
                value = entry.get(key)
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise ValueError('%s: corner %s has %s %r' % (limits, name, key, value))
            return entry.get('process'), CAP_CORNERS[cap], float(entry['vdd']), float(entry['temp'])
    raise ValueError('%s has no corner %r' % (limits, name))


def gate_volts(deck, source, vdd):
    """DC value of a gate source of the bench, at the corner's vdd."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise ValueError('cannot read %s: %s' % (deck, error.strerror)) from None
    found = [line.split() for line in text.splitlines() if line.split()[:1] and line.split()[0].lower() == source]
    if len(found) != 1:
        raise ValueError('%s holds %d sources %s, not one' % (deck, len(found), source))
    words = [word.lower() for word in found[0]]
    if 'dc' not in words[:-1]:
        raise ValueError('%s: source %s has no dc value' % (deck, source))
    value = found[0][words.index('dc') + 1]
    return gatecap.evaluate(value, {'vdd': repr(vdd)}, '%s source %s' % (deck, source))


def figures(text, corner_name=None, schematic=SCHEMATIC, netlists=NETLISTS, deck=DECK):
    corner_name = corner_name or os.environ.get('SIGNOFF_CORNER')
    if not corner_name:
        raise ValueError('no corner given and SIGNOFF_CORNER is not set')
    found = files.read_figures(text, [name for _, name, _ in BIASES])
    for name, value in found.items():
        if value <= 0:
            raise ValueError('%s is not a positive capacitance: %r' % (name, value))

    process, cap, vdd, celsius = corner(corner_name)
    cell = tiled_cell(schematic)
    devices = gatecap.subcircuit_devices(Path(netlists) / (cell + '.spice'), cell)
    oxide, mim = gatecap.hand_farads(devices, process, cap)
    hands = {}
    for prefix, name, source in BIASES:
        gate, _ = gatecap.hand_farads(devices, process, cap, gate_volts(deck, source, vdd), celsius)
        hands[prefix] = (gate, gate + mim)

    gate, hand = hands['']
    lines = ['capacitance_pf = %.4f' % (found['farads'] * 1e12),
             'hand_pf = %.4f' % (hand * 1e12),
             'hand_gate_pf = %.4f' % (gate * 1e12),
             'hand_oxide_gate_pf = %.4f' % (oxide * 1e12),
             'hand_mim_pf = %.4f' % (mim * 1e12)]
    for prefix, name, _ in BIASES:
        lines.append('%serror_pct = %.3f' % (prefix, (found[name] / hands[prefix][1] - 1) * 100))
    return lines


if __name__ == '__main__':
    files.post('moscap_post', figures)
