import argparse
import math
import sys
from dataclasses import replace

import numpy as np

from system import design as designs
from system import kit, loop, loopfilter, spectrum

AMPLITUDES = loop.SWEEP_DBFS
WIDE_AMPLITUDES = tuple(step / 2 for step in range(-24, 1))
BINS = (101, 113, 127)
FLAG_PCT = 0.1
SEED = 20261219
OUT_OF_BAND_GAINS = (3.2, 3.0, 2.8, 2.6, 2.5, 2.4, 2.3, 2.2, 2.1, 2.0, 1.9, 1.8, 1.7, 1.6)
DUTIES = (0.375, 0.40625, 0.4375, 0.46875, 0.5, 0.53125, 0.5625, 0.59375, 0.625)
GAINS_DB = (30, 35, 40, 45, 50, 55, 60, 70, 80)
BANDWIDTHS = (0.5, 1, 1.5, 2, 3, 5, 10, 20, 50)
WIDE = 100.0
HIGH_GAIN_DB = 80
# one side's string of a first-DAC element; the differential element has 0.18 %
MISMATCH_PCT = 0.25
COMPARATOR_SIGMA_MV = 5.08
RESISTOR_MATCHING_PCT = 4.64

PUBLISHED = (
    ('H(z) gain', 'eq. 2', 2.0732, 'hz_gain'),
    ('H(z) zero polynomial, z coefficient', 'eq. 2', -1.216, 'hz_z1'),
    ('H(z) zero polynomial, constant', 'eq. 2', 0.4368, 'hz_z0'),
    ('H(s) plain NRZ, 1/s', 'eq. 3, eq. 4 (a3)', 1.4131, 'plain_1'),
    ('H(s) plain NRZ, 1/s^2', 'eq. 3, eq. 4 (a2)', 1.167, 'plain_2'),
    ('H(s) plain NRZ, 1/s^3', 'eq. 3, eq. 4 (a1)', 0.4576, 'plain_3'),
    ('H(s) factored, s coefficient', 'eq. 3', 0.8262, 'factor_1'),
    ('H(s) factored, constant', 'eq. 3', 0.3239, 'factor_0'),
    ('half-clock delay, 1/s (b3)', 'eq. 5, list after eq. 5', 2.0537, 'delayed_1'),
    ('half-clock delay, 1/s^2 (b2)', 'eq. 5, list after eq. 5', 1.3958, 'delayed_2'),
    ('half-clock delay, 1/s^3 (b1)', 'eq. 5, list after eq. 5', 0.4576, 'delayed_3'),
    ('direct feedback', 'eq. 5', 0.862, 'direct'),
    ('direct feedback (NRZ_CAC)', 'list after eq. 5', 0.1862, 'direct'),
)


def recomputed():
    numerator, denominator = loopfilter.documented_ntf()
    filter_numerator, _ = loopfilter.loop_filter(numerator, denominator)
    continuous = loopfilter.continuous_coefficients(numerator, denominator)
    plain = continuous['plain']
    delayed = continuous['delayed']
    return {
        'hz_gain': filter_numerator[0],
        'hz_z1': filter_numerator[1] / filter_numerator[0],
        'hz_z0': filter_numerator[2] / filter_numerator[0],
        'plain_1': plain[0], 'plain_2': plain[1], 'plain_3': plain[2],
        'factor_1': plain[1] / plain[0], 'factor_0': plain[2] / plain[0],
        'delayed_1': delayed[0], 'delayed_2': delayed[1], 'delayed_3': delayed[2],
        'direct': continuous['direct'],
    }


def compared(published, value):
    """Difference of a published figure from its recomputation in percent,
    and whether it is past the flag level."""
    if value == 0:
        raise ValueError('a recomputed value of zero cannot be compared')
    difference = 100 * (published / value - 1)
    return difference, abs(difference) > FLAG_PCT


def published_rows():
    values = recomputed()
    return [(quantity, source, published, values[key]) + compared(published, values[key])
            for quantity, source, published, key in PUBLISHED]


def ntf_of(out_of_band_gain):
    return designs.synthesized_ntf(out_of_band_gain, 32)


def ideal_loop(out_of_band_gain, **options):
    numerator, denominator = ntf_of(out_of_band_gain)
    continuous = loopfilter.continuous_coefficients(numerator, denominator)
    k1, k2, k3 = continuous['delayed']
    return loop.Loop(a1=1.0, c2=1.0, c3=k3, f2=k2, k1=k1, kd=continuous['direct'], **options)


