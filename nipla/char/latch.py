import math
import re
from pathlib import Path

from nipla import spice
from nipla.char import measure
from nipla.char.bench import EDGE_NS, RAMP, Deck, Ramp, netlist
from nipla.char.search import STOP_NS, grid_search, plane_guess

# TABLE INDICES (ns, pF)
SLEWS = (0.01, 0.05, 0.15, 0.4, 1.0)
LOADS = (0.001, 0.004, 0.012, 0.03, 0.06)
DOUBLE_DRIVE = ("pl_lat_2", "maj3_2")  # their index goes on to 120 fF, as the kit doubles max_capacitance
CONSTRAINT_SLEWS = (0.01, 0.15, 1.0)

# TIMELINE (ns)
SETTLE = 1.5             # after a ramp, for the output and the supply current to settle
READ_SETTLE = 1.0        # after the last ramp of a constraint trial, before Q and the storage nodes are read
CONSTRAINT_LOAD = min(LOADS)
QUIET = 0.3              # Q has settled into its first level by then
GLITCH = 0.4             # share of the swing that Q may move and still count as kept
SETTLED = 0.1            # share of the swing within which Q or a storage node counts as at its level
CONSTRAINT_STEP = 0.02   # largest internal step of the constraint trials
CAP_SLEW = 2             # slew index whose run gives the pin capacitance
BRACKETS = {"setup": (-1.0, 2.0), "hold": (-2.0, 1.0), "mpw": (0.0, 2.0)}
SPAN = 0.05              # first bracket of a warm-started search, either side of its neighbour
HOLD_SPAN = 0.02         # the same for hold, whose gap to setup changes little between neighbours
PLANE_SPAN = 0.03        # the same for a guess from three neighbours
FIRST_GUESS = (0.1, 0.1)  # centre and span of the first wave, which widens to BRACKETS if it misses


class LatchError(Exception):
    pass


def ports(path, cell):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise LatchError(f"{path}: no .subckt {cell}")


# DELAY, SLEW, ENERGY AND CAPACITANCE

def write_events(ramp):
    """Start and end of each measured event of the delay run at one input ramp."""
    window = ramp + SETTLE
    at = {}
    at["p_rise_write1"] = 1.0
    at["p_fall_write1"] = at["p_rise_write1"] + window
    at["d_fall_closed"] = at["p_fall_write1"] + ramp + 0.2
    at["p_rise_write0"] = at["d_fall_closed"] + 0.2
    at["p_fall_write0"] = at["p_rise_write0"] + window
    at["p_open"] = at["p_fall_write0"] + ramp + 0.2
    at["d_rise_open"] = at["p_open"] + 0.2
    at["d_fall_open"] = at["d_rise_open"] + window
    at["p_close"] = at["d_fall_open"] + window
    at["stop"] = at["p_close"] + 0.2
    return at, window


def write_sources(vdd, ramp):
    at, _ = write_events(ramp)
    data = Ramp(vdd, 0).to(1, 0.5).to(0, at["d_fall_closed"])
    data.to(1, at["d_rise_open"], ramp).to(0, at["d_fall_open"], ramp)
    pulse = Ramp(vdd, 1).to(0, 0.3)
    pulse.to(1, at["p_rise_write1"], ramp).to(0, at["p_fall_write1"], ramp)
    pulse.to(1, at["p_rise_write0"], ramp).to(0, at["p_fall_write0"], ramp)
    pulse.to(1, at["p_open"]).to(0, at["p_close"])
    return {"D": data, "P": pulse}


def idle_events(ramp):
    """The idle run: P pulses with D equal to Q, and D moves with P low."""
    window = ramp + SETTLE
    at = {"p_rise_idle": 1.0}
    at["p_fall_idle"] = at["p_rise_idle"] + window
    at["d_rise_idle"] = at["p_fall_idle"] + window
    at["d_fall_idle"] = at["d_rise_idle"] + window
    at["stop"] = at["d_fall_idle"] + window
    return at, window


