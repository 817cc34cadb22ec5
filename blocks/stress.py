"""Adds the BSIM4 layout stress distances sa, sb and sd to an extracted netlist.

Usage: python blocks/stress.py LAYOUT.gds EXTRACTED.spice OUTPUT.spice

sa and sb are measured on the built GDS from each gate edge to the end of its
active area along the channel, through shared diffusion and across other gates.
sa is the side at the lower coordinate (left, or bottom for a channel along y);
the kit's stress equations use sa and sb alike. Every finger here is a device of
its own (nf = 1), for which BSIM4 reads no sd, so sd is written as 0.
"""
import os
import re
import shlex
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

DIFFUSION = (65, 20)
TAP = (65, 44)
POLY = (66, 20)

MOS = re.compile(r'^sky130_fd_pr__(?:special_)?[np]fet_\w+$', re.I)
STRESS_KEYS = ('sa', 'sb', 'sd')
SIZE_TOLERANCE_UM = 1e-3
MAGIC_SECONDS = 600


class StressError(Exception):
    pass


# gates and their stress distances, from the GDS

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise StressError('%s: no such layout' % path)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise StressError('%s: unreadable GDS (%s)' % (path, str(problem).strip())) from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StressError('%s: %d top cells, expected one' % (path, len(tops)))
    return layout


