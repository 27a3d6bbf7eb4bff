#!/usr/bin/env python3
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nipla import spice  # noqa: E402

CELL = "tplat_1"
DRIVEN = {"vdd", "vss", "d", "p"}
VOTER = {"q", "vote_n1", "vote_n2", "vote_p1", "vote_p2"}
COPY_NET = re.compile(r"^(?:q|[a-z]+_[a-z]*)([abc])$")

# STIMULUS
# The write pulse is over by 0.43 ns and D turns at 0.6 ns. Levels are read 10 ps before
# the strike and again 3 ns after it. A kept copy is back within 1.5 ns at the slow corner.
WRITE_START = 0.1e-9
WRITE_END = 0.4e-9
EDGE = 30e-12
D_TURN = 0.6e-9
STRIKE = 1.0e-9
SETTLE = 3e-9
END = STRIKE + SETTLE
LOAD = 4e-15                      # Q drives about one tplat_1 D input
STEP = 10e-12                     # also the largest time step

# PULSE SHAPE
# ngspice EXP with equal delays gives I1 (exp(-t/fall) - exp(-t/rise)), whose integral is
# I1 (fall - rise).
RISE = 5e-12
FALL = 50e-12
CHARGE = 50e-15
SETTLED = 0.1                     # share of vdd within which a level counts as the rail


class BenchError(Exception):
    pass


# NETLIST

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation without a line: '{raw}'")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def element_nodes(line):
    """Nodes of one element line of a flat subcircuit."""
    tokens = line.split()
    kind = tokens[0][0].lower()
    if kind in "cr" and len(tokens) >= 4:
        return tokens[1:3]
    if kind == "m" and len(tokens) >= 6:
        return tokens[1:5]
    if kind == "x":
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) >= 2:
            return positional[:-1]
    raise BenchError(f"unread line in {CELL}: '{line}'")


def read_cell(path, cell=CELL):
    """Ports, nets and the lines of one subcircuit in a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    body, ports = None, None
    for line in logical_lines(path.read_text()):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell:
            ports = [token for token in tokens[2:] if "=" not in token]
            body = []
        elif body is not None and keyword == ".ends":
            break
        elif body is not None:
            if keyword.startswith("."):
                raise BenchError(f"unread line in {cell}: '{line}'")
            body.append(line)
    else:
        if body is not None:
            raise BenchError(f"{path}: {cell} has no .ends")
        raise BenchError(f"{path}: no subcircuit {cell}")
    nets = []
    for line in body:
        for node in element_nodes(line):
            if node not in nets:
                nets.append(node)
    return ports, nets, body


def strike_nodes(ports, nets):
    """Every net but the driven ports, Q included, in a fixed order."""
    if sorted(port.lower() for port in ports) != sorted(DRIVEN | {"q"}):
        raise BenchError(f"{CELL}: ports {' '.join(ports)} are not D P Q VDD VSS")
    names = {net.lower(): net for net in nets}
    chosen = []
    for net in nets:
        lower = net.lower()
        if lower in DRIVEN:
            continue
        # With "rc" parasitics a net's further pieces are NET__k; the named piece stands for it.
        base = lower.split("__")[0]
        if base != lower and base in names:
            continue
        chosen.append(net)
    if not chosen:
        raise BenchError(f"{CELL}: no net to strike")
    missing = [port for port in ports if port.lower() not in names]
    if missing:
        raise BenchError(f"{CELL}: ports {', '.join(missing)} reach no device")
    return sorted(chosen, key=str.lower)


def copy_of(net):
    """'a', 'b' or 'c' for a net of one copy, None for the voter's nets."""
    lower = net.lower()
    if lower in VOTER:
        return None
    match = COPY_NET.match(lower)
    if not match:
        raise BenchError(f"net {net} belongs to no copy and is not a voter net")
    return match.group(1)


def open_cell(body, ports, nets, name=f"{CELL}_open"):
    """The cell again, with every net a port so that the bench can reach it."""
    inner = [net for net in nets if net.lower() not in {port.lower() for port in ports}]
    header = f".subckt {name} {' '.join(ports)} {' '.join(inner)}"
    return "\n".join([header, *body, f".ends {name}"]) + "\n", ports + inner


# STRIKE AND LEVELS