def idle_sources(vdd, ramp, at):
    data = Ramp(vdd, 0).to(1, at["d_rise_idle"], ramp).to(0, at["d_fall_idle"], ramp)
    pulse = Ramp(vdd, 1).to(0, 0.3).to(1, at["p_rise_idle"], ramp).to(0, at["p_fall_idle"], ramp)
    return {"D": data, "P": pulse}


def write_run(cell, corner, folder, path, slew):
    """One slew against every load: P to Q and D to Q, both edges."""
    vdd = spice.CORNERS[corner][1]
    ramp = slew * RAMP
    deck = Deck(cell, corner, ports(path, cell), f"{cell} delays, slews and energy at {slew} ns")
    indices = [deck.instance(write_sources(vdd, ramp), {"Q": load}) for load in loads_of(cell)]
    at, window = write_events(ramp)
    return deck.run(at["stop"], folder, path), indices, at, window


def idle_run(cell, corner, folder, path):
    """Every slew at the least load: energy of inputs that do not move Q, and pin capacitance."""
    vdd = spice.CORNERS[corner][1]
    deck = Deck(cell, corner, ports(path, cell), f"{cell} idle energy and pin capacitance")
    at, window = idle_events(max(SLEWS) * RAMP)
    indices = [deck.instance(idle_sources(vdd, slew * RAMP, at), {"Q": LOADS[0]}) for slew in SLEWS]
    return deck.run(at["stop"], folder, path), indices, at, window


def event_figures(probe, index, vdd, load, source_port, start, end, source_edge, edge):
    """Delay, output slew and supply energy of one event of one instance."""
    time = probe.time
    source = probe.voltage(source_port, index)
    output = probe.voltage("Q", index)
    figures = {
        "delay": measure.delay(time, source, output, vdd, source_edge, edge, start, end),
        "slew": measure.slew(time, output, vdd, edge, start, end),
    }
    energy = supply_energy(probe, index, vdd, start, end)
    if edge == "rise":
        energy -= load * vdd * vdd
    figures["energy"] = energy
    return figures


def supply_energy(probe, index, vdd, start, end):
    """Energy drawn from the instance's supply over a window, in pJ."""
    return vdd * measure.integral(probe.time, probe.supply(index), start, end) * 1e3


def loads_of(cell):
    return LOADS + (0.12,) if cell in DOUBLE_DRIVE else LOADS


def pin_charge(probe, port, index, start, end):
    """Charge into an input over a window, in pC, positive into the pin."""
    return -measure.integral(probe.time, probe.current(f"v{port.lower()}{index}"), start, end) * 1e3


ARCS = {  # (related pin, Q edge): (event, edge of the related pin)
    ("P", "rise"): ("p_rise_write1", "rise"), ("P", "fall"): ("p_rise_write0", "rise"),
    ("D", "rise"): ("d_rise_open", "rise"), ("D", "fall"): ("d_fall_open", "fall"),
}


def write_tables(runs, vdd, leakage_pw, loads=LOADS):
    """Delay, slew and energy tables from one write run per slew."""
    tables = {}
    for i, (probe, indices, at, window) in enumerate(runs):
        leak = leakage_pw * window * 1e-9
        for (related, edge), (event, source_edge) in ARCS.items():
            for j, load in enumerate(loads):
                start = at[event]
                found = event_figures(probe, indices[j], vdd, load, related, start, start + window, source_edge, edge)
                found["energy"] -= leak
                for key, value in found.items():
                    tables.setdefault((related, edge, key), [[None] * len(loads) for _ in SLEWS])[i][j] = value
    return tables


def idle_tables(run, vdd, leakage_pw):
    probe, indices, at, window = run
    leak = leakage_pw * window * 1e-9
    passive = {}
    for name in ("p_rise_idle", "p_fall_idle", "d_rise_idle", "d_fall_idle"):
        passive[name] = [supply_energy(probe, index, vdd, at[name], at[name] + window) - leak for index in indices]
    capacitance = {}
    index = indices[CAP_SLEW]
    for port, rise, fall in (("D", "d_rise_idle", "d_fall_idle"), ("P", "p_rise_idle", "p_fall_idle")):
        capacitance[port] = (pin_charge(probe, port, index, at[rise], at[rise] + window) / vdd,
                             -pin_charge(probe, port, index, at[fall], at[fall] + window) / vdd)
        if min(capacitance[port]) <= 0:
            raise LatchError(f"{port}: pin capacitance {capacitance[port]} is not positive")
    for index in indices:
        final = measure.value_at(probe.time, probe.voltage("Q", index), at["stop"])
        if final > 0.1 * vdd:
            raise LatchError(f"idle run: Q moved to {final:.3f} V while it should hold 0")
    return passive, capacitance


