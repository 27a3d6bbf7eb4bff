import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from nipla.template import HEIGHT, LAYERS, RAIL_WIDTH, SITE, SITE_WIDTH, read_cell

METALS = ("Metal1", "Metal2", "Metal3")
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
RAILS = {"VDD": ("POWER", HEIGHT), "VSS": ("GROUND", 0.0)}


class LefError(Exception):
    pass


# UNITS

def _nm(value):
    return round(value * 1000)


def _um(value):
    whole, fraction = divmod(abs(value), 1000)
    text = f"{whole}.{fraction:03d}".rstrip("0").rstrip(".")
    return "-" + text if value < 0 else text


def _at(shape):
    box = shape.bbox()
    return f"({_um(box.left)}, {_um(box.bottom)})"


def _shown(path):
    """Path as written in the LEF header: relative to the working directory, or the bare name."""
    path = Path(path)
    if path.is_absolute():
        try:
            path = path.relative_to(Path.cwd())
        except ValueError:
            return path.name
    return path.as_posix()


# CDL

def read_pininfo(cdl, cell):
    """LEF direction of each port of cell, in PININFO order."""
    path = Path(cdl)
    if not path.is_file():
        raise LefError(f"{path}: no such CDL file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"{path}: unreadable CDL ({error})") from None

    ports = {}
    inside = False
    for line in lines:
        words = line.split()
        keyword = words[0].upper() if words else ""
        if keyword == ".SUBCKT":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ENDS":
            inside = False
        elif keyword == "*.PININFO" and inside:
            for word in words[1:]:
                name, _, kind = word.rpartition(":")
                if not name or kind.upper() not in DIRECTIONS:
                    raise LefError(f"{path}: bad PININFO entry {word}")
                ports[name] = DIRECTIONS[kind.upper()]

    if not ports:
        raise LefError(f"{path}: no PININFO line for {cell}")
    for rail in RAILS:
        if rail not in ports:
            raise LefError(f"{path}: PININFO of {cell} has no {rail}")
    return ports


# GDS

def _rectangles(region, what):
    boxes = []
    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_simple).each():
        if not polygon.is_box():
            raise LefError(f"{what} at {_at(polygon)} is not Manhattan")
        box = polygon.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


def _rail_band(pins, width, centre):
    """Bottom and top of the part of pins that crosses the whole cell at height centre, or None."""
    bounds = pins.bbox()
    frame = db.Box(0, min(bounds.bottom, centre), width, max(bounds.top, centre))
    gaps = [polygon.bbox() for polygon in (db.Region(frame) - pins).each()]
    if any(gap.bottom < centre < gap.top for gap in gaps):
        return None
    bottom = max([gap.top for gap in gaps if gap.top <= centre], default=frame.bottom)
    top = min([gap.bottom for gap in gaps if gap.bottom >= centre], default=frame.top)
    return bottom, top


def _joined_rails(cell, drawn, pins):
    """Drawn metal that is one polygon with a rail pin, by rail and metal.

    These straps go into the rail PORT, as in the kit LEF, because OBS shapes that touch a pin
    slow the router's pin access. A polygon that holds the pins of two ports is a short."""
    rails = {}
    for metal in METALS:
        for polygon in drawn[metal].each():
            piece = db.Region(polygon)
            names = sorted(name for name, metals in pins.items()
                           if metal in metals and not (metals[metal] & piece).is_empty())
            if len(names) > 1:
                raise LefError(f"{cell}: {metal} at {_at(polygon)} joins {' and '.join(names)}")
            if names and names[0] in RAILS:
                rails.setdefault(names[0], {}).setdefault(metal, db.Region()).insert(polygon)
    return rails