def sampled_loop(design):
    """The loop sampled once a clock, as s[n+1] = A s[n] + b v[n] and
    y[n] = c s[n], where s holds the integrator states and the last DAC word.
    v drives the first DAC and the v0 DAC from the falling edge after its
    sample, and the v1 DAC from the next clock."""
    names = loop.state_names(design)
    size = len(names)
    halves = []
    for length in (design.duty, 1.0 - design.duty):
        transition = loop.discretise(design, length)
        columns = {name: transition[:, size + index] for index, name in enumerate(loop.INPUTS)}
        halves.append((transition[:, :size], columns['dac1'] + columns['dac3a'], columns['dac3b']))
    (first, first_word, first_late), (second, second_word, second_late) = halves
    system = np.zeros((size + 1, size + 1))
    system[:size, :size] = second @ first
    system[:size, size] = second @ (first_word + first_late) + second_late
    drive = np.zeros(size + 1)
    drive[:size] = second_word
    drive[size] = 1.0
    output = np.zeros(size + 1)
    output[names.index('x2')] = 1.0 / design.g
    return system, drive, output


def ntf_peak(design, gain=1.0, points=4096):
    """Largest |NTF| over the unit circle of the loop sampled once a clock,
    with its loop filter multiplied by gain, and the largest pole radius of
    the NTF."""
    if not (math.isfinite(gain) and gain > 0):
        raise ValueError('the loop-gain factor must be positive, got %r' % gain)
    if points < 16:
        raise ValueError('at least 16 frequencies are needed, got %d' % points)
    system, drive, output = sampled_loop(design)
    eye = np.eye(system.shape[0])
    # z = 1 is left out, where the loop filter has its poles
    frequencies = np.pi * np.arange(1, points + 1) / points
    filters = np.array([output @ np.linalg.solve(np.exp(1j * omega) * eye - system, drive)
                        for omega in frequencies])
    if not np.all(np.isfinite(filters)):
        raise ValueError('the sampled loop filter is not finite on the unit circle')
    ntf = 1.0 / (1.0 - gain * filters)
    radius = np.max(np.abs(np.linalg.eigvals(system + gain * np.outer(drive, output))))
    return float(np.max(np.abs(ntf))), float(radius)


NTF_RC = 0.72


def ntf_rows(built):
    """Largest |NTF| at nominal RC, with every integrator's time constant
    scaled by NTF_RC, and with the loop filter's gain raised by 1/NTF_RC."""
    rows = []
    for label, make in (('ideal, out-of-band gain %g' % built.design['loop']['out_of_band_gain'],
                         lambda rc: ideal_loop(built.design['loop']['out_of_band_gain'], rc=rc)),
                        ('as built', lambda rc: built.loop(rc, clips=(math.inf,) * 3))):
        nominal = ntf_peak(make(1.0))
        scaled = ntf_peak(make(NTF_RC))
        raised = ntf_peak(make(1.0), gain=1 / NTF_RC)
        rows.append((label, nominal[0], scaled[0], raised[0], nominal[1], scaled[1], raised[1]))
    return rows


def sweep_runs(make, amplitudes=AMPLITUDES, **run):
    return loop.sweep_runs(loop.Run(make(), **run), amplitudes)


def sweeps(runs, results, count):
    """The runs and results of count sweeps in one batch, a pair per sweep."""
    size = len(runs) // count
    if size * count != len(runs) or len(results) != len(runs):
        raise ValueError('%d runs and %d results do not split into %d sweeps'
                         % (len(runs), len(results), count))
    return [(runs[index * size:(index + 1) * size], results[index * size:(index + 1) * size])
            for index in range(count)]


def sndr_at(runs, results, amplitude=-6.0):
    """SNDR of the run of a sweep at amplitude, zero start phase and bin 113."""
    for run, result in zip(runs, results):
        if (run.amplitude_dbfs, run.start_phase_deg, run.signal_bin) == (amplitude, 0.0, 113):
            return result.sndr_db
    raise ValueError('the sweep has no run at %g dBFS, zero start phase and bin 113' % amplitude)


