from nipla.layout.draw import LEVEL, M2_WIDTH, N_TOP, P_BOTTOM, Cell
from nipla.layout.maj3_1 import JOIN_N, JOIN_P, mirror

# SIZES (um, nMOS and pMOS), as pl_lat_1
PULSE_INV = (0.42, 0.64)
DATA_INV = (0.60, 0.98)
PASS = (0.60, 0.98)
FORWARD = (0.30, 0.42)
KEEP = (0.30, 0.15)

SITES = 35
COPIES = ("a", "b", "c")

# METAL2 TRACKS (centre heights)
# Storage nodes leave A and B under the P bar, and C over the copies' own Metal2.
TRACK = {"qb": 0.505, "qa": 0.915, "P": 1.325, "pulse_b": 2.00, "qc": 2.91, "D": 3.325}
VOTER_GAP = 0.65         # last supply column of copy C to the voter's first column


def copy_columns(left):
    at = {"supply": left}
    at["data_gate"] = at["supply"] + 0.255
    at["data_out"] = at["data_gate"] + 0.39
    at["pass_gate"] = at["data_out"] + 0.39
    at["store"] = at["pass_gate"] + 0.39
    at["keep_clocked"] = at["store"] + 0.39
    at["keep_middle"] = at["keep_clocked"] + 0.20
    at["keep_data"] = at["keep_middle"] + 0.20
    at["keep_supply"] = at["keep_data"] + 0.29
    at["forward_gate"] = at["keep_supply"] + 0.255
    at["forward_out"] = at["forward_gate"] + 0.255
    at["pulse_out"] = at["forward_out"] + 0.51
    at["pulse_gate"] = at["pulse_out"] + 0.39
    at["next"] = at["pulse_gate"] + 0.29
    return at


def latch_copy(cell, left):
    """One latch copy from its left supply column; its right supply column is the next copy's."""
    at = copy_columns(left)
    end = 0.15

    # ACTIV
    cell.nmos(at["supply"] - end, at["store"] + end, DATA_INV[0])
    cell.nmos(at["store"], at["keep_supply"], KEEP[0])
    cell.nmos(at["keep_supply"] - end, at["forward_out"] + end, FORWARD[0])
    cell.nmos(at["pulse_out"] - end, at["next"] + end, PULSE_INV[0])
    cell.pmos(at["supply"] - end, at["store"] + end, DATA_INV[1])
    cell.pmos(at["store"], at["keep_supply"], KEEP[1])
    cell.pmos(at["keep_supply"] - end, at["forward_out"] + end, FORWARD[1])
    cell.pmos(at["pulse_out"] - end, at["next"] + end, PULSE_INV[1])

    # GATES
    cell.gate(at["data_gate"], *DATA_INV)
    cell.gate(at["pass_gate"], n=PASS[0], p=PASS[1], n_to=LEVEL["A"] + 0.15, p_from=LEVEL["B"] - 0.15)
    cell.gate(at["keep_clocked"], n=KEEP[0], n_to=LEVEL["M"] + 0.15)
    cell.gate(at["keep_clocked"], p=KEEP[1])
    cell.gate(at["keep_data"], *KEEP)
    cell.gate(at["forward_gate"], *FORWARD)
    cell.gate(at["pulse_gate"], *PULSE_INV)

    # The keeper's clocked pMOS gate takes store_b over the top of the keeper,
    # so that its nMOS gate can carry the complement of P on a pad at level M.
    bar = (P_BOTTOM + KEEP[1] + 0.08, P_BOTTOM + KEEP[1] + 0.23)
    cell.box("GatPoly", at["keep_clocked"] - 0.065, bar[0], at["keep_data"] + 0.065, bar[1])

    # GATE PADS
    cell.poly_pad(at["data_gate"], "M", metal_width=0.21)
    cell.poly_pad(at["pass_gate"], "A")
    cell.poly_pad(at["pass_gate"], "B")
    cell.poly_pad(at["keep_clocked"], "M")
    cell.poly_pad(at["keep_data"] + 0.10, "B")
    cell.poly_pad(at["forward_gate"] - 0.135, "A")
    cell.poly_pad(at["pulse_gate"], "A")

    # DIFFUSION COLUMNS
    cell.supply(at["supply"], *DATA_INV)
    cell.strap(at["data_out"], n=DATA_INV[0], p=DATA_INV[1])
    cell.strap(at["store"], n=PASS[0], p=PASS[1])
    cell.supply(at["keep_supply"], n=FORWARD[0], p=FORWARD[1])
    cell.strap(at["forward_out"], n=FORWARD[0], p=FORWARD[1])
    cell.strap(at["pulse_out"], n=PULSE_INV[0], p=PULSE_INV[1])

    # METAL1 ROUTES
    cell.line(at["store"], at["forward_gate"] - 0.135, "A")
    cell.line(at["keep_data"] + 0.10, at["forward_out"], "B")
    cell.box("Metal1", at["data_gate"] - 0.105, 1.30, at["data_gate"] + 0.105, 2.10)

    # PULSE AND ITS COMPLEMENT ON METAL2
    half = M2_WIDTH / 2
    # Both P landings are enlarged for the Metal1 area rule within the space their neighbours leave.
    for x in (at["pass_gate"], at["pulse_gate"]):
        cell.via(x, TRACK["P"], m2="h")
    cell.box("Metal1", at["pass_gate"] - 0.13, 1.17, at["pass_gate"] + 0.13, 1.64)
    cell.box("Metal1", at["pulse_gate"] - 0.13, 1.12, at["pulse_gate"] + 0.13, 1.48)
    cell.box("Metal1", at["pass_gate"] - 0.13, 1.83, at["pass_gate"] + 0.13, 2.21)
    keeper = at["keep_clocked"]
    cell.box("Metal1", keeper - 0.105, LEVEL["M"], keeper + 0.105, TRACK["pulse_b"])
    for x in (at["pass_gate"], at["keep_clocked"], at["pulse_out"]):
        cell.via(x, TRACK["pulse_b"], m2="h")
    low, high = TRACK["pulse_b"] - half, TRACK["pulse_b"] + half
    cell.m2(at["pass_gate"] - 0.145, low, at["pulse_out"] + 0.145, high)

    # DATA LEG
    cell.via(at["data_gate"], TRACK["D"] - 1.59, m2="h")
    return at