# LEAKAGE

STORAGE = {  # nodes that hold the complement of Q, as the schematic names them
    "pl_lat_1": ("store",),
    "pl_lat_2": ("store",),
    "tplat_1": ("qa", "qb", "qc"),
}
LEAKAGE_STATES = (   # (D, P, Q)
    (0, 0, 0), (0, 0, 1), (1, 0, 0), (1, 0, 1), (0, 1, 0), (1, 1, 1),
)


def storage_nodes(path, cell):
    """The storage nodes of cell, each of which must be a net of its netlist."""
    if cell not in STORAGE:
        raise LatchError(f"no storage nodes known for {cell}")
    text = Path(path).read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b", text)
    if not body:
        raise LatchError(f"{path}: no .subckt {cell} closed by .ends")
    for node in STORAGE[cell]:
        if not re.search(rf"(?i)(?<![\w.]){re.escape(node)}(?![\w.])", body.group(0)):
            raise LatchError(f"{path}: {cell} has no net {node}, so its leakage states cannot be set")
    return STORAGE[cell]


def leakage_run(cell, corner, folder, path):
    """Supply power of each state at its operating point; Q is steered into the state by a nodeset."""
    vdd = spice.CORNERS[corner][1]
    lines = [f"* {cell} leakage per state", spice.header(corner).rstrip(), f".include {path}"]
    names = ports(path, cell)
    storage = storage_nodes(path, cell)
    for index, (data, pulse, stored) in enumerate(LEAKAGE_STATES):
        nodes = {"D": f"d{index}", "P": f"p{index}", "Q": f"q{index}", "VDD": f"vdd{index}", "VSS": "0"}
        lines.append(f"x{index} {' '.join(nodes[name] for name in names)} {cell}")
        lines.append(f"vdd{index} vdd{index} 0 {vdd}")
        lines.append(f"vd{index} d{index} 0 {data * vdd}")
        lines.append(f"vp{index} p{index} 0 {pulse * vdd}")
        settings = [f"v(q{index})={stored * vdd}"]
        settings += [f"v(x{index}.{node})={(1 - stored) * vdd}" for node in storage]
        lines.append(".nodeset " + " ".join(settings))
    probes = [f"q{index}" for index in range(len(LEAKAGE_STATES))]
    probes += [f"i{index}" for index in range(len(LEAKAGE_STATES))]
    lines += [".control", "set num_threads=1", "op"]
    for index in range(len(LEAKAGE_STATES)):
        lines.append(f"let q{index} = v(q{index})")
        lines.append(f"let i{index} = -i(vdd{index})")
    lines += ["print " + " ".join(probes), ".endc", ".end", ""]
    found = spice.run("\n".join(lines), folder, probes)
    states = []
    for index, (data, pulse, stored) in enumerate(LEAKAGE_STATES):
        final = found[f"q{index}"]
        if abs(final - stored * vdd) > 0.1 * vdd:
            raise LatchError(f"leakage state D={data} P={pulse} Q={stored}: Q settled at {final:.3f} V")
        current = found[f"i{index}"]
        if current <= 0:
            raise LatchError(f"leakage state D={data} P={pulse} Q={stored}: supply current {current:.3g} A")
        when = "&".join(("" if level else "!") + name for name, level in (("D", data), ("P", pulse), ("Q", stored)))
        states.append({"when": when, "value": vdd * current * 1e12})
    return states


# SETUP, HOLD AND PULSE WIDTH

