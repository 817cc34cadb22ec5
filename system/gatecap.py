import ast
import math
import re
from dataclasses import dataclass
from pathlib import Path

from system import kit, lod

NFET = 'sky130_fd_pr__nfet_01v8'
MIM = 'sky130_fd_pr__cap_mim_m3_1'
VACUUM_FARADS_PER_METRE = 8.8541878128e-12
SILICON_PERMITTIVITY = 11.7
METRES_PER_UM = 1e-6
CELSIUS_TO_KELVIN = 273.15
BOLTZMANN_VOLTS_PER_KELVIN = 8.617087e-5
PROCESSES = ('tt', 'ss', 'ff', 'sf', 'fs')

# what signoff's run header sets for a corner run without Monte Carlo
RUN_PARAMETERS = {
    'mc_mm_switch': 0.0, 'mc_pr_switch': 0.0, 'corner_factor': 1.0,
    'process_mc_factor': 1.0, 'mismatch_factor': 1.0,
}

# the card values the hand figure takes
NAMES = ('toxe', 'epsrox', 'cgso', 'cgdo', 'dlc', 'dwc')

# and for the inversion charge, with their length, width and area bin terms. A card
# without moin is refused rather than given BSIM4's default of 15, because moin is
# the fitted value of the surface potential term.
CENTROID_NAMES = ('vth0', 'k1', 'ndep', 'voffcv', 'kt1', 'tnom', 'moin')
BINNED = ('vth0', 'k1', 'voffcv', 'kt1', 'moin')

# BSIM4 defaults of the centroid values the kit's card leaves out; toxp is toxe - dtox unless given
CENTROID_DEFAULTS = {'dtox': 0.0, 'ados': 1.0, 'bdos': 1.0, 'phin': 0.0}

# BSIM4 takes an ndep above this as per m3, so the figure refuses it rather than guess the unit
MOST_DOPING_PER_CM3 = 1e20

