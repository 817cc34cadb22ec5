import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from system import kit

CELSIUS_TO_KELVIN = 273.15
METRES_PER_UM = 1e-6

# the deck library, the fet cards and the files that hold the names the cards use, under sky130A
LIBRARIES = {
    'combined': ('libs.tech/combined/sky130.lib.spice', 'libs.tech/combined/continuous/models_fet.spice', ()),
    'ngspice': ('libs.tech/ngspice/sky130.lib.spice', 'libs.ref/sky130_fd_pr/spice/{device}__tt.pm3.spice',
                ('libs.tech/ngspice/parameters/lod.spice',)),
}

# BSIM4 values of the stress parameters that a card leaves out, lengths in metres, tnom in C
DEFAULTS = {
    'saref': 1e-6, 'sbref': 1e-6, 'wlod': 0.0, 'xl': 0.0, 'xw': 0.0, 'tnom': 27.0,
    'ku0': 0.0, 'lku0': 0.0, 'wku0': 0.0, 'pku0': 0.0, 'llodku0': 0.0, 'wlodku0': 0.0, 'tku0': 0.0,
    'kvth0': 0.0, 'lkvth0': 0.0, 'wkvth0': 0.0, 'pkvth0': 0.0, 'llodvth': 0.0, 'wlodvth': 0.0,
    'kvsat': 0.0, 'stk2': 0.0, 'lodk2': 1.0, 'steta0': 0.0, 'lodeta0': 1.0,
}
LIMITS = ('lmin', 'lmax', 'wmin', 'wmax')

# ngspice's BSIM4v5 adds this to kstress_vth0 squared and to the temperature-scaled kstress_u0
SMOOTHING = 1e-9

# ngspice takes a bin whose limits hold the size to within 1 nm at either end and, of several,
# the one defined last, which in the kit's files puts a size on a shared limit in the lower bin
BIN_SLACK = 1e-9

NUMBER = r'(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?'
TERM = re.compile(r'\s*([+-]?)\s*(%s|[A-Za-z_]\w*)\s*' % NUMBER)
PAIR = re.compile(r'\s*([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)')


@dataclass(frozen=True)
class Card:
    name: str
    polarity: int
    values: dict
    path: Path


@dataclass(frozen=True)
class Shift:
    """Stress terms of one device against another, with the threshold shift in V (positive where
    |Vth| rises) and the ratios of u0 and vsat."""
    threshold: float
    mobility: float
    saturation: float
    k2: float
    eta0: float

    def relative_mobility(self):
        """Change of u0 over the mean of the two devices' u0."""
        return 2 * (self.mobility - 1) / (self.mobility + 1)

    def drain_shift(self, current, transconductance):
        """Hand figure of the drain current change at fixed bias, from the mean current and gm."""
        return current * self.relative_mobility() - transconductance * self.threshold


def kit_folder():
    return kit.model_library().parents[2]


def checked_library(library):
    if library not in LIBRARIES:
        raise ValueError('unknown model library %r; use one of %s' % (library, ', '.join(LIBRARIES)))
    return LIBRARIES[library]


def library_file(library='combined'):
    return kit_folder() / checked_library(library)[0]


def model_file(device, library='combined'):
    path = kit_folder() / checked_library(library)[1].format(device=device)
    if not path.is_file():
        raise RuntimeError('no model file for %s at %s' % (device, path))
    return path