def amplitude(charge):
    return charge / (FALL - RISE)


def direction(level, vdd):
    """+1 to push a node up, -1 to pull it down, away from where it sits."""
    return 1 if level < vdd / 2 else -1


def strike_source(name, node, charge, sign, start=STRIKE):
    """A double-exponential current of the given charge into (sign +1) or out of node."""
    ends = f"0 {node}" if sign > 0 else f"{node} 0"
    return (f"I{name} {ends} EXP(0 {amplitude(charge):.6g} {start:.6g} {RISE:.6g} "
            f"{start:.6g} {FALL:.6g})")


def settled(level, bit, vdd):
    """True when level sits within SETTLED of vdd of the rail that bit stands for."""
    return abs(level - bit * vdd) <= SETTLED * vdd


def stimulus(bit, vdd):
    """P writes bit, then D turns to the opposite value and P stays low."""
    high, low = bit * vdd, (1 - bit) * vdd
    p = (f"VP P 0 PWL(0 0 {WRITE_START:.4g} 0 {WRITE_START + EDGE:.4g} {vdd} "
         f"{WRITE_END:.4g} {vdd} {WRITE_END + EDGE:.4g} 0)")
    d = f"VD D 0 PWL(0 {high} {D_TURN:.4g} {high} {D_TURN + EDGE:.4g} {low})"
    return f"VDD VDD 0 {vdd}\nVSS VSS 0 0\n{p}\n{d}\n"


def instance(index, ports, order):
    """One instance of the opened cell; its inner nets are n<index>_<net>."""
    outer = {"d": "D", "p": "P", "vdd": "VDD", "vss": "VSS"}
    nodes = [outer.get(net.lower(), f"n{index}_{net}") for net in order]
    return f"x{index} {' '.join(nodes)} {CELL}_open\nC{index} n{index}_{q_port(ports)} 0 {LOAD:.3g}"


def q_port(ports):
    return next(port for port in ports if port.lower() == "q")


def deck(title, header, netlist, opened, body, measures, stop, largest=STEP, options=""):
    return f"""* {title}
{header}
.options num_threads=1 {options}
.include {Path(netlist).resolve()}
{opened}
{body}
.control
set num_threads=1
tran {STEP:.4g} {stop:.4g} 0 {largest:.4g}
{measures}
.endc
.end
"""


def levels_deck(header, netlist, opened, ports, order, bit, vdd):
    """One instance without a strike, its every net read just before the strike."""
    lines = [stimulus(bit, vdd), instance(0, ports, order)]
    inner = [net for net in order if net.lower() not in DRIVEN]
    measures = "\n".join(f"meas tran v_{net.lower()} find v(n0_{net}) at={STRIKE - 10e-12:.4g}"
                         for net in inner)
    return deck(f"{CELL} levels before a strike, bit {bit}", header, netlist, opened,
                "\n".join(lines), measures, STRIKE), [f"v_{net.lower()}" for net in inner]


def strike_deck(header, netlist, opened, ports, order, bit, vdd, strikes, extremes=False):
    """One instance for each (net, charge, sign) strike, in one transient."""
    lines, measures, names = [stimulus(bit, vdd)], [], []
    q = q_port(ports)
    for index, (net, charge, sign) in enumerate(strikes):
        lines.append(instance(index, ports, order))
        lines.append(strike_source(f"hit{index}", f"n{index}_{net}", charge, sign))
        measures.append(f"meas tran q{index} find v(n{index}_{q}) at={END:.4g}")
        names.append(f"q{index}")
        copy = copy_of(net)
        if copy:
            store = storage_net(order, copy)
            measures.append(f"meas tran s{index} find v(n{index}_{store}) at={END:.4g}")
            names.append(f"s{index}")
        if extremes:
            for kind in ("min", "max"):
                measures.append(f"meas tran q{kind}{index} {kind} v(n{index}_{q}) "
                                f"from={STRIKE:.4g} to={END:.4g}")
                names.append(f"q{kind}{index}")
    return deck(f"{CELL} strikes during a hold, bit {bit}", header, netlist, opened,
                "\n".join(lines), "\n".join(measures), END), names


def storage_net(order, copy):
    for net in order:
        if net.lower() == f"q{copy}":
            return net
    raise BenchError(f"{CELL}: no storage net q{copy}")