# BSIM4's fit of the centroid depth in inversion: 1.9 nm at zero drive, and the scale of toxp
CENTROID_DEPTH_M = 1.9e-9
CENTROID_SCALE_PER_M = 2e8
CENTROID_POWER = 0.7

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
    toxp: float = None
    ados: float = 1.0
    bdos: float = 1.0
    phin: float = 0.0
    ndep: float = None
    tnom: float = None
    vth0: float = None
    k1: float = None
    voffcv: float = None
    kt1: float = None
    vfb: float = None
    vth_shift: float = 0.0
    moin: float = None
    toxm: float = None

    def oxide_farads_per_um2(self):
        return VACUUM_FARADS_PER_METRE * self.epsrox / self.toxe * METRES_PER_UM ** 2

    def surface_potential(self):
        """phis of BSIM4 from ndep, with kT/q and ni at tnom."""
        kelvin = self.tnom + CELSIUS_TO_KELVIN
        thermal = BOLTZMANN_VOLTS_PER_KELVIN * kelvin
        gap = 1.16 - 7.02e-4 * kelvin ** 2 / (kelvin + 1108.0)
        intrinsic = 1.45e10 * (kelvin / 300.15) ** 1.5 * math.exp(21.5565981 - gap / (2 * thermal))
        return 0.4 + self.phin + thermal * math.log(self.ndep / intrinsic)

    def threshold(self, celsius):
        """vth0 with the corner's shift and kt1's temperature term, at zero body bias."""
        ratio = (celsius + CELSIUS_TO_KELVIN) / (self.tnom + CELSIUS_TO_KELVIN)
        return self.vth0 + self.vth_shift + self.kt1 * (ratio - 1)

    def drive(self, gate_volts, celsius):
        """Vgsteff,cv in its strong-inversion form, refused short of inversion."""
        drive = gate_volts - self.threshold(celsius) - self.voffcv
        if not drive > 0:
            raise ValueError('card %s: gate at %.4g V is %.4g V short of inversion (vth %.4g V, voffcv %.4g V); '
                             'the centroid figure holds in inversion only'
                             % (self.card, gate_volts, -drive, self.threshold(celsius), self.voffcv))
        return drive

    def flat_band_offset(self):
        """vth0 - vfb - phis. Without a vfb on the card, BSIM4 takes vfb = vth0 - phis - k1 sqrt(phis)."""
        phis = self.surface_potential()
        if self.vfb is None:
            return self.k1 * math.sqrt(phis)
        return max(self.vth0 - self.vfb - phis, 0.0)

    def centroid_scaled(self, gate_volts, celsius):
        drive = self.drive(gate_volts, celsius)
        return ((drive + 4 * self.flat_band_offset()) / (CENTROID_SCALE_PER_M * self.toxp)) ** (CENTROID_POWER * self.bdos)

    def centroid_metres(self, gate_volts, celsius):
        """Depth X_DC of the inversion charge below the surface."""
        return self.ados * CENTROID_DEPTH_M / (1 + self.centroid_scaled(gate_volts, celsius))

    def centroid_ratio(self, gate_volts, celsius):
        """Coxeff over eps_ox/toxe: toxp's oxide in series with eps_si over X_DC."""
        oxide = VACUUM_FARADS_PER_METRE * self.epsrox / self.toxp
        centroid = VACUUM_FARADS_PER_METRE * SILICON_PERMITTIVITY / self.centroid_metres(gate_volts, celsius)
        return oxide * centroid / (oxide + centroid) * self.toxe / (VACUUM_FARADS_PER_METRE * self.epsrox)

    def centroid_slope(self, gate_volts, celsius):
        """d(Coxeff)/dVg over eps_ox/toxe. With s the power-law term of X_DC,
        dX_DC/dVg = -X_DC 0.7 bdos s / ((1 + s) (Vgsteff + 4 (vth0 - vfb - phis)))
        and d(Coxeff)/dVg = -Coxeff^2 / eps_si dX_DC/dVg."""
        scaled = self.centroid_scaled(gate_volts, celsius)
        reach = self.drive(gate_volts, celsius) + 4 * self.flat_band_offset()
        depth_slope = -self.centroid_metres(gate_volts, celsius) * CENTROID_POWER * self.bdos * scaled \
            / ((1 + scaled) * reach)
        oxide = VACUUM_FARADS_PER_METRE * self.epsrox / self.toxe
        return -self.centroid_ratio(gate_volts, celsius) ** 2 * oxide * depth_slope \
            / (VACUUM_FARADS_PER_METRE * SILICON_PERMITTIVITY)

    def surface_rise(self, gate_volts, celsius):
        """phi_delta of capMod 2 and its slope with the gate, with kT/q at the
        corner temperature and K1ox = k1 toxe/toxm:
        phi_delta = kT/q ln(1 + Vgsteff (Vgsteff + 2 K1ox sqrt(phis)) / (moin K1ox^2 kT/q))."""
        drive = self.drive(gate_volts, celsius)
        thermal = BOLTZMANN_VOLTS_PER_KELVIN * (celsius + CELSIUS_TO_KELVIN)
        k1ox = self.k1 * self.toxe / self.toxm
        body = k1ox * math.sqrt(self.surface_potential())
        floor = self.moin * k1ox ** 2 * thermal
        rise = drive * (drive + 2 * body)
        return thermal * math.log(1 + rise / floor), 2 * thermal * (drive + body) / (floor + rise)

    def inversion_ratio(self, gate_volts, celsius):
        """dQinv/dVg over eps_ox/toxe, with Qinv = Coxeff (Vgsteff - phi_delta)
        and dVgsteff/dVg = 1:
        Coxeff (1 - dphi_delta/dVg) + (Vgsteff - phi_delta) d(Coxeff)/dVg."""
        rise, slope = self.surface_rise(gate_volts, celsius)
        return self.centroid_ratio(gate_volts, celsius) * (1 - slope) \
            + (self.drive(gate_volts, celsius) - rise) * self.centroid_slope(gate_volts, celsius)

    def finger_farads(self, width_um, length_um, gate_volts=None, celsius=None):
        """Capacitance of the finger's capacitance area and its two overlaps.
        Given the gate voltage and temperature, the area term is the slope of the
        inversion charge with the gate; without them it is the oxide alone."""
        width = lod.checked_size('width_um', width_um) - 2 * self.dwc / METRES_PER_UM
        length = lod.checked_size('length_um', length_um) - 2 * self.dlc / METRES_PER_UM
        overlap = (self.cgso + self.cgdo) * METRES_PER_UM * width
        ratio = 1.0 if gate_volts is None else self.inversion_ratio(gate_volts, celsius)
        return self.oxide_farads_per_um2() * width * length * ratio + overlap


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


