from nipla.layout.draw import LEVEL, M2_WIDTH, Cell

# SIZES (um, nMOS and pMOS)
PULSE_INV = (0.42, 0.64)
DATA_INV = (0.60, 0.98)
PASS = (0.60, 0.98)
FORWARD = (0.30, 0.42)
KEEP = (0.30, 0.15)
OUT = (0.60, 0.98)

SITES = 11


def draw():
    return latch("pl_lat_1", SITES, fingers=1)


def latch(name, sites, fingers):
    """The pulsed latch with an output inverter of one or two fingers."""
    cell = Cell(name, sites)

    # COLUMNS
    # A gate stands 0.29 from a column whose Activ is wider than its own (Gat.d at the step)
    # and 0.39 from a crossing strap when it carries a pad in the middle band.
    pulse_out = 0.27
    pulse_gate = pulse_out + 0.39
    left_supply = pulse_gate + 0.29
    data_gate = left_supply + 0.255
    data_out = data_gate + 0.39
    pass_gate = data_out + 0.39
    store = pass_gate + 0.39
    keep_clocked = store + 0.39
    keep_middle = keep_clocked + 0.20
    keep_data = keep_middle + 0.20
    keep_supply = keep_data + 0.29
    forward_gate = keep_supply + 0.255
    forward_out = forward_gate + 0.255
    out_supply = forward_out + 0.51
    out_gate = out_supply + 0.255
    out_q = out_gate + 0.255
    out_gates = [out_gate] if fingers == 1 else [out_gate, out_q + 0.255]
    out_right = out_q if fingers == 1 else out_q + 0.51

    # ACTIV
    end = 0.15
    cell.nmos(pulse_out - end, left_supply, PULSE_INV[0])
    cell.nmos(left_supply - end, data_out, DATA_INV[0])
    cell.nmos(data_out - end, store + end, PASS[0])
    cell.nmos(store, keep_supply, KEEP[0])
    cell.nmos(keep_supply - end, forward_out + end, FORWARD[0])
    cell.nmos(out_supply - end, out_right + end, OUT[0])
    cell.pmos(pulse_out - end, left_supply, PULSE_INV[1])
    cell.pmos(left_supply - end, data_out, DATA_INV[1])
    cell.pmos(data_out - end, store + end, PASS[1])
    cell.pmos(store, keep_supply, KEEP[1])
    cell.pmos(keep_supply - end, forward_out + end, FORWARD[1])
    cell.pmos(out_supply - end, out_right + end, OUT[1])

    # GATES
    split = {"n_to": LEVEL["A"] + 0.15, "p_from": LEVEL["B"] - 0.15}
    cell.gate(pulse_gate, *PULSE_INV)
    cell.gate(data_gate, *DATA_INV)
    cell.gate(pass_gate, n=PASS[0], p=PASS[1], **split)
    cell.gate(keep_clocked, n=KEEP[0], p=KEEP[1], **split)
    cell.gate(keep_data, *KEEP)
    cell.gate(forward_gate, *FORWARD)
    for x in out_gates:
        cell.gate(x, *OUT)

    # GATE PADS
    cell.poly_pad(pulse_gate, "A")
    cell.poly_pad(data_gate, "M", metal_width=0.21)
    cell.poly_pad(pass_gate, "A")
    cell.poly_pad(pass_gate, "B")
    cell.poly_pad(keep_clocked, "A")
    cell.poly_bar(keep_clocked - 0.065, keep_data + 0.065, "B", height=0.30)
    cell.poly_pad(keep_middle, "B")
    cell.poly_pad(forward_gate - 0.135, "M")
    cell.poly_bar(forward_gate, out_gates[-1] + 0.065, "M")

    # DIFFUSION COLUMNS
    cell.strap(pulse_out, n=PULSE_INV[0], p=PULSE_INV[1])
    cell.supply(left_supply, n=DATA_INV[0], p=DATA_INV[1])
    cell.strap(data_out, n=DATA_INV[0], p=DATA_INV[1])
    cell.strap(store, n=PASS[0], p=PASS[1])
    cell.supply(keep_supply, n=max(KEEP[0], FORWARD[0]), p=max(KEEP[1], FORWARD[1]))
    cell.strap(forward_out, n=FORWARD[0], p=FORWARD[1])
    cell.supply(out_supply, n=OUT[0], p=OUT[1])
    if fingers == 2:
        cell.supply(out_right, n=OUT[0], p=OUT[1])
    cell.strap(out_q, n=OUT[0], p=OUT[1], width=0.21)

    # METAL1 ROUTES
    cell.line(store, forward_gate - 0.005, "M")
    cell.line(keep_middle - 0.13, forward_out, "B")

    # PULSE ON METAL2
    # P and its complement cross the store and data columns on Metal2, because the
    # pass gate sits between two straps that fence the middle band.
    half = M2_WIDTH / 2
    bar_low, bar_high = (0.45, 0.65), (2.85, 3.05)
    up = cell.pad_via(pulse_gate, "A", +1)
    cell.box("Metal1", pulse_gate - 0.105, LEVEL["A"], pulse_gate + 0.105, up)
    down = cell.pad_via(pass_gate, "A", -1)
    cell.pad_via(keep_clocked, "A", -1)
    for x in (pass_gate, keep_clocked):
        cell.box("Metal1", x - 0.105, down, x + 0.105, LEVEL["A"])
    above = cell.pad_via(pass_gate, "B", +1)
    cell.box("Metal1", pass_gate - 0.105, LEVEL["B"], pass_gate + 0.105, above)
    top = 2.95
    cell.drop_via(pulse_out, top)
    legs = ((pulse_gate, up), (pass_gate, down))
    for x, y in legs:
        cell.m2(x - half, bar_low[0], x + half, y + 0.145)
    cell.m2(pulse_gate - half, bar_low[0], pass_gate + half, bar_low[1])
    cell.m2(pulse_out - half, bar_high[0], keep_clocked + half, bar_high[1])
    cell.m2(pass_gate - half, above - 0.145, pass_gate + half, bar_high[1])
    cell.m2(keep_clocked - half, down - 0.145, keep_clocked + half, bar_high[1])

    # PINS
    cell.box("Metal2.pin", pulse_gate - half, bar_low[0], pass_gate + half, bar_low[1])
    for x, y in legs:
        cell.box("Metal2.pin", x - half, bar_low[0], x + half, y + 0.145)
    cell.label("Metal2.text", "P", (pulse_gate + pass_gate) / 2, sum(bar_low) / 2)
    cell.pin("D", data_gate - 0.105, 1.30, data_gate + 0.105, 2.10)
    cell.box("Metal1.pin", out_q - 0.105, 0.65, out_q + 0.105, 3.00)
    cell.label("Metal1.text", "Q", out_q, LEVEL["M"])
    return cell
