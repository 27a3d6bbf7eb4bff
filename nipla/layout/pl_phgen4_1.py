from nipla.layout.draw import LEVEL, M2_WIDTH, N_TOP, P_BOTTOM, Cell
from nipla.layout.pl_pgen_1 import BAR, BREAK, END, NARROW, PITCH

# RETURN PADS (um)
GRID = 0.005
VIA2 = 0.19
PAD3 = (0.49, 0.31)      # M3.c1 endcaps left and right, M3.d area 0.152 um2

# SIZES (um, nMOS and pMOS finger widths)
FINGER = (0.60, 0.98)
EDGE = (0.30, 0.42)          # CLK edge inverters and the replica's feedback inverter
WRITE = (0.465, 0.98)        # replica write stack (three fingers a device, 1.395 um) and reset (two)
KEEP = 0.15
SENSE = (0.60, 0.88)
TAP = (0.42, 0.64)           # inverters that drive the long wires to the control logic
WEAK = 0.15                  # weak pull-downs, L = 2.00
WEAK_LENGTH = 2.00
LANDING = 0.30               # Activ under a contact of a narrower device
STEP_GATE = 0.31             # gate to gate over an uncontacted node

BUFFER = 5                   # nMOS fingers of the late buffer
BUFFER_P = 8                 # and its pMOS fingers
NAND_UNITS = 10
OUTPUT = 40
NOR_FINGERS = {2: 12, 3: 16}

# METAL2 TRACKS (centres)
# Long nets keep to T0, T2, T3 and T4; T1 and T6 join drains inside a block, T5 carries go.
# Of the control nets only ready and the tap outputs (wrote, busy, p4_copy) leave their phase block.
T0, T1, T2, T3, T4, T5, T6 = 0.51, 0.93, 1.34, 1.75, 2.16, 2.57, 2.98

HALF = M2_WIDTH / 2
STEP = 2 * PITCH             # column to column over one gate


# WIRING HELPERS

def track(cell, one, other, y):
    left, right = sorted((one, other))
    cell.m2(left - 0.145, y - HALF, right + 0.145, y + HALF)


def tap(cell, x, y, low, high):
    """Via1 on a column at height y, with its Metal1 stretched over low to high."""
    cell.via(x, y, m1="v" if low < y - 0.145 or high > y + 0.145 else "h", m2="h")
    cell.box("Metal1", x - 0.08, min(low, y), x + 0.08, max(high, y))


def contact_count(width):
    return max(1, int((max(width, LANDING) - 0.14 + 0.18) / 0.34 + 1e-6))


def n_span(width):
    """Metal1 span of the contacts in an nMOS column of the given width."""
    width = max(width, LANDING)
    bottom = N_TOP - width + 0.07
    return bottom - 0.05, bottom + contact_count(width) * 0.34 - 0.18 + 0.05


def p_span(width):
    width = max(width, LANDING)
    top = P_BOTTOM + width - 0.07
    return top - contact_count(width) * 0.34 + 0.18 - 0.05, top + 0.05


def n_tap(cell, x, width, y):
    """Drain contacts with a Via1 above them; the strap is widened for the Metal1 area rule."""
    low, high = cell.contacts(x, "n", max(width, LANDING))
    cell.via(x, y, m1="h", m2="h")
    top = max(high + 0.05, y + 0.105)
    cell.box("Metal1", x - 0.105, min(low - 0.05, top - 0.48), x + 0.105, top)


def p_tap(cell, x, width, y):
    low, high = cell.contacts(x, "p", max(width, LANDING))
    cell.via(x, y, m1="v", m2="h")
    cell.box("Metal1", x - 0.08, min(low - 0.05, y - 0.145), x + 0.08, high + 0.05)


def riser(cell, x, bottom, top, width=0.21):
    cell.box("Metal1", x - width / 2, bottom, x + width / 2, top)


def bar(cell, x, y):
    """Straight Metal1 bar with vias at every height in y."""
    riser(cell, x, min(y) - 0.145, max(y) + 0.145)
    for height in y:
        cell.via(x, height, m2="h")


# STRIPS

