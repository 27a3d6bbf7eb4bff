#!/usr/bin/env python3
import sys
from collections import deque
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import cut  # noqa: E402
from seu import BenchError, settled, signoff_environment  # noqa: E402
from nipla import spice  # noqa: E402
from nipla.chain import reader  # noqa: E402

CELL = "tmr_chain32"
CHAIN = ROOT / "build" / "chain" / "tmr_chain32.v"
RAILS = ("vdd", "vss")
OPTIONS = "klu"                   # as in the chain bench

# LINE RUN
# CLK rises with 50 ps from 20 to 80 %, 83 ps full swing. The far pulse is back below 20 %
# by about 0.95 ns at the slow corner. Every D is held high and every latch starts holding 1,
# so that each pass nMOS is on through the pulse and loads P with its whole channel.
EDGE = 50e-12 / 0.6
START = 50e-12
LINE_STOP = 1.2e-9
LINE_STEP = 10e-12                # the largest step; 5 ps moved the width by at most 0.9 ps
HELD = 1

# WRITE SEARCH
# Widths are bisected from 0 to 256 ps, so 7 runs leave 2 ps. The least width was 188 ps at
# most in 30 samples at the slow corner. The ends of the range are never run, so a least
# width counts only if both a write and a failed write were seen. At the slow corner the
# write just above the least width settled at 1.9 ns, and a write that has not settled by the
# stop counts as failed. Against 5 ps steps, 10 ps moved the least width by 2 ps at slow.
LOW = 0.0
HIGH = 256.0
RUNS = 7
WRITE_START = 0.1e-9
WRITE_STOP = 2.0e-9
WRITE_STEP = 10e-12


@dataclass(frozen=True)
class Line:
    phase: int
    net: str
    stages: list        # instance names in chain order
    data: dict          # stage -> D net
    generator: str
    clock: str          # the generator's CLK net
    driver: str         # the instance that drives it, None for the chain's CLK port
    source: str         # the net that the ideal edge drives


# CHAIN

def read_chain(path=None):
    path = Path(path or CHAIN)
    if not path.is_file():
        raise BenchError(f"{path}: no such chain netlist")
    netlist = reader.read_verilog(path.read_text())
    return netlist, reader.chain_order(netlist)


def busiest_phase(stages):
    """The phase with the most stages; a tie goes to the higher phase number."""
    if not stages:
        raise BenchError("the chain has no stages")
    counts = {}
    for stage in stages:
        counts[stage.phase] = counts.get(stage.phase, 0) + 1
    return max(counts, key=lambda phase: (counts[phase], phase))


def phase_line(netlist, stages):
    phase = busiest_phase(stages)
    members = [stage for stage in stages if stage.phase == phase]
    nets = {netlist.instances[stage.name][1]["P"] for stage in members}
    if len(nets) != 1:
        raise BenchError(f"phase {phase} stages sit on {len(nets)} nets")
    net = nets.pop()
    generators = [name for name, (cell, pins) in netlist.instances.items()
                  if cell == reader.GENERATOR_CELL and pins.get("P") == net]
    if len(generators) != 1:
        raise BenchError(f"{net} has {len(generators)} generators")
    generator = generators[0]
    clock = netlist.instances[generator][1]["CLK"]
    driver = reader.drivers(netlist).get(clock)
    if driver is None:
        if clock not in netlist.ports:
            raise BenchError(f"{generator}: CLK net {clock} has no driver")
        source = clock
    else:
        cell, pins = netlist.instances[driver]
        if not cell.startswith(reader.DELAY_PREFIXES) or "A" not in pins:
            raise BenchError(f"{generator}: CLK comes from {driver} ({cell}), not a delay cell or buffer")
        source = pins["A"]
    return Line(phase, net, [stage.name for stage in members], {stage.name: stage.data for stage in members},
                generator, clock, driver, source)


# FAR LATCH

