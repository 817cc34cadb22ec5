import math
import re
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


def read_figures(text, names):
    figures = {}
    for name in names:
        found = re.findall(r'^\s*' + re.escape(name) + r'\s*=(.*)$', text, re.M)
        if not found:
            raise ValueError('figure %s is missing' % name)
        if len(found) > 1:
            raise ValueError('figure %s appears %d times' % (name, len(found)))
        field = found[0].strip()
        try:
            value = float(field)
        except ValueError:
            raise ValueError('figure %s is not a number: %r' % (name, field)) from None
        if not math.isfinite(value):
            raise ValueError('figure %s is not a finite number: %r' % (name, field))
        figures[name] = value
    return figures


def read_series(text, pattern):
    """Every figure whose name matches pattern (one group, the item), by item."""
    figures = {}
    for match in re.finditer(r'^\s*(' + pattern + r')\s*=(.*)$', text, re.M):
        name, item, field = match.group(1), match.group(2), match.group(3).strip()
        if item in figures:
            raise ValueError('figure %s appears more than once' % name)
        try:
            value = float(field)
        except ValueError:
            raise ValueError('figure %s is not a number: %r' % (name, field)) from None
        if not math.isfinite(value):
            raise ValueError('figure %s is not a finite number: %r' % (name, field))
        figures[item] = value
    if not figures:
        raise ValueError('no figure matches %s' % pattern)
    return figures


def worst(figures):
    """The item and value of greatest magnitude; the first such item on a tie."""
    item = max(figures, key=lambda name: abs(figures[name]))
    return item, figures[item]
