#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import extracted  # noqa: E402
from extracted import BenchError  # noqa: E402
from nipla import spice  # noqa: E402
from nipla.chain import reader  # noqa: E402

CHAIN = ROOT / "build" / "chain" / "tmr_chain32.v"
BITS = 32

# STIMULUS
# A PRBS-15 stream (x^15 + x^14 + 1) enters the D of a kit sg13g2_dfrbpq_1 half a period
# before each CLK edge, so the chain input moves one clock-to-Q after the edge, as in a real
# block. Q is read at each CLK edge. After the last edge the clock stays low and every stage
# is read once its pulses are over. The seed gives a stream with both values and runs of
# one to five in the 48 bits sent.
PERIOD = 2e-9
FIRST_EDGE = 1e-9
EDGE = 83e-12                   # full swing, 50 ps from 20 to 80 %
SEED = 0x1ACE
STOP_WAIT = 3e-9                # clock stopped before the stored bits are read
STEP = 50e-12                   # print step; ngspice's own step control sets the rest
SETTLED = 0.2                   # share of vdd within which a level reads as a bit

LAUNCH_PINS = {"CLK": "CLK", "D": "DATA", "RESET_B": "RESET_B", "Q": "CHAIN_D", "VDD": "VDD", "VSS": "VSS"}

# LENGTH
# The extracted chain (2,344 transistors) ran at about 4 s per simulated ns on one core, so
# 80 cycles would take about 12 minutes a corner. The bench fills the chain in 32 cycles and
# compares 16, the least that the compare may use, in about 7 minutes a corner.
FILL = BITS
COMPARED = 16
CYCLES = FILL + COMPARED

# With the default solver the chain's operating point was still in gmin stepping after two
# minutes, and from a zero start the transient took 1.4 times as long as with KLU.
OPTIONS = "klu"


def prbs15(count, seed=SEED):
    state = seed
    bits = []
    for _ in range(count):
        bits.append((state >> 14) & 1)
        state = ((state << 1) & 0x7FFF) | (((state >> 14) ^ (state >> 13)) & 1)
    return bits


def edge_time(cycle):
    """50 % point of CLK rising edge number cycle (0 first)."""
    return FIRST_EDGE + cycle * PERIOD


def clock_source(vdd, cycles):
    points = ["0 0"]
    for cycle in range(cycles):
        rise = edge_time(cycle) - EDGE / 2
        fall = rise + PERIOD / 2
        points += [f"{rise:.6g} 0", f"{rise + EDGE:.6g} {vdd}", f"{fall:.6g} {vdd}", f"{fall + EDGE:.6g} 0"]
    return f"VCLK CLK 0 PWL({' '.join(points)})"


def data_source(vdd, bits):
    """The flip-flop's D takes bit c half a period before edge c."""
    level = bits[0] * vdd
    points = [f"0 {level}"]
    for cycle, bit in enumerate(bits[1:], start=1):
        turn = edge_time(cycle) - PERIOD / 2
        points += [f"{turn:.6g} {level}", f"{turn + EDGE:.6g} {bit * vdd}"]
        level = bit * vdd
    return f"VDATA DATA 0 PWL({' '.join(points)})"


def expected_store(stages, sent):
    """Bit held by each stage after the last cycle: plain stage n holds sent[-n], and a
    boundary stage the bit of the plain stage after it."""
    held = {}
    plain = [stage for stage in stages if not stage.name.startswith("boundary")]
    if len(plain) != BITS:
        raise BenchError(f"{CHAIN.name}: {len(plain)} plain stages, not {BITS}")
    for number, stage in enumerate(plain, start=1):
        held[stage.name] = sent[len(sent) - number]
    for index, stage in enumerate(stages):
        if stage.name.startswith("boundary"):
            if index + 1 >= len(stages):
                raise BenchError(f"{stage.name} ends the chain")
            held[stage.name] = held[stages[index + 1].name]
    return held


