import math
import os
import shutil
import subprocess
from pathlib import Path

from system import files

CORNER_LIBS = {'nom': 'tt', 'high': 'hh', 'low': 'll'}

RESISTOR_WIDTHS = {0.35: '0p35', 0.69: '0p69', 1.41: '1p41', 2.85: '2p85', 5.73: '5p73'}

# body sheet ohms and head factor, parameters_res_*.spice
RESISTOR_CORNERS = {
    'nom': (2000.0, 1.0),
    'high': (2300.0, 1.125),
    'low': (1700.0, 0.875),
}

# F/um2 and the um added to both width and length, parameters_cap_*.spice
CAPACITOR_CORNERS = {
    'nom': (2.0e-15, 0.15),
    'high': (2.23e-15, 0.245),
    'low': (1.78e-15, 0.055),
}

# poly over field in the nominal extract style of sky130A.tech, F/um2 and F/um
POLY_AREA_FARADS = 106.13e-18
POLY_PERIMETER_FARADS = 55.27e-18

# poly to substrate in the res_xhigh_po model, F/um2
MODEL_POLY_AREA_FARADS = 1.06e-16

RUN_SECONDS = 600
TAIL_LINES = 30


def checked_width(width_um):
    for width in RESISTOR_WIDTHS:
        if abs(width_um - width) < 1e-9:
            return width
    allowed = ', '.join('%g' % width for width in RESISTOR_WIDTHS)
    raise ValueError('res_xhigh_po has no %r um width; use one of %s' % (width_um, allowed))


def checked_corner(table, corner):
    if corner not in table:
        raise ValueError('unknown corner %r; use one of %s' % (corner, ', '.join(table)))
    return table[corner]


