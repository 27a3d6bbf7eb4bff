import re
from dataclasses import dataclass

from nipla.chain.plan import ChainError

STAGE_CELL = "tplat_1"
GENERATOR_CELL = "pl_pgen_1"
DELAY_PREFIXES = ("sg13g2_dlygate4sd", "sg13g2_buf_")

MODULE = re.compile(r"module\s+(\w+)\s*\(([^)]*)\)\s*;\Z")
DECLARATION = re.compile(r"(input|output|wire)\s+(\w+(?:\s*,\s*\w+)*)\s*;\Z")
INSTANCE = re.compile(r"(\w+)\s+(\w+)\s*\(((?:\s*\.\w+\(\w+\)\s*,)*\s*\.\w+\(\w+\)\s*)\)\s*;\Z")
CONNECTION = re.compile(r"\.(\w+)\((\w+)\)")


@dataclass(frozen=True)
class Netlist:
    name: str
    ports: tuple
    instances: dict     # instance -> (cell, {pin: net})


@dataclass(frozen=True)
class ChainStage:
    name: str
    phase: int
    data: str
    out: str


# PARSER

def read_verilog(text):
    """One flat structural module: declarations and instances with named connections."""
    name = None
    ports = ()
    instances = {}
    declared = {}
    ended = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        if ended:
            raise ChainError(f"line {number}: text after endmodule: {raw.strip()}")
        if name is None and line == "`timescale 1ns/1ps":
            continue
        if name is None:
            match = MODULE.match(line)
            if not match:
                raise ChainError(f"line {number}: expected a module header, found: {raw.strip()}")
            name = match.group(1)
            ports = tuple(port.strip() for port in match.group(2).split(",") if port.strip())
            continue
        if line == "endmodule":
            ended = True
            continue
        match = DECLARATION.match(line)
        if match:
            for net in re.split(r"\s*,\s*", match.group(2)):
                if net in declared:
                    raise ChainError(f"line {number}: {net} declared twice")
                declared[net] = match.group(1)
            continue
        match = INSTANCE.match(line)
        if match:
            cell, instance, body = match.groups()
            if instance in instances:
                raise ChainError(f"line {number}: instance {instance} appears twice")
            pins = {}
            for pin, net in CONNECTION.findall(body):
                if pin in pins:
                    raise ChainError(f"line {number}: pin {pin} of {instance} connected twice")
                pins[pin] = net
            instances[instance] = (cell, pins)
            continue
        raise ChainError(f"line {number}: unparsed line: {raw.strip()}")
    if name is None:
        raise ChainError("no module in the netlist")
    if not ended:
        raise ChainError(f"module {name} has no endmodule")
    for port in ports:
        if declared.get(port) not in ("input", "output"):
            raise ChainError(f"port {port} has no input or output declaration")
    for instance, (_, pins) in instances.items():
        for pin, net in pins.items():
            if net not in declared:
                raise ChainError(f"{instance}.{pin}: net {net} is not declared")
    return Netlist(name, ports, instances)


# PHASES

def drivers(netlist):
    found = {}
    outputs = {STAGE_CELL: "Q", GENERATOR_CELL: "P"}
    for instance, (cell, pins) in netlist.instances.items():
        pin = outputs.get(cell, "X" if cell.startswith(DELAY_PREFIXES) else None)
        if pin is None:
            raise ChainError(f"{instance}: cell {cell} has no place in a chain")
        if pin not in pins:
            raise ChainError(f"{instance}: {cell} has no {pin} connection")
        if pins[pin] in found:
            raise ChainError(f"net {pins[pin]} has two drivers, {found[pins[pin]]} and {instance}")
        found[pins[pin]] = instance
    return found


