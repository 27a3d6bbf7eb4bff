import re
from dataclasses import dataclass
from pathlib import Path

from seu import BenchError, read_cell

DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos"}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
GROUND = "0"


@dataclass(frozen=True)
class Element:
    name: str
    kind: str           # "x" (a kit MOSFET), "c" or "r"
    nodes: tuple        # lower case
    rest: tuple         # model and parameters, or the value

    def line(self, nodes=None):
        return " ".join([self.name, *(nodes or self.nodes), *self.rest])


@dataclass(frozen=True)
class Cut:
    ports: list
    elements: list
    grounded: int       # capacitors whose far net was dropped

    def subckt(self, name, first=()):
        """The cut as a subcircuit; elements named in first come first, in their own order."""
        early = [element for element in self.elements if element.name in set(first)]
        late = [element for element in self.elements if element.name not in set(first)]
        lines = [f".subckt {name} {' '.join(self.ports)}", *(element.line() for element in early + late),
                 f".ends {name}"]
        return "\n".join(lines) + "\n"


# PARSING

def base(node):
    """The net of a node: with "rc" parasitics a net's further pieces are NET__k."""
    return node.lower().split("__", 1)[0]


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise BenchError(f"unreadable value {text}")
    return float(match[1]) * SCALES[match[2].lower()] if match[2] else float(match[1])


def parse(line):
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind in "cr":
        if len(tokens) != 4 or not NUMBER.fullmatch(tokens[3]):
            raise BenchError(f"unparsed element: '{line}'")
        return Element(tokens[0], kind, (tokens[1].lower(), tokens[2].lower()), (tokens[3],))
    if kind == "x":
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) != 5 or positional[4].lower() not in DEVICES or tokens[1:6] != positional:
            raise BenchError(f"unparsed element: '{line}'")
        return Element(tokens[0], kind, tuple(node.lower() for node in positional[:4]), tuple(tokens[5:]))
    raise BenchError(f"unparsed element: '{line}'")


def read(path, cell):
    """Ports and elements of one flat subcircuit."""
    ports, _, body = read_cell(path, cell)
    if not body:
        raise BenchError(f"{Path(path).name}: {cell} is empty")
    return [port.lower() for port in ports], [parse(line) for line in body]


def owner(node, instances):
    """The instance whose inner net this node is, by the longest x<instance>_ prefix, or None."""
    net = base(node)
    found = None
    for instance in instances:
        prefix = f"x{instance.lower()}_"
        if net.startswith(prefix) and (found is None or len(instance) > len(found)):
            found = instance.lower()
    return found


# CUT

def cut(elements, chosen, known, whole=(), rails=(), exposed=(), outside=()):
    """Every element that touches an inner net of the chosen instances or a piece of a whole net,
    and the resistors and capacitors among the rails' pieces. known lists every instance of the
    design, so that an inner net goes to the instance with the longest matching name. Exposed
    nets are always ports, and outside nets (the netlist's own ports) are never inner."""
    chosen = {name.lower() for name in chosen}
    known = {name.lower() for name in known} | chosen
    whole = {name.lower() for name in whole}
    rails = {name.lower() for name in rails}
    exposed = {name.lower() for name in exposed}
    outside = {name.lower() for name in outside}
    owners = {}

    def inside(node):
        if node not in owners:
            owners[node] = owner(node, known)
        return owners[node] in chosen or base(node) in whole

    def on_rail(node):
        return node == GROUND or base(node) in rails

    kept = [element for element in elements
            if any(inside(node) for node in element.nodes)
            or (element.kind in "cr" and all(on_rail(node) for node in element.nodes))]
    taken = {id(element) for element in kept}

    # UNNAMED INNER NETS
    # The extractor leaves some inner nets without a name (net_...), such as the middle nodes
    # of a series stack. A net that only kept devices reach is inner to the cut, with its
    # resistors and capacitors.
    shared = set()
    for element in elements:
        if id(element) in taken or element.kind == "c":
            continue
        if element.kind == "r" and len({base(node) for node in element.nodes}) == 1:
            continue
        shared.update(base(node) for node in element.nodes)
    candidates = {base(node) for element in kept if element.kind != "c" for node in element.nodes
                  if not inside(node) and not on_rail(node)}
    enclosed = candidates - shared - exposed - outside
    for element in elements:
        if id(element) not in taken and any(base(node) in enclosed for node in element.nodes):
            taken.add(id(element))
    kept = [element for element in elements if id(element) in taken]

    # OUTER NETS
    # A net outside the cut becomes one port when a kept device or resistor reaches it, and its
    # pieces are joined, because its resistors are gone. A net that only kept capacitors reach
    # is dropped, and those capacitors go to ground (a quiet neighbour).
    seen = {node for element in kept for node in element.nodes}
    for name in chosen:
        if not any(owners.get(node) == name for node in seen):
            raise BenchError(f"instance {name} has no net in the netlist")
    for name in whole | rails:
        if name not in seen:
            raise BenchError(f"net {name} is not in the netlist")
    outer = {node for node in seen if not inside(node) and not on_rail(node) and base(node) not in enclosed}
    reached = {base(node) for element in kept if element.kind != "c"
               for node in element.nodes if node in outer}
    nets = {base(node) for node in seen}
    for name in exposed:
        if name not in nets:
            raise BenchError(f"net {name} is not in the cut")

    rewritten, grounded = [], 0
    for element in kept:
        nodes = []
        for node in element.nodes:
            if node in outer:
                node = base(node) if base(node) in reached | exposed else GROUND
            nodes.append(node)
        if element.kind in "cr" and nodes[0] == nodes[1]:
            raise BenchError(f"{element.name} is left with both ends on one node")
        grounded += GROUND in nodes and GROUND not in element.nodes
        rewritten.append(Element(element.name, element.kind, tuple(nodes), element.rest))

    ports = sorted(reached | rails | exposed)
    return Cut(ports, rewritten, grounded)
