from nipla.layout.draw import LEVEL, M2_WIDTH, Cell

# SIZES (um, nMOS and pMOS)
INPUT = (0.42, 0.64)
FINGER = (0.60, 0.98)
BUFFER = 3               # fingers of the clock and late buffers
NAND_UNITS = 5           # each unit holds two series pairs in the nMOS row
OUTPUT = 32              # fingers of the output inverter

# REPLICA SIZES (um)
WRITE = (0.60, 0.15)     # nMOS stack, supply side first
RESET = 0.30
KEEP = 0.15              # each pMOS of the keeper stack
FEEDBACK = (0.30, 0.42)
LOADS = ((0.60, 0.98), (0.53, 0.78))    # two fingers each, the first as wide as the clock buffer's
LANDING = 0.30           # Activ under a contact of a narrower device

SITES = 73
PITCH = 0.255            # gate to contacted column
BREAK = 0.51             # contacted column to the next block's first column
NARROW = 0.29            # gate to a column whose Activ is wider than its own (Gat.d at the step)
STEP = 0.08              # Activ step beside a contacted column
END = 0.15               # Activ past a contacted column
BAR = 0.30               # height of the poly bars in the middle band

# METAL2 HEIGHTS (centres)
BUFFER_N = 0.90          # clk_buf over the nMOS row of its buffer
CLOCK_BUFFER = 2.45      # clk_buf from its buffer to the NAND
PULSE_N = 0.90           # NAND output over the nMOS row
PULSE_P = 2.90           # NAND output over the pMOS row


def inverter(cell, supply, size, pad, straight=False):
    """Supply column, gate and output column, with one gate pad over the supply column."""
    gate, out = supply + PITCH, supply + 2 * PITCH
    cell.nmos(supply - END, out + END, size[0])
    cell.pmos(supply - END, out + END, size[1])
    cell.gate(gate, *size)
    for level in pad:
        cell.poly_pad(gate - 0.135, level)
    cell.supply(supply, *size)
    if straight:
        cell.strap(out, n=size[0], p=size[1])
    else:
        cell.strap(out, n=size[0], p=size[1], n_to="A", p_to="B")
    return gate, out


def fingers(cell, left, count, size, flipped=False, shared=False):
    """count gates between alternating supply and output columns from left, the output first when flipped.

    shared leaves the contacts of the first supply column to the block on the left."""
    columns = [left + 2 * PITCH * index for index in range(count + 1)]
    gates = [column + PITCH for column in columns[:-1]]
    supplies, outs = (columns[1::2], columns[0::2]) if flipped else (columns[0::2], columns[1::2])
    cell.nmos(left - END, columns[-1] + END, size[0])
    cell.pmos(left - END, columns[-1] + END, size[1])
    for gate in gates:
        cell.gate(gate, *size)
    for column in supplies[1:] if shared else supplies:
        cell.supply(column, *size)
    return gates, outs, columns[-1]


def nand(cell, supply, units):
    """Pulse NAND: in each unit the nMOS row runs VSS, late, middle, clock, out, clock, middle,
    late, VSS and the pMOS row puts every gate between VDD and out in parallel.

    The first supply column is the late buffer's."""
    size = FINGER
    width = 4 * 2 * PITCH
    last = supply + units * width
    cell.nmos(supply - END, last + END, size[0])
    cell.pmos(supply - END, last + END, size[1])
    late, clock, out_n, out_p = [], [], [], []
    for unit in range(units):
        left = supply + unit * width
        columns = [left + PITCH * step for step in range(9)]
        late += [columns[1], columns[7]]
        clock += [columns[3], columns[5]]
        if unit:
            cell.supply(columns[0], *size)
        cell.supply(columns[4], p=size[1])
        cell.strap(columns[4], n=size[0])
        out_n.append(columns[4])
        for column in (columns[2], columns[6]):
            cell.strap(column, p=size[1])
            out_p.append(column)
    cell.supply(last, *size)
    for gate in late + clock:
        cell.gate(gate, *size)
    for gate in late:
        cell.poly_pad(gate, "A")
    for gate in clock:
        cell.poly_pad(gate, "B")
    cell.line(min(late), max(late), "A")
    cell.line(min(clock), max(clock), "B")

    # OUTPUT ON METAL2
    half = M2_WIDTH / 2
    for column in out_n:
        cell.via(column, PULSE_N, m2="h")
    for column in out_p:
        cell.via(column, PULSE_P, m2="h")
    right = max(out_p)
    cell.m2(min(out_n) - 0.145, PULSE_N - half, right + half, PULSE_N + half)
    cell.m2(min(out_p) - 0.145, PULSE_P - half, right + 0.145, PULSE_P + half)
    cell.m2(right - half, PULSE_N - half, right + half, PULSE_P + half)
    return sorted(late), sorted(clock), right, last