# RUNS

def prepare(netlist):
    ports, nets, body = read_cell(netlist)
    targets = strike_nodes(ports, nets)
    for net in targets:
        copy_of(net)
    for copy in "abc":
        storage_net(nets, copy)
    opened, order = open_cell(body, ports, nets)
    return ports, targets, opened, order


def levels(header, netlist, prepared, bit, vdd, folder):
    """Levels of every net before the strike; the written state must be there."""
    ports, targets, opened, order = prepared
    text, names = levels_deck(header, netlist, opened, ports, order, bit, vdd)
    found = spice.run(text, folder, names)
    for copy in "abc":
        if not settled(found[f"v_q{copy}"], 1 - bit, vdd):
            raise BenchError(f"bit {bit}: copy {copy} did not take the write "
                             f"(q{copy} {found[f'v_q{copy}']:.3f} V)")
    if not settled(found["v_q"], bit, vdd):
        raise BenchError(f"bit {bit}: Q {found['v_q']:.3f} V after the write")
    return {net: found[f"v_{net.lower()}"] for net in targets}


def judge(found, plan, bit, vdd, extremes=False):
    """Outcome of each planned (net, charge, sign) strike from the figures of its run."""
    results = {}
    for index, (net, charge, sign) in enumerate(plan):
        copy = copy_of(net)
        result = {"charge": charge, "sign": sign, "q": found[f"q{index}"],
                  "q_wrong": not settled(found[f"q{index}"], bit, vdd),
                  "flipped": bool(copy) and not settled(found[f"s{index}"], 1 - bit, vdd)}
        if extremes:
            result["q_min"], result["q_max"] = found[f"qmin{index}"], found[f"qmax{index}"]
        results[net] = result
    return results


def strikes(header, netlist, prepared, bit, vdd, charges, folder, before, extremes=False):
    """Strike each net of charges (C) away from its level before the strike."""
    ports, targets, opened, order = prepared
    plan = [(net, charges[net], direction(before[net], vdd)) for net in targets if net in charges]
    text, names = strike_deck(header, netlist, opened, ports, order, bit, vdd, plan, extremes)
    return judge(spice.run(text, folder, names), plan, bit, vdd, extremes)


def campaign(header, netlist, vdd, folder, charge=CHARGE):
    """Every net at both bits, one ngspice process for each bit, two at a time."""
    prepared = prepare(netlist)
    charges = {net: charge for net in prepared[1]}

    def one(bit):
        before = levels(header, netlist, prepared, bit, vdd, Path(folder) / f"bit{bit}" / "levels")
        results = strikes(header, netlist, prepared, bit, vdd, charges,
                          Path(folder) / f"bit{bit}" / "strikes", before)
        for net, result in results.items():
            result["level"] = before[net]
        return results

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip((0, 1), pool.map(one, (0, 1))))


def tally(results):
    unmasked = sum(result["q_wrong"] for runs in results.values() for result in runs.values())
    flipped = sum(result["flipped"] for runs in results.values() for result in runs.values())
    injections = sum(len(runs) for runs in results.values())
    return unmasked, flipped, injections


def signoff_environment():
    """Supply, model include, netlist and run folder that signoff hands a command bench."""
    try:
        values = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("vdd", "header", "netlist", "dir")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set") from None
    header = Path(values["header"])
    if not header.is_file():
        raise BenchError(f"{header}: no such header")
    return float(values["vdd"]), f".include {header.resolve()}", values["netlist"], values["dir"]


def main():
    try:
        vdd, include, netlist, folder = signoff_environment()
        results = campaign(include, netlist, vdd, folder)
    except (BenchError, spice.SpiceError, ValueError) as problem:
        print(f"seu: {problem}", file=sys.stderr)
        return 1
    for bit, runs in results.items():
        for net, result in runs.items():
            marks = " Q wrong" if result["q_wrong"] else ""
            marks += " copy flipped" if result["flipped"] else ""
            print(f"bit {bit} {net}: {'up' if result['sign'] > 0 else 'down'} from "
                  f"{result['level']:.3f} V, Q ends at {result['q']:.3f} V{marks}")
    unmasked, flipped, injections = tally(results)
    print(f"unmasked = {unmasked}")
    print(f"flipped = {flipped}")
    print(f"injections = {injections}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