def phase_numbers(netlist):
    """Phase net -> phase number, by the order of the generators' CLK taps along the delay chain."""
    delays = {}
    for instance, (cell, pins) in netlist.instances.items():
        if cell.startswith(DELAY_PREFIXES):
            if "A" not in pins:
                raise ChainError(f"{instance}: {cell} has no A connection")
            if pins["A"] in delays:
                raise ChainError(f"net {pins['A']} drives two delay cells, so the taps have no single order")
            delays[pins["A"]] = pins["X"]
    position = {"CLK": 0}
    net = "CLK"
    while net in delays:
        net = delays[net]
        if net in position:
            raise ChainError(f"the delay chain loops at {net}")
        position[net] = len(position)
    if len(position) != len(delays) + 1:
        raise ChainError("a delay cell is not on the chain from CLK")
    taps = {}
    for instance, (cell, pins) in netlist.instances.items():
        if cell != GENERATOR_CELL:
            continue
        for pin in ("CLK", "P"):
            if pin not in pins:
                raise ChainError(f"{instance}: {cell} has no {pin} connection")
        if pins["CLK"] not in position:
            raise ChainError(f"{instance}: CLK net {pins['CLK']} is not on the delay chain from CLK")
        taps[pins["P"]] = position[pins["CLK"]]
    ranked = sorted(set(taps.values()))
    if len(ranked) != len(taps):
        raise ChainError("two generators share one tap, so their phases have no order")
    return {net: ranked.index(tap) + 1 for net, tap in taps.items()}


# STAGES

def chain_order(netlist):
    """Stages from D to Q, each with its phase number."""
    phases = phase_numbers(netlist)
    driven = drivers(netlist)
    stages = {}
    for instance, (cell, pins) in netlist.instances.items():
        if cell != STAGE_CELL:
            continue
        for pin in ("D", "P", "Q"):
            if pin not in pins:
                raise ChainError(f"{instance}: {cell} has no {pin} connection")
        if pins["P"] not in phases:
            raise ChainError(f"{instance}: P net {pins['P']} is not driven by a {GENERATOR_CELL}")
        source = driven.get(pins["D"])
        if pins["D"] != "D" and (source is None or netlist.instances[source][0] != STAGE_CELL):
            raise ChainError(f"{instance}: D net {pins['D']} is not the chain input or a {STAGE_CELL} Q")
        if pins["D"] in stages:
            raise ChainError(f"{instance} and {stages[pins['D']].name} both take D from {pins['D']}")
        stages[pins["D"]] = ChainStage(instance, phases[pins["P"]], pins["D"], pins["Q"])
    order = []
    net = "D"
    while net in stages:
        order.append(stages.pop(net))
        net = order[-1].out
    if net != "Q":
        raise ChainError(f"the chain from D ends at {net}, not at Q")
    if stages:
        raise ChainError(f"stages off the chain from D to Q: {', '.join(sorted(s.name for s in stages.values()))}")
    return order


# RULE

def order_faults(phases):
    """Breaches of the phase order along the chain, given the phase of each stage from D to Q.

    A group is a run of plain stages on strictly falling phases above 1, and a stage on phase 1
    (the boundary stage) ends every group but the last."""
    faults = []
    run = []
    for index, phase in enumerate(phases, start=1):
        if phase == 1:
            if not run:
                faults.append(f"stage {index}: a boundary stage with no plain stages before it")
            run = []
            continue
        if run and phase >= run[-1]:
            faults.append(f"stage {index}: phase {phase} after phase {run[-1]}, not strictly falling")
        run.append(phase)
    if not run:
        faults.append("the chain ends in a boundary stage")
    return faults


def group_sizes(phases):
    """Plain stages of each group, split at the stages on phase 1."""
    sizes = [0]
    for phase in phases:
        if phase == 1:
            sizes.append(0)
        else:
            sizes[-1] += 1
    return sizes


def latency(phases):
    """Cycles from D to Q with D launched after a CLK edge and Q sampled at a later one.

    A stage whose phase comes after its upstream neighbour's takes the new value in the same
    cycle, and one on an earlier or equal phase takes it one cycle later. Equal phases are
    open together, so they count as the same cycle."""
    if not phases:
        raise ChainError("no stages")
    cycles = 0
    for upstream, downstream in zip(phases, phases[1:]):
        if downstream < upstream:
            cycles += 1
    return cycles + 1
