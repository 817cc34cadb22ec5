import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from system import files, kit, loop, loopfilter

DESIGN_FILE = Path(__file__).resolve().parent / 'design.toml'
BOLTZMANN = 1.380649e-23
FIT_SAMPLES = 24
PRODUCTS = ('k3', 'k2', 'k1', 'kd')
INTEGRATOR3_PATHS = ('c3', 'f2', 'in3', 'dac3a', 'dac3b')
SCALING_BINS = (89, 101, 113, 127)


def read_design(path=DESIGN_FILE):
    design = files.read_toml(path)
    for section, keys in REQUIRED.items():
        if not isinstance(design.get(section), dict):
            raise ValueError('%s has no [%s] table' % (path, section))
        for key in keys:
            files.number(design, section, key, path)
    units = design['integrator3'].get('capacitor_units')
    if (not isinstance(units, list) or len(units) != 2
            or not all(isinstance(value, int) and value > 0 for value in units) or units[0] > units[1]):
        raise ValueError('%s: integrator3.capacitor_units must be a range [low, high] of counts, got %r'
                         % (path, units))
    return design


REQUIRED = {
    'loop': ('clock_hz', 'osr', 'out_of_band_gain', 'vref', 'temperature_k'),
    'scaling': ('rc', 'amplitude_dbfs', 'output_range_mv', 'headroom'),
    'resistor': ('width_um', 'pitch_um', 'head_um'),
    'capacitor': ('side_um', 'pitch_x_um', 'pitch_y_um'),
    'integrator1': ('unit_um', 'input_units', 'dac_units'),
    'integrator2': ('unit_um', 'capacitor_units'),
    'integrator3': ('unit_um',),
    'ladder': ('unit_um', 'inner_units'),
    'noise': ('ota1_uv',),
}


def synthesized_ntf(out_of_band_gain, osr):
    from pydsm.delsig import synthesizeNTF
    zeros, poles, _ = synthesizeNTF(3, osr, 0, out_of_band_gain)
    return np.real(np.poly(zeros)), np.real(np.poly(poles))


def target_response(numerator, denominator, count=FIT_SAMPLES):
    filter_numerator, filter_denominator = loopfilter.loop_filter(numerator, denominator)
    return loopfilter.impulse_response(filter_numerator, filter_denominator, count)


