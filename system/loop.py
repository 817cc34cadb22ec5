import argparse
import math
import sys
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.linalg import expm

from system import files, spectrum

ELEMENTS = 7
LEVELS = (2 * np.arange(ELEMENTS + 1) - ELEMENTS) / ELEMENTS
THRESHOLDS = (2 * np.arange(1, ELEMENTS + 1) - ELEMENTS - 1) / ELEMENTS
INPUTS = ('u', 'noise', 'dac1', 'dac3a', 'dac3b')
LAGGED = ('in1', 'dac1', 'c2', 'c3', 'f2', 'in3', 'dac3a', 'dac3b')
BOUND = 1e3
SETTLE_CLOCKS = 512
RECORD_CLOCKS = 2 ** 15
OSR = 32
STABLE_SNDR_DB = 68.0
STABLE_PHASES_DEG = (0.0, 90.0, 180.0, 270.0)
STABLE_BINS = (113, 127)
SWEEP_DBFS = tuple(step / 2 for step in range(-12, 1))
NOISE_BLOCK = 1024
ELEMENT_INDEX = np.arange(ELEMENTS)[None, :]


@dataclass(frozen=True)
class Loop:
    """Coefficients of the modulator's state equations, time in clock periods.

    x1' = a1 (u - v0), x2' = c2 x1,
    x3' = g (c3 x2 + f2 x1 + k1 (u - v0) - 2 kd (v0 - v1)), y = x3 / g.
    The v0 DAC into x3 has weight k1 + 2 kd unless dac3a gives its own.
    Every weight is divided by rc, the RC product against nominal. States are
    in units of the DAC's full scale (VREFP - VREFN, differential).
    """
    a1: float
    c2: float
    c3: float
    f2: float
    k1: float
    kd: float
    g: float = 1.0
    rc: float = 1.0
    lags: tuple = ()
    gains: tuple = (math.inf, math.inf, math.inf)
    bandwidths: tuple = (math.inf, math.inf, math.inf)
    clips: tuple = (math.inf, math.inf, math.inf)
    duty: float = 0.5
    dac3a: float = None

    def paths(self):
        scale = 1.0 / self.rc
        g = self.g
        return [
            ('in1', 'u', 0, scale * self.a1, True),
            ('noise', 'noise', 0, scale * self.a1, False),
            ('dac1', 'dac1', 0, -scale * self.a1, True),
            ('c2', 'x0', 1, scale * self.c2, True),
            ('c3', 'x1', 2, scale * g * self.c3, True),
            ('f2', 'x0', 2, scale * g * self.f2, True),
            ('in3', 'u', 2, scale * g * self.k1, True),
            ('dac3a', 'dac3a', 2, -scale * g * self.dac3a_weight(), True),
            ('dac3b', 'dac3b', 2, scale * g * 2 * self.kd, True),
        ]

    def dac3a_weight(self):
        return self.k1 + 2 * self.kd if self.dac3a is None else self.dac3a

    def lag(self, name):
        return dict(self.lags).get(name, 0.0)

    def layout(self):
        ideal = tuple(math.isinf(gain) for gain in self.gains)
        lagged = tuple(name for name in LAGGED if self.lag(name) > 0)
        return ideal, lagged

    def products(self):
        return {'k3': self.a1 * self.c2 * self.c3, 'k2': self.a1 * self.f2,
                'k1': self.k1, 'kd': self.kd}


def state_names(loop):
    ideal, lagged = loop.layout()
    names = []
    for index in range(3):
        names.append('x%d' % index)
        if not ideal[index]:
            names.append('q%d' % index)
    return names + ['lag_' + name for name in lagged]


