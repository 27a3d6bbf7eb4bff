import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
from c4m.flexcell import factory
from c4m.pdk.ihpsg13g2.pdkmaster import cktfab, gds_layers, layoutfab, tech, textgds_layers
from pdkmaster.design.library import RoutingGaugeLibrary
from pdkmaster.io.klayout import export2db

from nipla import template as tpl

ROOT = Path(__file__).resolve().parents[2]
NAME = "flexprobe"
CELLS = ("inv_x1", "nand2_x1", "nsnrlatch_x1", "mux2_x1", "dff_x1")

# The smallest width that generates. Both 0.30 and 0.36 fail with 'Not enough height for fitting one row'.
MIN_WIDTH = 0.42

MARKERS = re.compile(r"KLayout: (\d+) of ")


class ProbeError(Exception):
    pass


# FLEXCELL LIBRARY

def library():
    canvas = factory.StdCellCanvas(
        tech=tech,
        nmos=tech.primitives["sg13g2_lv_nmos"], nmos_min_w=MIN_WIDTH,
        pmos=tech.primitives["sg13g2_lv_pmos"], pmos_min_w=MIN_WIDTH,
        cell_height=tpl.HEIGHT, cell_horplacement_grid=tpl.SITE_WIDTH,
        m1_vssrail_width=tpl.RAIL_WIDTH, m1_vddrail_width=tpl.RAIL_WIDTH,
        well_edge_height=tpl.NWELL_BOTTOM,
    )
    lib = RoutingGaugeLibrary(name=NAME, tech=tech, routinggauge=canvas.routinggauge)
    cells = factory.StdCellFactory(lib=lib, cktfab=cktfab, layoutfab=layoutfab, canvas=canvas)
    cells.add_inverters()
    cells.add_nands()
    cells.add_latches()
    cells.add_mux2()
    cells.add_flops()
    return lib


def export(lib, folder):
    layout = export2db(lib, gds_layers=gds_layers, textgds_layers=textgds_layers, add_pin_label=True)
    folder.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    paths = {}
    for name in CELLS:
        if not layout.has_cell(name):
            raise ProbeError(f"flexcell gave no cell {name}")
        flat = db.Layout()
        flat.dbu = layout.dbu
        top = flat.create_cell(name)
        top.copy_tree(layout.cell(name))
        top.flatten(True)
        paths[name] = folder / f"{name}.gds"
        flat.write(str(paths[name]), options)
    return paths


def outlines(lib):
    """Cell outlines as (left, right) in um, because the export writes no prBoundary shape."""
    return {name: (lib.cells[name].layout.boundary.left, lib.cells[name].layout.boundary.right)
            for name in CELLS}


# RAILS

def rails(path, name, outline):
    """Metal1 boxes that span the whole cell width, as (bottom, top) in um."""
    layout = db.Layout()
    layout.read(str(path))
    metal_layer = layout.find_layer(*tpl.LAYERS["Metal1"])
    if metal_layer is None:
        raise ProbeError(f"{name}: no Metal1")
    metal = db.Region(layout.cell(name).begin_shapes_rec(metal_layer)).merged()
    left, right = (round(value / layout.dbu) for value in outline)
    spans = []
    for polygon in metal.each():
        box = polygon.bbox()
        if box.left <= left and box.right >= right:
            spans.append((box.bottom * layout.dbu, box.top * layout.dbu))
    if len(spans) != 2:
        raise ProbeError(f"{name}: {len(spans)} full-width Metal1 shapes, expected two rails")
    return sorted(spans)


# SIGNOFF

def project_path(path):
    return path.resolve().relative_to(ROOT).as_posix()


def configure(out):
    cdl = out / "cdl"
    cdl.mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        (cdl / f"{name}.cdl").write_text("* placeholder, the probe runs drc only\n")
    cells = ", ".join(f'"{name}"' for name in CELLS)
    text = f"""name = "{NAME}"
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125

[library]
cells = [{cells}]
layout = "{project_path(out)}/gds/{{cell}}.gds"
schematic = "{project_path(out)}/cdl/{{cell}}.cdl"
row = false
"""
    config = out / "probe.toml"
    config.write_text(text)
    return config


