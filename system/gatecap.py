import ast
import math
import re
from dataclasses import dataclass
from pathlib import Path

from system import kit, lod

NFET = 'sky130_fd_pr__nfet_01v8'
MIM = 'sky130_fd_pr__cap_mim_m3_1'
VACUUM_FARADS_PER_METRE = 8.8541878128e-12
METRES_PER_UM = 1e-6
PROCESSES = ('tt', 'ss', 'ff', 'sf', 'fs')

# what signoff's run header sets for a corner run without Monte Carlo
RUN_PARAMETERS = {
    'mc_mm_switch': 0.0, 'mc_pr_switch': 0.0, 'corner_factor': 1.0,
    'process_mc_factor': 1.0, 'mismatch_factor': 1.0,
}

# the card values the hand figure takes
NAMES = ('toxe', 'epsrox', 'cgso', 'cgdo', 'dlc', 'dwc')

PARAMETER = re.compile(r'([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|[^\s{}=;]+)')


@dataclass(frozen=True)
class Gate:
    card: str
    toxe: float
    epsrox: float
    cgso: float
    cgdo: float
    dlc: float
    dwc: float

    def oxide_farads_per_um2(self):
        return VACUUM_FARADS_PER_METRE * self.epsrox / self.toxe * METRES_PER_UM ** 2

    def finger_farads(self, width_um, length_um):
        """Oxide capacitance of the finger's capacitance area and its two overlaps."""
        width = lod.checked_size('width_um', width_um) - 2 * self.dwc / METRES_PER_UM
        length = lod.checked_size('length_um', length_um) - 2 * self.dlc / METRES_PER_UM
        overlap = (self.cgso + self.cgdo) * METRES_PER_UM * width
        return self.oxide_farads_per_um2() * width * length + overlap


def parameter_files(process):
    if process not in PROCESSES:
        raise ValueError('unknown process %r; use one of %s' % (process, ', '.join(PROCESSES)))
    folder = kit.model_library().parent / 'continuous'
    return (folder / ('parameters_fet_%s.spice' % process), folder / 'models_global.spice')


def read_parameters(paths):
    """Every .param of the files. A corner file's Monte Carlo term after the
    braces (process_mc_factor*MC_PR_SWITCH*...) holds no '=' and is passed
    over, as MC_PR_SWITCH is 0 in a corner run."""
    table = dict(RUN_PARAMETERS)
    for path in paths:
        for statement in lod.statements(path):
            words = statement.split(None, 1)
            if words[0].lower() != '.param' or len(words) < 2:
                continue
            text = re.sub(r';.*', '', words[1])
            found = PARAMETER.findall(text)
            if not found:
                raise ValueError('%s: cannot read .param %r' % (path, text[:60]))
            for name, value in found:
                table[name.lower()] = value
    return table


def evaluate(text, parameters, where, depth=0):
    """A number, or braces around an expression of numbers, .param names and + - * /."""
    if depth > 12:
        raise ValueError('%s: parameters refer to each other too deeply' % where)
    if isinstance(text, float):
        return text
    body = text[1:-1] if text.startswith('{') and text.endswith('}') else text
    try:
        tree = ast.parse(body.strip(), mode='eval')
    except SyntaxError:
        raise ValueError('%s: cannot read %r' % (where, text)) from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            inner = value(node.operand)
            return -inner if isinstance(node.op, ast.USub) else inner
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if right == 0:
                raise ValueError('%s: %r divides by zero' % (where, text))
            return left / right
        if isinstance(node, ast.Name):
            name = node.id.lower()
            if name not in parameters:
                raise ValueError('%s: %s is not among the parameters read' % (where, node.id))
            return evaluate(parameters[name], parameters, where, depth + 1)
        raise ValueError('%s: cannot read %r as a number or an expression of parameters' % (where, text))

    result = value(tree)
    if not math.isfinite(result):
        raise ValueError('%s: %r is not a finite number' % (where, text))
    return result


def nfet_gate(width_um, length_um, process='tt', cards=None, parameters=None):
    """Oxide thickness, overlaps and capacitance offsets of the nfet_01v8 bin
    that ngspice takes for the finger, at a process corner."""
    if cards is None:
        cards = lod.read_cards(lod.model_file(NFET), NFET)
    if parameters is None:
        parameters = read_parameters(parameter_files(process))
    card = lod.pick_bin(cards, width_um, length_um)
    values = {}
    for name in NAMES:
        if name not in card.values:
            raise ValueError('card %s in %s has no %s' % (card.name, card.path, name))
        values[name] = evaluate(card.values[name], parameters, 'card %s %s' % (card.name, name))
    if values['toxe'] <= 0 or values['epsrox'] <= 0:
        raise ValueError('card %s: toxe %g and epsrox %g must be positive' % (card.name, values['toxe'], values['epsrox']))
    return Gate(card.name, **values)


def subcircuit_devices(path, cell):
    """(model, w, l) of every device line of one subcircuit of a nevis netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError('cannot read %s: %s' % (path, error.strerror)) from None
    devices = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith('*'):
            continue
        if words[0].lower() == '.subckt':
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == '.ends':
            if inside:
                break
            continue
        if not inside:
            continue
        sizes = dict(word.split('=', 1) for word in words if '=' in word)
        models = [word for word in words[1:] if '=' not in word]
        if not models or 'w' not in sizes or 'l' not in sizes:
            raise ValueError('%s: cannot read device line %r' % (path, line))
        try:
            devices.append((models[-1], float(sizes['w']), float(sizes['l'])))
        except ValueError:
            raise ValueError('%s: device line %r has no numeric w and l' % (path, line)) from None
    if not devices:
        raise ValueError('%s: no devices in subcircuit %s' % (path, cell))
    return devices


def hand_farads(devices, process, cap):
    """Gate and mim parts of the hand figure of a capacitor's devices."""
    gates = {}
    gate = 0.0
    mim = 0.0
    for model, width, length in devices:
        if model == NFET:
            if (width, length) not in gates:
                gates[width, length] = nfet_gate(width, length, process).finger_farads(width, length)
            gate += gates[width, length]
        elif model == MIM:
            mim += kit.capacitor_farads(width, length, cap)
        else:
            raise ValueError('no hand figure for model %s' % model)
    return gate, mim