def phase_rows(built):
    """Stable amplitude of each start phase and bin alone, for the ideal loop
    at RC 0.72 and 1.00 and the as-built loop at RC 0.72."""
    gain = built.design['loop']['out_of_band_gain']
    cases = (('ideal, RC 0.72', lambda: ideal_loop(gain, rc=0.72), 0.0),
             ('ideal, RC 1.00', lambda: ideal_loop(gain), 0.0),
             ('as built, RC 0.72', lambda: built.loop(0.72), built.noise()))
    rows = []
    for label, make, noise in cases:
        runs = sweep_runs(make, WIDE_AMPLITUDES, noise_rms=noise)
        figures = loop.sweep_figures(runs, loop.simulate(runs))
        for phase, signal_bin in sorted(figures):
            rows.append((label, phase, signal_bin, loop.stable_amplitude(figures[(phase, signal_bin)])))
        rows.append((label, 'least', '', loop.least_stable(figures)))
    return rows


def pydsm_check():
    from pydsm.delsig import simulateDSM, synthesizeNTF
    zeros, poles, _ = synthesizeNTF(3, 32, 0, 3.2)
    documented = np.sort_complex(np.roots(loopfilter.DOCUMENTED_DENOMINATOR))
    pole_error = float(np.max(np.abs(np.sort_complex(poles) - documented)))

    numerator, denominator = loopfilter.documented_ntf()
    continuous = loopfilter.continuous_coefficients(numerator, denominator)
    k1, k2, k3 = continuous['delayed']
    reference = loop.Loop(a1=1.0, c2=1.0, c3=k3, f2=k2, k1=k1, kd=continuous['direct'])
    rows = []
    results = loop.simulate([loop.Run(reference, amplitude_dbfs=-6.0, signal_bin=bin_) for bin_ in BINS])
    clocks = np.arange(loop.SETTLE_CLOCKS + loop.RECORD_CLOCKS)
    for signal_bin, result in zip(BINS, results):
        stimulus = 7 * 10 ** (-6 / 20) * np.sin(2 * np.pi * signal_bin / loop.RECORD_CLOCKS * clocks)
        words = simulateDSM(stimulus, (np.roots(numerator), np.roots(denominator), 1), nlev=8)[0]
        discrete = spectrum.sndr_db(words[loop.SETTLE_CLOCKS:] / 7, signal_bin,
                                    loop.RECORD_CLOCKS // (2 * loop.OSR))
        rows.append((signal_bin, result.sndr_db, discrete))
    return pole_error, rows


def out_of_band_rows(gains=OUT_OF_BAND_GAINS):
    rows = []
    for gain in gains:
        runs = []
        for rc in (0.72, 1.0):
            runs += sweep_runs(lambda: ideal_loop(gain, rc=rc), WIDE_AMPLITUDES)
        runs += [loop.Run(ideal_loop(gain, rc=1.34), amplitude_dbfs=-6.0)]
        results = loop.simulate(runs)
        low, nominal = sweeps(runs[:-1], results[:-1], 2)
        rows.append((gain, loop.stable_dbfs(*low), loop.stable_dbfs(*nominal), sndr_at(*low),
                     sndr_at(*nominal), results[-1].sndr_db))
    return rows


class Built:
    def __init__(self):
        self.design = designs.read_design()
        built = designs.build(self.design)
        self.sizing = built['sizing']
        vref = self.design['loop']['vref']
        self.clip = 2 * self.design['scaling']['output_range_mv'] * 1e-3 / vref

    def loop(self, rc=1.0, **options):
        options.setdefault('clips', (self.clip,) * 3)
        return designs.as_built(self.sizing, rc=rc, **options)

    def noise(self, corner='nom', temperature=None):
        return designs.noise_rms(self.design, self.sizing, corner, temperature)

    def corner_rc(self, corner):
        return designs.corner_rc(self.design, corner)


SIGNOFF_CORNERS = (('tt', 'nom', 300.15), ('ss', 'high', 398.15), ('ff', 'low', 233.15))
STUDY_RC = (0.60, 0.72, 1.34, 1.49)


def corner_rows(built):
    points = [(name, built.corner_rc(rescap), built.noise(rescap, kelvin))
              for name, rescap, kelvin in SIGNOFF_CORNERS]
    points += [('RC %.2f' % rc, rc, built.noise()) for rc in STUDY_RC]
    runs = []
    for _, rc, noise in points:
        runs += sweep_runs(lambda: built.loop(rc), noise_rms=noise)
    results = loop.simulate(runs)
    rows = []
    for (name, rc, noise), sweep in zip(points, sweeps(runs, results, len(points))):
        rows.append((name, rc, noise * built.design['loop']['vref'] * 1e6, sndr_at(*sweep),
                     loop.stable_dbfs(*sweep)))
    return rows


def swing_rows(built):
    vref = built.design['loop']['vref']
    runs = [loop.Run(built.loop(0.72), amplitude_dbfs=-3.0, signal_bin=bin_, noise_rms=built.noise())
            for bin_ in BINS]
    runs += [loop.Run(built.loop(1.0), amplitude_dbfs=-6.0, signal_bin=bin_, noise_rms=built.noise())
             for bin_ in BINS]
    runs += [loop.Run(built.loop(0.72), amplitude_dbfs=-3.0, signal_bin=bin_, noise_rms=built.noise(),
                      start_phase_deg=phase)
             for phase in loop.STABLE_PHASES_DEG for bin_ in loop.STABLE_BINS]
    results = loop.simulate(runs)
    rows = []
    cases = (('RC 0.72, -3 dBFS', results[:3]), ('RC 1.00, -6 dBFS', results[3:6]),
             ('RC 0.72, -3 dBFS, start phases and bins of the stability rule', results[6:]))
    for label, chunk in cases:
        peak = np.max([result.peaks for result in chunk], axis=0) * vref / 2 * 1e3
        rows.append((label,) + tuple(peak))
    return rows


def element_errors(generator, sigma, count):
    return generator.normal(0.0, sigma, (count, loop.ELEMENTS))


def mismatch_rows(built, draws=300):
    design = built.design
    generator = np.random.default_rng(SEED)
    width = design['resistor']['width_um']
    sigma = {'dac1': MISMATCH_PCT / 100}
    for name in ('dac3a', 'dac3b'):
        area = width * design['integrator3']['unit_um'] * built.sizing.units[name]
        sigma[name] = RESISTOR_MATCHING_PCT / 100 / math.sqrt(area) / math.sqrt(2)
    errors = {name: element_errors(generator, value, draws) for name, value in sigma.items()}
    offset = COMPARATOR_SIGMA_MV * 1e-3 / (built.sizing.loop.g * design['loop']['vref'])
    offsets = generator.normal(0.0, offset, (draws, loop.ELEMENTS))
    rows = []
    for dwa in (False, True):
        runs = [loop.Run(built.loop(), amplitude_dbfs=-6.0, noise_rms=built.noise(), seed=SEED + draw,
                         dwa=dwa, dac_errors={name: errors[name][draw] for name in errors},
                         threshold_offsets=tuple(offsets[draw]))
                for draw in range(draws)]
        figures = np.array([result.sndr_db for result in loop.simulate(runs)])
        rows.append((dwa, draws, np.median(figures), np.min(figures), np.percentile(figures, 5),
                     int(np.sum(figures < 68)), int(np.sum(figures < 75))))
    return rows, sigma


FEEDFORWARD = (('c3', 'c3'), ('f2', 'f2'), ('in3', 'k1'))


def feedforward_rows(built):
    points = [(name, built.corner_rc(rescap), built.noise(rescap, kelvin))
              for name, rescap, kelvin in SIGNOFF_CORNERS]
    variants = [('honest', None, 1.0)]
    for string, field in FEEDFORWARD:
        units = built.sizing.units[string]
        variants.append((string, field, units / (units - 1)))
    runs = []
    for _, field, factor in variants:
        for _, rc, noise in points:
            def make(rc=rc, field=field, factor=factor):
                design = built.loop(rc)
                if field is None:
                    return design
                changed = {field: getattr(design, field) * factor}
                if field == 'k1':
                    changed['dac3a'] = design.dac3a_weight()
                return replace(design, **changed)
            runs += sweep_runs(make, noise_rms=noise)
    results = loop.simulate(runs)
    parts = iter(sweeps(runs, results, len(variants) * len(points)))
    rows = []
    for string, _, factor in variants:
        for corner, _, _ in points:
            sweep = next(parts)
            rows.append((string, factor, corner, sndr_at(*sweep), loop.stable_dbfs(*sweep)))
    return rows


def duty_rows(built):
    rows = []
    noise = built.noise()
    for duty in DUTIES:
        runs = [loop.Run(built.loop(1.0, duty=duty), amplitude_dbfs=-6.0, signal_bin=bin_,
                         noise_rms=noise) for bin_ in BINS]
        runs += sweep_runs(lambda: built.loop(built.corner_rc('low'), duty=duty), noise_rms=noise)
        results = loop.simulate(runs, substeps=32)
        rows.append((duty, np.mean([result.sndr_db for result in results[:len(BINS)]]),
                     loop.stable_dbfs(runs[len(BINS):], results[len(BINS):])))
    return rows


def opamp_rows(built):
    rows = []
    reference = loop.simulate([loop.Run(built.loop(), amplitude_dbfs=-6.0, signal_bin=bin_)
                               for bin_ in BINS])
    baseline = np.mean([result.sndr_db for result in reference])
    for integrator in range(3):
        for sweep, values in (('gain_db', GAINS_DB), ('bandwidth_fs', BANDWIDTHS)):
            runs = []
            for value in values:
                gains = [math.inf] * 3
                bandwidths = [math.inf] * 3
                if sweep == 'gain_db':
                    gains[integrator], bandwidths[integrator] = 10 ** (value / 20), WIDE
                else:
                    gains[integrator], bandwidths[integrator] = 10 ** (HIGH_GAIN_DB / 20), value
                design = built.loop(gains=tuple(gains), bandwidths=tuple(bandwidths))
                runs += [loop.Run(design, amplitude_dbfs=-6.0, signal_bin=bin_) for bin_ in BINS]
            results = loop.simulate(runs)
            figures = [np.mean([result.sndr_db for result in results[index:index + len(BINS)]])
                       for index in range(0, len(results), len(BINS))]
            rows.append((integrator + 1, sweep, baseline, list(zip(values, figures)),
                         least_passing(values, figures, baseline - 1.0)))
    return rows


def string_rows(built):
    """The sign-off corners with every string lag as the model gives it, and
    with the capacitance that Magic's poly figures give the same bodies,
    without a refit."""
    design = built.design
    width = design['resistor']['width_um']
    ratios = {}
    for section in ('integrator1', 'integrator2', 'integrator3'):
        length = design[section]['unit_um']
        ratios[section] = kit.resistor_body_farads(length, width) / kit.resistor_model_farads(length, width)
    heavier = tuple((name, lag * ratios[designs.SECTIONS[name]]) for name, lag in built.sizing.loop.lags)
    points = [(name, built.corner_rc(rescap), built.noise(rescap, kelvin))
              for name, rescap, kelvin in SIGNOFF_CORNERS]
    runs = []
    for lags in (built.sizing.loop.lags, heavier):
        for _, rc, noise in points:
            runs += sweep_runs(lambda: built.loop(rc, lags=lags), noise_rms=noise)
    results = loop.simulate(runs)
    parts = iter(sweeps(runs, results, 2 * len(points)))
    rows = []
    for label, lags in (('model', built.sizing.loop.lags), ('magic', heavier)):
        longest = max(lag for _, lag in lags)
        for corner, _, _ in points:
            sweep = next(parts)
            rows.append((label, corner, longest, sndr_at(*sweep), loop.stable_dbfs(*sweep)))
    return rows


THRESHOLD_SIGMAS_MV = (0.0, 5.0, 10.0, 15.0, 20.0, 30.0)
THRESHOLD_DRAWS = 16


def threshold_rows(built):
    """SNDR at tt and the stable amplitude at ff with random comparator
    threshold errors of each sigma, referred to the differential input of
    the comparators."""
    generator = np.random.default_rng(SEED)
    scale = built.sizing.loop.g * built.design['loop']['vref']
    unit = generator.normal(0.0, 1.0, (THRESHOLD_DRAWS, loop.ELEMENTS))
    rows = []
    for sigma in THRESHOLD_SIGMAS_MV:
        offsets = unit * sigma * 1e-3 / scale
        runs = [loop.Run(built.loop(), amplitude_dbfs=-6.0, noise_rms=built.noise(), seed=SEED + draw,
                         threshold_offsets=tuple(offsets[draw]))
                for draw in range(THRESHOLD_DRAWS)]
        figures = np.array([result.sndr_db for result in loop.simulate(runs)])
        worst = int(np.argmax(np.max(np.abs(offsets), axis=1)))
        sweep = sweep_runs(lambda: built.loop(built.corner_rc('low')), noise_rms=built.noise(),
                           threshold_offsets=tuple(offsets[worst]))
        stable = loop.stable_dbfs(sweep, loop.simulate(sweep))
        rows.append((sigma, np.median(figures), np.min(figures), stable))
    return rows


def least_passing(values, figures, floor):
    """Smallest swept value from which every larger one keeps figure >= floor."""
    pairs = sorted(zip(values, figures))
    least = None
    for value, figure in reversed(pairs):
        if figure < floor:
            break
        least = value
    return least


def print_table(headers, rows):
    print('   '.join(headers))
    for row in rows:
        print('   '.join(cell if isinstance(cell, str) else format_cell(cell) for cell in row))
    print()


def format_cell(value):
    if isinstance(value, (bool, np.bool_)):
        return 'yes' if value else 'no'
    if isinstance(value, (int, np.integer)):
        return '%d' % value
    if value is None:
        return 'none'
    return '%.5g' % value


def report(section, built=None):
    if section == 'published':
        print_table(('quantity', 'source', 'published', 'recomputed', 'difference %', 'flagged'),
                    published_rows())
    elif section == 'pydsm':
        pole_error, rows = pydsm_check()
        print('largest pole difference of synthesizeNTF(3, 32, 0, 3.2) from eq. 1: %.2e' % pole_error)
        print_table(('signal bin', 'continuous loop SQNR dB', 'simulateDSM SQNR dB'), rows)
    elif section == 'obg':
        print_table(('out-of-band gain', 'stable dBFS at RC 0.72', 'at RC 1.00',
                     'SQNR dB at -6 dBFS, RC 0.72', 'at RC 1.00', 'at RC 1.34'), out_of_band_rows())
    elif section == 'ntf':
        print_table(('loop', 'largest |NTF| at RC 1', 'at RC %g' % NTF_RC, 'gain 1/%g' % NTF_RC,
                     'pole radius at RC 1', 'at RC %g' % NTF_RC, 'gain 1/%g' % NTF_RC), ntf_rows(built))
    elif section == 'phases':
        print_table(('loop', 'start phase deg', 'signal bin', 'stable dBFS'), phase_rows(built))
    elif section == 'corners':
        print_table(('point', 'RC', 'noise uV', 'SNDR dB at -6 dBFS', 'stable dBFS'),
                    corner_rows(built))
    elif section == 'swing':
        print_table(('case', 'x1 mV', 'x2 mV', 'x3 mV'), swing_rows(built))
    elif section == 'mismatch':
        rows, sigma = mismatch_rows(built)
        print('element sigma %%: %s' % ', '.join('%s %.3f' % (name, 100 * value)
                                                for name, value in sigma.items()))
        print_table(('DWA', 'draws', 'median dB', 'least dB', '5th percentile dB', 'below 68',
                     'below 75'), rows)
    elif section == 'feedforward':
        print_table(('string one unit short', 'weight factor', 'corner', 'SNDR dB at -6 dBFS',
                     'stable dBFS'), feedforward_rows(built))
    elif section == 'duty':
        print_table(('duty', 'SNDR dB at -6 dBFS, tt', 'stable dBFS at ff'), duty_rows(built))
    elif section == 'strings':
        print_table(('string capacitance', 'corner', 'longest lag, clocks', 'SNDR dB at -6 dBFS',
                     'stable dBFS'), string_rows(built))
    elif section == 'thresholds':
        print_table(('threshold sigma mV', 'median SNDR dB at tt', 'least SNDR dB at tt',
                     'stable dBFS at ff, largest draw'), threshold_rows(built))
    elif section == 'opamp':
        for integrator, sweep, baseline, pairs, least in opamp_rows(built):
            print('integrator %d %s: baseline %.2f dB, least for 1 dB loss %s; %s'
                  % (integrator, sweep, baseline, format_cell(least),
                     ', '.join('%g: %.2f' % pair for pair in pairs)))
        print()


SECTIONS = ('published', 'pydsm', 'obg', 'ntf', 'phases', 'corners', 'swing', 'mismatch', 'feedforward',
            'duty', 'opamp', 'thresholds', 'strings')
NEEDS_DESIGN = SECTIONS[3:]


def main(arguments=None):
    parser = argparse.ArgumentParser(description='loop-filter study')
    parser.add_argument('sections', nargs='+', choices=SECTIONS + ('all',))
    options = parser.parse_args(arguments)
    sections = SECTIONS if 'all' in options.sections else options.sections
    built = Built() if any(section in NEEDS_DESIGN for section in sections) else None
    for section in sections:
        print('== %s' % section)
        report(section, built)
        sys.stdout.flush()
    return 0


if __name__ == '__main__':
    sys.exit(main())