def resistances(resistors, sources, targets):
    """Effective resistance from the joined sources to each target over (a, b, ohms) resistors."""
    sources, targets = set(sources), set(targets)
    if not sources:
        raise BenchError("no source node")
    neighbours = {}
    for a, b, ohms in resistors:
        if ohms <= 0:
            raise BenchError(f"resistor {a} {b} of {ohms} ohm")
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    reached, queue = set(sources), deque(sources)
    while queue:
        for other in neighbours.get(queue.popleft(), []):
            if other not in reached:
                reached.add(other)
                queue.append(other)
    if targets - reached:
        raise BenchError(f"no resistive path to {', '.join(sorted(targets - reached)[:4])}")
    inner = sorted(reached - sources)
    if not inner:
        return {target: 0.0 for target in targets}
    index = {node: number for number, node in enumerate(inner)}
    conductance = numpy.zeros((len(inner), len(inner)))
    for a, b, ohms in resistors:
        if a in sources and b in sources:
            continue
        for one, two in ((a, b), (b, a)):
            if one in index:
                conductance[index[one], index[one]] += 1 / ohms
                if two in index:
                    conductance[index[one], index[two]] -= 1 / ohms
    inverse = numpy.linalg.inv(conductance)
    return {target: 0.0 if target in sources else float(inverse[index[target], index[target]])
            for target in targets}


def far_latch(pieces, sources, resistors, order):
    """Stage, node and resistance of the P input farthest from the generator by resistance.
    pieces maps each stage to the phase-net nodes at its devices; a tie goes to the stage
    later in order."""
    missing = [stage for stage in order if not pieces.get(stage)]
    if missing:
        raise BenchError(f"no phase-net node at {', '.join(missing)}")
    found = resistances(resistors, sources, {node for nodes in pieces.values() for node in nodes})
    best = None
    for rank, stage in enumerate(order):
        node = max(sorted(pieces[stage]), key=lambda piece: found[piece])
        if best is None or (found[node], rank) >= (best[2], best[3]):
            best = (stage, node, found[node], rank)
    return best[:3]


def line_map(elements, line, known):
    """Phase-net nodes at the generator's output devices and at each stage's devices, and the
    net's resistors."""
    phase = line.net.lower()
    generator = line.generator.lower()
    stages = {stage.lower(): stage for stage in line.stages}
    sources, pieces, resistors = set(), {stage: set() for stage in line.stages}, []
    for element in elements:
        on_line = [node for node in element.nodes if cut.base(node) == phase]
        if not on_line:
            continue
        if element.kind == "r":
            if len(on_line) == 2:
                resistors.append((*element.nodes, cut.value(element.rest[0])))
            continue
        if element.kind != "x":
            continue
        owners = {cut.owner(node, known) for node in element.nodes} - {None}
        for name in owners & set(stages):
            pieces[stages[name]].update(on_line)
        if generator in owners:
            drain, _, source, _ = element.nodes
            sources.update(node for node in (drain, source) if cut.base(node) == phase)
    if not sources:
        raise BenchError(f"no device of {line.generator} drives {line.net}")
    return sources, pieces, resistors


# DECKS

def deck(title, include, body, control):
    return "\n".join([f"* {title}", include, f".options num_threads=1 {OPTIONS}", body,
                      ".control", "set num_threads=1", control, ".endc", ".end", ""])


def storage_nodes(stage, within=None):
    """qa, qb and qc of a stage, which must be nodes of the cut when one is given."""
    nodes = [f"x{stage.lower()}_q{copy}" for copy in "abc"]
    if within is not None:
        present = {node for element in within.elements for node in element.nodes}
        missing = [node for node in nodes if node not in present]
        if missing:
            raise BenchError(f"{stage}: no node {', '.join(missing)} in the netlist")
    return nodes


def line_deck(include, lined, line, far_node, vdd, first):
    ports = lined.ports
    source = line.source.lower()
    held = {line.data[stage].lower() for stage in line.stages}
    lines = [lined.subckt("line", first), f"VDD vdd 0 {vdd}", "VSS vss 0 0",
             f"VIN {source} 0 PWL(0 0 {START:.4g} 0 {START + EDGE:.4g} {vdd})"]
    for net in sorted(held):
        lines.append(f"V{net} {net} 0 {HELD * vdd}")
    lines.append(f"XLINE {' '.join(ports)} line")
    levels = [f"v(xline.{node})={(1 - HELD) * vdd}" for stage in line.stages
              for node in storage_nodes(stage, lined)]
    lines.append(f".ic {' '.join(levels)}")
    far = f"v(xline.{far_node})"
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    control = "\n".join([
        f"tran {LINE_STEP:.4g} {LINE_STOP:.4g} 0 {LINE_STEP:.4g}",
        f"meas tran width trig {far} val={half:.6g} rise=1 targ {far} val={half:.6g} fall=1",
        f"meas tran delay trig v({source}) val={half:.6g} rise=1 targ {far} val={half:.6g} rise=1",
        f"meas tran rise trig {far} val={low:.6g} rise=1 targ {far} val={high:.6g} rise=1",
        f"meas tran fall trig {far} val={high:.6g} fall=1 targ {far} val={low:.6g} fall=1",
        f"meas tran peak max {far}",
        f"meas tran end find {far} at={LINE_STOP:.4g}",
    ])
    return deck(f"{line.generator} pulse at the far latch of {line.net}", include, "\n".join(lines), control)


