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
