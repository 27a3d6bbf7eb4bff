from nipla.layout.draw import LEVEL, M2_WIDTH, Cell

# SIZES (um, nMOS and pMOS)
VOTE = (0.50, 0.78)
OUT = (0.60, 0.98)

SITES = 9

# LANDING HEIGHTS OF THE VOTER'S OWN METAL2
JOIN_N = 0.96            # n2 to its twin, over the nMOS band
JOIN_P = 2.45            # p2 to its twin, over the pMOS band


def mirror(cell, left, right_supply=True):
    """Mirror majority gate from the column at x = left; returns its column positions.

    Gates from left to right take y, y's partner x, z, x, y (g0 to g4). The twin
    halves of n2 and p2 are joined on Metal2, and the output vote_b crosses the
    middle band on Metal2 as well, so that level M stays free for the y line."""
    at = {"twin": left}
    at["g0"] = at["twin"] + 0.255
    at["supply0"] = at["g0"] + 0.255
    at["g1"] = at["supply0"] + 0.255
    at["n2"] = at["g1"] + 0.255
    at["g2"] = at["n2"] + 0.39
    at["out"] = at["g2"] + 0.39
    at["g3"] = at["out"] + 0.39
    at["n1"] = at["g3"] + 0.25
    at["g4"] = at["n1"] + 0.25
    at["supply1"] = at["g4"] + 0.30

    # ACTIV AND GATES
    end = 0.15
    cell.nmos(at["twin"] - end, at["supply1"] + end, VOTE[0])
    cell.pmos(at["twin"] - end, at["supply1"] + end, VOTE[1])
    for gate in ("g0", "g1", "g2", "g3", "g4"):
        cell.gate(at[gate], *VOTE)

    # GATE PADS
    cell.poly_pad(at["g0"], "M")
    cell.poly_pad(at["g1"], "B")
    cell.poly_pad(at["g2"], "A")
    cell.poly_pad(at["g3"], "B")
    cell.poly_pad(at["g4"], "M")
    cell.line(at["g0"], at["g4"], "M")
    cell.line(at["g1"], at["g3"], "B")

    # DIFFUSION COLUMNS
    cell.supply(at["supply0"], *VOTE)
    if right_supply:
        cell.supply(at["supply1"], *VOTE)
    for column in ("twin", "n2", "out"):
        cell.strap(at[column], n=VOTE[0])
        cell.strap(at[column], p=VOTE[1])

    # TWINS AND OUTPUT ON METAL2
    half = M2_WIDTH / 2
    for column in ("twin", "n2"):
        cell.via(at[column], JOIN_N, m2="h")
        cell.via(at[column], JOIN_P)
    cell.via(at["out"], JOIN_N)
    cell.via(at["out"], JOIN_P)
    for y in (JOIN_N, JOIN_P):
        cell.m2(at["twin"] - half, y - half, at["n2"] + half, y + half)
    cell.m2(at["out"] - half, JOIN_N, at["out"] + half, JOIN_P)
    return at


def draw():
    return voter("maj3_1", SITES, fingers=1)


def voter(name, sites, fingers):
    """The mirror majority gate and an output inverter of one or two fingers."""
    cell = Cell(name, sites)
    at = mirror(cell, 0.27, right_supply=False)

    # OUTPUT INVERTER
    # The gate stands off its supply column so that its pad clears the voter's last pad.
    gate = at["supply1"] + 0.315
    out = gate + 0.255
    gates = [gate] if fingers == 1 else [gate, out + 0.255]
    right = out if fingers == 1 else out + 0.51
    cell.nmos(at["supply1"] - 0.15, right + 0.15, OUT[0])
    cell.pmos(at["supply1"] - 0.15, right + 0.15, OUT[1])
    for x in gates:
        cell.gate(x, *OUT)
    pad = gate - 0.135
    cell.poly_pad(pad, "M", metal_width=0.21)
    if fingers == 2:
        cell.poly_bar(gate, gates[-1] + 0.065, "M")
        cell.supply(right, *OUT)
    cell.box("Metal1", pad - 0.105, LEVEL["M"] - 0.215, pad + 0.105, LEVEL["M"] + 0.215)
    cell.supply(at["supply1"], *OUT)
    cell.strap(out, n=OUT[0], p=OUT[1], width=0.21)
    cell.via(pad, LEVEL["M"])
    half = M2_WIDTH / 2
    cell.m2(at["out"] - half, LEVEL["M"] - half, pad + half, LEVEL["M"] + half)

    # INPUT ACCESS ON METAL2
    # Each input also reaches a Metal2 bar over a Metal2 track, because a via landing on the
    # A and B lines of the middle band would come too close to the other line.
    half = M2_WIDTH / 2
    drop = 0.55
    cell.box("Metal1", at["g2"] - 0.105, drop - 0.145, at["g2"] + 0.105, LEVEL["A"])
    cell.via(at["g2"], drop, m2="h")
    access_c = (at["g2"] - 0.64, drop - half, at["g2"] + 0.10, drop + half)
    cell.box("Metal2", *access_c)
    cell.via(at["g0"], LEVEL["M"], m1="h", m2="h")
    access_a = (at["g0"] - 0.145, LEVEL["M"] - half, at["g0"] + 0.60, LEVEL["M"] + half)
    cell.box("Metal2", *access_a)
    rise = 2.91
    cell.box("Metal1", at["g3"] - 0.105, LEVEL["B"], at["g3"] + 0.105, rise + 0.145)
    cell.via(at["g3"], rise, m2="h")
    access_b = (at["g3"] - 0.16, rise - half, at["g3"] + 0.58, rise + half)
    cell.box("Metal2", *access_b)

    # PINS
    level = LEVEL
    cell.box("Metal1.pin", at["g0"] - 0.13, level["M"] - 0.08, at["g4"] + 0.13, level["M"] + 0.08)
    cell.label("Metal1.text", "A", at["g0"], level["M"])
    cell.box("Metal2.pin", *access_a)
    cell.label("Metal2.text", "A", at["g0"], level["M"])
    cell.box("Metal1.pin", at["g1"] - 0.13, level["B"] - 0.08, at["g3"] + 0.13, level["B"] + 0.08)
    cell.label("Metal1.text", "B", at["g1"], level["B"])
    cell.box("Metal2.pin", *access_b)
    cell.label("Metal2.text", "B", at["g3"], rise)
    cell.box("Metal1.pin", at["g2"] - 0.105, drop - 0.145, at["g2"] + 0.105, level["A"] + 0.08)
    cell.label("Metal1.text", "C", at["g2"], level["A"])
    cell.box("Metal2.pin", *access_c)
    cell.label("Metal2.text", "C", at["g2"], drop)
    cell.box("Metal1.pin", out - 0.105, 0.65, out + 0.105, 3.00)
    cell.label("Metal1.text", "X", out, level["M"])
    return cell