def write_deck(include, latch, stage, data, phase, bit, vdd, edge_ps):
    """One latch written with bit against the opposite stored value, P an ideal trapezoid of the
    far-end edge; a width below one edge keeps the slope and peaks below vdd."""
    ports = [{data.lower(): "d", phase.lower(): "p"}.get(port, port) for port in latch.ports]
    if "d" not in ports or "p" not in ports:
        raise BenchError(f"{stage}: D or P is not a port of its cut")
    start = f"{WRITE_START:.4g}"
    lines = [".param width_ps=256", f".param edge_ps={edge_ps:.6g}", ".param edge={edge_ps*1e-12}",
             ".param top={min(1, 0.5 + width_ps/(2*edge_ps))}",
             latch.subckt("latch"), f"VDD vdd 0 {vdd}", "VSS vss 0 0",
             f"VP p 0 PWL(0 0 {start} 0 {{{start} + top*edge}} {{top*{vdd}}}",
             f"+ {{{start} + max(top*edge + 1e-15, width_ps*1e-12 + (1 - top)*edge)}} {{top*{vdd}}}",
             f"+ {{{start} + width_ps*1e-12 + edge}} 0)",
             f"VD d 0 {bit * vdd}",
             f"XLATCH {' '.join(ports)} latch",
             f".ic {' '.join(f'v(xlatch.{node})={bit * vdd}' for node in storage_nodes(stage, latch))}"]
    goal = (1 - bit) * vdd
    test = " & ".join(f"(q{copy} {'gt' if goal else 'lt'} {vdd * (0.9 if goal else 0.1):.6g})" for copy in "abc")
    control = [f"set fail = {LOW:g}", f"set pass = {HIGH:g}", "set run = 0", f"repeat {RUNS}",
               "let next = $run + 1", "set run = $&next",
               "let try = ($fail + $pass)/2", "set try = $&try",
               "alterparam width_ps = $try", "reset",
               f"tran {WRITE_STEP:.4g} {WRITE_STOP:.4g} 0 {WRITE_STEP:.4g}"]
    for copy, node in zip("abc", storage_nodes(stage)):
        control += [f"let q{copy} = v(xlatch.{node})[length(time) - 1]", f"echo q{copy}$run = $&q{copy}"]
    control += ["echo width$run = $try", f"if {test}", "set pass = $try", "else", "set fail = $try", "end", "end"]
    return deck(f"tplat_1 {stage} least write pulse for {bit}", include, "\n".join(lines), "\n".join(control))


# WRITE SEARCH

def least_width(runs, bit, vdd, low=LOW, high=HIGH):
    """Least writing width from the bisection's runs, each (width, [storage levels]). Each width
    must be the midpoint of the bracket left by the runs before it."""
    if not runs:
        raise BenchError("the write search made no run")
    failing, passing, wrote, kept = low, high, False, False
    for number, (width, levels) in enumerate(runs, start=1):
        if abs(width - (failing + passing) / 2) > 1e-6:
            raise BenchError(f"run {number} tried {width} ps, not the midpoint of {failing} and {passing} ps")
        if all(settled(level, 1 - bit, vdd) for level in levels):
            passing, wrote = width, True
        else:
            failing, kept = width, True
    if not wrote:
        raise BenchError(f"no width up to {high:g} ps wrote {bit}")
    if not kept:
        raise BenchError(f"every width down to {passing:g} ps wrote {bit}, so the least is not bracketed")
    return passing


def margin(width_ps, least):
    """Far-end width less the larger least write width of the two values."""
    return width_ps - max(least.values())