def constraint_sources(vdd, name, data_slew, pulse_slew, value):
    """Sources of one trial, the time at which Q is read, and the level of D that Q may take.

    window_rise: with P high from the start, D rises value ns before the 50 % point of P's
    fall. The latch takes the rise at a large value (setup met) and keeps its 0 at a
    negative one (hold met), so one search gives both. mpw_1: P is a high pulse of value ns
    at its 50 % points and must write a 1 over a stored 0."""
    kind, edge = name.split("_")
    target = 1 if edge in ("rise", "1") else 0
    data_ramp, pulse_ramp = data_slew * RAMP, pulse_slew * RAMP
    if kind == "mpw":
        data = Ramp(vdd, 1 - target).to(target, 0.5)
        pulse = Ramp(vdd, 1).to(0, 0.3).peak(0.8, value, pulse_ramp)
        return {"D": data, "P": pulse}, 0.8 + pulse_ramp + value + READ_SETTLE, target
    if kind != "window":
        raise ValueError(f"no constraint trial {name}")
    fall_half = 0.6 + pulse_ramp / 2 + max(0.0, value) + data_ramp / 2
    data_half = fall_half - value
    pulse = Ramp(vdd, 1).to(0, fall_half - pulse_ramp / 2, pulse_ramp)
    data = Ramp(vdd, 1 - target).to(target, data_half - data_ramp / 2, data_ramp)
    read_at = max(fall_half + pulse_ramp / 2, data_half + data_ramp / 2) + READ_SETTLE
    return {"D": data, "P": pulse}, read_at, target


def outcome(target, final, swing, copies, vdd):
    """1 if Q and every storage node took the new level, 0 if they all kept the old one, else None.

    Each storage node holds the complement of Q. It may dip while P closes, as long as it returns,
    so only Q has a limit on its swing."""
    values = [final, swing, *copies]
    if not copies or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise LatchError(f"trial read without a level: Q {final}, swing {swing}, storage nodes {copies}")

    def settled(value, level):
        return abs(value - level * vdd) < SETTLED * vdd

    if settled(final, target) and all(settled(copy, 1 - target) for copy in copies):
        return 1
    if settled(final, 1 - target) and swing < GLITCH * vdd and all(settled(copy, target) for copy in copies):
        return 0
    return None


def constraint_trials(cell, corner, root, path):
    """A trial evaluator for grid_search that also keeps the outcome of every trial: 1 (Q and
    every storage node took the new level), 0 (all kept the old one) or None (between).

    The voter of tplat_1 hides one copy that missed, so every storage node is read, not Q alone."""
    vdd = spice.CORNERS[corner][1]
    names = ports(path, cell)
    storage = storage_nodes(path, cell)
    outcomes = {}
    counter = [0]

    def evaluate(trials):
        planned = []
        for (name, i, j), value in trials:
            if name.startswith("mpw"):
                sources, read_at, target = constraint_sources(vdd, name, EDGE_NS / RAMP, CONSTRAINT_SLEWS[i], value)
            else:
                sources, read_at, target = constraint_sources(vdd, name, CONSTRAINT_SLEWS[i], CONSTRAINT_SLEWS[j], value)
            planned.append((read_at, sources, target))

        # Short trials go into their own deck, so that they are not run for as long as the slowest.
        order = sorted(range(len(trials)), key=lambda index: planned[index][0])
        groups, group = [], []
        for index in order:
            if group and planned[index][0] > 1.5 * planned[group[0]][0]:
                groups.append(group)
                group = []
            group.append(index)
        groups.append(group)

        finals = {}
        for part, members in enumerate(groups):
            deck = Deck(cell, corner, names, f"{cell} setup, hold and pulse width trials")
            placed = {index: deck.instance(planned[index][1], {"Q": CONSTRAINT_LOAD}, storage) for index in members}
            stop = max(planned[index][0] for index in members) + 0.05
            probe = deck.run(stop, Path(root) / f"round{counter[0]:02d}.{part}", path, CONSTRAINT_STEP)
            for index in members:
                read_at = planned[index][0]
                output = probe.voltage("Q", placed[index])
                old = (1 - planned[index][2]) * vdd
                swing = max(abs(level - old) for moment, level in zip(probe.time, output)
                            if QUIET <= moment <= read_at)
                copies = [measure.value_at(probe.time, probe.internal(node, placed[index]), read_at)
                          for node in storage]
                finals[index] = (measure.value_at(probe.time, output, read_at), swing, copies)
        counter[0] += 1

        taken = []
        for index, (key, value) in enumerate(trials):
            found = outcome(planned[index][2], *finals[index], vdd)
            outcomes[key, value] = found
            taken.append(found == 1)
        return taken

    return evaluate, outcomes, counter


