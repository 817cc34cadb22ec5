import math
import os
import re
import subprocess
import sys
from pathlib import Path

# python puts only benches/ on the path; the figure reader lives in system/
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from system import files

COMPARATORS = range(1, 8)
PERIOD = 1.5625e-6
SETTLE = 10e-9
RAMP_STEP_MV = 1.0
RAMP_WINDOW_MV = 1.0
STATIC_WINDOW_MV = 48.0
STATIC_HALVINGS = 4
STATIC_SETTLE = 22e-9
FLIPS = ROOT / 'benches' / 'quantizer_flips.toml'
KICK_PAST_MV = 1.0
KICK_FAR_MV = 100.0
RUN_SECONDS = 3600
EDGE = 1e-12
DECISION = 25e-9
DECISION_STEP = 0.5e-9
NEAR_MV = 20.0

# the settings that signoff gives its own decks
SPICEINIT = '''set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
'''

INCLUDE = '.include blocks/quantizer/quantizer.spice'


class BenchError(Exception):
    pass


def ideal_mv(k, vdd, gain):
    return (2 * k - 8) / 7 * gain * vdd * 1000


def gain_of(deck):
    found = re.findall(r'^\.param\s+gain=(\S+)', deck, re.M)
    if len(found) != 1:
        raise BenchError('thresholds deck: expected one gain parameter, found %d' % len(found))
    return float(found[0])


def cmshift_of(deck):
    found = re.findall(r'^\.param\s.*\bcmshift=(\S+)m\b', deck, re.M)
    if len(found) != 1:
        raise BenchError('thresholds deck: expected one cmshift parameter in mV')
    return float(found[0]) / 1000


# the clock sequence: a ramp up and down through a window about each static
# flip point, then each comparator 1 mV past its flip point right after a
# clock far on the other side, so that it and every comparator between toggle

def ramp(centres):
    """Differential input of each clock in mV, and which part of the run it is."""
    steps = round(2 * RAMP_WINDOW_MV / RAMP_STEP_MV)
    ordered = sorted(centres)
    values, parts = [ordered[0] - RAMP_WINDOW_MV - KICK_FAR_MV / 2], ['lead']
    for centre in ordered:
        for index in range(steps + 1):
            values.append(centre - RAMP_WINDOW_MV + index * RAMP_STEP_MV)
            parts.append('up')
    values.append(ordered[-1] + RAMP_WINDOW_MV + KICK_FAR_MV / 2)
    parts.append('turn')
    for centre in reversed(ordered):
        for index in range(steps + 1):
            values.append(centre + RAMP_WINDOW_MV - index * RAMP_STEP_MV)
            parts.append('down')
    return values, parts


def kicks(centres):
    """Clocks of the kickback run: (input, comparator checked, expected OUTP)."""
    low = min(centres) - KICK_FAR_MV
    high = max(centres) + KICK_FAR_MV
    sequence = []
    for k, centre in zip(COMPARATORS, centres):
        sequence += [(low, None, None), (centre + KICK_PAST_MV, k, 1)]
        sequence += [(high, None, None), (centre - KICK_PAST_MV, k, 0)]
    return sequence


def pwl(values_mv):
    """PWL points: each clock's level is reached 10 ns after a quarter period before its rising edge."""
    points = ['0 %.6g' % (values_mv[0] / 1000)]
    for clock in range(1, len(values_mv)):
        change = (clock + 0.25) * PERIOD
        points.append('%.9g %.6g' % (change, values_mv[clock - 1] / 1000))
        points.append('%.9g %.6g' % (change + SETTLE, values_mv[clock] / 1000))
    return ' '.join(points)


def marks(values_mv, centres):
    """PWL points every DECISION_STEP for DECISION after the rising edge of each clock whose
    input lies within NEAR_MV of a flip point. Each point is a breakpoint, so those latches
    regenerate on short steps while the run takes long ones elsewhere; gear steps much longer
    than the latch time constant hold a balanced latch in its metastable state. A clock far
    from every flip point decides with a large overdrive and needs none."""
    points = []
    for clock, value in enumerate(values_mv):
        if min(abs(value - centre) for centre in centres) >= NEAR_MV:
            continue
        edge = (clock + 0.5) * PERIOD
        for index in range(round(DECISION / DECISION_STEP) + 1):
            points.append('%.12g %d' % (edge + index * DECISION_STEP, index % 2))
    if not points:
        raise BenchError('no clock of the sequence lies near a flip point')
    return '\n+ '.join(' '.join(points[start:start + 16]) for start in range(0, len(points), 16))