# RUNS

def line_run(include, netlist, line, known, vdd, folder):
    outside, elements = cut.read(netlist, CELL)
    chosen = [line.generator, *line.stages] + ([line.driver] if line.driver else [])
    held = [line.data[stage] for stage in line.stages]
    lined = cut.cut(elements, chosen, known, whole=[line.net, line.clock], rails=RAILS,
                    exposed=[line.source, *held], outside=outside)
    sources, pieces, resistors = line_map(lined.elements, line, known)
    stage, node, ohms = far_latch(pieces, sources, resistors, line.stages)
    # The far latch's devices go first, so that a mismatch sample draws the same values for
    # them here and in its write search, which has that latch alone.
    first = [element.name for element in lined.elements
             if element.kind == "x" and any(cut.owner(n, known) == stage.lower() for n in element.nodes)]
    text = line_deck(include, lined, line, node, vdd, first)
    found = spice.run(text, Path(folder) / "line", ["width", "delay", "rise", "fall", "peak", "end"])
    return stage, node, ohms, found, (outside, elements), lined


def write_run(include, netlist, known, line, stage, bit, vdd, edge_ps, folder):
    """netlist is the (ports, elements) pair of the chain."""
    outside, elements = netlist
    latch = cut.cut(elements, [stage], known, rails=RAILS, exposed=[line.data[stage], line.net], outside=outside)
    text = write_deck(include, latch, stage, line.data[stage], line.net, bit, vdd, edge_ps)
    names = [f"{kind}{number}" for number in range(1, RUNS + 1) for kind in ("width", "qa", "qb", "qc")]
    found = spice.run(text, Path(folder) / f"write{bit}", names)
    runs = [(found[f"width{number}"], [found[f"q{copy}{number}"] for copy in "abc"])
            for number in range(1, RUNS + 1)]
    return least_width(runs, bit, vdd)


def bench(include, netlist, vdd, folder, chain=None):
    chained, stages = read_chain(chain)
    line = phase_line(chained, stages)
    known = list(chained.instances)
    stage, node, ohms, found, read, lined = line_run(include, netlist, line, known, vdd, folder)
    # The write search takes the far pulse as a full-swing trapezoid, which would overstate
    # a pulse that peaks lower.
    if found["peak"] < 0.9 * vdd or found["end"] > 0.1 * vdd:
        raise BenchError(f"the far pulse peaks at {found['peak']:.3f} V and ends at {found['end']:.3f} V")
    edge_ps = max(found["rise"], found["fall"]) / 0.6 * 1e12
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {bit: pool.submit(write_run, include, read, known, line, stage, bit, vdd, edge_ps, folder)
                for bit in (0, 1)}
        least = {bit: job.result() for bit, job in jobs.items()}
    return {"line": line, "stage": stage, "node": node, "ohms": ohms, "found": found,
            "edge_ps": edge_ps, "least": least, "grounded": lined.grounded}


def main():
    try:
        vdd, include, netlist, folder = signoff_environment()
        result = bench(include, netlist, vdd, folder)
    except (BenchError, spice.SpiceError, reader.ChainError, ValueError, OSError) as problem:
        print(f"pgen: {problem}", file=sys.stderr)
        return 1
    line, found = result["line"], result["found"]
    width_ps = found["width"] * 1e12
    print(f"phase {line.phase} ({line.net}), {len(line.stages)} stages, {line.generator} "
          f"from {line.driver or 'the CLK port'}; far latch {result['stage']} at node {result['node']}; "
          f"{result['grounded']} capacitors to dropped nets grounded")
    print(f"width_ps = {width_ps:.1f}")
    print(f"delay_ps = {found['delay'] * 1e12:.1f}")
    print(f"rise_ps = {found['rise'] * 1e12:.1f}")
    print(f"fall_ps = {found['fall'] * 1e12:.1f}")
    print(f"edge_ps = {result['edge_ps']:.1f}")
    print(f"far_ohm = {result['ohms']:.1f}")
    print(f"least0_ps = {result['least'][0]:.1f}")
    print(f"least1_ps = {result['least'][1]:.1f}")
    print(f"least_ps = {max(result['least'].values()):.1f}")
    print(f"margin_ps = {margin(width_ps, result['least']):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