def layer_region(layout, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def run_length(active, box, length):
    """Effective distance from the box's left edge to the end of the active area.

    Where the active area's end differs along the gate's width, the slices are
    combined as BSIM4 does, 1/(sa + L/2) averaged over the width.
    """
    far = active.bbox().left
    band = active & db.Region(db.Box(far, box.bottom, box.left, box.top))
    heights = {box.bottom, box.top}
    for polygon in band.each():
        for point in polygon.each_point_hull():
            if box.bottom < point.y < box.top:
                heights.add(point.y)
    heights = sorted(heights)

    inverse = 0.0
    for low, high in zip(heights, heights[1:]):
        strip = band & db.Region(db.Box(far, low, box.left, high))
        touching = [polygon.bbox() for polygon in strip.each() if polygon.bbox().right == box.left]
        if len(touching) != 1:
            return None
        inverse += (high - low) / box.height() / (box.left - touching[0].left + length / 2)
    return 1.0 / inverse - length / 2


def gates(layout):
    """One record per gate: its box in dbu, channel direction, L, W, sa and sb in um."""
    dbu = layout.dbu
    diffusion = layer_region(layout, DIFFUSION)
    active = (diffusion + layer_region(layout, TAP)).merged()
    poly = layer_region(layout, POLY)
    channels = (diffusion & poly).merged()
    sources = diffusion - poly

    found = []
    for polygon in channels.each():
        box = polygon.bbox()
        where = '(%.3f, %.3f) um' % (box.center().x * dbu, box.center().y * dbu)
        if not polygon.is_box():
            raise StressError('gate at %s is not a rectangle' % where)

        # the channel runs where source and drain touch the gate
        sides_x = [db.Box(box.left - 1, box.bottom, box.left, box.top),
                   db.Box(box.right, box.bottom, box.right + 1, box.top)]
        sides_y = [db.Box(box.left, box.bottom - 1, box.right, box.bottom),
                   db.Box(box.left, box.top, box.right, box.top + 1)]
        along_x = any(not (sources & db.Region(side)).is_empty() for side in sides_x)
        along_y = any(not (sources & db.Region(side)).is_empty() for side in sides_y)
        if along_x == along_y:
            raise StressError('cannot tell the channel direction of the gate at %s' % where)

        # turn the layout so that the channel runs along x, low side first
        if along_x:
            turn = db.Trans()
        else:
            turn = db.Trans(db.Trans.M45)
        flip = db.Trans(db.Trans.M90)
        turned = active.transformed(turn)
        own = box.transformed(turn)
        length = own.width()
        low = run_length(turned, own, length)
        high = run_length(turned.transformed(flip), own.transformed(flip), length)
        if low is None or high is None:
            raise StressError('gate at %s has no diffusion along one of its edges' % where)
        found.append({
            'box': box, 'where': where, 'along': 'x' if along_x else 'y',
            'l': length * dbu, 'w': own.height() * dbu, 'sa': low * dbu, 'sb': high * dbu})
    return found


# devices with their positions, from Magic's own extraction of the same GDS

MAGIC_SCRIPT = '''crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
puts "UNIT [cif scale out]"
extract do local
extract no resistance
extract all
puts "EXTRACTED {cell}"
quit -noprompt
'''


def flatten(layout, path):
    """The layout flattened, each label of a child cell renamed with its instance name
    (Xcompare1/x), as the netlist names the net (xcompare1_x). Labels further down are
    dropped, because Magic would name a net after any label on it."""
    top = layout.top_cell()
    inner = []
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            names = [element.inst().property(61) for element in shapes.path()]
            if len(names) == 1 and names[0] is not None:
                text = shapes.shape().text.transformed(shapes.trans())
                text.string = '/'.join([str(name) for name in names] + [text.string])
                inner.append((index, text))
            shapes.next()
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            texts = [shape for shape in shapes.each(db.Shapes.STexts)]
            for shape in texts:
                shapes.erase(shape)
    top.flatten(-1, True)
    for index, text in inner:
        top.shapes(index).insert(text)
    layout.write(str(path))
    return top.name


def netlist_name(net):
    """A layout net's name as the netlist spells it: a path in lower case, joined by _."""
    return net.replace('/', '_').lower() if '/' in net else net


def magic_devices(gds, folder):
    """Extract the GDS with Magic in folder; the .ext text and Magic's unit in um."""
    if shutil.which('magic') is None:
        raise StressError('magic is not on PATH')
    if 'PDK_ROOT' not in os.environ:
        raise StressError('PDK_ROOT is not set')
    rcfile = Path(os.environ['PDK_ROOT']) / 'sky130A' / 'libs.tech' / 'magic' / 'sky130A.magicrc'

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    layout = read_layout(gds)
    cell = flatten(layout, folder / 'flat.gds')
    (folder / 'extract.tcl').write_text(MAGIC_SCRIPT.format(gds='flat.gds', cell=cell))
    try:
        result = subprocess.run(
            ['magic', '-dnull', '-noconsole', '-rcfile', str(rcfile), 'extract.tcl'],
            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=MAGIC_SECONDS)
    except subprocess.TimeoutExpired:
        raise StressError('magic ran past %d s in %s' % (MAGIC_SECONDS, folder)) from None
    log = result.stdout + result.stderr
    (folder / 'extract.log').write_text(log)
    unit = re.search(r'^UNIT (\S+)$', log, re.M)
    ext = folder / (cell + '.ext')
    if result.returncode != 0 or not unit or 'EXTRACTED ' + cell not in log or not ext.is_file():
        raise StressError('magic did not extract %s (see %s)' % (gds, folder / 'extract.log'))
    return ext.read_text(), float(unit.group(1))


def parse_ext(text, unit):
    """MOS devices of a flat .ext: model, reference point and size in um, nets."""
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith('device '):
            continue
        try:
            tokens = shlex.split(line)
            model = tokens[2]
            left, bottom = int(tokens[3]), int(tokens[4])
        except (ValueError, IndexError):
            raise StressError('.ext line %d is garbled: %s' % (number, line)) from None
        if not MOS.match(model):
            continue

        rest = tokens[7:]
        values = {}
        while rest and '=' in rest[0]:
            key, value = rest.pop(0).split('=', 1)
            values[key] = value
        try:
            length, width = round(int(values['l']) * unit, 6), round(int(values['w']) * unit, 6)
            body, gate = rest[0], rest[1]
            terminals = [rest[index] for index in range(4, len(rest), 3)]
        except (KeyError, ValueError, IndexError):
            raise StressError('.ext line %d is garbled: %s' % (number, line)) from None
        if len(terminals) == 1:
            terminals = terminals * 2
        if len(terminals) != 2:
            raise StressError('.ext line %d: a MOS device with %d diffusion terminals' % (number, len(terminals)))
        devices.append({
            'model': model.lower(), 'x': round((left + 0.5) * unit, 6), 'y': round((bottom + 0.5) * unit, 6),
            'l': length, 'w': width, 'g': netlist_name(gate), 'b': netlist_name(body),
            'd': netlist_name(terminals[0]), 's': netlist_name(terminals[1])})
    return devices


def pair(devices, found, dbu):
    """Each device with the gate whose box holds its reference point."""
    taken = {}
    for device in devices:
        point = db.Point(round(device['x'] / dbu), round(device['y'] / dbu))
        where = '(%.3f, %.3f) um' % (device['x'], device['y'])
        holders = [index for index, gate in enumerate(found) if gate['box'].contains(point)]
        if len(holders) != 1:
            raise StressError('%s at %s lies in %d gates, so it cannot be paired'
                              % (device['model'], where, len(holders)))
        index = holders[0]
        if index in taken:
            raise StressError('gate at %s holds two devices' % found[index]['where'])
        gate = found[index]
        if abs(gate['l'] - device['l']) > SIZE_TOLERANCE_UM or abs(gate['w'] - device['w']) > SIZE_TOLERANCE_UM:
            raise StressError('%s at %s is %g/%g um, its gate %g/%g um'
                              % (device['model'], where, device['w'], device['l'], gate['w'], gate['l']))
        taken[index] = device
        device.update(sa=gate['sa'], sb=gate['sb'])
    for index, gate in enumerate(found):
        if index not in taken:
            raise StressError('gate at %s has no device in the extraction' % gate['where'])
    return devices


# the netlist that signoff extract wrote

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_netlist(text, name='netlist'):
    """The netlist's lines, and its MOS devices with their nets and sizes."""
    lines = logical_lines(text)
    if not any(line.lower().startswith('.subckt') for line in lines):
        raise StressError('%s has no .subckt' % name)
    devices = []
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens or tokens[0][0] not in 'Xx':
            continue
        models = [position for position, token in enumerate(tokens) if MOS.match(token)]
        if not models:
            continue
        if models != [5]:
            raise StressError('%s: MOS line is garbled: %s' % (name, line))
        values = dict(token.split('=', 1) for token in tokens[6:] if '=' in token)
        if any(key in values for key in STRESS_KEYS):
            raise StressError('%s: %s already carries stress distances' % (name, tokens[0]))
        try:
            width, length = float(values['w']), float(values['l'])
        except (KeyError, ValueError):
            raise StressError('%s: MOS line without a readable w and l: %s' % (name, line)) from None
        devices.append({'line': index, 'name': tokens[0], 'model': tokens[5].lower(),
                        'd': whole(tokens[1]), 'g': whole(tokens[2]), 's': whole(tokens[3]), 'b': whole(tokens[4]),
                        'w': width, 'l': length})
    return lines, devices


def whole(net):
    """The net of a piece that resistance extraction split off (NET__piece)."""
    return net.split('__', 1)[0]


# layout nets to the netlist's names

def terminals(device):
    return (device['g'], device['b'], device['d'], device['s'])


def fits(mine, theirs, mapping, images):
    """Whether a netlist device can be the layout device under the mapping so far."""
    if mine['model'] != theirs['model']:
        return None
    if abs(mine['w'] - theirs['w']) > SIZE_TOLERANCE_UM or abs(mine['l'] - theirs['l']) > SIZE_TOLERANCE_UM:
        return None
    own = terminals(mine)
    gate, body, drain, source = terminals(theirs)
    for other in ((gate, body, drain, source), (gate, body, source, drain)):
        binding = {}
        for net, image in zip(own, other):
            if net in mapping:
                if mapping[net] != image:
                    break
            elif image in images or binding.get(net, image) != image:
                break
            elif net not in binding and image in binding.values():
                break
            else:
                binding[net] = image
        else:
            return binding
    return None


def map_nets(mine, theirs):
    """Layout net names to the netlist's, by label where they agree, else by elimination.

    Where elimination stops at a symmetry (two fingers whose nets are all unlabelled),
    the first fitting netlist device is taken; a wrong guess leaves a kind whose
    counts differ, which annotate() refuses.
    """
    their_nets = {net for device in theirs for net in terminals(device)}
    mapping = {net: net for device in mine for net in terminals(device) if net in their_nets}
    ordered = sorted(mine, key=lambda device: (device['x'], device['y']))
    while True:
        changed = True
        while changed:
            changed = False
            possible = {}
            for device in ordered:
                if all(net in mapping for net in terminals(device)):
                    continue
                bindings = choices(device, theirs, mapping)
                for net in terminals(device):
                    if net not in mapping:
                        options = {binding[net] for binding in bindings if net in binding}
                        possible[net] = possible[net] & options if net in possible else options
            for net, options in sorted(possible.items()):
                if not options:
                    raise StressError('layout net %s has no counterpart in the netlist' % net)
                image = next(iter(options))
                if len(options) == 1 and image not in mapping.values():
                    mapping[net] = image
                    changed = True

        open_devices = [device for device in ordered if not all(net in mapping for net in terminals(device))]
        if not open_devices:
            return mapping
        mapping.update(choices(open_devices[0], theirs, mapping)[0])


def choices(device, theirs, mapping):
    """Each way a netlist device can take the place of a layout device."""
    images = set(mapping.values())
    bindings = [binding for binding in (fits(device, other, mapping, images) for other in theirs)
                if binding is not None]
    if not bindings:
        raise StressError('%s at (%.3f, %.3f) um has no counterpart in the netlist'
                          % (device['model'], device['x'], device['y']))
    return bindings


def kind(device, mapping=None):
    """Devices of one kind are interchangeable in the netlist."""
    name = mapping.get if mapping else (lambda net: net)
    return (device['model'], round(device['w'], 3), round(device['l'], 3),
            name(device['g']), name(device['b']), tuple(sorted((name(device['d']), name(device['s'])))))


def annotate(gds, netlist_text, folder, name='netlist'):
    """The netlist text with sa, sb and sd on every MOS line, and a table of them."""
    lines, theirs = parse_netlist(netlist_text, name)
    ext, unit = magic_devices(gds, folder)
    layout = read_layout(gds)
    mine = pair(parse_ext(ext, unit), gates(layout), layout.dbu)
    mapping = map_nets(mine, theirs)

    # the values of each kind go out over its lines, as the kind's devices are interchangeable
    groups = defaultdict(list)
    for device in sorted(mine, key=lambda device: (device['x'], device['y'])):
        groups[kind(device, mapping)].append(device)
    table = []
    for device in theirs:
        group = groups.get(kind(device))
        if not group:
            raise StressError('%s: %s %s has no device of its kind in the layout' % (name, device['name'], kind(device)))
        source = group.pop(0)
        lines[device['line']] += ' sa=%.4g sb=%.4g sd=0' % (source['sa'], source['sb'])
        table.append((device['name'], dict(source, **{key: mapping[source[key]] for key in ('g', 'b', 'd', 's')})))
    left = [key for key, group in groups.items() if group]
    if left:
        raise StressError('%s: layout devices with no line in the netlist: %s' % (name, left[0]))
    return '\n'.join(lines) + '\n', table


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit('usage: stress.py LAYOUT.gds EXTRACTED.spice OUTPUT.spice')
    gds, netlist, output = (Path(argument) for argument in arguments)
    if not netlist.is_file():
        raise SystemExit('stress: %s: no such netlist' % netlist)
    folder = output.parent / 'work' / output.stem
    try:
        text, table = annotate(gds, netlist.read_text(), folder, str(netlist))
    except StressError as problem:
        raise SystemExit('stress: %s' % problem)

    output.parent.mkdir(parents=True, exist_ok=True)
    header = '* sa, sb and sd from %s by blocks/stress.py\n' % gds
    output.write_text(header + text)
    with open(folder / 'devices.txt', 'w') as report:
        report.write('device model x_um y_um w_um l_um sa_um sb_um\n')
        for name, device in table:
            report.write('%s %s %.3f %.3f %g %g %.4g %.4g\n' % (
                name, device['model'], device['x'], device['y'], device['w'], device['l'], device['sa'], device['sb']))
    spans = [device['sa'] for _, device in table] + [device['sb'] for _, device in table]
    print('stress: wrote %s, %d MOS devices, sa and sb %.3g to %.3g um'
          % (output, len(table), min(spans), max(spans)))


if __name__ == '__main__':
    main(sys.argv[1:])