def checked_length(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError('%s must be a positive number of um, got %r' % (name, value))
    return float(value)


def resistor_ohms(length_um, width_um=0.35, corner='nom'):
    length = checked_length('length_um', length_um)
    width = checked_width(width_um)
    sheet, head = checked_corner(RESISTOR_CORNERS, corner)

    # the model narrows units under 0.69 um for current crowding
    conducting = width - 0.056 - 0.0672 * max(0.69 - width, 0.0)

    body = sheet * (length - 0.0592) / conducting
    ends = 2 * head * 188.2 / (conducting + 1.41)
    return body + ends


def resistor_body_farads(length_um, width_um=0.35):
    length = checked_length('length_um', length_um)
    width = checked_width(width_um)
    return POLY_AREA_FARADS * width * length + POLY_PERIMETER_FARADS * 2 * length


def resistor_model_farads(length_um, width_um=0.35):
    length = checked_length('length_um', length_um)
    width = checked_width(width_um)

    # the model hangs half at each end and has no perimeter term
    return MODEL_POLY_AREA_FARADS * (width - 0.056) * (length + 2.08)


def capacitor_farads(width_um, length_um, corner='nom'):
    width = checked_length('width_um', width_um)
    length = checked_length('length_um', length_um)
    area, bias = checked_corner(CAPACITOR_CORNERS, corner)
    return area * (width * length + bias * (width + length) + bias * bias)


def model_library():
    root = os.environ.get('PDK_ROOT')
    if not root:
        raise RuntimeError('PDK_ROOT is not set; it must point at the folder holding sky130A')
    library = Path(root) / 'sky130A' / 'libs.tech' / 'combined' / 'sky130.lib.spice'
    if not library.is_file():
        raise RuntimeError('no model library at %s (from PDK_ROOT=%s)' % (library, root))
    return library


def model_section(corner='tt', library=None):
    """What '.lib LIBRARY CORNER' loads, as lines: the section's parameters, and its includes
    with absolute paths. ngspice takes about 6 s to find a section of the kit's library
    and 0.3 s to read the same files named one by one; both load the same models."""
    library = Path(library) if library is not None else model_library()
    try:
        text = library.read_text()
    except OSError as error:
        raise RuntimeError('cannot read %s: %s' % (library, error.strerror)) from None
    lines, inside, closed = [], False, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ''
        if not inside:
            inside = keyword == '.lib' and len(words) == 2 and words[1].lower() == corner.lower()
            continue
        if keyword == '.endl':
            closed = True
            break
        if not words or keyword.startswith('*'):
            continue
        if keyword == '.param':
            lines.append(line.strip())
        elif keyword == '.include' and len(words) == 2:
            lines.append('.include "%s"' % (library.parent / words[1].strip('"\'')))
        else:
            raise RuntimeError('%s line %d: %r is neither a parameter nor an include'
                               % (library, number, line.strip()))
    if not closed:
        raise RuntimeError('%s has no closed section %s' % (library, corner))
    if not any(line.startswith('.include') for line in lines):
        raise RuntimeError('%s: section %s includes no model file' % (library, corner))
    return '\n'.join(lines)


def run_deck(folder, deck):
    if shutil.which('ngspice') is None:
        raise RuntimeError('ngspice is not on PATH')

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / '.spiceinit').write_text('set num_threads=1\n')
    (folder / 'deck.sp').write_text(deck)

    environment = dict(os.environ, OMP_NUM_THREADS='1')
    try:
        result = subprocess.run(
            ['ngspice', '-b', 'deck.sp'], cwd=folder, env=environment,
            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise RuntimeError('ngspice ran past %d s in %s' % (RUN_SECONDS, folder)) from None
    output = result.stdout + result.stderr
    (folder / 'ngspice.log').write_text(output)

    if result.returncode != 0:
        tail = '\n'.join(output.splitlines()[-TAIL_LINES:])
        raise RuntimeError('ngspice failed with exit %d in %s:\n%s' % (result.returncode, folder, tail))
    return output


def measure_resistor(folder, length_um, width_um=0.35, corner='nom', temperatures=(27,)):
    length = checked_length('length_um', length_um)
    width = checked_width(width_um)
    checked_corner(CORNER_LIBS, corner)
    temperatures = list(temperatures)
    if not temperatures:
        raise ValueError('no temperatures given')
    library = model_library()

    lines = [
        '* one res_xhigh_po unit, %g x %g um, %s' % (width, length, corner),
        model_section(CORNER_LIBS[corner], library),
        'vsource top 0 dc 0.01',
        'xunit top 0 0 sky130_fd_pr__res_xhigh_po_%s l=%r' % (RESISTOR_WIDTHS[width], length),
        '.control',
        'set numdgt=12',
    ]
    names = []
    for index, temperature in enumerate(temperatures):
        name = 'ohms_%d' % index
        names.append(name)
        lines += [
            'option temp=%r' % float(temperature),
            'op',
            'let %s = v(top) / (0 - i(vsource))' % name,
            'print %s' % name,
        ]
    lines += ['.endc', '.end', '']

    output = run_deck(folder, '\n'.join(lines))
    figures = files.read_figures(output, names)
    return {temperature: figures[name] for temperature, name in zip(temperatures, names)}


def measure_capacitor(folder, width_um, length_um, corner='nom'):
    width = checked_length('width_um', width_um)
    length = checked_length('length_um', length_um)
    checked_corner(CORNER_LIBS, corner)
    library = model_library()

    lines = [
        '* one cap_mim_m3_1 unit, %g x %g um, %s' % (width, length, corner),
        model_section(CORNER_LIBS[corner], library),
        'vsource top 0 dc 0 ac 1',
        'xunit top 0 sky130_fd_pr__cap_mim_m3_1 w=%r l=%r' % (width, length),
        '.control',
        'set numdgt=12',
        'ac lin 1 1e6 1e6',
        # real() keeps print from writing the imaginary part after a comma
        'let farads = real(mag(i(vsource)) / (2 * pi * frequency))',
        'print farads',
        '.endc',
        '.end',
        '',
    ]

    output = run_deck(folder, '\n'.join(lines))
    return files.read_figures(output, ['farads'])['farads']
