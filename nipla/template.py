import os
from pathlib import Path

import klayout.db as db

# ROW
HEIGHT = 3.78
SITE = "CoreSite"
SITE_WIDTH = 0.48
M1_TRACK = 0.42          # horizontal Metal1 pitch, 9 tracks a row
M2_PITCH = 0.48          # vertical Metal2 tracks, on the site grid
M2_OFFSET = 0.0          # tracks at x = 0.48 k, as the tech LEF

# RAILS AND WELLS
RAIL_WIDTH = 0.44        # Metal1, centred on y = 0 and y = HEIGHT
TIE_WIDTH = 0.30         # Activ strip under each rail, centred on it
NWELL_BOTTOM = 1.75
NWELL_TOP = 4.17
NWELL_OVERHANG = 0.24    # past the left and right cell edges
PSD_TIE = (-0.18, 0.18)  # over the VSS tie
PSD_PMOS = (1.76, 3.60)
PSD_OVERHANG = 0.07

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a21o_1", "sg13g2_dfrbpq_1")
GRID = 0.005


class TemplateError(Exception):
    pass


def kit_gds():
    root = os.environ.get("PDK_ROOT", "")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def expected():
    return {
        "height": HEIGHT,
        "width_sites": 0.0,  # distance of the width from the nearest multiple of the site
        "rail_width": RAIL_WIDTH,
        "vss_rail_centre": 0.0,
        "vdd_rail_centre": HEIGHT,
        "tie_width": TIE_WIDTH,
        "vss_tie_centre": 0.0,
        "vdd_tie_centre": HEIGHT,
        "nwell_bottom": NWELL_BOTTOM,
        "nwell_top": NWELL_TOP,
        "nwell_overhang": NWELL_OVERHANG,
        "psd_tie_bottom": PSD_TIE[0],
        "psd_tie_top": PSD_TIE[1],
        "psd_pmos_bottom": PSD_PMOS[0],
        "psd_pmos_top": PSD_PMOS[1],
        "psd_overhang": PSD_OVERHANG,
    }


def _spans(region, x, dbu):
    """Vertical extents, in um, of a region cut along the line at x (in dbu)."""
    probe = db.Region(db.Box(x - 1, -10**7, x + 1, 10**7))
    return sorted((box.bottom * dbu, box.top * dbu) for box in (region & probe).merged().each()
                  for box in [box.bbox()])


def _one(spans, near, what, cell):
    found = [span for span in spans if span[0] - 1e-6 <= near <= span[1] + 1e-6]
    if len(found) != 1:
        raise TemplateError(f"{cell}: no single {what} shape across y = {near} at the cell side")
    return found[0]


def read_cell(gds, cell, error=None):
    """The layout of a GDS file and its cell; a missing or unreadable file or cell raises error."""
    error = TemplateError if error is None else error
    path = Path(gds)
    if not path.is_file():
        raise error(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"{path}: unreadable GDS ({problem})") from None
    if not layout.has_cell(cell):
        raise error(f"{path}: no cell {cell}")
    return layout, layout.cell(cell)


def measure(gds, cell):
    """Template figures of one cell, read at its left and right sides."""
    layout, top = read_cell(gds, cell)
    dbu = layout.dbu

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            raise TemplateError(f"{cell}: no shapes on {name} {LAYERS[name]}")
        shapes = db.Region(top.begin_shapes_rec(index)).merged()
        if shapes.is_empty():
            raise TemplateError(f"{cell}: no shapes on {name} {LAYERS[name]}")
        return shapes

    boundary = region("prBoundary").bbox()
    if boundary.left != 0 or boundary.bottom != 0:
        raise TemplateError(f"{cell}: prBoundary does not start at the origin")
    width = boundary.width() * dbu
    sites = width / SITE_WIDTH
    figures = {"height": round(boundary.height() * dbu, 4),
               "width_sites": round(abs(sites - round(sites)) * SITE_WIDTH, 4)}

    sides = (boundary.left + 2, boundary.right - 2)
    for name, key in (("Metal1", "rail"), ("Activ", "tie")):
        shapes = region(name)
        measured = []
        for x in sides:
            spans = _spans(shapes, x, dbu)
            low = _one(spans, 0.0, f"{name} {key}", cell)
            high = _one(spans, figures["height"], f"{name} {key}", cell)
            measured.append((low, high))
        if measured[0] != measured[1]:
            raise TemplateError(f"{cell}: {name} {key}s differ between the two sides")
        low, high = measured[0]
        figures[f"{key}_width"] = round(low[1] - low[0], 4)
        if round(high[1] - high[0], 4) != figures[f"{key}_width"]:
            raise TemplateError(f"{cell}: VSS and VDD {key}s differ in width")
        figures[f"vss_{key}_centre"] = round((low[0] + low[1]) / 2, 4)
        figures[f"vdd_{key}_centre"] = round((high[0] + high[1]) / 2, 4)

    nwell = region("NWell")
    spans = [_one(_spans(nwell, x, dbu), figures["height"], "NWell", cell) for x in sides]
    if spans[0] != spans[1]:
        raise TemplateError(f"{cell}: NWell differs between the two sides")
    figures["nwell_bottom"], figures["nwell_top"] = (round(value, 4) for value in spans[0])
    box = nwell.bbox()
    overhangs = {round(-box.left * dbu, 4), round((box.right - boundary.right) * dbu, 4)}
    if len(overhangs) != 1:
        raise TemplateError(f"{cell}: NWell overhangs differ left and right")
    figures["nwell_overhang"] = overhangs.pop()

    psd = region("pSD")
    for key, near in (("psd_tie", 0.0), ("psd_pmos", 2.5)):
        spans = [_one(_spans(psd, x, dbu), near, "pSD", cell) for x in sides]
        if spans[0] != spans[1]:
            raise TemplateError(f"{cell}: pSD differs between the two sides")
        figures[f"{key}_bottom"], figures[f"{key}_top"] = (round(value, 4) for value in spans[0])
    box = psd.bbox()
    overhangs = {round(-box.left * dbu, 4), round((box.right - boundary.right) * dbu, 4)}
    if len(overhangs) != 1:
        raise TemplateError(f"{cell}: pSD overhangs differ left and right")
    figures["psd_overhang"] = overhangs.pop()
    return figures


def differences(figures, wanted=None):
    """Names and values of every figure that is off the template by more than the grid."""
    wanted = expected() if wanted is None else wanted
    missing = sorted(set(wanted) - set(figures))
    if missing:
        raise TemplateError(f"figures missing: {', '.join(missing)}")
    return {key: (figures[key], value) for key, value in wanted.items()
            if abs(figures[key] - value) > GRID / 2}


def check_kit(gds=None, cells=KIT_CELLS):
    gds = kit_gds() if gds is None else gds
    return {cell: differences(measure(gds, cell)) for cell in cells}