def sequence_deck(header, netlist, values_mv, cmshift, centres):
    clocks = len(values_mv)
    outputs = ' '.join('outp%d' % k for k in COMPARATORS) + ' ' + ' '.join('outn%d' % k for k in COMPARATORS)
    vectors = ' '.join('v(outp%d) v(outn%d)' % (k, k) for k in COMPARATORS)
    taps = ' '.join('v(xdut.tap%d)' % j for j in range(7))
    return '''quantizer clock sequence
.include {header}
.include {netlist}
.option method=gear klu
Vsupply vdd 0 {{vdd}}
Vrefp vrefp 0 {{vdd}}
Vrefn vrefn 0 0
Vcm cm 0 {{vdd/2 + {cmshift}}}
Vdiff diff 0 PWL({pwl})
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5
Vclock clk 0 PULSE(0 {{vdd}} {half} 0.2n 0.2n {width} {period})
Vmarks marks 0 PWL({marks})
Rmarks marks 0 1k
Xdut inp inn clk vrefp 0 {outputs} vdd 0 quantizer
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print {taps}
tran 1n {stop} 0 20n
wrdata sequence.txt v(diff) {vectors} i(vsupply) i(vrefp)
.endc
.end
'''.format(header=header, netlist=netlist, cmshift=cmshift, pwl=pwl(values_mv), half=PERIOD / 2,
           width=PERIOD / 2 - 0.2e-9, period=PERIOD, outputs=outputs, taps=taps,
           stop='%.9g' % (clocks * PERIOD), vectors=vectors, marks=marks(values_mv, centres))


def pruned(text):
    """The netlist without devices whose every terminal is one net (the ladder's dummies),
    which carry no current; a line that is not understood is kept."""
    kept, dropped = [], 0
    for line in re.sub(r'\n\+', ' ', text).splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in 'XxCcRr':
            positional = [token for token in tokens[1:] if '=' not in token]
            nodes = positional[:-1] if tokens[0][0] in 'Xx' else positional[:2]
            if len(nodes) >= 2 and len(set(nodes)) == 1:
                dropped += 1
                continue
        kept.append(line)
    return '\n'.join(kept) + '\n', dropped


def run(folder, name, deck):
    (folder / name).write_text(deck)
    (folder / '.spiceinit').write_text(SPICEINIT)
    try:
        result = subprocess.run(['ngspice', '-b', name], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_SECONDS, env=dict(os.environ, OMP_NUM_THREADS='1'))
    except FileNotFoundError:
        raise BenchError('ngspice not found') from None
    except subprocess.TimeoutExpired:
        raise BenchError('%s ran past %d s' % (name, RUN_SECONDS)) from None
    log = result.stdout + result.stderr
    (folder / (name + '.log')).write_text(log)
    if result.returncode != 0 or re.search(r'^\s*Error:', log, re.M):
        raise BenchError('%s failed (see %s)' % (name, folder / (name + '.log')))
    return log


