import math
import os
import re
import sys
import tomllib


def read_toml(path):
    try:
        with open(path, 'rb') as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise ValueError('cannot read %s: %s' % (path, error.strerror))
    except tomllib.TOMLDecodeError as error:
        raise ValueError('%s is not valid TOML: %s' % (path, error))


def number(data, table, key, path):
    section = data.get(table)
    value = section.get(key) if isinstance(section, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError('%s: %s.%s must be a finite number, got %r' % (path, table, key, value))
    return float(value)


def figure_value(name, field):
    try:
        result = float(field)
    except ValueError:
        raise ValueError('figure %s is not a number: %r' % (name, field)) from None
    if not math.isfinite(result):
        raise ValueError('figure %s is not a finite number: %r' % (name, field))
    return result


def read_figures(text, names):
    figures = {}
    for name in names:
        found = re.findall(r'^\s*' + re.escape(name) + r'\s*=(.*)$', text, re.M)
        if not found:
            raise ValueError('figure %s is missing' % name)
        if len(found) > 1:
            raise ValueError('figure %s appears %d times' % (name, len(found)))
        figures[name] = figure_value(name, found[0].strip())
    return figures


def read_series(text, pattern):
    """Every figure whose name matches pattern (one group, the item), by item."""
    figures = {}
    for match in re.finditer(r'^\s*(' + pattern + r')\s*=(.*)$', text, re.M):
        name, item, field = match.group(1), match.group(2), match.group(3).strip()
        if item in figures:
            raise ValueError('figure %s appears more than once' % name)
        figures[item] = figure_value(name, field)
    if not figures:
        raise ValueError('no figure matches %s' % pattern)
    return figures


def read_waveform(path):
    """Time and value from a wrdata file of one vector, time rising."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError('cannot read %s: %s' % (path, error.strerror))
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError('%s line %d: expected a time and a value, got %r' % (path, number, line))
        rows.append((figure_value('time', fields[0]), figure_value('value', fields[1])))
    if len(rows) < 2:
        raise ValueError('%s holds no waveform' % path)
    for (before, _), (after, _) in zip(rows, rows[1:]):
        if after <= before:
            raise ValueError('%s: time does not rise at %g s' % (path, after))
    return rows


def worst(figures):
    """The item and value of greatest magnitude; the first such item on a tie."""
    item = max(figures, key=lambda name: abs(figures[name]))
    return item, figures[item]


def ratio_errors(values, counts):
    """Each item's value per unit against the value per unit of all items
    together, in ppm; values must be positive."""
    for item, amount in values.items():
        if amount <= 0:
            raise ValueError('%s is not a positive quantity: %r' % (item, amount))
    pooled = sum(values.values()) / sum(counts.values())
    return {item: (values[item] / counts[item] / pooled - 1) * 1e6 for item in counts}


def bench_path(arguments):
    """Path of a bench run's log: the one given, or run.log in SIGNOFF_DIR."""
    if len(arguments) > 1:
        return arguments[1]
    folder = os.environ.get('SIGNOFF_DIR')
    if not folder:
        raise ValueError('no log given and SIGNOFF_DIR is not set')
    return os.path.join(folder, 'run.log')


def bench_log(arguments):
    """Text of a bench run's log."""
    path = bench_path(arguments)
    if not os.path.isfile(path):
        raise ValueError('log not found: ' + path)
    with open(path, errors='replace') as handle:
        return handle.read()


def post(program, figures):
    """Run a post script: figures(text) gives the lines to print, or raises
    ValueError, which prints nothing on stdout and exits with 1."""
    try:
        lines = figures(bench_log(sys.argv))
    except ValueError as error:
        print('%s: %s' % (program, error), file=sys.stderr)
        sys.exit(1)
    for line in lines:
        print(line)