def loop_response(design, count=FIT_SAMPLES):
    """Samples 0 .. count-1 of -y after one DAC word of 1, through the loop's
    own paths, lags and timing (v0 from half a clock, v1 from one clock)."""
    if design.duty != 0.5:
        raise ValueError('the fit assumes a 50 % duty cycle')
    transition = loop.discretise(design, 0.5)
    names = loop.state_names(design)
    size = len(names)
    output = names.index('x2')
    state = np.zeros(size)
    response = np.zeros(count)
    halves = {1: (1.0, 1.0, 0.0), 2: (1.0, 1.0, 1.0), 3: (0.0, 0.0, 1.0)}
    for half in range(2 * count - 1):
        dac1, dac3a, dac3b = halves.get(half, (0.0, 0.0, 0.0))
        inputs = np.array([0.0, 0.0, dac1, dac3a, dac3b])
        state = transition[:, :size] @ state + transition[:, size:] @ inputs
        if half % 2 == 1:
            response[(half + 1) // 2] = -state[output] / design.g
    return response


def basis_loops(lags):
    zero = dict(a1=0.0, c2=0.0, c3=0.0, f2=0.0, k1=0.0, kd=0.0, lags=lags)
    return {
        'k3': loop.Loop(**{**zero, 'a1': 1.0, 'c2': 1.0, 'c3': 1.0}),
        'k2': loop.Loop(**{**zero, 'a1': 1.0, 'f2': 1.0}),
        'k1': loop.Loop(**{**zero, 'k1': 1.0}),
        'kd': loop.Loop(**{**zero, 'kd': 1.0}),
    }


def fit_products(target, lags=()):
    """Loop products k3 = a1 c2 c3, k2 = a1 f2, k1 and kd whose sampled DAC
    response, with the given path lags, best matches target from sample 1 on."""
    columns = [loop_response(design)[1:] for design in basis_loops(lags).values()]
    basis = np.array(columns).T
    products, *_ = np.linalg.lstsq(basis, target[1:], rcond=None)
    residual = float(np.max(np.abs(basis @ products - target[1:])))
    return dict(zip(PRODUCTS, products)), residual


def peaks(products, lags, rc, amplitude_dbfs, bins=SCALING_BINS):
    """Peak of each integrator's output with a1 = c2 = g = 1, at one RC and
    amplitude, the greatest over a few input frequencies."""
    design = loop.Loop(a1=1.0, c2=1.0, c3=products['k3'], f2=products['k2'], k1=products['k1'],
                       kd=products['kd'], rc=rc, lags=lags)
    results = loop.simulate([loop.Run(design, amplitude_dbfs=amplitude_dbfs, signal_bin=signal_bin)
                             for signal_bin in bins])
    if any(result.diverged for result in results):
        raise ValueError('the loop diverges at RC %g and %g dBFS, so it cannot be scaled'
                         % (rc, amplitude_dbfs))
    return np.max([result.peaks for result in results], axis=0)


def ladder_gain(limit, inner_units):
    """Largest g not above limit that a ladder of whole units gives, with
    inner_units between neighbouring taps and whole units at each end."""
    if limit <= 0:
        raise ValueError('the gain limit must be positive, got %g' % limit)
    end_units = math.ceil(7 * inner_units / (2 * limit) - 3 * inner_units - 1e-9)
    return 7 * inner_units / (2 * end_units + 6 * inner_units), end_units


@dataclass
class Sizing:
    loop: loop.Loop
    units: dict
    capacitors: dict
    rounding: float
    errors: dict


def unit_ohms(design, section, corner='nom'):
    return kit.resistor_ohms(design[section]['unit_um'], design['resistor']['width_um'], corner)


def unit_farads(design, corner='nom'):
    side = design['capacitor']['side_um']
    return kit.capacitor_farads(side, side, corner)


def corner_rc(design, corner):
    """RC product against nominal at a resistor and capacitor corner, from
    the first integrator's resistor unit and the capacitor unit."""
    length = design['integrator1']['unit_um']
    side = design['capacitor']['side_um']
    resistance = kit.resistor_ohms(length, corner=corner) / kit.resistor_ohms(length)
    capacitance = kit.capacitor_farads(side, side, corner) / kit.capacitor_farads(side, side)
    return resistance * capacitance


def string_lag(design, section, units):
    """First moment of the current out of a string of units into a virtual
    ground, in clock periods, with the model's capacitance at each joint."""
    length = design[section]['unit_um']
    width = design['resistor']['width_um']
    ohms = kit.resistor_ohms(length, width)
    farads = kit.resistor_model_farads(length, width)
    return farads * ohms * (units * units - 1) / 6 * design['loop']['clock_hz']


def size(design, products, peak):
    """Sizing with the integrator-3 capacitor count, from the allowed range,
    that leaves the smallest rounding error on the integrator-3 paths."""
    low, high = design['integrator3']['capacitor_units']
    options = [size_with(design, products, peak, count) for count in range(low, high + 1)]
    return min(options, key=lambda sizing: sizing.rounding)


def size_with(design, products, peak, capacitor3, g_limit=None):
    """Whole resistor and capacitor units for every path, from loop products
    and the unscaled peaks of x1, x2 and x3."""
    clock = design['loop']['clock_hz']
    scaling = design['scaling']
    target = scaling['output_range_mv'] * 2e-3 / scaling['headroom'] / design['loop']['vref']
    farads = unit_farads(design)

    units = {'in1': design['integrator1']['input_units'],
             'dac1': design['integrator1']['dac_units']}
    if units['dac1'] != 7 * units['in1']:
        raise ValueError('a first-DAC element must hold seven times the input units')
    r1 = units['in1'] * unit_ohms(design, 'integrator1')
    a1 = target / peak[0]
    capacitors = {'c1': max(1, round(1 / (a1 * r1 * clock * farads)))}
    a1 = 1 / (r1 * capacitors['c1'] * farads * clock)

    capacitors['c2'] = design['integrator2']['capacitor_units']
    c2 = target / (a1 * peak[1])
    units['c2'] = max(1, round(1 / (c2 * capacitors['c2'] * farads * clock * unit_ohms(design, 'integrator2'))))
    c2 = 1 / (units['c2'] * unit_ohms(design, 'integrator2') * capacitors['c2'] * farads * clock)

    g, end_units = ladder_gain(target / peak[2] if g_limit is None else g_limit,
                               design['ladder']['inner_units'])
    units['ladder_inner'] = design['ladder']['inner_units']
    units['ladder_end'] = end_units

    capacitors['c3'] = capacitor3
    ohms3 = unit_ohms(design, 'integrator3')
    wanted = {
        'c3': products['k3'] / (a1 * c2),
        'f2': products['k2'] / a1,
        'in3': products['k1'],
        'dac3a': (products['k1'] + 2 * products['kd']) / 7,
        'dac3b': 2 * products['kd'] / 7,
    }
    weights = {}
    for name, weight in wanted.items():
        if weight <= 0:
            raise ValueError('path %s needs a positive weight, got %g' % (name, weight))
        count = max(1, round(1 / (g * weight * capacitors['c3'] * farads * clock * ohms3)))
        units[name] = count
        weights[name] = 1 / (g * count * ohms3 * capacitors['c3'] * farads * clock)

    k1 = weights['in3']
    kd = 7 * weights['dac3b'] / 2
    lags = tuple(sorted({
        'in1': string_lag(design, 'integrator1', units['in1']),
        'dac1': string_lag(design, 'integrator1', units['dac1']),
        'c2': string_lag(design, 'integrator2', units['c2']),
        **{name: string_lag(design, 'integrator3', units[name]) for name in INTEGRATOR3_PATHS},
    }.items()))
    built = loop.Loop(a1=a1, c2=c2, c3=weights['c3'], f2=weights['f2'], k1=k1, kd=kd,
                      dac3a=7 * weights['dac3a'], g=g, lags=lags)
    return Sizing(loop=built, units=units, capacitors=capacitors,
                  rounding=max(abs(weights[name] / wanted[name] - 1) for name in wanted),
                  errors={name: weights[name] / wanted[name] - 1 for name in wanted})


def as_built(sizing, rc=1.0, **options):
    return replace(sizing.loop, rc=rc, **options)


def noise_rms(design, sizing, corner='nom', temperature=None):
    """Input-referred noise in the signal band, in full-scale units: the input
    and first-DAC resistors of both sides, and ota1's budget."""
    temperature = design['loop']['temperature_k'] if temperature is None else temperature
    r_input = sizing.units['in1'] * unit_ohms(design, 'integrator1', corner)
    r_dac = sizing.units['dac1'] * unit_ohms(design, 'integrator1', corner) / 7
    band = design['loop']['clock_hz'] / (2 * design['loop']['osr'])
    resistors = 2 * 4 * BOLTZMANN * temperature * r_input * (1 + r_input / r_dac) * band
    opamp = (design['noise']['ota1_uv'] * 1e-6 * (1 + r_input / r_dac)) ** 2
    return math.sqrt(resistors + opamp) / design['loop']['vref']


def currents(design, sizing, corner='nom', vref=None):
    """Mean current from VREFP into each DAC and the ladder, in amperes."""
    vref = design['loop']['vref'] if vref is None else vref
    figures = {}
    for name, section in (('dac1', 'integrator1'), ('dac3a', 'integrator3'), ('dac3b', 'integrator3')):
        element = sizing.units[name] * unit_ohms(design, section, corner)
        figures[name] = 7 * (vref / 2) / element
    ladder = (6 * sizing.units['ladder_inner'] + 2 * sizing.units['ladder_end'])
    figures['ladder'] = vref / (ladder * unit_ohms(design, 'ladder', corner))
    return figures


def resistor_units(sizing):
    """Units of every string, both sides of the differential paths."""
    units = sizing.units
    strings = {
        'in1': 2 * units['in1'],
        'dac1': 14 * units['dac1'],
        'c2': 2 * units['c2'],
        'c3': 2 * units['c3'],
        'f2': 2 * units['f2'],
        'in3': 2 * units['in3'],
        'dac3a': 14 * units['dac3a'],
        'dac3b': 14 * units['dac3b'],
        'ladder': 6 * units['ladder_inner'] + 2 * units['ladder_end'],
    }
    return strings


SECTIONS = {'in1': 'integrator1', 'dac1': 'integrator1', 'c2': 'integrator2', 'c3': 'integrator3',
            'f2': 'integrator3', 'in3': 'integrator3', 'dac3a': 'integrator3', 'dac3b': 'integrator3',
            'ladder': 'ladder'}


def budgets(design, sizing):
    resistor = design['resistor']
    capacitor = design['capacitor']
    body = 0.0
    resistor_area = 0.0
    for name, count in resistor_units(sizing).items():
        length = design[SECTIONS[name]]['unit_um']
        body += count * kit.resistor_ohms(length, resistor['width_um'])
        resistor_area += count * (length + 2 * resistor['head_um']) * resistor['pitch_um']
    capacitor_units = 2 * sum(sizing.capacitors.values())
    capacitor_area = capacitor_units * capacitor['pitch_x_um'] * capacitor['pitch_y_um']
    return {
        'resistor_mohm': body / 1e6,
        'resistor_area_um2': resistor_area,
        'capacitor_pf': capacitor_units * unit_farads(design) * 1e12,
        'capacitor_area_um2': capacitor_area,
    }


def build(design):
    """Products, sizing and lags of the design, refitted until the unit counts settle."""
    numerator, denominator = synthesized_ntf(design['loop']['out_of_band_gain'], design['loop']['osr'])
    target = target_response(numerator, denominator)
    scaling = design['scaling']
    lags = ()
    history = []
    for attempt in range(6):
        products, residual = fit_products(target, lags)
        peak = peaks(products, lags, scaling['rc'], scaling['amplitude_dbfs'])
        sizing = size(design, products, peak)
        history.append(sizing.units)
        if sizing.loop.lags == lags or (len(history) > 1 and history[-1] == history[-2]):
            lags = sizing.loop.lags
            break
        lags = sizing.loop.lags
    else:
        raise ValueError('the unit counts did not settle in %d refits' % len(history))
    return {'ntf': (numerator, denominator), 'target': target, 'products': products,
            'residual': residual, 'peaks': peak, 'sizing': sizing, 'rounding': sizing.rounding}