def hold_from(kept_leads, setup):
    """Hold from the leads at which the latch kept its level: the largest, negated, if it lies next to setup."""
    if not kept_leads:
        return None
    lead = max(kept_leads)
    if lead >= setup:
        raise LatchError(f"the latch kept its level at a lead of {lead} ns, past the setup of {setup} ns")
    return -lead if setup - lead <= 2 * STOP_NS else None


def constraints(cell, corner, root, path):
    """Setup, hold and least pulse width, in ns.

    Setup is the least lead of D over P's closing edge that Q and every storage node take.
    Hold is the least lag at which they all keep the old level: the largest lead at which
    the window search saw them keep it, negated, where that lead lies next to the setup
    point; a second search finds it where they were still between levels there. The pulse
    width is the least that writes both levels."""
    evaluate, outcomes, counter = constraint_trials(cell, corner, root, path)
    size = range(len(CONSTRAINT_SLEWS))
    keys = [(f"window_{edge}", i, j) for edge in ("rise", "fall") for i in size for j in size]
    keys += [("mpw", i, 0) for i in size]
    brackets = {key[0]: BRACKETS["setup"] if key[0].startswith("window") else BRACKETS["mpw"] for key in keys}
    found = grid_search(keys, both_levels(evaluate, outcomes), brackets, SPAN, guess=first_guess)
    result = {}
    unresolved = []
    for (name, i, j), value in found.items():
        if name == "mpw":
            result[name, i, j] = value
            continue
        edge = name.split("_")[1]
        result[f"setup_{edge}", i, j] = value
        kept = [lead for (key, lead), outcome in outcomes.items() if key == (name, i, j) and outcome == 0]
        hold = hold_from(kept, value)
        if hold is None:
            unresolved.append((name, i, j))
        else:
            result[f"hold_{edge}", i, j] = hold
    if unresolved:
        def kept_at(trials):
            evaluate([(key, -lag) for key, lag in trials])
            return [outcomes[key, -lag] == 0 for key, lag in trials]

        # Leads that the window search judged bound each hold search from the start
        judged = {key: {} for key in unresolved}
        for (key, lead), seen in outcomes.items():
            if key in judged:
                judged[key][-lead] = seen == 0

        def hold_guess(key, lags):
            """Setup of the key less the gap between setup and hold of a solved neighbour."""
            name, i, j = key
            edge = name.split("_")[1]
            for other in ((name, i - 1, j), (name, i, j - 1)):
                hold = lags.get(other, result.get((f"hold_{edge}", other[1], other[2])))
                if hold is not None:
                    return hold + found[other] - found[key], HOLD_SPAN
            return SPAN - found[key], SPAN

        lags = grid_search(unresolved, kept_at, BRACKETS["hold"], SPAN, guess=hold_guess, known=judged)
        for (name, i, j), lag in lags.items():
            result[f"hold_{name.split('_')[1]}", i, j] = lag
    return result, counter[0]


def first_guess(key, found):
    """Plane through three solved neighbours inside the grid, and a fixed first bracket for the
    first wave; None leaves the key to its one solved neighbour."""
    centre = plane_guess(key, found)
    if centre is not None:
        return centre, PLANE_SPAN
    if key[1] + key[2] == 0:
        return FIRST_GUESS
    return None