def strip(cell, left, count, size, n_gates, p_gates, pads):
    """count gates at STEP from the column at left; the gates in n_gates and p_gates cross the
    nMOS and pMOS rows, and pads gives each gate's pad level, or after a minus the level that its
    poly reaches without a pad.

    Returns the column and gate positions."""
    columns = [left + STEP * index for index in range(count + 1)]
    gates = [column + PITCH for column in columns[:-1]]
    for row, chosen in (("n", n_gates), ("p", p_gates)):
        runs = []
        for index in sorted(chosen):
            if runs and runs[-1][1] == index - 1:
                runs[-1][1] = index
            else:
                runs.append([index, index])
        for first, last in runs:
            draw = cell.nmos if row == "n" else cell.pmos
            draw(columns[first] - END, columns[last + 1] + END, size[0] if row == "n" else size[1])
    for index, x in enumerate(gates):
        level = pads.get(index, "")
        reach = level.lstrip("-")
        n = size[0] if index in n_gates else None
        p = size[1] if index in p_gates else None
        if n and p:
            cell.gate(x, n, p)
        elif n:
            cell.gate(x, n=n, n_to=LEVEL[reach] + 0.15 if reach else None)
        elif p:
            cell.gate(x, p=p, p_from=LEVEL[reach] - 0.15 if reach else None)
        if level and level == reach:
            cell.poly_pad(x, level)
    return columns, gates


def contacted(index, chosen):
    return index in chosen or index - 1 in chosen


# WEAK PULL-DOWN

def weak(cell, left):
    """VSS column at left, a 2 um gate tied to VDD, and the drain column; returns the drain."""
    drain = left + 2 * 0.225 + WEAK_LENGTH
    gate = left + 0.225
    cell.nmos(left - END, drain + END, WEAK)
    for x in (left, drain):
        cell.nmos(x - END, x + END, LANDING)
    cell.box("GatPoly", gate, N_TOP - WEAK - 0.18, gate + WEAK_LENGTH, 2.40)
    tie = gate + WEAK_LENGTH / 2
    cell.contact(tie, 2.25)
    cell.box("Metal1", tie - 0.08, 2.12, tie + 0.08, 3.78)
    cell.supply(left, n=LANDING)
    return drain


# START GATES

def nor_block(cell, left, count, pad, n_count, nets, p_levels):
    """count pMOS fingers of one input between alternating columns nets[0], nets[1], ...;
    the first n_count gates also carry an nMOS finger between go and VSS.

    Returns columns, gates and the nMOS drain columns."""
    n_gates = set(range(n_count))
    columns, gates = strip(cell, left, count, FINGER, n_gates, set(range(count)),
                           {index: pad for index in range(count)})
    drains = []
    for index, x in enumerate(columns):
        net = nets[index % 2]
        if net == "VDD":
            cell.supply(x, p=FINGER[1])
        elif p_levels.get(net) == "B":
            cell.strap(x, p=FINGER[1], p_to="B")
        else:
            p_tap(cell, x, FINGER[1], p_levels[net])
        if contacted(index, n_gates):
            if index % 2 == 0:
                n_tap(cell, x, FINGER[0], T1)
                drains.append(x)
            else:
                cell.supply(x, n=FINGER[0])
    cell.line(gates[0], gates[-1], pad)
    return columns, gates, drains


def nor2(cell, left, fingers, taps=(T1, T5, T6)):
    """Weak pull-down, the P fingers (VDD side) and the R fingers (go side) of one start gate.

    Returns the R pin box and the go bar."""
    drain = weak(cell, left)
    cell.strap(drain, n=LANDING, n_to="A")
    cell.via(drain, T1, m1="h", m2="h")
    pin = (drain - 0.8, T1 - HALF, drain + 0.145, T1 + HALF)
    cell.m2(*pin)
    first = drain + BREAK
    p_columns, p_gates, p_drains = nor_block(cell, first, fingers, "M", 3, ("m", "VDD"), {"m": "B"})
    r_left = p_columns[-1]
    r_columns, r_gates, r_drains = nor_block(cell, r_left, fingers, "A", 1, ("m", "go"), {"m": "B", "go": T6})
    go = r_columns[-1] + BREAK
    bar(cell, go, taps)
    cell.line(drain, r_gates[-1], "A")
    cell.line(p_columns[0] - 0.08, r_columns[-1] + 0.08, "B")
    drains = p_drains + r_drains
    track(cell, drains[0], go, T1)
    track(cell, r_columns[1], go, T6)
    return {"R": pin, "P": p_gates[0], "go": go, "end": go}