def storage_diffusion():
    """Drain diffusion of each storage node, between the pass gate and the keeper gate, in um."""
    boxes = {}
    left = 0.27
    for name in COPIES:
        at = copy_columns(left)
        x0, x1 = at["pass_gate"] + 0.065, at["keep_clocked"] - 0.065
        boxes["q" + name] = [(x0, N_TOP - PASS[0], x1, N_TOP), (x0, P_BOTTOM, x1, P_BOTTOM + PASS[1])]
        left = at["next"]
    return boxes


def draw():
    cell = Cell("tplat_1", SITES)
    half = M2_WIDTH / 2

    # COPIES
    copies = {}
    left = 0.27
    for name in COPIES:
        copies[name] = latch_copy(cell, left)
        left = copies[name]["next"]
    last = copies["c"]["next"]
    cell.supply(last, *PULSE_INV)

    # VOTER
    voter = mirror(cell, last + VOTER_GAP)
    twin = voter["twin"]

    # P BAR
    p_low, p_high = TRACK["P"] - half, TRACK["P"] + half
    p_left, p_right = copies["a"]["pass_gate"] - 0.145, copies["c"]["pulse_gate"] + 0.145
    cell.m2(p_left, p_low, p_right, p_high)

    # D BAR AND LEGS
    d_low, d_high = TRACK["D"] - half, TRACK["D"] + half
    legs = [copies[name]["data_gate"] for name in COPIES]
    for x in legs:
        cell.m2(x - half, TRACK["D"] - 1.59 - half, x + half, d_high)
    cell.m2(legs[0] - half, d_low, legs[-1] + half, d_high)

    # STORAGE NODES TO THE VOTER
    # qa runs under the P bar to a leg left of the voter and joins y on level M,
    # qb runs lowest to the gate z, and qc leaves copy C over its pMOS to the gates x.
    store = {name: copies[name]["store"] for name in COPIES}
    cell.via(store["a"], TRACK["qa"], m1="h", m2="h")
    cell.via(store["b"], TRACK["qb"], m1="h", m2="h")
    cell.via(store["c"], TRACK["qc"], m2="h")
    leg = twin - 0.455
    cell.m2(store["a"] - 0.145, TRACK["qa"] - half, leg + half, TRACK["qa"] + half)
    cell.m2(leg - half, TRACK["qa"] - half, leg + half, LEVEL["M"] + half)
    cell.via(leg, LEVEL["M"], m1="h", m2="h")
    cell.line(leg, voter["g0"], "M")

    drop = voter["g2"]
    cell.box("Metal1", drop - 0.105, TRACK["qb"] - 0.105, drop + 0.105, LEVEL["A"])
    cell.via(drop, TRACK["qb"] + 0.04)
    cell.m2(store["b"] - 0.145, TRACK["qb"] - half, drop + half, TRACK["qb"] + half)

    rise = voter["g3"]
    cell.box("Metal1", rise - 0.105, LEVEL["B"], rise + 0.105, TRACK["qc"])
    cell.via(rise, TRACK["qc"], m2="h")
    cell.m2(store["c"] - 0.145, TRACK["qc"] - half, rise + 0.145, TRACK["qc"] + half)

    # LABELS OF THE STORAGE NODES
    for name in COPIES:
        cell.label("Metal1.text", "q" + name, store[name], LEVEL["M"])

    # PINS
    data = copies["a"]["data_gate"]
    cell.box("Metal1.pin", data - 0.105, 1.30, data + 0.105, 2.10)
    cell.label("Metal1.text", "D", data, LEVEL["A"])
    cell.box("Metal2.pin", legs[0] - half, d_low, legs[-1] + half, d_high)
    cell.label("Metal2.text", "D", (legs[0] + legs[1]) / 2, TRACK["D"])
    cell.box("Metal2.pin", p_left, p_low, p_right, p_high)
    cell.label("Metal2.text", "P", (p_left + p_right) / 2, TRACK["P"])
    out = voter["out"]
    cell.box("Metal2.pin", out - half, JOIN_N - 0.145, out + half, JOIN_P + 0.145)
    cell.label("Metal2.text", "Q", out, LEVEL["M"])
    return cell