def continuous_system(loop):
    """State matrix and input matrix of the loop between quantizer decisions.

    An integrator with a finite op-amp keeps its capacitor voltage q and its
    output x as states; the virtual ground sits at q - x, and every resistor
    into it loads the op-amp with its own conductance. Clipping and the
    quantizer act outside this linear part.
    """
    for index in range(3):
        if math.isinf(loop.gains[index]) != math.isinf(loop.bandwidths[index]):
            raise ValueError('integrator %d needs both gain and bandwidth finite, or both infinite'
                             % (index + 1))
    names = state_names(loop)
    position = {name: index for index, name in enumerate(names)}
    size = len(names)
    system = np.zeros((size, size))
    drive = np.zeros((size, len(INPUTS)))
    ideal, lagged = loop.layout()

    def virtual_ground(index):
        row = np.zeros(size)
        if not ideal[index]:
            row[position['q%d' % index]] = 1.0
            row[position['x%d' % index]] = -1.0
        return row

    for name, source, target, weight, loads in loop.paths():
        state_row = np.zeros(size)
        input_row = np.zeros(len(INPUTS))
        if source.startswith('x'):
            state_row[position[source]] = weight
        else:
            input_row[INPUTS.index(source)] = weight
        if loads:
            state_row -= abs(weight) * virtual_ground(target)
        charge = position['x%d' % target] if ideal[target] else position['q%d' % target]
        if name in lagged:
            lag = position['lag_' + name]
            tau = loop.lag(name)
            system[lag] += state_row / tau
            system[lag, lag] -= 1.0 / tau
            drive[lag] += input_row / tau
            system[charge, lag] += 1.0
        else:
            system[charge] += state_row
            drive[charge] += input_row

    for index in range(3):
        if ideal[index]:
            continue
        gain = loop.gains[index]
        pole = 2 * math.pi * loop.bandwidths[index] / gain
        output = position['x%d' % index]
        system[output] += pole * gain * virtual_ground(index)
        system[output, output] -= pole
    return system, drive


def discretise(loop, step):
    system, drive = continuous_system(loop)
    size, inputs = drive.shape
    augmented = np.zeros((size + inputs, size + inputs))
    augmented[:size, :size] = system * step
    augmented[:size, size:] = drive * step
    return expm(augmented)[:size, :]


@dataclass
class Run:
    """One modulator run: a loop, its stimulus and the draws that belong to it.
    The input sine has start_phase_deg at the start of the first clock."""
    loop: Loop
    amplitude_dbfs: float = -6.0
    signal_bin: int = 113
    start_phase_deg: float = 0.0
    noise_rms: float = 0.0
    seed: int = 1
    dwa: bool = False
    dac_errors: dict = field(default_factory=dict)
    threshold_offsets: tuple = (0.0,) * ELEMENTS


@dataclass
class Result:
    codes: np.ndarray
    peaks: np.ndarray
    diverged: bool
    sndr_db: float


def selection(codes, pointers, dwa):
    element = ELEMENT_INDEX
    if dwa is None:
        return element < codes[:, None]
    rotated = np.where(dwa[:, None], (element - pointers[:, None]) % ELEMENTS, element)
    return rotated < codes[:, None]


def segment(transition, size, length):
    """Map from [state, u_0..u_L-1, noise_0..noise_L-1, dac1, dac3a, dac3b] to the
    states after each of L sub-steps, as one matrix (row vectors on the left)."""
    propagate = transition[:, :size]
    columns = {name: transition[:, size + index] for index, name in enumerate(INPUTS)}
    width = size + 2 * length + 3
    mapping = np.zeros((width, length * size))
    current = np.zeros((size, width))
    current[:, :size] = np.eye(size)
    for step in range(length):
        current = propagate @ current
        current[:, size + step] += columns['u']
        current[:, size + length + step] += columns['noise']
        for index, name in enumerate(('dac1', 'dac3a', 'dac3b')):
            current[:, size + 2 * length + index] += columns[name]
        mapping[:, step * size:(step + 1) * size] = current.T
    return mapping