def read_table(path):
    """Columns of a wrdata file written with one time scale and vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError('cannot read %s: %s' % (path, error.strerror)) from None
    if len(lines) < 3:
        raise BenchError('%s holds no waveform' % path)
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError('%s line %d: %d fields for %d names' % (path, number, len(fields), len(names)))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError('%s line %d is garbled: %r' % (path, number, line)) from None
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def at(times, values, moment):
    """Linear interpolation of a waveform at one moment inside it."""
    # the run's last point can fall a rounding error short of its stop time
    if times[-1] < moment <= times[-1] + EDGE:
        moment = times[-1]
    if not times[0] <= moment <= times[-1]:
        raise BenchError('no waveform at %.4g s' % moment)
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= moment:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0 if span == 0 else (moment - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def mean(times, values, start, stop):
    """Mean of a waveform from start to stop, trapezoidal over its own points."""
    points = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    points = [(start, at(times, values, start))] + points + [(stop, at(times, values, stop))]
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (stop - start)


def decisions(columns, clocks, vdd):
    """Each clock's code as a list of OUTP bits, None where a pair is not complementary."""
    times = columns.get('time')
    if times is None:
        raise BenchError('sequence has no time column')
    codes = []
    for clock in range(clocks):
        moment = (clock + 0.75) * PERIOD
        code = []
        for k in COMPARATORS:
            try:
                high = at(times, columns['v(outp%d)' % k], moment)
                low = at(times, columns['v(outn%d)' % k], moment)
            except KeyError:
                raise BenchError('sequence has no outputs of comparator %d' % k) from None
            if high > 0.8 * vdd and low < 0.2 * vdd:
                code.append(1)
            elif low > 0.8 * vdd and high < 0.2 * vdd:
                code.append(0)
            else:
                code.append(None)
        codes.append(code)
    return codes


def is_thermometer(code):
    return None not in code and all(a >= b for a, b in zip(code, code[1:]))


def flip(values, bits, rising):
    """Midpoint between the last clock of one decision and the first of the other,
    in a ramp that holds one change; nan for none, a reversal or a jump wider than a step."""
    changes = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    if None in bits or len(changes) != 1:
        return math.nan
    index = changes[0]
    if bits[index] != (1 if rising else 0):
        return math.nan
    if abs(values[index] - values[index - 1]) > RAMP_STEP_MV * 1.001:
        return math.nan
    return (values[index] + values[index - 1]) / 2


def figures(static_mv, values, parts, kick_sequence, codes, vdd, gain, currents):
    """Figure lines from the static flip points, the run's codes and its mean currents."""
    lines = []
    ramp_clocks = len(parts)
    errors = {}
    for position, k in enumerate(COMPARATORS):
        ideal = ideal_mv(k, vdd, gain)
        lines.append('ideal_mv_%d = %.4f' % (k, ideal))
        lines.append('static_mv_%d = %.4f' % (k, static_mv[position]))
        for direction, rising in (('up', True), ('down', False)):
            chosen = [index for index in range(ramp_clocks) if parts[index] == direction]
            point = flip([values[index] for index in chosen], [codes[index][position] for index in chosen], rising)
            lines.append('flip_%s_mv_%d = %.4f' % (direction, k, point))
            errors['%s%d' % (direction, k)] = point - ideal
    if any(math.isnan(error) for error in errors.values()):
        worst = math.nan
    else:
        worst = files.worst(errors)[1]
    bubbles = sum(1 for code in codes if not is_thermometer(code))
    wrong = 0
    for clock, (_, k, expected) in enumerate(kick_sequence, ramp_clocks):
        if k is not None and codes[clock][k - 1] != expected:
            wrong += 1
    supply, ladder = currents
    lines += [
        'threshold_error_mv = %.4f' % worst,
        'bubbles = %d' % bubbles,
        'kickback_errors = %d' % wrong,
        'ladder_ua = %.4f' % ladder,
        'supply_ua = %.4f' % (supply + ladder),
    ]
    return lines


def searched(template, header, netlist, settings, include=INCLUDE):
    """A search deck with its parameters replaced and netlist in place of the schematic
    that include names."""
    title, body = template.split('\n', 1)
    for name, value in settings.items():
        body, count = re.subn(r'(^\.param\s.*\b%s=)\S+' % name, r'\g<1>%.6g' % value, body, flags=re.M)
        if count != 1:
            raise BenchError('search deck: parameter %s not found once' % name)
    if body.count(include) != 1:
        raise BenchError('search deck does not hold %r once' % include)
    return '%s\n.include %s\n%s' % (title, header, body.replace(include, '.include %s' % netlist))


