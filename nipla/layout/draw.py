from pathlib import Path

import klayout.db as db

from nipla import template as tpl

# DEVICE BANDS
N_BOTTOM = 0.48          # pSD.j keeps NFET gates 0.30 clear of the tie pSD (0.18)
N_TOP = 1.08             # nMOS Activ hangs from here
P_BOTTOM = 2.32          # pMOS Activ stands on here
P_TOP = 3.30             # pSD.i keeps PFET gates 0.30 inside pSD (3.60)

# MIDDLE BAND LEVELS (Metal1 line centres)
LEVEL = {"A": 1.32, "M": 1.66, "B": 2.00}

# RULES USED BY THE GENERATORS
POLY_WIDTH = 0.13
POLY_ENDCAP = 0.18       # Gat.c
CONTACT = 0.16           # Cnt.a
CONTACT_SPACE = 0.18     # Cnt.b
CONTACT_ENCLOSURE = 0.07 # Cnt.c, Cnt.d
PAD = 0.30               # poly landing pad, contact plus Cnt.d
M1_WIDTH = 0.16
M1_ENDCAP = 0.05         # M1.c1
VIA1 = 0.19
VIA1_M1 = 0.05           # V1.c1 endcap, V1.c 0.01 on the other sides
M2_WIDTH = 0.20
TIE_PITCH = 0.48


def nm(value):
    return round(value * 1000)