def card_value(card, name, parameters):
    if name not in card.values:
        raise ValueError('card %s in %s has no %s' % (card.name, card.path, name))
    return evaluate(card.values[name], parameters, 'card %s %s' % (card.name, name))


def binned(card, name, width_um, length_um, parameters):
    """A card value with its length, width and area terms at the drawn size."""
    scale = 1.0 if card_value(card, 'binunit', parameters) == 1 else METRES_PER_UM
    inverse_length = 1 / (length_um * scale)
    inverse_width = 1 / (width_um * scale)
    value = card_value(card, name, parameters)
    for prefix, factor in (('l', inverse_length), ('w', inverse_width), ('p', inverse_length * inverse_width)):
        if prefix + name in card.values:
            value += card_value(card, prefix + name, parameters) * factor
    return value


def nfet_gate(width_um, length_um, process='tt', cards=None, parameters=None):
    """Oxide thickness, overlaps, capacitance offsets and inversion charge values
    of the nfet_01v8 bin that ngspice takes for the finger, at a process corner."""
    if cards is None:
        cards = lod.read_cards(lod.model_file(NFET), NFET)
    if parameters is None:
        parameters = read_parameters(parameter_files(process))
    card = lod.pick_bin(cards, width_um, length_um)
    values = {name: card_value(card, name, parameters) for name in NAMES}
    if values['toxe'] <= 0 or values['epsrox'] <= 0:
        raise ValueError('card %s: toxe %g and epsrox %g must be positive' % (card.name, values['toxe'], values['epsrox']))

    # inversion charge
    for name in CENTROID_NAMES:
        values[name] = binned(card, name, width_um, length_um, parameters) if name in BINNED \
            else card_value(card, name, parameters)
    for name, default in CENTROID_DEFAULTS.items():
        values[name] = card_value(card, name, parameters) if name in card.values else default
    dtox = values.pop('dtox')
    values['toxp'] = card_value(card, 'toxp', parameters) if 'toxp' in card.values else values['toxe'] - dtox
    values['toxm'] = card_value(card, 'toxm', parameters) if 'toxm' in card.values else values['toxe']
    if 'vfb' in card.values:
        values['vfb'] = card_value(card, 'vfb', parameters)
    values['vth_shift'] = evaluate('sw_vth0_' + NFET, parameters, 'corner %s threshold shift' % process)
    for name in ('toxp', 'toxm', 'ados', 'bdos', 'k1', 'moin'):
        if values[name] <= 0:
            raise ValueError('card %s: %s %g must be positive' % (card.name, name, values[name]))
    if not 0 < values['ndep'] <= MOST_DOPING_PER_CM3:
        raise ValueError('card %s: ndep %g must be in cm-3, above 0 and at most %g'
                         % (card.name, values['ndep'], MOST_DOPING_PER_CM3))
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


def hand_farads(devices, process, cap, gate_volts=None, celsius=None):
    """Gate and mim parts of the hand figure of a capacitor's devices, the gate
    part with the inversion charge's slope at the gate voltage and temperature
    given, or of the oxide alone without them."""
    gates = {}
    gate = 0.0
    mim = 0.0
    for model, width, length in devices:
        if model == NFET:
            if (width, length) not in gates:
                finger = nfet_gate(width, length, process)
                gates[width, length] = finger.finger_farads(width, length, gate_volts, celsius)
            gate += gates[width, length]
        elif model == MIM:
            mim += kit.capacitor_farads(width, length, cap)
        else:
            raise ValueError('no hand figure for model %s' % model)
    return gate, mim