def searched_figures(log):
    """The search's flip points and errors, nan where the deck found none."""
    lines = []
    for name in ('flip_mv', 'error_mv'):
        for k in COMPARATORS:
            found = re.findall(r'^%s_%d = (\S+)\s*$' % (name, k), log, re.M)
            if len(found) != 1:
                raise BenchError('thresholds deck printed %s_%d %d times' % (name, k, len(found)))
            try:
                value = float(found[0])
            except ValueError:
                raise BenchError('%s_%d is garbled: %r' % (name, k, found[0])) from None
            lines.append('%s_%d = %.4f' % (name, k, value))
    return lines


def reference_flips(path, corner):
    """The committed static flip points of one corner, in mV."""
    try:
        table = files.read_toml(path)
    except ValueError as error:
        raise BenchError(str(error)) from None
    flips = table.get(corner, {}).get('flip_mv')
    if not isinstance(flips, list) or len(flips) != len(COMPARATORS) \
            or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in flips):
        raise BenchError('%s: no seven finite flip points for corner %s' % (path, corner))
    return [float(value) for value in flips]


def environment():
    """Run folder, header, supply, corner and netlist that signoff gives a command bench."""
    try:
        return (Path(os.environ['SIGNOFF_DIR']), os.environ['SIGNOFF_HEADER'], float(os.environ['SIGNOFF_VDD']),
                os.environ['SIGNOFF_CORNER'], Path(os.environ['SIGNOFF_NETLIST']))
    except (KeyError, ValueError) as error:
        raise BenchError('signoff environment incomplete: %s' % error) from None


def main(mode):
    folder, header, vdd, corner, source = environment()
    template = (ROOT / 'benches' / 'thresholds.sp').read_text()
    if template.count(INCLUDE) != 1:
        raise BenchError('thresholds deck does not include the quantizer once')
    gain = gain_of(template)
    cmshift = cmshift_of(template)
    try:
        text, dropped = pruned(source.read_text())
    except OSError as error:
        raise BenchError('cannot read %s: %s' % (source, error.strerror)) from None
    netlist = folder / 'pruned.spice'
    netlist.write_text(text)
    print('quantizer: %d devices with every terminal on one net left out' % dropped, file=sys.stderr)

    # static flip points over the full window, or narrowly about the committed ones
    if mode in ('search', 'static'):
        settings = {}
        if mode == 'static':
            flips = reference_flips(FLIPS, corner)
            settings = {'window': STATIC_WINDOW_MV / 1000, 'halvings': STATIC_HALVINGS, 'settle': STATIC_SETTLE}
            for k, flip in zip(COMPARATORS, flips):
                settings['shift%d' % k] = (flip - ideal_mv(k, vdd, gain)) / 1000
        log = run(folder, 'thresholds.sp', searched(template, header, netlist, settings))
        for line in searched_figures(log):
            print(line)
        return

    # ramp and kickback run about the committed static flip points
    centres = reference_flips(FLIPS, corner)
    values, parts = ramp(centres)
    kick_sequence = kicks(centres)
    sequence = values + [level for level, _, _ in kick_sequence]
    log = run(folder, 'sequence.sp', sequence_deck(header, netlist, sequence, cmshift, centres))
    for j in range(7):
        found = re.findall(r'^v\(xdut\.tap%d\)\s*=\s*(\S+)' % j, log, re.M)
        if len(found) != 1:
            raise BenchError('tap %d voltage missing from the operating point' % j)
        print('tap_mv_%d = %.4f' % (j, float(found[0]) * 1000))
    columns = read_table(folder / 'sequence.txt')
    codes = decisions(columns, len(sequence), vdd)

    # mean currents over the whole sequence after the first clock
    times = columns['time']
    start, stop = PERIOD, len(sequence) * PERIOD
    supply = -mean(times, columns['i(vsupply)'], start, stop) * 1e6
    ladder = -mean(times, columns['i(vrefp)'], start, stop) * 1e6
    for line in figures(centres, values, parts, kick_sequence, codes, vdd, gain, (supply, ladder)):
        print(line)


if __name__ == '__main__':
    arguments = sys.argv[1:]
    if arguments not in ([], ['search'], ['static']):
        print('usage: quantizer.py [search | static]', file=sys.stderr)
        sys.exit(2)
    try:
        main(arguments[0] if arguments else 'sequence')
    except BenchError as error:
        print('quantizer: %s' % error, file=sys.stderr)
        sys.exit(1)