class Cell:
    """One standard cell on the template, drawn in um with a 1 nm grid."""

    def __init__(self, name, sites):
        self.name = name
        self.width = round(sites * tpl.SITE_WIDTH, 3)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in tpl.LAYERS.items()}
        self.frame()

    # PRIMITIVES

    def box(self, layer, left, bottom, right, top):
        if right - left <= 0 or top - bottom <= 0:
            raise ValueError(f"{self.name}: empty {layer} box {left, bottom, right, top}")
        self.top.shapes(self.layers[layer]).insert(db.Box(nm(left), nm(bottom), nm(right), nm(top)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def contact(self, x, y):
        self.centred("Cont", x, y, CONTACT, CONTACT)

    def via1(self, x, y):
        self.centred("Via1", x, y, VIA1, VIA1)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layers[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def pin(self, net, left, bottom, right, top, metal="Metal1"):
        self.box(metal, left, bottom, right, top)
        self.box(metal + ".pin", left, bottom, right, top)
        self.label(metal + ".text", net, (left + right) / 2, (bottom + top) / 2)

    # FRAME

    def frame(self):
        width, height = self.width, tpl.HEIGHT
        self.box("prBoundary", 0, 0, width, height)
        self.box("NWell", -tpl.NWELL_OVERHANG, tpl.NWELL_BOTTOM, width + tpl.NWELL_OVERHANG, tpl.NWELL_TOP)
        self.box("pSD", -tpl.PSD_OVERHANG, tpl.PSD_TIE[0], width + tpl.PSD_OVERHANG, tpl.PSD_TIE[1])
        self.box("pSD", -tpl.PSD_OVERHANG, tpl.PSD_PMOS[0], width + tpl.PSD_OVERHANG, tpl.PSD_PMOS[1])
        half_rail, half_tie = tpl.RAIL_WIDTH / 2, tpl.TIE_WIDTH / 2
        for net, y in (("VSS", 0.0), ("VDD", height)):
            self.pin(net, 0, y - half_rail, width, y + half_rail)
            self.box("Activ", 0, y - half_tie, width, y + half_tie)
            x = tpl.SITE_WIDTH / 2
            while x < width:
                self.contact(x, y)
                x += TIE_PITCH

    # DEVICES

    def nmos(self, left, right, width):
        """nMOS Activ from left to right, hanging from N_TOP."""
        if width > N_TOP - N_BOTTOM + 1e-9:
            raise ValueError(f"{self.name}: nMOS width {width} exceeds the band")
        self.box("Activ", left, N_TOP - width, right, N_TOP)

    def pmos(self, left, right, width):
        if width > P_TOP - P_BOTTOM + 1e-9:
            raise ValueError(f"{self.name}: pMOS width {width} exceeds the band")
        self.box("Activ", left, P_BOTTOM, right, P_BOTTOM + width)

    def gate(self, x, n=None, p=None, n_to=None, p_from=None):
        """Vertical poly at x over an nMOS of width n and a pMOS of width p.

        With both widths and no ends given the poly runs through the middle band.
        n_to ends the nMOS poly at that height and p_from starts the pMOS poly there,
        which splits the column into two gates."""
        left, right = x - POLY_WIDTH / 2, x + POLY_WIDTH / 2
        if n is not None and p is not None and n_to is None and p_from is None:
            self.box("GatPoly", left, N_TOP - n - POLY_ENDCAP, right, P_BOTTOM + p + POLY_ENDCAP)
            return
        if n is not None:
            self.box("GatPoly", left, N_TOP - n - POLY_ENDCAP, right, n_to if n_to else N_TOP + POLY_ENDCAP)
        if p is not None:
            self.box("GatPoly", left, p_from if p_from else P_BOTTOM - POLY_ENDCAP, right, P_BOTTOM + p + POLY_ENDCAP)

    def poly_bar(self, left, right, level, height=POLY_WIDTH):
        y = LEVEL[level]
        self.box("GatPoly", left, y - height / 2, right, y + height / 2)

    def poly_pad(self, x, level, metal_width=0.26):
        """Poly landing pad with its contact and a Metal1 pad whose endcaps are left and right."""
        y = LEVEL[level]
        self.centred("GatPoly", x, y, PAD, PAD)
        self.contact(x, y)
        self.centred("Metal1", x, y, metal_width, CONTACT)

    # DIFFUSION CONTACTS

    def contacts(self, x, row, width):
        """Contacts up a diffusion column of the given Activ width; returns their y span."""
        count = max(1, int((width - 2 * CONTACT_ENCLOSURE + CONTACT_SPACE) // (CONTACT + CONTACT_SPACE) + 1e-9))
        if row == "n":
            bottom = N_TOP - width + CONTACT_ENCLOSURE
        else:
            bottom = P_BOTTOM + width - CONTACT_ENCLOSURE - count * CONTACT - (count - 1) * CONTACT_SPACE
        for index in range(count):
            self.contact(x, bottom + CONTACT / 2 + index * (CONTACT + CONTACT_SPACE))
        return bottom, bottom + count * CONTACT + (count - 1) * CONTACT_SPACE

    def supply(self, x, n=None, p=None):
        """Source column tied to the rails: contacts and a strap to each rail."""
        if n:
            low, high = self.contacts(x, "n", n)
            self.box("Metal1", x - M1_WIDTH / 2, 0, x + M1_WIDTH / 2, high + M1_ENDCAP)
        if p:
            low, high = self.contacts(x, "p", p)
            self.box("Metal1", x - M1_WIDTH / 2, low - M1_ENDCAP, x + M1_WIDTH / 2, tpl.HEIGHT)

    def strap(self, x, n=None, p=None, n_to=None, p_to=None, width=M1_WIDTH):
        """Signal column: contacts in each row and Metal1 up to a level (n_to) or down to one (p_to).

        A column with both rows and no levels is a straight strap across the middle band."""
        spans = {}
        if n:
            spans["n"] = self.contacts(x, "n", n)
        if p:
            spans["p"] = self.contacts(x, "p", p)
        half = width / 2
        if n and p and n_to is None and p_to is None:
            self.box("Metal1", x - half, spans["n"][0] - M1_ENDCAP, x + half, spans["p"][1] + M1_ENDCAP)
            return
        if n:
            top = LEVEL[n_to] + CONTACT / 2 if n_to else spans["n"][1] + M1_ENDCAP
            self.box("Metal1", x - half, spans["n"][0] - M1_ENDCAP, x + half, top)
        if p:
            bottom = LEVEL[p_to] - CONTACT / 2 if p_to else spans["p"][0] - M1_ENDCAP
            self.box("Metal1", x - half, bottom, x + half, spans["p"][1] + M1_ENDCAP)

    # WIRES

    def line(self, left, right, level, width=M1_WIDTH):
        y = LEVEL[level]
        self.box("Metal1", left, y - width / 2, right, y + width / 2)

    def pad_via(self, x, level, side):
        """Via1 on a gate pad, on a Metal1 stub above (side +1) or below (side -1) the pad."""
        y = LEVEL[level] + side * 0.225
        self.drop_via(x, y)
        return y

    def drop_via(self, x, y):
        """Via1 with its Metal1 and Metal2 landings, endcaps up and down."""
        self.via1(x, y)
        self.centred("Metal1", x, y, VIA1 + 0.02, VIA1 + 2 * VIA1_M1)
        self.centred("Metal2", x, y, M2_WIDTH, VIA1 + 2 * VIA1_M1)

    def via(self, x, y, m1="v", m2="v"):
        """Via1 whose Metal1 and Metal2 landings have their endcaps up and down (v) or left and right (h)."""
        self.via1(x, y)
        long, short = VIA1 + 2 * VIA1_M1, VIA1 + 0.02
        self.centred("Metal1", x, y, *((short, long) if m1 == "v" else (long, short)))
        self.centred("Metal2", x, y, *((M2_WIDTH, long) if m2 == "v" else (long, M2_WIDTH)))

    def m2(self, left, bottom, right, top):
        self.box("Metal2", left, bottom, right, top)

    # OUTPUT

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for key in ("Activ", "GatPoly", "Metal1", "Metal2", "pSD", "NWell"):
            shapes = self.top.shapes(self.layers[key])
            merged = db.Region(shapes).merged()
            shapes.clear()
            shapes.insert(merged)
        path = folder / f"{self.name}.gds"
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(path), options)
        return path