def read_layout(gds, cell, ports):
    """Width, pin rectangles by port and metal, and obstructions by metal of cell, all in nm."""
    path = Path(gds)
    layout, top = read_cell(path, cell, LefError)
    if abs(layout.dbu - 0.001) > 1e-9:
        raise LefError(f"{path}: database unit {layout.dbu} um, not 0.001")

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    def labels(name):
        index = layout.find_layer(*LAYERS[name])
        return [] if index is None else list(db.Texts(top.begin_shapes_rec(index)).each())

    # Outline
    outlines = list(region("prBoundary").each())
    if not outlines:
        raise LefError(f"{cell}: no prBoundary {LAYERS['prBoundary']}")
    if len(outlines) > 1 or not outlines[0].is_box():
        raise LefError(f"{cell}: prBoundary is not one rectangle")
    outline = outlines[0].bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(f"{cell}: outline starts at {_at(outline)}, not at the origin")
    if outline.height() != _nm(HEIGHT):
        raise LefError(f"{cell}: height {_um(outline.height())} um, not {HEIGHT}")
    if outline.width() % _nm(SITE_WIDTH):
        raise LefError(f"{cell}: width {_um(outline.width())} um is off the {SITE_WIDTH} um site grid")
    width = outline.width()

    # Pin shapes over drawn metal
    drawn = {metal: region(metal) for metal in METALS}
    shapes = {metal: region(metal + ".pin") for metal in METALS}
    for metal in METALS:
        bare = shapes[metal] - drawn[metal]
        if not bare.is_empty():
            raise LefError(f"{cell}: {metal}.pin at {_at(bare)} has no {metal} under it")

    # Labels to ports
    pins = {name: {} for name in ports}
    for metal in METALS:
        polygons = list(shapes[metal].each())
        owners = [set() for _ in polygons]
        for text in labels(metal + ".text"):
            point = text.position()
            touched = [index for index, polygon in enumerate(polygons) if polygon.inside(point)]
            if not touched and text.string not in ports:
                continue        # an inner net named for probes, not a port
            if not touched:
                others = [other for other in METALS if other != metal
                          and any(polygon.inside(point) for polygon in shapes[other].each())]
                found = f", only {others[0]}.pin" if others else ""
                raise LefError(f"{cell}: label {text.string} on {metal}.text at {_at(text)}"
                               f" has no {metal}.pin under it{found}")
            if text.string not in ports:
                raise LefError(f"{cell}: label {text.string} on {metal}.text is not in PININFO")
            for index in touched:
                owners[index].add(text.string)

        for polygon, names in zip(polygons, owners):
            if not names:
                raise LefError(f"{cell}: {metal}.pin at {_at(polygon)} has no label")
            if len(names) > 1:
                raise LefError(f"{cell}: {metal}.pin at {_at(polygon)} joins {' and '.join(sorted(names))}")
            pins[names.pop()].setdefault(metal, db.Region()).insert(polygon)

    # Metal joined to pins
    rails = _joined_rails(cell, drawn, pins)

    # Ports inside the cell
    for name, metals in pins.items():
        if not metals:
            raise LefError(f"{cell}: port {name} of PININFO has no pin")
        for metal, area in {**metals, **rails.get(name, {})}.items():
            bounds = area.bbox()
            if bounds.left < 0 or bounds.right > width:
                raise LefError(f"{cell}: pin {name} on {metal} reaches past the cell sides")

    # Rails
    for rail, (_, centre) in RAILS.items():
        if set(pins[rail]) != {"Metal1"}:
            raise LefError(f"{cell}: {rail} must be on Metal1 only, not {', '.join(sorted(pins[rail]))}")
        band = _rail_band(pins[rail]["Metal1"], width, _nm(centre))
        if band is None:
            raise LefError(f"{cell}: {rail} does not cross the whole cell at y = {centre}")
        bottom, top = band
        if top - bottom != _nm(RAIL_WIDTH) or bottom + top != 2 * _nm(centre):
            raise LefError(f"{cell}: {rail} rail spans y = {_um(bottom)} to {_um(top)},"
                           f" not {RAIL_WIDTH} um centred on {centre}")

    # Rail straps into the rail pins
    for rail, metals in rails.items():
        pins[rail].update(metals)

    # Rectangles
    obstructions = {metal: drawn[metal] - shapes[metal] for metal in METALS}
    for metals in rails.values():
        for metal, area in metals.items():
            obstructions[metal] -= area
    return {
        "width": width,
        "pins": {name: {metal: _rectangles(metals[metal], f"{cell}: pin {name}")
                        for metal in METALS if metal in metals}
                 for name, metals in pins.items()},
        "obstructions": {metal: _rectangles(area, f"{cell}: {metal}")
                         for metal, area in obstructions.items() if not area.is_empty()},
    }


# LEF

def _rect(box):
    return "RECT " + " ".join(_um(value) for value in box) + " ;"