def simulate(runs, settle=SETTLE_CLOCKS, record=RECORD_CLOCKS, substeps=16, stop=None):
    """Simulate a batch of runs that share one state layout and one duty cycle.

    Each half clock is solved at once for all its sub-steps; a run that
    crosses a clip level in that half clock is stepped again one sub-step at
    a time with its outputs held at the clip. Returns a Result for each run;
    the output words are the quantizer codes (0 to 7). A run whose integrator
    reaches BOUND is marked diverged and is held there, so its record still
    gives a figure. With stop, the run ends after that many clocks without a
    figure, for looking at the first codes.
    """
    if not runs:
        raise ValueError('no runs given')
    if len({run.loop.layout() for run in runs}) != 1:
        raise ValueError('runs in one batch must share the state layout')
    if len({run.loop.duty for run in runs}) != 1:
        raise ValueError('runs in one batch must share the duty cycle')
    count = len(runs)
    loops = [run.loop for run in runs]
    names = state_names(loops[0])
    size = len(names)
    outputs = [names.index('x%d' % index) for index in range(3)]
    event = int(round(loops[0].duty * substeps))
    if not 1 <= event <= substeps - 1:
        raise ValueError('duty cycle must leave at least one sub-step on each side')
    lengths = (event, substeps - event)

    cache = {}
    for loop in loops:
        if loop not in cache:
            transition = discretise(loop, 1.0 / substeps)
            cache[loop] = (transition, [segment(transition, size, length) for length in lengths])
    shared = len(cache) == 1
    steppers = [cache[loop][0] for loop in loops]
    if shared:
        mappings = cache[loops[0]][1]
    else:
        mappings = [np.array([cache[loop][1][half] for loop in loops]) for half in range(2)]

    clips = np.array([[min(clip, BOUND) for clip in loop.clips] for loop in loops])
    g = np.array([loop.g for loop in loops])
    offsets = np.array([run.threshold_offsets for run in runs], dtype=float)
    if offsets.shape != (count, ELEMENTS):
        raise ValueError('each run needs %d threshold offsets' % ELEMENTS)
    thresholds = THRESHOLDS[None, :] + offsets
    weights = {}
    for dac in ('dac1', 'dac3a', 'dac3b'):
        errors = np.array([run.dac_errors.get(dac, np.zeros(ELEMENTS)) for run in runs])
        if errors.shape != (count, ELEMENTS):
            raise ValueError('each %s error set needs %d elements' % (dac, ELEMENTS))
        weights[dac] = (1.0 + errors) / ELEMENTS
    dwa = np.array([run.dwa for run in runs])
    dwa = dwa if dwa.any() else None

    amplitude = np.array([10 ** (run.amplitude_dbfs / 20) for run in runs])
    frequency = np.array([run.signal_bin / record for run in runs])
    omega = 2 * np.pi * frequency[:, None]
    start = np.radians([run.start_phase_deg for run in runs])[:, None]
    # white noise whose share in the signal band is noise_rms
    noise = np.array([run.noise_rms * math.sqrt(OSR * substeps) for run in runs])
    generators = [np.random.default_rng(run.seed) for run in runs]
    sub = (np.arange(substeps) + 0.5) / substeps

    state = np.zeros((count, size))
    dacs = np.zeros((count, 3))
    codes = np.zeros((count, settle + record), dtype=np.int8)
    peaks = np.zeros((count, 3))
    pointers = np.zeros(count, dtype=int)
    previous = np.zeros((count, ELEMENTS), dtype=bool)
    previous[:, :ELEMENTS // 2 + 1] = True
    dead = np.zeros(count, dtype=bool)

    for clock in range(settle + record if stop is None else stop):
        quantizer = state[:, outputs[2]] / g
        code = (quantizer[:, None] > thresholds).sum(axis=1)
        codes[:, clock] = code
        bits = selection(code, pointers, dwa)
        if dwa is not None:
            pointers = np.where(dwa, (pointers + code) % ELEMENTS, pointers)
        dacs[:, 2] = (np.where(previous, 1.0, -1.0) * weights['dac3b']).sum(axis=1)
        levels = np.where(bits, 1.0, -1.0)
        words = ((levels * weights['dac1']).sum(axis=1), (levels * weights['dac3a']).sum(axis=1))
        previous = bits

        phase = omega * (clock + sub[None, :]) + start
        stimulus = amplitude[:, None] * np.sin(phase)
        # each run draws its own noise in blocks, so a run's record does not depend on its batch
        if clock % NOISE_BLOCK == 0:
            if noise.any():
                block = np.array([generator.standard_normal((NOISE_BLOCK, substeps))
                                  for generator in generators])
                block *= noise[:, None, None]
            else:
                block = np.zeros((count, NOISE_BLOCK, substeps))
        hiss = block[:, clock % NOISE_BLOCK]

        first = 0
        for half, length in enumerate(lengths):
            if half == 1:
                dacs[:, 0], dacs[:, 1] = words
            window = slice(first, first + length)
            vector = np.concatenate([state, stimulus[:, window], hiss[:, window], dacs], axis=1)
            if shared:
                stacked = vector @ mappings[half]
            else:
                stacked = np.einsum('bj,bjk->bk', vector, mappings[half])
            stacked = stacked.reshape(count, length, size)
            swing = np.abs(stacked[:, :, outputs]).max(axis=1)
            crossed = (swing > clips).any(axis=1)
            if crossed.any():
                for index in np.flatnonzero(crossed & dead):
                    stacked[index] = state[index]
                    swing[index] = np.abs(state[index, outputs])
                for index in np.flatnonzero(crossed & ~dead):
                    stacked[index] = stepped(steppers[index], vector[index], size, length, outputs,
                                             clips[index])
                    swing[index] = np.abs(stacked[index][:, outputs]).max(axis=0)
            state = stacked[:, -1, :].copy()
            if clock >= settle:
                np.maximum(peaks, swing, out=peaks)
            dead |= (np.abs(state[:, outputs]) >= BOUND).any(axis=1)
            first += length

    diverged = dead | np.any(peaks >= BOUND, axis=1)
    band = record // (2 * OSR)
    results = []
    for index, run in enumerate(runs):
        words = LEVELS[codes[index, settle:]]
        figure = spectrum.sndr_db(words, run.signal_bin, band) if stop is None else math.nan
        results.append(Result(codes[index], peaks[index], bool(diverged[index]), figure))
    return results


def stepped(transition, vector, size, length, outputs, clips):
    state = vector[:size].copy()
    constants = vector[size + 2 * length:]
    states = np.zeros((length, size))
    for step in range(length):
        inputs = np.concatenate([[vector[size + step], vector[size + length + step]], constants])
        state = transition[:, :size] @ state + transition[:, size:] @ inputs
        state[outputs] = np.clip(state[outputs], -clips, clips)
        states[step] = state
    return states


def stable_amplitude(results, floor=-30.0):
    """Largest amplitude reached from -6 dBFS up in 0.5 dB steps, before the
    first that is not stable; below -6 dBFS, the largest stable one found
    going down. results maps amplitude in dBFS to (sndr_db, diverged)."""
    stable = {}
    for amplitude, (figure, diverged) in results.items():
        if not math.isfinite(figure):
            raise ValueError('the SNDR at %g dBFS is not a number' % amplitude)
        if amplitude * 2 != round(amplitude * 2):
            raise ValueError('%g dBFS is not on the 0.5 dB grid of the sweep' % amplitude)
        stable[round(amplitude * 2)] = figure >= STABLE_SNDR_DB and not diverged
    if -12 not in stable:
        raise ValueError('the sweep must hold -6 dBFS')
    if stable[-12]:
        step = -12
        while step + 1 in stable and stable[step + 1] and step + 1 <= 0:
            step += 1
        return step / 2
    for step in sorted((key for key in stable if key < -12), reverse=True):
        if stable[step]:
            return step / 2
    return floor - 0.5


def sweep_runs(run, amplitudes=SWEEP_DBFS):
    """Copies of run at every amplitude of the sweep, for every start phase
    and signal bin of the stability rule. The first is at the first amplitude,
    the first phase and the first bin."""
    return [replace(run, amplitude_dbfs=float(amplitude), signal_bin=signal_bin,
                    start_phase_deg=phase)
            for phase in STABLE_PHASES_DEG for signal_bin in STABLE_BINS for amplitude in amplitudes]


def stable_dbfs(runs, results):
    """Least stable amplitude over the start phases and signal bins of the
    rule, from the runs of sweep_runs and their results."""
    return least_stable(sweep_figures(runs, results))


def sweep_figures(runs, results):
    """Figures of the runs of sweep_runs as {(start phase, bin): {amplitude:
    (sndr_db, diverged)}}."""
    if len(runs) != len(results):
        raise ValueError('%d runs but %d results' % (len(runs), len(results)))
    sweeps = {}
    for run, result in zip(runs, results):
        sweep = sweeps.setdefault((run.start_phase_deg, run.signal_bin), {})
        if run.amplitude_dbfs in sweep:
            raise ValueError('two runs at %g dBFS, start phase %g deg and bin %d'
                             % (run.amplitude_dbfs, run.start_phase_deg, run.signal_bin))
        sweep[run.amplitude_dbfs] = (result.sndr_db, result.diverged)
    return sweeps


def least_stable(sweeps):
    """Least of stable_amplitude over sweeps keyed by (start phase in degrees,
    signal bin). Every pair of the rule must be there, and no other."""
    wanted = [(phase, signal_bin) for phase in STABLE_PHASES_DEG for signal_bin in STABLE_BINS]
    for phase, signal_bin in wanted:
        if (phase, signal_bin) not in sweeps:
            raise ValueError('no sweep at start phase %g deg and bin %d' % (phase, signal_bin))
    for phase, signal_bin in sweeps:
        if (phase, signal_bin) not in wanted:
            raise ValueError('a sweep at start phase %g deg and bin %d is not part of the rule'
                             % (phase, signal_bin))
    return min(stable_amplitude(sweeps[key]) for key in wanted)


COEFFICIENTS = ('a1', 'c2', 'c3', 'f2', 'k1', 'kd', 'dac3a', 'g')
CORNERS = ('tt', 'ss', 'ff')


def read_coefficients(path, corner='tt'):
    """The loop of a coefficients file at one corner, and its input noise in
    full-scale units."""
    data = files.read_toml(path)
    if corner not in CORNERS:
        raise ValueError('unknown corner %r; use one of %s' % (corner, ', '.join(CORNERS)))

    def figure(table, key):
        return files.number(data, table, key, path)

    weights = {name: figure('coefficients', name) for name in COEFFICIENTS}
    lags = tuple(sorted((name, figure('lags', name)) for name in data.get('lags', {})))
    vref = figure('bench', 'vref')
    clip = 2 * figure('bench', 'output_range_mv') * 1e-3 / vref
    design = Loop(rc=figure('bench', 'rc_' + corner), lags=lags, clips=(clip,) * 3, **weights)
    noise = figure('noise', 'input_uv') * 1e-6 / vref
    return design, noise


def main(arguments=None):
    parser = argparse.ArgumentParser(description='behavioural loop from a coefficients file')
    parser.add_argument('coefficients')
    parser.add_argument('--corner', default='tt')
    parser.add_argument('--amplitude', type=float, default=-6.0, help='dBFS')
    parser.add_argument('--sweep', action='store_true', help='also sweep the stable amplitude')
    options = parser.parse_args(arguments)
    try:
        design, noise = read_coefficients(options.coefficients, options.corner)
    except ValueError as error:
        print('loop: %s' % error, file=sys.stderr)
        return 1
    runs = [Run(design, amplitude_dbfs=options.amplitude, noise_rms=noise)]
    if options.sweep:
        runs += sweep_runs(runs[0])
    results = simulate(runs)
    print('sndr_db = %.3f' % results[0].sndr_db)
    if options.sweep:
        print('stable_dbfs = %.1f' % stable_dbfs(runs[1:], results[1:]))
    return 0


if __name__ == '__main__':
    sys.exit(main())