def replica(cell, left):
    """Load gates, write stack, reset, keeper and feedback inverter from the clock buffer's last
    supply column at left; returns the CLK gate and the rep_b column."""
    loads = [left + PITCH, left + 3 * PITCH]
    supplies = [left + 2 * PITCH, left + 4 * PITCH]
    clock = left + 5 * PITCH
    reset_drain = clock + PITCH
    stack = reset_drain + NARROW
    store = stack + NARROW
    feedback = store + BREAK
    keep = feedback - NARROW
    wide, narrow = LOADS

    # ACTIV
    # The load fingers step at the supply columns, each step clear of both gates' rules.
    cell.nmos(left, supplies[0] + STEP, wide[0])
    cell.nmos(supplies[0] + STEP, supplies[1] - STEP, narrow[0])
    cell.nmos(supplies[1] - STEP, reset_drain + STEP, WRITE[0])
    cell.nmos(reset_drain + STEP, store, WRITE[1])
    cell.nmos(store - END, store + END, LANDING)
    cell.pmos(left, supplies[0] + STEP, wide[1])
    cell.pmos(supplies[0] + STEP, supplies[1] + STEP, narrow[1])
    cell.pmos(supplies[1] + STEP, reset_drain + END, RESET)
    cell.pmos(reset_drain + END, feedback - END, KEEP)

    # GATES
    for gate, size in zip(loads, LOADS):
        cell.gate(gate, *size)
    cell.gate(clock, WRITE[0], RESET)
    cell.gate(stack, n=WRITE[1], n_to=LEVEL["A"] + BAR / 2)
    cell.gate(stack, p=KEEP, p_from=LEVEL["B"] - BAR / 2)
    cell.gate(keep, p=KEEP, p_from=LEVEL["B"] - BAR / 2)

    # POLY BARS AND PADS
    cell.poly_bar(loads[0] - 0.065, loads[1] + 0.065, "M", height=BAR)
    cell.poly_pad(loads[1], "M")
    cell.poly_bar(clock - 0.065, stack + 0.065, "A", height=BAR)
    cell.poly_pad(clock, "A")
    cell.poly_bar(stack - 0.065, keep + 0.065, "B", height=BAR)
    cell.poly_pad(keep, "B")

    # DIFFUSION COLUMNS
    cell.supply(supplies[0], narrow[0], narrow[1])
    cell.supply(supplies[1], narrow[0], RESET)
    cell.strap(reset_drain, p=RESET, p_to="M")
    cell.strap(store, n=LANDING, n_to="M")
    feedback_gate, rep_b = inverter(cell, feedback, FEEDBACK, ("A",), straight=True)

    # REP AND REP_B ON METAL1
    cell.line(loads[1], store + 0.08, "M")
    cell.line(store - 0.08, feedback_gate - 0.135, "A")
    cell.line(keep, rep_b, "B")
    return clock, rep_b


