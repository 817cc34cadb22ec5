import re
from dataclasses import dataclass

SCALES = {'t': 1e12, 'g': 1e9, 'meg': 1e6, 'k': 1e3, 'm': 1e-3, 'u': 1e-6, 'n': 1e-9, 'p': 1e-12, 'f': 1e-15, 'a': 1e-18}
NUMBER = re.compile(r'^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$')


class NetlistError(Exception):
    pass


@dataclass
class Subcircuit:
    ports: list
    lines: list


@dataclass
class Element:
    """A device of the flattened netlist; nets are lower case, with a dot between
    the instance names of a hierarchical netlist, as ngspice names them."""
    name: str
    kind: str
    nets: list
    model: str = ''
    value: float = 0.0


def number(field):
    match = NUMBER.match(field.lower())
    if not match:
        raise NetlistError('not a number: %r' % field)
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def statements(text):
    """Lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.split(r'\s[$;]', line, maxsplit=1)[0].strip()
        if not line or line.startswith('*'):
            continue
        if line.startswith('+'):
            if not joined:
                raise NetlistError('continuation with nothing before it: %r' % line)
            joined[-1] += ' ' + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    """Every .subckt by lower-case name, the first where one is defined twice."""
    found, current = {}, None
    for line in statements(text):
        words = line.lower().split()
        if words[0] == '.subckt':
            if len(words) < 2:
                raise NetlistError('.subckt without a name')
            if current is not None:
                raise NetlistError('.subckt %s inside another subcircuit' % words[1])
            # ngspice keeps a subcircuit's first definition
            current = Subcircuit([word for word in words[2:] if '=' not in word], [])
            found.setdefault(words[1], current)
        elif words[0] == '.ends':
            if current is None:
                raise NetlistError('.ends without .subckt')
            current = None
        elif current is not None:
            current.lines.append(words)
    if current is not None:
        raise NetlistError('a subcircuit is not closed by .ends')
    return found


def flatten(table, top):
    """Every device and capacitor of subcircuit top, with the nets of its instances
    named instance.net and its own ports by their port names."""
    if top not in table:
        raise NetlistError('no subcircuit %s in the netlist' % top)
    elements = []
    expand(table, top, {port: port for port in table[top].ports}, '', elements, [])
    return elements


def expand(table, name, outer, prefix, elements, path):
    if name in path:
        raise NetlistError('subcircuit %s instantiates itself' % name)

    def net(node):
        if node in outer:
            return outer[node]
        return node if node == '0' else prefix + node

    for words in table[name].lines:
        head = words[0]
        if head.startswith('.'):
            continue
        positional = [word for word in words[1:] if '=' not in word]
        kind = head[0]
        if kind == 'x':
            if len(positional) < 2:
                raise NetlistError('instance %s%s has no nodes' % (prefix, head))
            model, nodes = positional[-1], positional[:-1]
            if model in table:
                ports = table[model].ports
                if len(ports) != len(nodes):
                    raise NetlistError('instance %s%s gives %d nodes to %s of %d ports'
                                       % (prefix, head, len(nodes), model, len(ports)))
                inner = dict(zip(ports, [net(node) for node in nodes]))
                expand(table, model, inner, prefix + head + '.', elements, path + [name])
            else:
                elements.append(Element(prefix + head, 'device', [net(node) for node in nodes], model))
        elif kind == 'm':
            if len(positional) < 5:
                raise NetlistError('transistor %s%s has too few nodes' % (prefix, head))
            elements.append(Element(prefix + head, 'device', [net(node) for node in positional[:4]], positional[4]))
        elif kind == 'c':
            given = positional[2:3] + [word[2:] for word in words[1:] if word.startswith('c=')]
            if len(positional) < 2 or len(given) != 1:
                raise NetlistError('capacitor %s%s needs two nodes and one value' % (prefix, head))
            elements.append(Element(prefix + head, 'capacitor', [net(node) for node in positional[:2]],
                                    value=number(given[0])))
        else:
            elements.append(Element(prefix + head, 'other', [net(node) for node in positional[:2]]))


def transistors(elements):
    """Drain, gate, source and bulk of every MOS device."""
    return [element for element in elements
            if element.kind == 'device' and len(element.nets) == 4 and re.search(r'[np]fet', element.model)]
