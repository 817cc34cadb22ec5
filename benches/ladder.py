import os
import sys
from pathlib import Path

# python puts only benches/ on the path; the figure reader lives in system/
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import netlist
from quantizer import COMPARATORS, BenchError, ideal_mv, run
from system import files

CELL = 'quantizer'
COEFFICIENTS = ROOT / 'system' / 'coefficients.toml'
TAPS = ['tap%d' % j for j in range(7)]
NEIGHBOURS = ['clk', 'inp', 'inn']
ENVIRONMENT = ('SIGNOFF_DIR', 'SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_VDD')

# deck nodes of the quantizer's ports
OUTSIDE = {'inp': 'inp', 'inn': 'inn', 'clk': 'clk', 'vrefp': 'vrefp', 'vrefn': 'vrefn', 'vdd': 'vdd', 'vss': '0'}
OUTSIDE.update({'out%s%d' % (side, k): 'out%s%d' % (side, k) for side in 'pn' for k in COMPARATORS})


# each comparator's own reference pins, from the pairs on its tail

def inner_net(nets, instance, label):
    """A comparator's own net: instance_label in the flat extracted netlist, instance.label in a hierarchy."""
    found = [name for name in ('%s_%s' % (instance, label), '%s.%s' % (instance, label)) if name in nets]
    if len(found) != 1:
        raise BenchError('%s: net %s %s' % (instance, label, 'not found' if not found else 'found twice'))
    return found[0]


def gates_between(devices, first, second):
    """Gate nets of the devices from first to second; a dummy of the pair tiler has its gate on its bulk."""
    return {device.nets[1] for device in devices
            if {device.nets[0], device.nets[2]} == {first, second} and device.nets[1] != device.nets[3]}


def source_of(devices, net):
    """The net that a held gate follows through its switches, or the net itself where no
    switch leads to it; a device with both ends on one net is a capacitor, not a switch."""
    ends = set()
    for device in devices:
        drain, gate, source = device.nets[:3]
        if drain != source and gate != net and net in (drain, source):
            ends.add(source if drain == net else drain)
    if len(ends) > 1:
        raise BenchError('%s follows %s, expected one net' % (net, ', '.join(sorted(ends))))
    return ends.pop() if ends else net


def reference_pins(elements):
    """(REFP, REFN) gates of each comparator's reference pair: of the gates on y and on x,
    the one that does not follow INN or INP."""
    devices = netlist.transistors(elements)
    nets = {net for device in devices for net in device.nets}
    pins = {}
    for k in COMPARATORS:
        instance = 'xcompare%d' % k
        x, y, tail = (inner_net(nets, instance, label) for label in ('x', 'y', 'tail'))
        found = []
        for pin, side, signal in (('REFP', y, 'inn'), ('REFN', x, 'inp')):
            candidates = sorted(gate for gate in gates_between(devices, side, tail)
                                if source_of(devices, gate) != signal)
            if len(candidates) != 1:
                raise BenchError('comparator %d: %s on %s, expected one net'
                                 % (k, pin, ', '.join(candidates) if candidates else 'no gate'))
            found.append(candidates[0])
        pins[k] = tuple(found)
    return pins


def probe(net):
    """The deck's name of a quantizer net, None for ground."""
    if net in OUTSIDE:
        return None if OUTSIDE[net] == '0' else OUTSIDE[net]
    return 'xdut.' + net


def deck(header, path, ports, pins):
    unknown = [port for port in ports if port not in OUTSIDE]
    if unknown:
        raise BenchError('%s has ports the bench does not drive: %s' % (CELL, ', '.join(unknown)))
    lines = [
        'threshold ladder: each comparator\'s own reference pins, the comparators idle',
        '.include %s' % header,
        '.include %s' % path,
        'Vsupply vdd 0 {vdd}',
        'Vrefp vrefp 0 {vdd}',
        'Vrefn vrefn 0 0',
        'Vinp inp 0 {vdd/2}',
        'Vinn inn 0 {vdd/2}',
        'Vclock clk 0 0',
        'Xdut %s %s' % (' '.join(OUTSIDE[port] for port in ports), CELL),
        '.control',
        'set num_threads=1',
        'op',
    ]
    for k, nets in pins.items():
        for pin, net in zip(('refp', 'refn'), nets):
            node = probe(net)
            lines.append('let %s_%d = %s' % (pin, k, 'v(%s)' % node if node else '0'))
            lines.append('print %s_%d' % (pin, k))
    lines += [
        'let ladder_ua = -i(vrefp)*1e6',
        'print ladder_ua',
        '.endc',
        '.end',
    ]
    return '\n'.join(lines) + '\n'