def run_drc(config):
    command = ["signoff", "run", project_path(config), "--only", "drc"]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise ProbeError(f"signoff did not start ({error})") from None

    # Exit 1 is the expected verdict here, because the stock cells fail DRC.
    lines = result.stdout.strip().splitlines()
    verdict = lines[-1] if lines else ""
    if result.returncode not in (0, 1) or not verdict.startswith("SIGNOFF "):
        sys.stderr.write(result.stdout + result.stderr)
        raise ProbeError(f"signoff ended with exit {result.returncode} and no verdict")
    return " ".join(command), " ".join(verdict.split()[:2])


def markers(paths):
    path = ROOT / "build" / "signoff" / NAME / "report.json"
    if not path.is_file():
        raise ProbeError(f"{path}: no report")
    report = json.loads(path.read_text())
    try:
        drc = report["checks"]["drc"]
        status, items, notes, inputs = drc["status"], drc["items"], drc.get("notes", []), report["inputs"]
    except (KeyError, TypeError):
        raise ProbeError(f"{path}: no checks.drc status, items or inputs") from None
    if status not in ("pass", "fail"):
        raise ProbeError(f"{path}: drc ended as {status}")

    # Cells with no failing rule have no items, so the inputs show that every GDS was read.
    unread = [name for name, gds in paths.items() if project_path(gds) not in inputs]
    if unread:
        raise ProbeError(f"{path}: no input for {', '.join(unread)}")

    counts = {name: {} for name in CELLS}
    for item in items:
        name, text = item.get("name", ""), item.get("text", "")
        cell, _, rule = name.partition("/")
        found = MARKERS.match(text)
        if cell not in counts or not rule or not found:
            raise ProbeError(f"{path}: cannot read item {name!r}: {text!r}")
        if item.get("status") == "fail":
            counts[cell][rule] = counts[cell].get(rule, 0) + int(found.group(1))
    return counts, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nipla.layout.flexprobe")
    parser.add_argument("out", nargs="?", default="build/flexprobe")
    out = Path(parser.parse_args(argv).out).resolve()
    if not out.is_relative_to(ROOT):
        parser.error(f"{out} lies outside {ROOT}, and signoff takes its paths from the project root")

    try:
        lib = library()
        paths = export(lib, out / "gds")
        sides = outlines(lib)
        config = configure(out)
        command, verdict = run_drc(config)
        counts, notes = markers(paths)
        spans = {name: rails(path, name, sides[name]) for name, path in paths.items()}
    except ProbeError as error:
        print(f"flexprobe: {error}", file=sys.stderr)
        return 1

    # REPORT
    half = tpl.RAIL_WIDTH / 2
    print(f"flexcell at the template: height {tpl.HEIGHT}, site {tpl.SITE_WIDTH}, "
          f"rails {tpl.RAIL_WIDTH}, well edge {tpl.NWELL_BOTTOM}, nmos and pmos min w {MIN_WIDTH}")
    print(f"{command}: {verdict}")
    for note in notes:
        print(f"note: {note}")
    print()
    print(f"{'cell':<14}{'width':>6}{'markers':>9}  rules")
    for name in CELLS:
        rules = counts[name]
        listed = ", ".join(f"{rule} {count}" for rule, count in rules.items())
        width = sides[name][1] - sides[name][0]
        print(f"{name:<14}{width:>6.2f}{sum(rules.values()):>9}  {listed or '-'}")
    print()
    print(f"Metal1 rails across the full width (the kit centres them on y = 0 and {tpl.HEIGHT}, "
          f"{-half:.2f} to {half:.2f} and {tpl.HEIGHT - half:.2f} to {tpl.HEIGHT + half:.2f})")
    for name in CELLS:
        (vss_bottom, vss_top), (vdd_bottom, vdd_top) = spans[name]
        print(f"{name:<14}VSS {vss_bottom:.3f} to {vss_top:.3f}   VDD {vdd_bottom:.3f} to {vdd_top:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
