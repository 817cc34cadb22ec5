import math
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
