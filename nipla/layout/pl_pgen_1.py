from nipla.layout.draw import LEVEL, M2_WIDTH, Cell

# SIZES (um, nMOS and pMOS)
INPUT = (0.42, 0.64)
CHAIN = (0.30, 0.42)
FINGER = (0.60, 0.98)
STAGES = 5               # delay chain, odd, so that the late copy is inverted
BUFFER = 3               # fingers of each NAND input buffer
NAND_UNITS = 3           # each unit holds two series pairs in the nMOS row
OUTPUT = 20              # fingers of the output inverter

SITES = 58
PITCH = 0.255            # gate to contacted column
BREAK = 0.51             # strap to the next block's supply column

# METAL2 HEIGHTS (centres)
CLOCK_BUFFER = 2.45      # clk_buf from its buffer to the NAND
PULSE_N = 0.90           # NAND output over the nMOS row
PULSE_P = 2.90           # NAND output over the pMOS row


def inverter(cell, supply, size, pad, straight=False):
    """Supply column, gate and output column, with one gate pad over the supply column."""
    gate, out = supply + PITCH, supply + 2 * PITCH
    cell.nmos(supply - 0.15, out + 0.15, size[0])
    cell.pmos(supply - 0.15, out + 0.15, size[1])
    cell.gate(gate, *size)
    for level in pad:
        cell.poly_pad(gate - 0.135, level)
    cell.supply(supply, *size)
    if straight:
        cell.strap(out, n=size[0], p=size[1])
    else:
        cell.strap(out, n=size[0], p=size[1], n_to="A", p_to="B")
    return gate, out


def fingers(cell, supply, count, size, straight=False, pads=("A", "B")):
    """count gates between alternating supply and output columns, joined by poly bars."""
    gates = [supply + PITCH * (2 * index + 1) for index in range(count)]
    supplies = [supply + 2 * PITCH * index for index in range(0, count + 1, 2)]
    outs = [supply + 2 * PITCH * index for index in range(1, count + 1, 2)]
    last = supply + 2 * PITCH * count
    cell.nmos(supply - 0.15, last + 0.15, size[0])
    cell.pmos(supply - 0.15, last + 0.15, size[1])
    for gate in gates:
        cell.gate(gate, *size)
    for level in pads:
        cell.poly_pad(gates[0] - 0.135, level)
    for level in ("A", "B"):
        cell.poly_bar(gates[0], gates[-1] + 0.065, level, height=0.30)
    for column in supplies:
        cell.supply(column, *size)
    for column in outs:
        if straight:
            cell.strap(column, n=size[0], p=size[1])
        else:
            cell.strap(column, n=size[0], p=size[1], n_to="A", p_to="B")
    for level in ("A", "B"):
        cell.line(outs[0] - 0.08, outs[-1] + 0.08, level)
    return gates, outs, last


def nand(cell, supply, units):
    """Pulse NAND: in each unit the nMOS row runs VSS, late, middle, clock, out, clock, middle,
    late, VSS and the pMOS row puts every gate between VDD and out in parallel."""
    size = FINGER
    width = 4 * 2 * PITCH
    last = supply + units * width
    cell.nmos(supply - 0.15, last + 0.15, size[0])
    cell.pmos(supply - 0.15, last + 0.15, size[1])
    late, clock, out_n, out_p = [], [], [], []
    for unit in range(units):
        left = supply + unit * width
        columns = [left + PITCH * step for step in range(9)]
        late += [columns[1], columns[7]]
        clock += [columns[3], columns[5]]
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


def draw():
    cell = Cell("pl_pgen_1", SITES)
    half = M2_WIDTH / 2

    # INPUT INVERTER
    supply = 0.27
    clock_gate, clock_b = inverter(cell, supply, INPUT, ("M",), straight=True)
    clock_pad = clock_gate - 0.135

    # CLOCK BUFFER
    supply = clock_b + BREAK
    gates, outs, last = fingers(cell, supply, BUFFER, FINGER)
    for level in ("A", "B"):
        cell.line(clock_b, gates[0] - 0.005, level)
    # The buffer's nMOS and pMOS outputs meet on Metal2, because clk_b passes on level M.
    buffer_out = outs[-1]
    cell.via(buffer_out, CLOCK_BUFFER)
    cell.via(buffer_out, PULSE_N)
    cell.m2(buffer_out - half, PULSE_N, buffer_out + half, CLOCK_BUFFER)
    supply = last + BREAK

    # DELAY CHAIN
    # clk_b runs on level M over the clock buffer to the pad of the first stage.
    previous = None
    for index in range(STAGES):
        gate, out = inverter(cell, supply, CHAIN, ("M",) if index == 0 else ("A", "B"))
        if index == 0:
            cell.line(clock_b, gate - 0.005, "M")
        else:
            for level in ("A", "B"):
                cell.line(previous, gate - 0.005, level)
        previous = out
        supply = out + BREAK

    # LATE BUFFER
    gates, outs, last = fingers(cell, supply, BUFFER, FINGER, straight=True)
    for level in ("A", "B"):
        cell.line(previous, gates[0] - 0.005, level)
    late_out = outs[-1]
    supply = last + BREAK

    # PULSE NAND
    late, clock, pulse, last = nand(cell, supply, NAND_UNITS)
    cell.line(late_out, late[0], "A")
    cell.via(clock[0], LEVEL["B"])
    cell.m2(buffer_out - half, CLOCK_BUFFER - half, clock[0] + half, CLOCK_BUFFER + half)
    cell.m2(clock[0] - half, LEVEL["B"], clock[0] + half, CLOCK_BUFFER)

    # OUTPUT STAGE
    gates, outs, _ = fingers(cell, last + BREAK, OUTPUT, FINGER, straight=True, pads=("A",))
    pad = gates[0] - 0.135
    cell.via(pad, LEVEL["A"])
    cell.box("Metal1", pad - 0.13, LEVEL["A"] - 0.175, pad + 0.13, LEVEL["A"] + 0.175)
    cell.m2(pulse - half, LEVEL["A"] - half, pad + half, LEVEL["A"] + half)

    # PINS
    pin = (0.13, LEVEL["M"] - 0.125, clock_b - 0.26, LEVEL["M"] + 0.125)
    cell.box("Metal1", *pin)
    cell.box("Metal1.pin", *pin)
    cell.label("Metal1.text", "CLK", clock_pad, LEVEL["M"])
    first, final = outs[0], outs[-1]
    cell.box("Metal1.pin", first - 0.08, LEVEL["A"] - 0.08, final + 0.08, LEVEL["A"] + 0.08)
    cell.label("Metal1.text", "P", first, LEVEL["A"])
    return cell