def both_levels(evaluate, outcomes):
    """Evaluator that runs a pulse width key ("mpw", i, 0) as a write of 0 and a write of 1, and
    passes it where both are written.

    A level that was written by a narrower pulse is not run again. Once one level fails where
    the other is written, only the failing one is simulated for the rest of that search."""
    def written_before(part, width):
        return any(seen == 1 and tried <= width for (key, tried), seen in outcomes.items() if key == part)

    def judge(trials):
        asked, plan = [], []
        for key, value in trials:
            if key[0] != "mpw":
                parts = [key]
            else:
                parts = [(f"mpw_{level}", key[1], key[2]) for level in (0, 1)]
                parts = [part for part in parts if not written_before(part, value)]
            plan.append(parts)
            asked += [(part, value) for part in parts]
        if asked:
            evaluate(asked)
        return [all(outcomes[part, value] == 1 for part in parts) for parts, (_, value) in zip(plan, trials)]

    return judge


# RECORD

def characterise(cell, corner, root, area, extracted=None):
    path = netlist(cell, extracted) if extracted else netlist(cell)
    root = Path(root)
    process, vdd, temp = spice.CORNERS[corner]
    leakage = leakage_run(cell, corner, root / "leakage", path)
    mean_leakage = sum(state["value"] for state in leakage) / len(leakage)
    runs = [write_run(cell, corner, root / f"write{i}", path, slew) for i, slew in enumerate(SLEWS)]
    loads = loads_of(cell)
    tables = write_tables(runs, vdd, mean_leakage, loads)
    passive, capacitance = idle_tables(idle_run(cell, corner, root / "idle", path), vdd, mean_leakage)
    found, rounds = constraints(cell, corner, root / "constraints", path)
    size = range(len(CONSTRAINT_SLEWS))

    def constraint_table(kind, edge):
        return [[found[f"{kind}_{edge}", i, j] for j in size] for i in size]

    record = {
        "cell": cell, "corner": corner, "process": process, "vdd": vdd, "temp": temp, "area": area,
        "latch": {"enable": "P", "data_in": "D"},
        "pins": [
            {"name": "D", "direction": "input",
             "rise_capacitance": capacitance["D"][0], "fall_capacitance": capacitance["D"][1]},
            {"name": "P", "direction": "input", "clock": True,
             "rise_capacitance": capacitance["P"][0], "fall_capacitance": capacitance["P"][1]},
            {"name": "Q", "direction": "output", "function": "IQ", "max_capacitance": max(loads)},
        ],
        "timing": [],
        "constraints": [],
        "internal_power": [],
        "leakage": leakage,
        "cell_leakage_power": mean_leakage,
        "search_rounds": rounds,
    }
    for related, timing_type, sense in (("P", "rising_edge", "non_unate"), ("D", "combinational", "positive_unate")):
        record["timing"].append({
            "pin": "Q", "related_pin": related, "timing_type": timing_type, "timing_sense": sense,
            "slews": list(SLEWS), "loads": list(loads),
            "cell_rise": tables[related, "rise", "delay"], "rise_transition": tables[related, "rise", "slew"],
            "cell_fall": tables[related, "fall", "delay"], "fall_transition": tables[related, "fall", "slew"],
        })
        record["internal_power"].append({
            "pin": "Q", "related_pin": related, "slews": list(SLEWS), "loads": list(loads),
            "rise_power": tables[related, "rise", "energy"], "fall_power": tables[related, "fall", "energy"],
        })
    for kind in ("setup", "hold"):
        record["constraints"].append({
            "pin": "D", "related_pin": "P", "timing_type": f"{kind}_falling",
            "slews": list(CONSTRAINT_SLEWS), "related_slews": list(CONSTRAINT_SLEWS),
            "rise_constraint": constraint_table(kind, "rise"), "fall_constraint": constraint_table(kind, "fall"),
        })
    record["constraints"].append({
        "pin": "P", "related_pin": "P", "timing_type": "min_pulse_width", "slews": list(CONSTRAINT_SLEWS),
        "rise_constraint": [found["mpw", i, 0] for i in size],
    })
    record["internal_power"].append({
        "pin": "P", "when": "D&Q | !D&!Q", "slews": list(SLEWS),
        "rise_power": passive["p_rise_idle"], "fall_power": passive["p_fall_idle"],
    })
    record["internal_power"].append({
        "pin": "D", "when": "!P", "slews": list(SLEWS),
        "rise_power": passive["d_rise_idle"], "fall_power": passive["d_fall_idle"],
    })
    return record