def lef_text(cell, gds, cdl):
    ports = read_pininfo(cdl, cell)
    shapes = read_layout(gds, cell, ports)

    lines = [
        f"# Generated by nipla/lef.py from {_shown(gds)}; do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {_um(shapes['width'])} BY {_um(_nm(HEIGHT))} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]

    for name, direction in ports.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;"]
        if name in RAILS:
            lines += [f"    USE {RAILS[name][0]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines.append("    USE SIGNAL ;")
        lines.append("    PORT")
        for metal, boxes in shapes["pins"][name].items():
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        {_rect(box)}" for box in boxes]
        lines += ["    END", f"  END {name}"]

    if shapes["obstructions"]:
        lines.append("  OBS")
        for metal, boxes in shapes["obstructions"].items():
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      {_rect(box)}" for box in boxes]
        lines.append("  END")

    lines += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


class Macro:
    """Size and port directions of one LEF macro, in um."""

    def __init__(self, name, width, height, pins):
        self.name = name
        self.width = width
        self.height = height
        self.pins = pins        # port name to DIRECTION, in file order

    @property
    def area(self):
        return round(self.width * self.height, 4)


SIZE_LINE = re.compile(r"SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;")
DIRECTION_LINE = re.compile(r"DIRECTION\s+(INPUT|OUTPUT|INOUT|FEEDTHRU)\s*;")


def read_macros(path):
    """Every macro of a LEF file by name.

    The reader follows MACRO, PIN and their END lines, takes SIZE and DIRECTION from them and
    steps over other top-level blocks (a SITE, PROPERTYDEFINITIONS). An unparsed SIZE or
    DIRECTION, a macro or pin without END, or a second SIZE fails."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no LEF")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"{path}: unreadable LEF ({error})") from None

    macros = {}
    macro = pin = block = None
    for number, line in enumerate(lines, start=1):
        words = line.split("#", 1)[0].split()
        where = f"{path}:{number}"
        if not words:
            continue
        if block is not None:
            if words == ["END", block]:
                block = None
            continue

        # Outside a macro
        if macro is None:
            if words[0] == "MACRO":
                if len(words) != 2:
                    raise LefError(f"{where}: unparsed MACRO line")
                if words[1] in macros:
                    raise LefError(f"{where}: second macro {words[1]}")
                macro = Macro(words[1], None, None, {})
                macros[macro.name] = macro
            elif words[0] in ("SIZE", "PIN", "DIRECTION"):
                raise LefError(f"{where}: {words[0]} outside a macro")
            elif words[0] == "PROPERTYDEFINITIONS":
                block = words[0]
            elif len(words) == 2 and words[0] != "END" and words[-1] != ";":
                block = words[1]
            continue

        # Inside a macro
        if words[0] == "MACRO":
            raise LefError(f"{where}: MACRO inside macro {macro.name}")
        if words[0] == "SIZE":
            match = SIZE_LINE.fullmatch(" ".join(words))
            if not match:
                raise LefError(f"{where}: unparsed SIZE line '{line.strip()}'")
            if macro.width is not None:
                raise LefError(f"{where}: second SIZE in macro {macro.name}")
            macro.width, macro.height = float(match.group(1)), float(match.group(2))
        elif words[0] == "PIN" and pin is None:
            if len(words) != 2:
                raise LefError(f"{where}: unparsed PIN line")
            pin = words[1]
            if pin in macro.pins:
                raise LefError(f"{where}: second pin {pin} in macro {macro.name}")
            macro.pins[pin] = None
        elif words[0] == "DIRECTION" and pin is not None:
            match = DIRECTION_LINE.fullmatch(" ".join(words))
            if not match:
                raise LefError(f"{where}: unparsed DIRECTION line '{line.strip()}'")
            macro.pins[pin] = match.group(1)
        elif pin is not None and words == ["END", pin]:
            pin = None
        elif words == ["END", macro.name]:
            if pin is not None:
                raise LefError(f"{where}: pin {pin} of macro {macro.name} has no END")
            if macro.width is None:
                raise LefError(f"{where}: macro {macro.name} has no SIZE")
            macro = None
    if block is not None:
        raise LefError(f"{path}: {block} has no END")
    if macro is not None:
        raise LefError(f"{path}: macro {macro.name} has no END")
    return macros


def macro(path, name):
    """One named macro of a LEF file."""
    macros = read_macros(path)
    if name not in macros:
        raise LefError(f"{path}: no macro {name}")
    return macros[name]


def area(path, name=None):
    """Area in um2 of the macro name of a LEF file, by default the macro named as the file."""
    return macro(path, name or Path(path).stem).area


def write_lef(cell, gds_dir="build/gds", cdl_dir="cells", out_dir="build/lef"):
    text = lef_text(cell, Path(gds_dir) / f"{cell}.gds", Path(cdl_dir) / f"{cell}.cdl")
    path = Path(out_dir) / f"{cell}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nipla.lef",
                                     description="Write the LEF of each cell from its GDS and CDL.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--cdl", default="cells", help="folder of CELL.cdl")
    parser.add_argument("--out", default="build/lef", help="folder for CELL.lef")
    arguments = parser.parse_args(argv)

    failed = False
    for cell in arguments.cells:
        try:
            print(write_lef(cell, arguments.gds, arguments.cdl, arguments.out))
        except LefError as error:
            print(f"lef: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