def nor3(cell, left, fingers):
    """ask_b fingers, p4_copy fingers, the R4 pull-down, R4 fingers and the go bar."""
    a_columns, a_gates, a_drains = nor_block(cell, left, fingers, "M", 3, ("a", "VDD"), {"a": T6})
    p_columns, p_gates, p_drains = nor_block(cell, a_columns[-1], fingers, "M", 3, ("a", "m"), {"a": T6, "m": T5})
    drain = weak(cell, p_columns[-1] + BREAK)
    r_columns, r_gates, r_drains = nor_block(cell, drain + BREAK, fingers, "A", 1, ("m", "go"), {"m": T5, "go": T6})
    go = r_columns[-1] + BREAK
    bar(cell, go, (T1, T5, T6))
    cell.line(drain, r_gates[-1], "A")
    drains = a_drains + p_drains + r_drains
    track(cell, drains[0], go, T1)
    track(cell, a_columns[0], p_columns[-1], T6)
    track(cell, p_columns[1], r_columns[-1], T5)
    track(cell, r_columns[1], go, T6)

    # R4 rises to a Metal2 pin over the pull-down, where T6 is free
    cell.strap(drain, n=LANDING, n_to="A")
    riser(cell, drain, LEVEL["A"], T6, width=0.16)
    cell.via(drain, T6, m2="h")
    pin = (drain - 0.8, T6 - HALF, drain + 0.145, T6 + HALF)
    cell.m2(*pin)

    # ask_b and p4_copy land on their gate lines from T3
    ask = a_columns[0]
    cell.line(ask, a_gates[0], "M")
    cell.via(ask, T3, m1="h", m2="h")
    copy = p_columns[len(p_columns) // 2]
    cell.via(copy, T3, m1="h", m2="h")
    cell.box("Metal1", copy - 0.145, LEVEL["M"] - 0.08, copy + 0.145, T3 + 0.105)
    return {"R": pin, "ask": ask, "copy": copy, "go": go, "end": go}


# REPLICA, SENSE INVERTER AND LATE BUFFER

def replica(cell, left):
    """Write stack, reset, keeper and feedback inverter from the first rep column at left,
    then the sense inverter and the late buffer. Returns the columns that other blocks use."""
    # write stack: rep, rd, VSS, rd, rep, rd, VSS in the nMOS row, the reset fingers over gates 3 and 4
    columns, gates = strip(cell, left, 6, WRITE, set(range(6)), {3, 4}, {0: "B", 1: "-B", 2: "-B", 5: "-B"})
    rep = columns[4]
    cell.strap(columns[0], n=WRITE[0], n_to="M")
    for x in (columns[1], columns[3], columns[5]):
        n_tap(cell, x, WRITE[0], T1)
    track(cell, columns[1], columns[5], T1)
    cell.supply(columns[2], n=WRITE[0])
    cell.supply(columns[6], n=WRITE[0])
    cell.supply(columns[3], p=WRITE[1])
    cell.supply(columns[5], p=WRITE[1])
    cell.strap(rep, n=WRITE[0], p=WRITE[1])
    cell.poly_bar(gates[0] - 0.065, gates[5] + 0.065, "B", height=BAR)
    riser(cell, gates[0], LEVEL["B"], T5, width=0.16)
    cell.via(gates[0], T5, m1="h", m2="h")

    # keeper, from a rep landing over the last VSS column
    keep_rep = columns[6]
    keep = (keep_rep + NARROW, keep_rep + NARROW + STEP_GATE)
    supply = keep[1] + NARROW
    cell.pmos(keep_rep - END, keep_rep + END, LANDING)
    cell.pmos(keep_rep, supply, KEEP)
    cell.strap(keep_rep, p=LANDING, p_to="M")
    for x in keep:
        cell.gate(x, p=KEEP, p_from=LEVEL["B"] - BAR / 2)
    cell.poly_bar(keep[0] - 0.065, keep[1] + 0.065, "B", height=BAR)
    entry = (keep[0] + keep[1]) / 2
    cell.poly_pad(entry, "B")

    # feedback inverter
    feedback = supply + PITCH
    rep_b = feedback + PITCH
    cell.nmos(supply - END, rep_b + END, EDGE[0])
    cell.pmos(supply - END, rep_b + END, EDGE[1])
    cell.gate(feedback, *EDGE)
    cell.supply(supply, *EDGE)
    cell.strap(rep_b, n=EDGE[0], p=EDGE[1])
    cell.poly_pad(feedback - 0.135, "M")
    cell.line(columns[0], feedback - 0.135, "M")
    cell.line(entry, rep_b, "B")

    # sense inverter, three nMOS and two pMOS fingers
    sense = rep_b + BREAK
    sense_columns, sense_gates = strip(cell, sense, 3, SENSE, {0, 1, 2}, {0, 1}, {2: "-M"})
    late = sense_columns[1]
    cell.supply(sense_columns[0], *SENSE)
    cell.supply(sense_columns[2], *SENSE)
    cell.strap(late, n=SENSE[0], p=SENSE[1])
    cell.strap(sense_columns[3], n=SENSE[0], n_to="A")
    cell.line(late, sense_columns[3], "A")
    cell.poly_bar(feedback - 0.065, sense_gates[2] + 0.065, "M", height=BAR)

    # late buffer, outputs first; the pMOS row carries three more fingers
    entry = sense_columns[3] + 0.14
    cell.poly_pad(entry, "B", metal_width=0.16)
    cell.box("Metal1", entry - 0.08, LEVEL["B"] - 0.13, entry + 0.08, LEVEL["B"] + 0.13)
    cell.line(late, entry, "B")
    buffer = sense_columns[3] + BREAK
    buffer_columns, buffer_gates = strip(cell, buffer, BUFFER_P, FINGER, set(range(BUFFER)), set(range(BUFFER_P)),
                                         {index: "-B" for index in range(BUFFER, BUFFER_P)})
    cell.poly_bar(entry, buffer_gates[-1] + 0.065, "B", height=BAR)
    outs = buffer_columns[0::2]
    for index, x in enumerate(buffer_columns):
        n = FINGER[0] if contacted(index, set(range(BUFFER))) else None
        if index % 2:
            cell.supply(x, n, FINGER[1])
        elif n:
            cell.strap(x, n=n, p=FINGER[1])
        else:
            cell.strap(x, p=FINGER[1], p_to="M")
    return {"late": late, "late_b": outs, "end": buffer_columns[-1]}


# PULSE NAND

def nand(cell, left, go_track_from):
    """Ten units of VSS, late_b, middle, go, out, go, middle, late_b, VSS in the nMOS row; the pMOS row
    holds fifteen late_b fingers and one go finger."""
    count = 4 * NAND_UNITS
    p_gates = set()
    for unit in range(NAND_UNITS):
        if unit % 2:
            p_gates.add(4 * unit)
        p_gates.add(4 * unit + 3)
    p_gates.add(4 * (NAND_UNITS - 1) + 2)
    pads = {}
    for index in range(count):
        pads[index] = "M" if index % 4 in (0, 3) else "B"
    columns, gates = strip(cell, left, count, FINGER, set(range(count)), p_gates, pads)
    outs_n, outs_p = [], []
    for index, x in enumerate(columns):
        kind = index % 4
        if kind == 0:
            cell.supply(x, n=FINGER[0])
        elif kind == 2:
            n_tap(cell, x, FINGER[0], T1)
            outs_n.append(x)
        else:
            cell.strap(x, n=FINGER[0], n_to="A")
        if contacted(index, p_gates):
            if kind in (0, 2):
                cell.supply(x, p=FINGER[1])
            else:
                p_tap(cell, x, FINGER[1], T6)
                outs_p.append(x)
    for unit in range(NAND_UNITS):
        cell.line(columns[4 * unit + 1], columns[4 * unit + 3], "A")
    late = [gates[index] for index in range(count) if index % 4 in (0, 3)]
    go = [gates[index] for index in range(count) if index % 4 in (1, 2)]
    cell.line(late[0], late[-1], "M")
    cell.line(go[0], go[-1], "B")

    # go from its Metal2 track down to the first go pad
    riser(cell, go[0], LEVEL["B"], T5, width=0.16)
    cell.via(go[0], T5, m1="h", m2="h")
    track(cell, go_track_from, go[0], T5)

    # pulse_b
    join = columns[-1] + BREAK
    bar(cell, join, (T1, T6))
    track(cell, outs_n[0], join, T1)
    track(cell, outs_p[0], join, T6)
    return {"join": join}


# OUTPUT INVERTER

def output(cell, join, copies=0):
    """Output inverter. An odd number of copies puts that many fingers of a second inverter
    ahead of it on the same poly bars, with their outputs on T3."""
    left = join + BREAK + (BREAK if copies else 0)
    count = OUTPUT + copies
    columns, gates = strip(cell, left, count, FINGER, set(range(count)), set(range(count)), {})
    main = columns[copies:]
    outs = main[1::2]
    copy_outs = columns[0:copies:2]
    for x in main[0::2] + columns[1:copies:2]:
        cell.supply(x, *FINGER)
    for x in outs + copy_outs:
        cell.strap(x, n=FINGER[0], p=FINGER[1])
    for x in copy_outs:
        cell.via(x, T3, m2="h")
    for level in ("A", "B"):
        cell.poly_bar(gates[0], gates[-1] + 0.065, level, height=BAR)
    for level in ("A", "M", "B"):
        cell.line(outs[0] - 0.08, outs[-1] + 0.08, level)
    pad = left - 0.45 if copies else left + 0.14
    cell.poly_pad(pad, "B", metal_width=0.16)
    cell.poly_bar(pad, gates[0], "B", height=BAR)
    cell.box("Metal1", pad - 0.08, LEVEL["B"] - 0.13, pad + 0.08, LEVEL["B"] + 0.13)
    cell.line(join, pad, "B")
    return {"outs": outs, "copies": copy_outs, "end": columns[-1]}


# CONTROL: CLK EDGE, REQUEST LATCH AND ASK GATE

def side_pad(cell, gate, x, level):
    """Gate pad at x beside its gate, reached by a poly bar at the pad's level."""
    left, right = sorted((gate, x))
    cell.poly_bar(left - 0.065, right + 0.065, level, height=BAR)
    cell.poly_pad(x, level)


def inverter(cell, supply, size, pad=True):
    """Inverter with its pad at level M over the supply column; returns the pad and the output."""
    gate, out = supply + PITCH, supply + STEP
    cell.nmos(supply - END, out + END, size[0])
    cell.pmos(supply - END, out + END, size[1])
    cell.gate(gate, *size)
    if pad:
        cell.poly_pad(gate - 0.135, "M")
    cell.supply(supply, *size)
    cell.strap(out, n=size[0], p=size[1])
    return gate - 0.135, out


def control(cell, left):
    at = {}

    # CLK EDGE
    first = left + 0.45
    _, out = inverter(cell, first, EDGE, pad=False)
    side_pad(cell, first + PITCH, left, "B")
    riser(cell, left, LEVEL["B"], T5)
    cell.via(left, T5, m1="h", m2="h")
    for _ in range(2):
        pad, next_out = inverter(cell, out + BREAK, EDGE)
        cell.line(out, pad, "M")
        out = next_out
    tap(cell, out, T6, P_BOTTOM + EDGE[1] - 0.2, T6)
    clock_delayed = out

    # REQUEST STACK: VSS, clk_d, req_m, CLK, req_b, CLK, req_m, clk_d, VSS
    # No pMOS stands over the stack, so both gate pairs are joined by poly bars in the pMOS band.
    columns, gates = strip(cell, out + BREAK, 4, (0.42, 0.42), {0, 1, 2, 3}, set(), {})
    for x in (columns[0], columns[4]):
        cell.supply(x, n=0.42)
    for x in (columns[1], columns[3]):
        n_tap(cell, x, 0.42, T1)
    track(cell, columns[1], columns[3], T1)
    cell.strap(columns[2], n=0.42, n_to="M")
    clock, delayed = 2.50, 3.00
    for x, top in ((gates[0], delayed), (gates[1], clock), (gates[2], clock), (gates[3], delayed)):
        cell.box("GatPoly", x - 0.065, N_TOP, x + 0.065, top + 0.15)
    for x, y, other in ((columns[2], clock, gates[1]), (columns[1], delayed, gates[0])):
        far = gates[2] if other == gates[1] else gates[3]
        cell.box("GatPoly", other - 0.065, y - 0.15, far + 0.065, y + 0.15)
        cell.contact(x, y)
        cell.centred("Metal1", x, y, 0.32, 0.31)
    cell.via(columns[2], T5, m1="h", m2="h")
    cell.via(columns[1], T6, m1="h", m2="h")
    track(cell, clock_delayed, columns[1], T6)
    at["clk_pin"] = (left - 0.145, T5 - HALF, columns[2] + 0.145, T5 + HALF)
    cell.m2(*at["clk_pin"])
    request = columns[2]

    # MPQ1 AND THE KEEPER
    supply = columns[4] + BREAK
    keep = supply + STEP
    cell.pmos(supply - END, keep + END, 0.84)
    cell.gate(supply + PITCH, p=0.84, p_from=LEVEL["B"] - BAR / 2)
    cell.supply(supply, p=0.84)
    side_pad(cell, supply + PITCH, supply - 0.36, "B")
    cell.via(supply - 0.36, T4, m1="h", m2="h")
    at["late_b1"] = supply - 0.36
    long_gate = keep + 0.225 + 0.25
    short_gate = long_gate + 0.25 + 0.18 + 0.065
    end = short_gate + NARROW
    cell.nmos(keep - END, keep + END, LANDING)
    cell.nmos(keep, end, KEEP)
    cell.nmos(end - END, end + END, LANDING)
    cell.pmos(keep, end, KEEP)
    cell.pmos(end - END, end + END, LANDING)
    bottom, top = N_TOP - KEEP - 0.18, P_BOTTOM + KEEP + 0.18
    cell.box("GatPoly", long_gate - 0.25, bottom, long_gate + 0.25, top)
    cell.gate(short_gate, KEEP, KEEP)
    cell.poly_bar(long_gate, short_gate + 0.065, "B", height=BAR)
    hold = round((long_gate + short_gate) / 2 / 0.005) * 0.005
    cell.poly_pad(hold, "B")
    cell.contacts(keep, "n", LANDING)
    cell.contacts(keep, "p", 0.84)
    low, _ = n_span(LANDING)
    _, high = p_span(0.84)
    cell.box("Metal1", keep - 0.08, low, keep + 0.08, high)
    cell.line(request, keep, "M")
    cell.supply(end, LANDING, LANDING)

    # MOS CAPACITOR ON req_b
    cap_left = end + 0.225
    cap_right = cap_left + 0.50 + 0.225
    cell.pmos(end - END, cap_right + END, 0.50)
    cell.box("GatPoly", cap_left, LEVEL["M"] - 0.15, cap_left + 0.50, P_BOTTOM + 0.50 + 0.18)
    cell.contact(cap_left + 0.25, LEVEL["M"])
    cell.centred("Metal1", cap_left + 0.25, LEVEL["M"], 0.26, 0.16)

    # req INVERTER: one nMOS finger, two pMOS fingers
    inverter_columns, inverter_gates = strip(cell, cap_right, 2, FINGER, {0}, {0, 1}, {1: "-B"})
    cell.supply(cap_right, FINGER[0], FINGER[1])
    req = inverter_columns[1]
    cell.strap(req, n=FINGER[0], p=FINGER[1])
    cell.poly_pad(inverter_gates[0] - 0.135, "M")
    cell.line(keep, inverter_gates[0] - 0.135, "M")
    cell.poly_bar(inverter_gates[0] - 0.065, inverter_gates[1] + 0.065, "B", height=BAR)
    ask_left = inverter_columns[2]

    # ASK STACK: ready fingers, req fingers, wrote4 fingers
    ready_columns, ready_gates = strip(cell, ask_left, 4, FINGER, set(range(4)), {0}, {index: "A" for index in range(4)})
    cell.supply(ask_left, FINGER[0], FINGER[1])
    for x in ready_columns[2::2]:
        cell.supply(x, n=FINGER[0])
    for x in (ready_columns[1], ready_columns[3]):
        n_tap(cell, x, FINGER[0], T1)
    p_tap(cell, ready_columns[1], FINGER[1], T6)
    for x in ready_gates:
        cell.via(x, T2, m1="h", m2="h")
    cell.line(ready_gates[0], ready_gates[-1], "A")
    at["ready"] = ready_gates[0]

    req_left = ready_columns[-1] + BREAK
    req_columns, req_gates = strip(cell, req_left, 4, FINGER, set(range(4)), {0}, {index: "B" for index in range(4)})
    for x in req_columns[0::2]:
        cell.strap(x, n=FINGER[0], n_to="A")
    n_tap(cell, req_columns[0], FINGER[0], T1)
    for x in (req_columns[1], req_columns[3]):
        n_tap(cell, x, FINGER[0], T1)
    p_tap(cell, req_columns[0], FINGER[1], T6)
    cell.supply(req_columns[1], p=FINGER[1])
    cell.line(req_columns[0], req_columns[4], "A")
    cell.line(hold, req_gates[-1], "B")
    track(cell, ready_columns[1], req_columns[0], T1)

    wrote_left = req_columns[-1] + BREAK
    wrote_columns, wrote_gates = strip(cell, wrote_left, 2, FINGER, {0, 1}, {0}, {1: "-A"})
    for x in (wrote_columns[0], wrote_columns[2]):
        n_tap(cell, x, FINGER[0], T1)
    cell.supply(wrote_columns[0], p=FINGER[1])
    ask = wrote_columns[1]
    cell.strap(ask, n=FINGER[0], p=FINGER[1])
    bar(cell, ask, (T3, T6))
    track(cell, req_columns[1], wrote_columns[2], T1)
    track(cell, ready_columns[1], ask, T6)
    wrote = wrote_columns[2] + 0.45
    side_pad(cell, wrote_gates[0], wrote, "A")
    riser(cell, wrote, T0 - 0.105, LEVEL["A"])
    cell.via(wrote, T0, m1="h", m2="h")
    at["wrote4"] = wrote
    at["ask"] = ask
    at["end"] = wrote_columns[2] + 1.02
    return at


# TAPS

def busy_tap(cell, go):
    """Inverter of go beside its go bar; returns the output column."""
    pad, out = inverter(cell, go + BREAK, TAP)
    cell.line(go, pad, "M")
    return out


def wrote_tap(cell, body, size, height):
    """Inverter of late_b after the late buffer, its output on a via at height.

    Returns the output column and the first column of the NAND."""
    last = body["end"]
    pad, out = inverter(cell, last + BREAK, size)
    cell.line(body["late_b"][0], pad, "M")
    cell.via(out, height, m1="h", m2="h")

    # late_b crosses the tap on T6 and drops to the NAND's late line over its first column
    first = out + BREAK
    cell.via(last, T6, m2="h")
    riser(cell, first, LEVEL["M"] - 0.08, T6, width=0.16)
    cell.via(first, T6, m2="h")
    track(cell, last, first, T6)
    cell.line(first, first + PITCH, "M")
    return out, first


# READY

def ready_block(cell, go):
    """busy3 tap, the NAND ya and the NOR3 ready, from the go bar of phase 3."""
    at = {}

    # busy3 leaves on T1 for the NOR3
    busy = busy_tap(cell, go)
    cell.via(busy, T1, m2="h")

    # ya = NAND of wrote2 (next to ya) and wrote3
    wrote2 = busy + 0.60
    a_left = wrote2 + 0.45
    a_columns, a_gates = strip(cell, a_left, 2, (0.42, 0.30), {0, 1}, {0, 1}, {})
    cell.strap(a_columns[0], n=0.42, n_to="M")
    cell.supply(a_columns[0], p=0.30)
    cell.strap(a_columns[1], p=0.30, p_to="M")
    cell.supply(a_columns[2], 0.42, 0.30)
    wrote3 = a_columns[2] + 0.45
    for gate, x in ((a_gates[0], wrote2), (a_gates[1], wrote3)):
        side_pad(cell, gate, x, "B")
        cell.via(x, T4, m1="h", m2="h")
    at["wrote2"], at["wrote3"] = wrote2, wrote3

    # ready = NOR3 of ya, busy3 and busy4
    # The pMOS row is VDD, m, VDD for ya, then n, m, n, ready, n for busy3 and busy4:
    # m joins on level B, n on T6, and ready on level A and T2.
    size = (0.42, 0.63)
    first = wrote3 + 0.60
    y_columns, y_gates = strip(cell, first, 2, size, {0}, {0, 1}, {1: "-M"})
    cell.supply(y_columns[0], *size)
    cell.strap(y_columns[1], n=size[0], n_to="A")
    cell.via(y_columns[1], T2, m2="h")
    cell.strap(y_columns[1], p=size[1], p_to="B")
    cell.supply(y_columns[2], p=size[1])
    side_pad(cell, y_gates[1], y_columns[0], "M")
    cell.line(a_columns[0], y_columns[0], "M")

    columns, gates = strip(cell, y_columns[2] + 0.85, 4, size, {1, 2}, {0, 1, 2, 3}, {0: "-A", 3: "-A"})
    for x in columns[0::2]:
        p_tap(cell, x, size[1], T6)
        riser(cell, x, P_BOTTOM + 0.20, T6, width=0.16)    # M1.d over a single contact
    track(cell, columns[0], columns[4], T6)
    cell.strap(columns[1], n=size[0], n_to="A")
    cell.strap(columns[1], p=size[1], p_to="B")
    cell.supply(columns[2], n=size[0])
    cell.strap(columns[3], n=size[0], p=size[1])
    cell.line(y_columns[1], columns[1], "B")
    cell.line(columns[1], columns[3], "A")
    cell.via(columns[1], T2, m2="h")
    at["ready"] = columns[1]

    # busy3 rises from T1 to a pad in the gap; busy4 lands from T2 on a pad past the end
    busy3 = columns[0] - 0.45
    side_pad(cell, gates[1], busy3, "A")
    riser(cell, busy3, T1 - 0.105, LEVEL["A"])
    cell.via(busy3, T1, m1="h", m2="h")
    track(cell, busy, busy3, T1)
    busy4 = columns[4] + 0.45
    side_pad(cell, gates[2], busy4, "A")
    cell.via(busy4, T2, m1="h", m2="h")
    cell.centred("Metal1", busy4, LEVEL["A"], 0.30, 0.32)
    at["busy4"] = busy4
    at["end"] = busy4 + 0.57
    return at


# ONE PHASE

def phase(cell, left, index):
    """Start gate, replica, sense inverter, late buffer, pulse NAND and output inverter of one phase,
    with the taps of phases 2 to 4; the ready gates sit between the start gate and the replica of phase 3."""
    if index == 1:
        start = nor3(cell, left, NOR_FINGERS[3])
    else:
        start = nor2(cell, left, NOR_FINGERS[2])
    if index > 1:
        cell.line(left - BREAK - STEP, start["P"], "M")
    body_left = start["go"] + BREAK
    ready = busy = None
    if index == 3:
        ready = ready_block(cell, start["go"])
        body_left = ready["end"]
    if index == 4:
        busy = busy_tap(cell, start["go"])
        cell.via(busy, T2, m2="h")
        body_left = busy + BREAK
    body = replica(cell, body_left)
    wrote = None
    nand_left = body["end"] + BREAK
    if index == 1:
        cell.line(body["late_b"][0], nand_left + PITCH, "M")
    else:
        wrote, nand_left = wrote_tap(cell, body, FINGER if index == 4 else TAP, T0 if index == 4 else T4)
    pulse = nand(cell, nand_left, start["go"])
    out = output(cell, pulse["join"], 3 if index == 4 else 0)
    return {"start": start, "body": body, "out": out, "ready": ready, "busy": busy, "wrote": wrote,
            "end": out["end"]}


def layout(cell):
    at = control(cell, 0.27)
    x = at["end"]
    phases = {}
    for index in (1, 2, 3, 4):
        phases[index] = phase(cell, x, index)
        x = phases[index]["end"] + BREAK
    ready = phases[3]["ready"]

    # LONG NETS ON METAL2
    cell.via(phases[1]["body"]["late_b"][0], T4, m2="h")
    track(cell, at["late_b1"], phases[1]["body"]["late_b"][0], T4)
    for index, height, end in ((2, T4, ready["wrote2"]), (3, T4, ready["wrote3"]), (4, T0, at["wrote4"])):
        track(cell, end, phases[index]["wrote"], height)
    track(cell, ready["busy4"], phases[4]["busy"], T2)
    track(cell, at["ready"], ready["ready"], T2)
    track(cell, at["ask"], phases[1]["start"]["ask"], T3)
    track(cell, phases[1]["start"]["copy"], phases[4]["out"]["copies"][-1], T3)

    # PINS
    cell.box("Metal2.pin", *at["clk_pin"])
    box = at["clk_pin"]
    cell.label("Metal2.text", "CLK", (box[0] + box[2]) / 2, T5)
    for index in (1, 2, 3, 4):
        outs = phases[index]["out"]["outs"]
        left, right = outs[0] - 0.08, outs[-1] + 0.08
        for level in ("A", "M", "B"):
            cell.box("Metal1.pin", left, LEVEL[level] - 0.08, right, LEVEL[level] + 0.08)
        low, _ = n_span(FINGER[0])
        _, high = p_span(FINGER[1])
        for out in outs:
            cell.box("Metal1.pin", out - 0.08, low, out + 0.08, high)
        cell.label("Metal1.text", f"P{index}", (left + right) / 2, LEVEL["M"])
        box = phases[index % 4 + 1]["start"]["R"]
        cell.box("Metal2.pin", *box)
        cell.label("Metal2.text", f"R{index}", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        return_pad(cell, f"R{index}", box)
    return x


def return_pad(cell, net, box):
    """Via2 and Metal3 pad on an R stub. The router found no legal access to the Metal2 stubs
    between the cell's Metal2 tracks, so each R pin is also a Metal3 pad."""
    x = round((box[0] + box[2]) / 2 / GRID) * GRID
    y = round((box[1] + box[3]) / 2 / GRID) * GRID
    cell.centred("Via2", x, y, VIA2, VIA2)
    pad = (x - PAD3[0] / 2, y - PAD3[1] / 2, x + PAD3[0] / 2, y + PAD3[1] / 2)
    cell.box("Metal3", *pad)
    cell.box("Metal3.pin", *pad)
    cell.label("Metal3.text", net, x, y)


def draw():
    end = layout(Cell("pl_phgen4_1", 1000))
    sites = int((end - BREAK + 0.27) / 0.48 + 0.999)
    cell = Cell("pl_phgen4_1", sites)
    layout(cell)
    return cell
