from nipla.layout.draw import LEVEL, Cell

# SIZES (um, nMOS and pMOS)
CHAIN = [(0.42, 0.64)] + [(0.30, 0.42)] * 5 + [(0.42, 0.84)]
NAND = (0.60, 0.98)
FINGER = (0.60, 0.98)
BUFFER = (2, 5, 16)

SITES = 46
PITCH = 0.255            # gate to contacted column
BREAK = 0.51             # strap to the next block's supply column


def inverter(cell, supply, size, pads):
    """Supply column, gate and output column; pads sit over the supply column."""
    gate, out = supply + PITCH, supply + 2 * PITCH
    cell.nmos(supply - 0.15, out + 0.15, size[0])
    cell.pmos(supply - 0.15, out + 0.15, size[1])
    cell.gate(gate, *size)
    for level in pads:
        cell.poly_pad(gate - 0.135, level)
    cell.supply(supply, *size)
    cell.strap(out, n=size[0], p=size[1], n_to="A", p_to="B")
    return gate, out


def fingers(cell, supply, count, size, straight=False):
    """count gates between alternating supply and output columns, joined by poly bars."""
    gates = [supply + PITCH * (2 * index + 1) for index in range(count)]
    supplies = [supply + 2 * PITCH * index for index in range(0, count + 1, 2)]
    outs = [supply + 2 * PITCH * index for index in range(1, count + 1, 2)]
    last = supply + 2 * PITCH * count
    cell.nmos(supply - 0.15, last + 0.15, size[0])
    cell.pmos(supply - 0.15, last + 0.15, size[1])
    for gate in gates:
        cell.gate(gate, *size)
    for level in ("A", "B"):
        cell.poly_pad(gates[0] - 0.135, level)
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


def draw():
    cell = Cell("pl_pgen_1", SITES)

    # DELAY CHAIN
    supply = 0.27
    outs = []
    for index, size in enumerate(CHAIN):
        gate, out = inverter(cell, supply, size, ("M",) if index == 0 else ("A", "B"))
        if index == 0:
            clock_pad = gate - 0.135
        else:
            for level in ("A", "B"):
                cell.line(outs[-1], gate - 0.005, level)
        outs.append(out)
        supply = out + BREAK

    # PULSE NAND
    late_gate, middle, clock_gate, right = supply + PITCH, supply + 2 * PITCH, supply + 3 * PITCH, supply + 4 * PITCH
    cell.nmos(supply - 0.15, right + 0.15, NAND[0])
    cell.pmos(supply - 0.15, right + 0.15, NAND[1])
    for gate in (late_gate, clock_gate):
        cell.gate(gate, *NAND)
    for level in ("A", "B"):
        cell.poly_pad(late_gate - 0.135, level)
        cell.line(outs[-1], late_gate - 0.005, level)
    cell.poly_pad(clock_gate, "M")
    cell.supply(supply, n=NAND[0], p=NAND[1])
    cell.strap(middle, p=NAND[1], p_to="B")
    cell.supply(right, p=NAND[1])
    cell.strap(right, n=NAND[0], n_to="A")
    cell.line(clock_pad, clock_gate + 0.13, "M")
    previous = {"A": right, "B": middle}
    supply = right + BREAK

    # OUTPUT STAGE
    for count in BUFFER:
        gates, fingers_out, last = fingers(cell, supply, count, FINGER, straight=count == BUFFER[-1])
        for level in ("A", "B"):
            cell.line(previous[level] - 0.08, gates[0] - 0.005, level)
        previous = {"A": fingers_out[-1], "B": fingers_out[-1]}
        supply = last + BREAK

    # PINS
    cell.box("Metal1.pin", clock_pad - 0.13, LEVEL["M"] - 0.08, clock_pad + 0.50, LEVEL["M"] + 0.08)
    cell.label("Metal1.text", "CLK", clock_pad, LEVEL["M"])
    first, final = fingers_out[0], fingers_out[-1]
    cell.box("Metal1.pin", first - 0.08, LEVEL["A"] - 0.08, final + 0.08, LEVEL["A"] + 0.08)
    cell.label("Metal1.text", "P", first, LEVEL["A"])
    return cell
