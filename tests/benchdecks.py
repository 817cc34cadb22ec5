import os
import re
import sys
from pathlib import Path

from system import kit

ROOT = Path(__file__).resolve().parent.parent

# the benches' post scripts import as modules
sys.path.insert(0, str(ROOT / 'benches'))

# the bias reference as ideal sinks of its designed currents at tt
BIAS = '''
.subckt bias IB1 IB2 IB3 VDD VSS
Ione IB1 VSS 0.5u
Itwo IB2 VSS 0.25u
Ithree IB3 VSS 0.25u
.ends
'''


SCALES = {'meg': 1e6, 'k': 1e3, 'm': 1e-3, 'u': 1e-6, 'p': 1e-12}


def parameter(text, name):
    """A deck's .param value as a number, with SPICE's scale suffix."""
    found = re.findall(r'^\.param\s.*\b%s=(\S+)' % name, text, re.M)
    assert len(found) == 1, 'no single .param %s' % name
    value = found[0]
    for suffix, scale in SCALES.items():
        if value.endswith(suffix):
            return float(value[:-len(suffix)]) * scale
    return float(value)


def cell_of(ota, instance):
    """The subcircuit that an op-amp's schematic instantiates as instance."""
    text = (ROOT / 'blocks' / 'ota' / (ota + '.spice')).read_text()
    found = re.findall(r'^%s\s.*\s(\S+)\s*$' % instance, text, re.M)
    assert len(found) == 1, 'no single %s in %s' % (instance, ota)
    return found[0]


def schematic(ota, root=ROOT):
    """The op-amp's hand-written subcircuit with the tilers' subcircuits, for decks
    that name its devices; root may name a copy of the project."""
    library = root / 'build' / 'spice' / 'nevis.spice'
    assert library.is_file(), 'tiler subcircuits not built: %s' % library
    text = (root / 'blocks' / 'ota' / (ota + '.spice')).read_text()
    lines = [line for line in text.splitlines() if not line.startswith('.include')]
    assert len(lines) == len(text.splitlines()) - 1, 'expected one .include in %s' % ota
    return '.include "%s"\n%s\n' % (library, '\n'.join(lines[1:]))


def bias_schematic(root=ROOT):
    """The bias reference's hand-written subcircuit, to follow schematic()."""
    text = (root / 'blocks' / 'bias' / 'bias.spice').read_text()
    lines = [line for line in text.splitlines() if not line.startswith('.include')]
    assert len(lines) == len(text.splitlines()) - 1, 'expected one .include in bias'
    return '\n'.join(lines[1:]) + '\n'


def bench(ota, cell, control=None, corner='tt', vdd=1.8, bias=BIAS):
    """benches/OTA_ac.sp made runnable: cell holds the op-amp's subcircuit, the bias
    is ideal unless bias gives its subcircuit, and control, if given, replaces the
    shared control block."""
    text = (ROOT / 'benches' / (ota + '_ac.sp')).read_text()
    title, body = text.split('\n', 1)
    for include in ('.include blocks/ota/%s.spice\n' % ota, '.include blocks/bias/bias.spice\n'):
        assert body.count(include) == 1, include
        body = body.replace(include, '')
    shared = (ROOT / 'benches' / 'ota_ac.inc').read_text()
    if control is not None:
        start = shared.index('.control')
        end = shared.index('.endc') + len('.endc')
        shared = shared[:start] + control.strip() + shared[end:]
    include = '.include benches/ota_ac.inc\n'
    assert body.count(include) == 1
    body = body.replace(include, shared)
    return '\n'.join([title, kit.model_section(corner), '.param vdd=%r' % vdd,
                      cell, bias, body])


def extracted(cell):
    """A cell's stress-aware extracted netlist, from make stress or the folder that
    NEVIS_CTDSM3_EXTRACTED names."""
    folder = Path(os.environ.get('NEVIS_CTDSM3_EXTRACTED', ROOT / 'build' / 'extracted' / 'stress'))
    path = folder.resolve() / (cell + '.spice')
    assert path.is_file(), 'extracted netlist not found: %s' % path
    return path


def bias_bench(name, path, vdd=1.8):
    """Title and body of benches/NAME.sp at tt, with the bias reference's netlist at
    path in place of its schematic."""
    title, body = (ROOT / 'benches' / (name + '.sp')).read_text().split('\n', 1)
    include = '.include blocks/bias/bias.spice'
    assert body.count(include) == 1
    body = body.replace(include, '.include "%s"' % path)
    return title, '%s\n.param vdd=%r\n%s' % (kit.model_section('tt'), vdd, body)


def printed(result):
    """The figures that a post script run printed, one 'name = value' a line; the
    run must have passed."""
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split('=')
        found[name.strip()] = float(value)
    return found
