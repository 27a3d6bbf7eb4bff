import re
from pathlib import Path

from seu import BenchError, logical_lines, signoff_environment  # noqa: F401
from seu import spice

OUTER = {"clk": "CLK", "d": "CHAIN_D", "q": "CHAIN_Q", "vdd": "VDD", "vss": "VSS"}
COPIES = "abc"


def subckt_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    pattern = re.compile(rf"\.subckt\s+{re.escape(cell)}\s+(.*)", re.IGNORECASE)
    found = [pattern.match(line) for line in logical_lines(path.read_text())]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} subcircuits named {cell}")
    return [token for token in found[0].group(1).split() if "=" not in token]


def nets(path):
    """Every node named in the netlist, lower case."""
    found = set()
    for line in logical_lines(Path(path).read_text()):
        tokens = line.split()
        if tokens[0][0].lower() in "xmcr":
            found.update(token.lower() for token in tokens[1:] if "=" not in token)
    return found


class ChainNames:
    """Nodes of the extracted chain as the deck's XCHAIN instance sees them."""

    def __init__(self, netlist, cell, stages, instance="xchain"):
        inner = subckt_ports(netlist, cell)
        if sorted(port.lower() for port in inner) != sorted(OUTER):
            raise BenchError(f"{cell}: ports {' '.join(inner)} are not CLK D Q VDD VSS")
        self.ports = [OUTER[port.lower()] for port in inner]
        self.instance = instance
        known = nets(netlist)
        missing = []
        for stage in stages:
            for _, node in self.inner_nodes(stage):
                if node.lower() not in known and node.lower() not in OUTER:
                    missing.append(node)
        if missing:
            raise BenchError(f"{cell}: no net {', '.join(missing[:6])}{' and more' if len(missing) > 6 else ''} "
                             "in the extracted netlist")

    @staticmethod
    def inner_nodes(stage):
        found = [("q", stage.out)]
        found += [(f"q{copy}", f"x{stage.name}_q{copy}") for copy in COPIES]
        return found

    def node(self, net):
        """A net of the chain as a deck node: ports by their outer net, the rest through the instance."""
        if net.lower() in OUTER:
            return OUTER[net.lower()]
        return f"{self.instance}.{net}"

    def stage_nodes(self, stage):
        return [(label, self.node(net)) for label, net in self.inner_nodes(stage)]


def kit_spice():
    return spice.kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def kit_instance(name, cell, pins):
    """An instance line of a kit standard cell, its nets given by pin name."""
    path = kit_spice()
    ports = subckt_ports(path, cell)
    if sorted(port.lower() for port in ports) != sorted(pin.lower() for pin in pins):
        raise BenchError(f"{cell}: ports {' '.join(ports)} differ from {' '.join(pins)}")
    lower = {pin.lower(): net for pin, net in pins.items()}
    return f"{name} {' '.join(lower[port.lower()] for port in ports)} {cell}"