def draw():
    cell = Cell("pl_pgen_1", SITES)
    half = M2_WIDTH / 2

    # INPUT INVERTER
    clock_gate, clock_b = inverter(cell, 0.27, INPUT, ("M",))
    clock_pad = clock_gate - 0.135

    # CLOCK BUFFER
    # Its output columns come first and reach only their own rows, so that clk_b crosses under
    # the first one on poly and CLK passes over the buffer on level M.
    gates, buffer_outs, buffer_end = fingers(cell, clock_b + BREAK, BUFFER, FINGER, flipped=True)
    entry = clock_b + PITCH
    for level in ("A", "B"):
        cell.line(clock_b, entry, level)
        cell.poly_pad(entry, level)
        cell.poly_bar(entry, gates[-1] + 0.065, level, height=BAR)
    for column in buffer_outs:
        cell.strap(column, n=FINGER[0])
        cell.strap(column, p=FINGER[1])
        cell.via(column, BUFFER_N, m2="h")
        cell.via(column, CLOCK_BUFFER, m2="h")
    cell.m2(buffer_outs[0] - 0.145, BUFFER_N - half, buffer_outs[-1] + 0.145, BUFFER_N + half)
    cell.m2(buffer_outs[-1] - half, BUFFER_N, buffer_outs[-1] + half, CLOCK_BUFFER)

    # REPLICA
    replica_clock, rep_b = replica(cell, buffer_end)

    # CLK on level M, then A
    cell.line(clock_pad, buffer_end + 0.08, "M")
    cell.box("Metal1", buffer_end - 0.08, LEVEL["A"] - 0.08, buffer_end + 0.08, LEVEL["M"] + 0.08)
    cell.line(buffer_end - 0.08, replica_clock, "A")

    # LATE BUFFER
    # rep_b lands on a pad between the replica and the buffer and runs under the first output on poly.
    # The pad stands 0.14 past rep_b for Gat.b to the feedback gate, with its Metal1 endcaps up and
    # down to keep M1.b to that output.
    gates, outs, late_end = fingers(cell, rep_b + BREAK, BUFFER, FINGER, flipped=True)
    entry = rep_b + 0.14
    cell.poly_pad(entry, "B", metal_width=0.16)
    cell.box("Metal1", entry - 0.08, LEVEL["B"] - 0.13, entry + 0.08, LEVEL["B"] + 0.13)
    cell.line(rep_b, entry, "B")
    cell.poly_bar(entry, gates[-1] + 0.065, "B", height=BAR)
    for column in outs:
        cell.strap(column, n=FINGER[0], p=FINGER[1])
    late_out = outs[0]

    # PULSE NAND
    late, clock, pulse, last = nand(cell, late_end, NAND_UNITS)
    cell.line(late_out, late[0], "A")
    cell.via(clock[0], LEVEL["B"])
    cell.m2(buffer_outs[0] - 0.145, CLOCK_BUFFER - half, clock[0] + half, CLOCK_BUFFER + half)
    cell.m2(clock[0] - half, LEVEL["B"], clock[0] + half, CLOCK_BUFFER)

    # OUTPUT STAGE
    gates, outs, _ = fingers(cell, last, OUTPUT, FINGER, shared=True)
    for column in outs:
        cell.strap(column, n=FINGER[0], p=FINGER[1])
    for level in ("A", "B"):
        cell.poly_bar(gates[0], gates[-1] + 0.065, level, height=BAR)
        cell.line(outs[0] - 0.08, outs[-1] + 0.08, level)
    # The pad keeps Gat.b to the NAND's last gate, and its landing is stretched down
    # for the Metal1 area rule, clear of the supply strap above.
    pad = last + 0.14
    cell.poly_pad(pad, "B", metal_width=0.21)
    cell.via(pad, LEVEL["B"], m2="h")
    cell.box("Metal1", pad - 0.105, LEVEL["B"] - 0.27, pad + 0.105, LEVEL["B"] + 0.16)
    cell.m2(pulse - half, LEVEL["B"] - half, pad + 0.145, LEVEL["B"] + half)

    # PINS
    pin = (0.13, LEVEL["M"] - 0.125, clock_b - 0.26, LEVEL["M"] + 0.125)
    cell.box("Metal1", *pin)
    cell.box("Metal1.pin", *pin)
    cell.label("Metal1.text", "CLK", clock_pad, LEVEL["M"])
    first, final = outs[0], outs[-1]
    cell.box("Metal1.pin", first - 0.08, LEVEL["A"] - 0.08, final + 0.08, LEVEL["A"] + 0.08)
    cell.label("Metal1.text", "P", first, LEVEL["A"])
    return cell
