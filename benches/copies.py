#!/usr/bin/env python3
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import seu
from seu import BenchError, spice

COPIES = "abc"

# STIMULUS
# Each instance writes the opposite value, then its own bit, and holds that bit with D
# opposite. Q is read about 0.5 ns after each write because the voter's two-transistor
# stack is still moving 0.1 ns after P falls at the slow corner. The 2 fC disturbance comes
# 0.4 ns into the hold and recovery is read 2 ns later.
EDGE = 30e-12
FIRST_WRITE = (0.1e-9, 0.4e-9)
SECOND_WRITE = (1.2e-9, 1.5e-9)
D_TURNS = (1.0e-9, 2.1e-9)
FIRST_READ = 0.9e-9
SECOND_READ = 2.0e-9
DISTURB = 2.5e-9
RECOVERED = 4.5e-9
HOLD = 1e-3
DISTURB_CHARGE = 2e-15

# The 1 ms hold runs as a deck of its own, with steps of up to 10 us. Such steps still
# resolve the writes, whose PWL corners are breakpoints, but not the EXP disturbance (a
# 9 mV dip on a copy without keeper, where 10 ps steps show 320 mV).
HOLD_STEP = 10e-6

# Trapezoidal integration stopped with "timestep too small" on a storage node whose keeper
# is cut (fast corner, 285 us into the hold), so the hold runs with Gear integration.
HOLD_OPTIONS = "method=gear"


def forced(copy):
    """The two other copies' storage nodes, one at 0 and one at vdd."""
    low, high = [other for other in COPIES if other != copy]
    return {low: 0, high: 1}


def stimulus(bit, vdd):
    first, second = (1 - bit) * vdd, bit * vdd
    p = " ".join(f"{start:.4g} 0 {start + EDGE:.4g} {vdd} {end:.4g} {vdd} {end + EDGE:.4g} 0"
                 for start, end in (FIRST_WRITE, SECOND_WRITE))
    d = (f"0 {first} {D_TURNS[0]:.4g} {first} {D_TURNS[0] + EDGE:.4g} {second} "
         f"{D_TURNS[1]:.4g} {second} {D_TURNS[1] + EDGE:.4g} {first}")
    return f"VDD VDD 0 {vdd}\nVSS VSS 0 0\nVP P 0 PWL(0 0 {p})\nVD D 0 PWL({d})\n"


def copies_deck(header, netlist, opened, ports, order, bit, vdd, hold):
    """One instance for each copy under test, which ends holding bit.

    Without hold, the copies write and take the disturbance; with hold, they write and
    hold for 1 ms."""
    q = seu.q_port(ports)
    if hold:
        reads = (("held", None, HOLD), ("held_q", q, HOLD))
    else:
        reads = (("first", q, FIRST_READ), ("second", q, SECOND_READ), ("recovered", None, RECOVERED))
    lines, measures, names = [stimulus(bit, vdd)], [], []
    for index, copy in enumerate(COPIES):
        lines.append(seu.instance(index, ports, order))
        for other, level in forced(copy).items():
            lines.append(f"Vforce{index}{other} n{index}_{seu.storage_net(order, other)} 0 {level * vdd}")
        store = f"n{index}_{seu.storage_net(order, copy)}"
        if not hold:
            lines.append(seu.strike_source(f"disturb{index}", store, DISTURB_CHARGE,
                                           seu.direction((1 - bit) * vdd, vdd), DISTURB))
        for name, node, time in reads:
            probe = f"n{index}_{node}" if node else store
            measures.append(f"meas tran {name}{index} find v({probe}) at={time:.6g}")
            names.append(f"{name}{index}")
    if hold:
        title, stop, largest = f"tplat_1 copies one at a time, 1 ms hold of {bit}", HOLD, HOLD_STEP
    else:
        title, stop, largest = f"tplat_1 copies one at a time, writes and disturbance of {bit}", \
            RECOVERED + 0.1e-9, seu.STEP
    return seu.deck(title, header, netlist, opened, "\n".join(lines), "\n".join(measures),
                    stop, largest, HOLD_OPTIONS if hold else ""), names


def judge(found, bit, vdd):
    """Steps that each copy missed, from the figures of one run."""
    missed = {}
    for index, copy in enumerate(COPIES):
        checks = {
            f"write {1 - bit}": seu.settled(found[f"first{index}"], 1 - bit, vdd),
            f"write {bit}": seu.settled(found[f"second{index}"], bit, vdd),
            f"recovery of {bit}": seu.settled(found[f"recovered{index}"], 1 - bit, vdd),
            f"hold of {bit}": (seu.settled(found[f"held{index}"], 1 - bit, vdd)
                               and seu.settled(found[f"held_q{index}"], bit, vdd)),
        }
        missed[copy] = [step for step, passed in checks.items() if not passed]
    return missed


def run(header, netlist, vdd, folder):
    ports, nets, body = seu.read_cell(netlist)
    for copy in COPIES:
        seu.storage_net(nets, copy)
    opened, order = seu.open_cell(body, ports, nets)

    def one(bit):
        found = {}
        for hold in (False, True):
            text, names = copies_deck(header, netlist, opened, ports, order, bit, vdd, hold)
            where = Path(folder) / f"bit{bit}" / ("hold" if hold else "disturb")
            found.update(spice.run(text, where, names))
        return found, judge(found, bit, vdd)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip((0, 1), pool.map(one, (0, 1))))


def failed(results):
    return sum(any(missed[copy] for _, missed in results.values()) for copy in COPIES)


def main():
    try:
        vdd, include, netlist, folder = seu.signoff_environment()
        results = run(include, netlist, vdd, folder)
    except (BenchError, spice.SpiceError, ValueError) as problem:
        print(f"copies: {problem}", file=sys.stderr)
        return 1
    for bit, (found, missed) in results.items():
        for index, copy in enumerate(COPIES):
            print(f"copy {copy} holding {bit}: q{copy} {found[f'recovered{index}']:.3f} V after the "
                  f"disturbance, {found[f'held{index}']:.3f} V after 1 ms, "
                  f"{'missed ' + ', '.join(missed[copy]) if missed[copy] else 'passed'}")
    print(f"failed = {failed(results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