def deck(include, netlist, cell, vdd, sent, stages, names):
    stop = edge_time(len(sent) - 1) + PERIOD + STOP_WAIT
    kit = extracted.kit_spice()
    lines = [f"* {cell} PRBS-15 shift and stored bits", include, f".options num_threads=1 {OPTIONS}",
             f".include {Path(netlist).resolve()}", f".include {kit}",
             f"VDD VDD 0 {vdd}", "VSS VSS 0 0", clock_source(vdd, len(sent)), data_source(vdd, sent),
             f"VRESET RESET_B 0 {vdd}",
             extracted.kit_instance("XLAUNCH", "sg13g2_dfrbpq_1", LAUNCH_PINS),
             f"XCHAIN {' '.join(names.ports)} {cell}",
             "CQ CHAIN_Q 0 5f"]
    saved = ["v(clk)", "v(chain_q)"]
    measures = []
    for cycle in range(len(sent)):
        measures.append(f"meas tran q{cycle} find v(chain_q) at={edge_time(cycle):.6g}")
    for stage in stages:
        for label, node in names.stage_nodes(stage):
            saved.append(f"v({node})")
            measures.append(f"meas tran s_{stage.name}_{label} find v({node}) at={stop:.6g}")
    lines += [".control", "set num_threads=1", f"save {' '.join(saved)}",
              f"tran {STEP:.3g} {stop:.6g}", *measures, "rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


def level(value, vdd):
    """0 or 1 for a settled level, None for one in between."""
    if value <= SETTLED * vdd:
        return 0
    if value >= (1 - SETTLED) * vdd:
        return 1
    return None


def compare(sent, sampled, latency):
    """Outputs that differ from the input exactly `latency` cycles earlier; an unsettled level is wrong."""
    return sum(sampled[cycle] != sent[cycle - latency] for cycle in range(latency, len(sent)))


def best_latency(sent, sampled, compared=range(FILL, CYCLES)):
    """Latency with the fewest wrong outputs over the compared cycles; ties go to the shorter."""
    if not compared or min(compared) < 1:
        raise BenchError("no cycle to compare")
    scores = []
    for latency in range(1, min(compared) + 1):
        wrong = sum(sampled[cycle] != sent[cycle - latency] for cycle in compared)
        scores.append((wrong, latency))
    return min(scores)


def store_errors(stages, held, found, vdd, names):
    wrong = []
    for stage in stages:
        for label, _ in names.stage_nodes(stage):
            bit = level(found[f"s_{stage.name}_{label}".lower()], vdd)
            # The storage nodes hold the inverse of the bit.
            want = held[stage.name] if label == "q" else 1 - held[stage.name]
            if bit != want:
                wrong.append(stage.name)
                break
    return wrong


def main():
    try:
        vdd, include, netlist, folder = extracted.signoff_environment()
        if not CHAIN.is_file():
            raise BenchError(f"{CHAIN}: no such chain netlist")
        stages = reader.chain_order(reader.read_verilog(CHAIN.read_text()))
        names = extracted.ChainNames(netlist, "tmr_chain32", stages)
        sent = prbs15(CYCLES)
        text = deck(include, netlist, "tmr_chain32", vdd, sent, stages, names)
        wanted = [f"q{cycle}" for cycle in range(CYCLES)]
        wanted += [f"s_{stage.name}_{label}".lower() for stage in stages for label, _ in names.stage_nodes(stage)]
        found = spice.run(text, Path(folder) / "chain", wanted, minutes=60)
    except (BenchError, spice.SpiceError, reader.ChainError, ValueError) as problem:
        print(f"chain: {problem}", file=sys.stderr)
        return 1
    sampled = [level(found[f"q{cycle}"], vdd) for cycle in range(CYCLES)]
    shifted = compare(sent, sampled, FILL)
    wrong_stores = store_errors(stages, expected_store(stages, sent), found, vdd, names)
    mismatches, latency = best_latency(sent, sampled)
    print(f"compared {COMPARED} outputs at latency {FILL}: {shifted} wrong")
    print(f"stored bits read after the clock stop: {len(stages)} stages, "
          f"{len(wrong_stores)} wrong{': ' + ', '.join(wrong_stores) if wrong_stores else ''}")
    print(f"best latency {latency} with {mismatches} wrong outputs")
    print(f"errors = {shifted + len(wrong_stores)}")
    print(f"latency = {latency}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