def read_log(text):
    """Pin voltages by comparator and the ladder current, from the deck's log."""
    names = ['%s_%d' % (pin, k) for k in COMPARATORS for pin in ('refp', 'refn')] + ['ladder_ua']
    try:
        values = files.read_figures(text, names)
    except ValueError as error:
        raise BenchError('ladder deck: %s' % error) from None
    voltages = {k: (values['refp_%d' % k], values['refn_%d' % k]) for k in COMPARATORS}
    return voltages, values['ladder_ua']


def ladder_figures(pins, voltages, ladder_ua, vdd, gain):
    lines = []
    errors = {}
    for k in COMPARATORS:
        refp, refn = voltages[k]
        errors[k] = (refp - refn) * 1000 - ideal_mv(k, vdd, gain)
        lines.append('comparator %d reads REFP on %s and REFN on %s' % (k, pins[k][0], pins[k][1]))
        lines.append('ladder_error_mv_%d = %.4f' % (k, errors[k]))
    lines.append('ladder_error_mv = %.4f' % files.worst(errors)[1])
    lines.append('ladder_ua = %.4f' % ladder_ua)
    return lines


# parasitic coupling onto the taps

def coupling(elements):
    """Capacitance in fF from each tap to CLK, INP, INN and every other tap, by (tap, net)."""
    nets = {net for element in elements for net in element.nets}
    missing = [tap for tap in TAPS if tap not in nets]
    if missing:
        raise BenchError('%s: no net %s' % (CELL, ', '.join(missing)))
    capacitors = [element for element in elements if element.kind == 'capacitor']
    if not capacitors:
        return None
    table = {(tap, other): 0.0 for tap in TAPS for other in NEIGHBOURS + TAPS if other != tap}
    for capacitor in capacitors:
        first, second = capacitor.nets
        for pair in ((first, second), (second, first)):
            if pair in table:
                table[pair] += capacitor.value * 1e15
    return table


def coupling_figures(table):
    if table is None:
        return ['the netlist holds no capacitor, so no tap coupling']
    lines = ['tap_coupling_ff_%s_%s = %.4f' % (tap[3:], other, value) for (tap, other), value in table.items()]
    (tap, other), value = files.worst(table)
    lines.append('tap_coupling_ff = %.4f' % value)
    lines.append('worst tap coupling: %s to %s' % (tap, other))
    return lines


def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError('signoff environment lacks %s' % ', '.join(missing))
    try:
        vdd = float(os.environ['SIGNOFF_VDD'])
    except ValueError:
        raise BenchError('SIGNOFF_VDD is not a number: %r' % os.environ['SIGNOFF_VDD']) from None
    return Path(os.environ['SIGNOFF_DIR']), os.environ['SIGNOFF_HEADER'], Path(os.environ['SIGNOFF_NETLIST']), vdd


def main():
    folder, header, source, vdd = environment()
    try:
        gain = files.number(files.read_toml(COEFFICIENTS), 'coefficients', 'g', COEFFICIENTS)
    except ValueError as error:
        raise BenchError(str(error)) from None
    try:
        table = netlist.subcircuits(source.read_text())
        elements = netlist.flatten(table, CELL)
    except OSError as error:
        raise BenchError('cannot read %s: %s' % (source, error.strerror)) from None
    except netlist.NetlistError as error:
        raise BenchError('%s: %s' % (source, error)) from None
    pins = reference_pins(elements)
    couplings = coupling(elements)

    log = run(folder, 'ladder.sp', deck(header, source, table[CELL].ports, pins))
    voltages, ladder_ua = read_log(log)
    for line in ladder_figures(pins, voltages, ladder_ua, vdd, gain) + coupling_figures(couplings):
        print(line)


if __name__ == '__main__':
    try:
        main()
    except BenchError as error:
        print('ladder: %s' % error, file=sys.stderr)
        sys.exit(1)