def statements(path):
    """SPICE statements of a file with their continuation lines joined, comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuntimeError('cannot read %s: %s' % (path, error.strerror)) from None
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith('*'):
            continue
        if stripped.startswith('+'):
            if not joined:
                raise ValueError('%s starts with a continuation line' % path)
            joined[-1] += ' ' + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def pairs(text, where):
    """name = value pairs of a card or .param statement; anything else in it is an error."""
    found = {}
    position = 0
    while text[position:].strip():
        match = PAIR.match(text, position)
        if not match:
            raise ValueError('%s is garbled near %r' % (where, text[position:position + 40].strip()))
        found[match.group(1).lower()] = match.group(2)
        position = match.end()
    return found


@functools.lru_cache(maxsize=None)
def read_cards(path, device):
    """The binned .model cards of a device's subcircuit, in the order the file defines them."""
    lines = statements(path)
    model = None
    inside = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == '.subckt' and len(words) > 1 and words[1] == device:
            inside = True
        elif inside and keyword.startswith('.ends'):
            break
        elif inside and keyword.startswith('m') and len(words) > 5:
            model = words[5]
            break
    if model is None:
        raise ValueError('%s has no subcircuit %s with a transistor in it' % (path, device))

    cards = []
    for line in lines:
        words = line.split(None, 3)
        if words[0].lower() != '.model' or len(words) < 3:
            continue
        if not re.fullmatch(re.escape(model) + r'\.\d+', words[1]):
            continue
        kind = words[2].lower()
        if kind not in ('nmos', 'pmos'):
            raise ValueError('%s: card %s is of type %r, not nmos or pmos' % (path, words[1], words[2]))
        values = pairs(words[3] if len(words) > 3 else '', '%s card %s' % (path, words[1]))
        cards.append(Card(words[1], 1 if kind == 'nmos' else -1, values, Path(path)))
    if not cards:
        raise ValueError('%s has no %s.N cards for %s' % (path, model, device))
    return tuple(cards)


@functools.lru_cache(maxsize=None)
def read_parameters(paths):
    table = {}
    for path in paths:
        for line in statements(path):
            words = line.split(None, 1)
            if words[0].lower() == '.param' and len(words) > 1:
                table.update(pairs(words[1], '%s .param' % path))
    return table


def evaluate(text, parameters, where, depth=0):
    """A card value: a plain number, or braces around a sum of numbers and .param names."""
    if depth > 8:
        raise ValueError('%s: parameters refer to each other too deeply' % where)
    body = text[1:-1] if text.startswith('{') and text.endswith('}') else text
    total = 0.0
    position = 0
    while position < len(body):
        match = TERM.match(body, position)
        if not match or (position and not match.group(1)):
            raise ValueError('%s: cannot read %r as a number or a sum of parameters' % (where, text))
        sign = -1.0 if match.group(1) == '-' else 1.0
        term = match.group(2)
        if re.fullmatch(NUMBER, term):
            total += sign * float(term)
        elif term.lower() in parameters:
            total += sign * evaluate(parameters[term.lower()], parameters, where, depth + 1)
        else:
            raise ValueError('%s: %s is not among the parameters read' % (where, term))
        position = match.end()
    if position == 0 or not math.isfinite(total):
        raise ValueError('%s: cannot read %r as a number or a sum of parameters' % (where, text))
    return total


def pick_bin(cards, width_um, length_um):
    width = checked_size('width_um', width_um) * METRES_PER_UM
    length = checked_size('length_um', length_um) * METRES_PER_UM
    chosen = None
    for card in cards:
        limits = [evaluate(card.values[name], {}, 'card %s %s' % (card.name, name))
                  if name in card.values else None for name in LIMITS]
        if None in limits:
            raise ValueError('card %s in %s has no %s' % (card.name, card.path, ', '.join(
                name for name, value in zip(LIMITS, limits) if value is None)))
        low_length, high_length, low_width, high_width = limits
        if (low_length - BIN_SLACK <= length <= high_length + BIN_SLACK
                and low_width - BIN_SLACK <= width <= high_width + BIN_SLACK):
            chosen = card
    if chosen is None:
        raise ValueError('no bin of %s in %s holds W %g um, L %g um'
                         % (cards[0].name.rsplit('.', 1)[0], cards[0].path, width_um, length_um))
    return chosen


def checked_size(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError('%s must be a positive number of um, got %r' % (name, value))
    return float(value)


def stress_card(device, width_um, length_um, library='combined'):
    """The bin limits and stress parameters of the bin that ngspice takes for the drawn W and L."""
    parameter_files = tuple(kit_folder() / path for path in checked_library(library)[2])
    parameters = read_parameters(parameter_files)
    card = pick_bin(read_cards(model_file(device, library), device), width_um, length_um)
    values = {name: evaluate(card.values[name], parameters, 'card %s %s' % (card.name, name))
              if name in card.values else default for name, default in DEFAULTS.items()}
    values.update((name, evaluate(card.values[name], {}, 'card %s %s' % (card.name, name))) for name in LIMITS)
    return Card(card.name, card.polarity, values, card.path)


def shift(card, width_um, length_um, sa_um, sb_um, temperature=27.0):
    """Stress terms of one nf=1 device at sa and sb against the card's saref and sbref."""
    for name, value in (('sa_um', sa_um), ('sb_um', sb_um)):
        checked_size(name, value)
    parameters = card.values
    drawn = checked_size('length_um', length_um) * METRES_PER_UM
    length = drawn + parameters['xl']
    width = checked_size('width_um', width_um) * METRES_PER_UM + parameters['xw'] + max(parameters['wlod'], 0.0)

    # the size terms take the length with xl, the distances the drawn length
    length_u0 = length ** parameters['llodku0']
    width_u0 = width ** parameters['wlodku0']
    kstress_u0 = 1 + (parameters['lku0'] / length_u0 + parameters['wku0'] / width_u0
                      + parameters['pku0'] / (length_u0 * width_u0))
    length_vth = length ** parameters['llodvth']
    width_vth = width ** parameters['wlodvth']
    kstress_vth0 = 1 + (parameters['lkvth0'] / length_vth + parameters['wkvth0'] / width_vth
                        + parameters['pkvth0'] / (length_vth * width_vth))
    kstress_vth0 = math.sqrt(kstress_vth0 ** 2 + SMOOTHING)
    ratio = (temperature + CELSIUS_TO_KELVIN) / (parameters['tnom'] + CELSIUS_TO_KELVIN)
    ku0_temperature = kstress_u0 * (1 + parameters['tku0'] * (ratio - 1)) + SMOOTHING

    reference = 1 / (parameters['saref'] + drawn / 2) + 1 / (parameters['sbref'] + drawn / 2)
    inverse = 1 / (sa_um * METRES_PER_UM + drawn / 2) + 1 / (sb_um * METRES_PER_UM + drawn / 2)
    offset = inverse - reference
    rho = parameters['ku0'] / ku0_temperature * inverse
    rho_reference = parameters['ku0'] / ku0_temperature * reference
    kvsat = min(max(parameters['kvsat'], -1.0), 1.0)

    # vth0 is signed in the card, so a rise of it lowers the magnitude of a pmos threshold
    return Shift(
        threshold=card.polarity * parameters['kvth0'] / kstress_vth0 * offset,
        mobility=(1 + rho) / (1 + rho_reference),
        saturation=(1 + kvsat * rho) / (1 + kvsat * rho_reference),
        k2=parameters['stk2'] / kstress_vth0 ** parameters['lodk2'] * offset,
        eta0=parameters['steta0'] / kstress_vth0 ** parameters['lodeta0'] * offset)


def shift_between(card, width_um, length_um, near_um, far_um, temperature=27.0):
    """Stress terms of a device with sa = sb = near_um against one with sa = sb = far_um."""
    near = shift(card, width_um, length_um, near_um, near_um, temperature)
    far = shift(card, width_um, length_um, far_um, far_um, temperature)
    return Shift(
        threshold=near.threshold - far.threshold,
        mobility=near.mobility / far.mobility,
        saturation=near.saturation / far.saturation,
        k2=near.k2 - far.k2,
        eta0=near.eta0 - far.eta0)
