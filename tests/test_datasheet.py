import json
import struct
from pathlib import Path

import klayout.db as db
import pytest

from nipla import datasheet
from nipla.study import critical_charge, pulse_budget

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "tplat_1.cdl"
COMMIT = "0123456789abcdef0123456789abcdef01234567"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")

# Invented views, not measured. Every table entry is its base plus 0.01 per row and 0.001 per
# column, and each corner adds 1 to every base (1 ns, 1 pJ), so a wrong index or corner shows.
SLEWS = (0.01, 0.05, 0.15, 0.4, 1)
LOADS = (0.001, 0.004, 0.012, 0.03, 0.06)
CLOCK_SLEWS = (0.01, 0.05, 0.1, 0.2, 0.4)
LINE_LOADS = (0.005, 0.02, 0.06, 0.12, 0.2)
CONSTRAINT = (0.01, 0.15, 1)
WIDTHS = {"pl_lat_1": 5.28, "pl_lat_2": 6.72, "maj3_1": 4.32, "maj3_2": 5.76, "pl_pgen_1": 9.6, "tplat_1": 16.8}
PINS = {
    "pl_lat": {"D": "INPUT", "P": "INPUT", "Q": "OUTPUT"},
    "tplat": {"D": "INPUT", "P": "INPUT", "Q": "OUTPUT"},
    "maj3": {"A": "INPUT", "B": "INPUT", "C": "INPUT", "X": "OUTPUT"},
    "pl_pgen": {"CLK": "INPUT", "P": "OUTPUT"},
}
PULSE_WIDTHS = {"typ_1p20V_25C": 173.4, "slow_1p08V_125C": 272.6, "fast_1p32V_m40C": 115.2}


# LIBERTY TEXT

def values(rows, columns, base):
    lines = [", ".join(f"{base + 0.01 * row + 0.001 * column:.6g}" for column in range(columns))
             for row in range(rows)]
    return ", ".join(f'"{line}"' for line in lines)


def lut(name, template, first, base, second=None):
    indices = f'index_1 ("{", ".join(map(str, first))}");'
    if second is None:
        return f"{name} ({template}) {{ {indices} values ({values(1, len(first), base)}); }}"
    indices += f' index_2 ("{", ".join(map(str, second))}");'
    return f"{name} ({template}) {{ {indices} values ({values(len(first), len(second), base)}); }}"


def delay(related, kind, base, slews=SLEWS, loads=LOADS):
    tables = " ".join(lut(name, "delay_5x5", slews, base + 0.05 * index, loads) for index, name in
                      enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition")))
    return f'timing () {{ related_pin : "{related}"; timing_type : {kind}; {tables} }}'


def power(related, base, when=None, slews=SLEWS, loads=LOADS):
    state = f'when : "{when}";' if when else ""
    tables = (f'{lut("rise_power", "power_5x5", slews, base, loads)} '
              f'{lut("fall_power", "power_5x5", slews, base + 0.05, loads)}')
    return f'internal_power () {{ related_pin : "{related}"; {state} {tables} }}'


def own(base, when=None, slews=SLEWS):
    state = f'when : "{when}";' if when else ""
    return (f'internal_power () {{ {state} {lut("rise_power", "passive_5", slews, base)} '
            f'{lut("fall_power", "passive_5", slews, base + 0.05)} }}')


def check(kind, base):
    return (f'timing () {{ related_pin : "P"; timing_type : {kind}; '
            f'{lut("rise_constraint", "constraint_3x3", CONSTRAINT, base, CONSTRAINT)} '
            f'{lut("fall_constraint", "constraint_3x3", CONSTRAINT, base + 0.01, CONSTRAINT)} }}')


def area(cell):
    return round(WIDTHS[cell] * 3.78, 4)


def largest(cell):
    return 0.12 if cell.endswith("_2") else 0.06


def latch(cell, corner, base=0.2):
    offset = CORNERS.index(corner)
    return f"""
  cell ({cell}) {{
    area : {area(cell)};
    cell_leakage_power : {512.4 + 100 * offset};
    latch (IQ, IQN) {{ enable : "P"; data_in : "D"; }}
    pin (D) {{
      direction : input;
      capacitance : {0.00615 + 0.001 * offset:g};
      {check("setup_falling", 0.05 + offset)}
      {check("hold_falling", -0.05 + offset)}
      {own(0.003 + offset, "!P")}
    }}
    pin (P) {{
      direction : input; clock : true;
      capacitance : {0.009 + 0.001 * offset:g};
      timing () {{ related_pin : "P"; timing_type : min_pulse_width;
        {lut("rise_constraint", "mpw_3", CONSTRAINT, 0.1 + offset)} }}
      {own(0.004 + offset, "D&Q | !D&!Q")}
    }}
    pin (Q) {{
      direction : output;
      function : "IQ";
      max_capacitance : {largest(cell)};
      {delay("P", "rising_edge", base + offset)}
      {delay("D", "combinational", base + 0.2 + offset)}
      {power("P", 0.005 + offset)}
      {power("D", 0.007 + offset)}
    }}
  }}"""


def voter(cell, corner, bases=(0.2, 0.4, 0.6), states=(0.005, 0.007)):
    offset = CORNERS.index(corner)
    pins = []
    for name, base in zip("ABC", bases):
        pins.append(f"""
    pin ({name}) {{
      direction : input;
      capacitance : {0.0046 + 0.001 * "ABC".index(name) + 0.01 * offset:g};
      {own(0.001 + offset, "first")} {own(0.002 + offset, "second")}
    }}""")
    arcs = " ".join(delay(name, "combinational", base + offset) for name, base in zip("ABC", bases))
    energies = " ".join(power(name, state + offset, f"{name} state {index}")
                        for name in "ABC" for index, state in enumerate(states))
    return f"""
  cell ({cell}) {{
    area : {area(cell)};
    cell_leakage_power : {118.2 + 100 * offset};
    {"".join(pins)}
    pin (X) {{ direction : output; function : "(A&B)|(B&C)|(C&A)"; max_capacitance : {largest(cell)};
      {arcs} {energies} }}
  }}"""


def generator(cell, corner):
    offset = CORNERS.index(corner)
    return f"""
  cell ({cell}) {{
    area : {area(cell)};
    cell_leakage_power : {2919.6 + 100 * offset};
    pin (CLK) {{ direction : input; clock : true; capacitance : {0.0049 + 0.001 * offset:g};
      {own(0.06 + offset, slews=CLOCK_SLEWS)} }}
    pin (P) {{ direction : output; max_capacitance : 0.2;
      {delay("CLK", "rising_edge", 0.2 + offset, CLOCK_SLEWS, LINE_LOADS)}
      {power("CLK", 0.1 + offset, slews=CLOCK_SLEWS, loads=LINE_LOADS)} }}
  }}"""


def liberty(corner, cells, time_unit="1ns", conditions=None):
    return f"""library (nipla_{corner}) {{
  time_unit : "{time_unit}";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  default_operating_conditions : {conditions or corner};
  {"".join(cells)}
}}
"""


def cells_at(corner):
    return [latch("pl_lat_1", corner), voter("maj3_1", corner), generator("pl_pgen_1", corner),
            latch("tplat_1", corner)]


# OTHER VIEWS

def lef(cell, pins=None):
    family = cell.rpartition("_")[0]
    pins = {**(pins or PINS[family]), "VDD": "INOUT", "VSS": "INOUT"}
    lines = [f"MACRO {cell}", "  CLASS CORE ;", f"  SIZE {WIDTHS[cell]} BY 3.78 ;"]
    for name, direction in pins.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"  END {name}"]
    return "\n".join(lines + [f"END {cell}", "END LIBRARY", ""])


def gds(path, cell, width=1.2):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, width, 3.78))
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, -0.22, width, 0.22))
    top.shapes(layout.layer(5, 0)).insert(db.DBox(0.5, 0.4, 0.63, 3.3))
    top.shapes(layout.layer(8, 25)).insert(db.DText("VSS", width / 2, 0))
    layout.write(str(path))
    return path


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def nets():
    return datasheet.netlist_nets(SCHEMATIC)


def record(drop=None, **changes):
    rows = []
    for index, net in enumerate(nets()):
        for bit in (0, 1):
            if (net, bit) == drop:
                continue
            copy = critical_charge.bench().copy_of(net) or "shared"
            charge = "> 200" if net == "vote_p1" else 10.0 + index + 0.25 * bit
            rows.append({"node": net, "copy": copy, "bit": bit, "qcrit_fc": charge})
    found = {"generated": critical_charge.GENERATED, "command": "python -m nipla.study.critical_charge",
             "commit": COMMIT, "uncommitted": [], "netlist": "build/extracted/tplat_1.spice",
             "corner": "typ_1p20V_25C", "rise_ps": 5.0, "fall_ps": 50.0, "resolution_fc": 0.5, "nodes": rows}
    found.update(changes)
    return found


def pulse_record(runt=None, writes=(90.0, 95.0), **changes):
    pair = {"rise": 1.0, "fall": 2.0}
    corners = {}
    for corner, width in PULSE_WIDTHS.items():
        line = {"runt": False, "peak_share": 0.99, "second_share": 0.0, "width_ps": width, "delay_ps": 245.0,
                "rise_ps": 68.0, "fall_ps": 54.0, "clock_rise_ps": 25.0}
        if corner == runt:
            line = {"runt": True, "peak_share": 0.7, "second_share": 0.0}
        corners[corner] = {
            "line": line, "seconds": 1.0,
            "least_write_ps": {cell: {"0": writes[0], "1": writes[1]} for cell in (pulse_budget.LATCH, pulse_budget.SINGLE)},
            "clock_to_q_ps": pair, "q_slew_ps": pair, "hold_ps": pair,
            "budget": {"slot_ps": 500.0, "t_cq_ps": 1.0, "t_cq_min_ps": 1.0, "t_hold_ps": 1.0, "loop_ps": 1.0,
                       "window_ps": {"low": 1.0, "paper": 1.0, "exact": 1.0},
                       "margin_ps": {name: 1.0 for name in pulse_budget.MARGINS}, "paper_fmax_mhz": 1.0}}
    found = {"command": "python -m nipla.study.pulse_budget --jobs 4", "commit": COMMIT, "uncommitted": [],
             "frequency_mhz": 500, "phases": 4, "max_step_ps": 5.0, "q_wire_ff": 5.83, "corners": corners,
             "cross_check": {"corner": "typ_1p20V_25C", "extracted_width_ps": 1.0, "schematic_width_ps": 1.0,
                             "ratio": 1.0},
             "failures": []}
    found.update(changes)
    return found


DIFFUSION = {
    "qa": [(1.0, 0.5, 1.6, 1.1), (1.0, 2.3, 1.6, 3.3)],
    "qb": [(5.0, 0.5, 5.6, 1.1), (5.0, 2.3, 5.6, 3.3)],
    "qc": [(9.2, 0.5, 9.8, 1.1)],
}


@pytest.fixture
def views(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "layout_diffusion", lambda cell: DIFFUSION)
    for folder in ("lib", "lef", "gds"):
        (tmp_path / folder).mkdir()
    for corner in CORNERS:
        (tmp_path / "lib" / f"nipla_{corner}.lib").write_text(liberty(corner, cells_at(corner)))
    for cell in ("pl_lat_1", "maj3_1", "pl_pgen_1", "tplat_1"):
        (tmp_path / "lef" / f"{cell}.lef").write_text(lef(cell))
        gds(tmp_path / "gds" / f"{cell}.gds", cell)
    (tmp_path / "tplat_1.qcrit.json").write_text(json.dumps(record()))
    (tmp_path / "pulse_budget.json").write_text(json.dumps(pulse_record()))
    return tmp_path


def setup(folder):
    return datasheet.Views(libraries={corner: folder / "lib" / f"nipla_{corner}.lib" for corner in CORNERS},
                           lef=folder / "lef", gds=folder / "gds", pictures=folder / "doc", records=folder,
                           schematics=ROOT / "cells", pulse_record=folder / "pulse_budget.json")


def build(folder, cell="tplat_1"):
    return datasheet.page(cell, setup(folder))


def flat(text):
    return " ".join(text.split())


def row(label, *entries):
    return "\n".join([f"   * - {label}", *[f"     - {entry}" for entry in entries]])


def write_lib(folder, corner, cells, **options):
    (folder / "lib" / f"nipla_{corner}.lib").write_text(liberty(corner, cells, **options))


# PAGES

def test_latch_page(views):
    text = build(views, "pl_lat_1")
    assert text.startswith(".. Generated by nipla/datasheet.py")
    assert "make datasheet rebuilds it" in flat(text)
    assert "5.28 um wide and 3.78 um high, 19.96 um2" in flat(text)
    assert ".. image:: pl_lat_1.png" in text
    assert (views / "doc" / "pl_lat_1.png").is_file()
    # row 2 (150 ps), column 1 (4 fF) or 3 (30 fF), one corner apart by 1000 ps
    assert row("P rising to Q delay, 4 fF", "221 / 271", "1221 / 1271", "2221 / 2271") in text
    assert row("P rising to Q delay, 30 fF", "223 / 273", "1223 / 1273", "2223 / 2273") in text
    assert row("P rising to Q transition, 30 fF", "323 / 373", "1323 / 1373", "2323 / 2373") in text
    assert row("D to Q delay, 4 fF", "421 / 471", "1421 / 1471", "2421 / 2471") in text
    # constraints at row 1 and column 1, pulse width at column 1
    assert row("Setup of D to P falling", "61 / 71", "1061 / 1071", "2061 / 2071") in text
    assert row("Hold of D after P falling", "-39 / -29", "961 / 971", "1961 / 1971") in text
    assert row("Least P pulse width", "101", "1101", "2101") in text
    assert row("``D``", "input", "6.15", "data") in text
    assert row("``P``", "input", "9.00") in text
    assert row("Leakage (pW)", "512", "612", "712") in text
    # energies in fJ at row 2 and column 1, own energies at column 2 as rise plus fall
    assert row("P rising to Q energy (fJ)", "26.0 / 76.0", "1026.0 / 1076.0", "2026.0 / 2076.0") in text
    assert row("P pulse that leaves Q (fJ)", "62.0", "2062.0", "4062.0") in text
    assert "Other drives" not in text
    assert "Critical charge" not in text and "far latch" not in text


def test_voter_page(views):
    text = build(views, "maj3_1")
    assert row("B to X delay, 30 fF", "423 / 473", "1423 / 1473", "2423 / 2473") in text
    assert row("C to X transition, 4 fF", "721 / 771", "1721 / 1771", "2721 / 2771") in text
    assert row("``C``", "input", "6.60", "vote input") in text
    assert row("A to X energy (fJ)", "28.0 / 78.0") in text
    assert row("B rise and fall with X held (fJ)", "58.0") in text
    assert "Setup" not in text and "pulse width" not in text


def test_generator_page(views):
    text = build(views, "pl_pgen_1")
    # CLK at 50 ps is row 1, and 20 fF and 200 fF are columns 1 and 4
    assert "at 50 ps input transition, into 20 and 200 fF" in flat(text)
    assert row("CLK rising to P delay, 20 fF", "211 / 261", "1211 / 1261", "2211 / 2261") in text
    assert row("CLK rising to P delay, 200 fF", "214 / 264", "1214 / 1264", "2214 / 2264") in text
    assert row("CLK rise and fall besides the pulse (fJ)", "172.0", "2172.0", "4172.0") in text
    assert row("Width at the far latch (ps)", "173", "273", "115") in text
    assert "``python -m nipla.study.pulse_budget --jobs 4`` on commit 0123456." in flat(text)
    assert "Setup" not in text


@pytest.mark.parametrize("writes", [(90.0, 95.0), (95.0, 90.0)])
def test_generator_margin_takes_the_larger_write(views, writes):
    (views / "pulse_budget.json").write_text(json.dumps(pulse_record(writes=writes)))
    text = build(views, "pl_pgen_1")
    assert row("Least write pulse of ``tplat_1`` (ps)", "95", "95", "95") in text
    assert row("Margin (ps)", "78", "178", "20") in text


def test_tmr_page(views):
    text = build(views)
    assert "16.80 um wide and 3.78 um high, 63.50 um2" in flat(text)
    assert row("P rising to Q delay, 4 fF", "221 / 271", "1221 / 1271", "2221 / 2271") in text
    assert row("Setup of D to P falling", "61 / 71", "1061 / 1071", "2061 / 2071") in text
    assert "is 3.40 um (``qa`` to ``qb``)" in flat(text)
    table = text[text.index("   * - Node"):]
    assert "   * - ``vote_p1``\n     - shared\n     - > 200\n     - > 200" in table
    assert "   * - ``Q``\n     - shared" in table
    assert "   * - ``qb``\n     - B" in table
    assert table.index("``store_bc``") < table.index("``Q``")
    assert "on commit 0123456, on ``build/extracted/tplat_1.spice``." in flat(text)


def test_uncommitted_changes_are_named(views):
    (views / "tplat_1.qcrit.json").write_text(json.dumps(record(uncommitted=["benches/seu.py"])))
    assert "with uncommitted changes in ``benches/seu.py``" in flat(build(views))
    (views / "pulse_budget.json").write_text(json.dumps(pulse_record(uncommitted=["nipla/char/pgen.py"])))
    assert "with uncommitted changes in ``nipla/char/pgen.py``" in flat(build(views, "pl_pgen_1"))


def test_page_is_deterministic(views):
    first = build(views)
    picture = (views / "doc" / "tplat_1.png").read_bytes()
    assert build(views) == first
    assert (views / "doc" / "tplat_1.png").read_bytes() == picture


# OTHER DRIVES

def test_other_drive_is_named_both_ways(views):
    write_lib(views, CORNERS[0], cells_at(CORNERS[0]) + [latch("pl_lat_2", CORNERS[0], base=0.1)])
    text = flat(build(views, "pl_lat_1"))
    # the slowest arc at 30 fF is D to Q falling: 0.1 + 0.2 + 0.05 + 0.023 ns against 0.473 ns here
    assert ("``pl_lat_2`` has the same function with twice the output drive. It takes 25.40 um2, drives up "
            "to 120 fF on Q and its slowest delay into 30 fF at typ_1p20V_25C is 373 ps, against 19.96 um2, "
            "up to 60 fF on Q and 473 ps for ``pl_lat_1``.") in text
    assert "drive up to 60 fF on Q (``max_capacitance``, the same at every corner)." in text

    for corner in CORNERS:
        write_lib(views, corner, cells_at(corner) + [latch("pl_lat_2", corner, base=0.1)])
    (views / "lef" / "pl_lat_2.lef").write_text(lef("pl_lat_2"))
    gds(views / "gds" / "pl_lat_2.gds", "pl_lat_2")
    text = flat(build(views, "pl_lat_2"))
    assert "is a pulsed latch with twice the output drive of ``pl_lat_1``." in text
    assert "``pl_lat_1`` has the same function with the unit output drive. It takes 19.96 um2" in text
    assert "is 473 ps, against 25.40 um2, up to 120 fF on Q and 373 ps for ``pl_lat_2``." in text
    assert "drive up to 120 fF on Q (``max_capacitance``, the same at every corner)." in text


@pytest.mark.parametrize("bases", [(0.2, 0.4, 0.6), (0.6, 0.4, 0.2), (0.4, 0.6, 0.2)])
def test_slowest_delay_of_the_other_drive(views, bases):
    write_lib(views, CORNERS[0], cells_at(CORNERS[0]) + [voter("maj3_2", CORNERS[0], bases)])
    assert "``maj3_2`` has the same function with twice the output drive. It takes 21.77 um2, drives up to " \
           "120 fF on X and its slowest delay into 30 fF at typ_1p20V_25C is 673 ps" in flat(build(views, "maj3_1"))


def test_max_load_that_differs_between_corners_fails(views):
    write_lib(views, CORNERS[1], [cell.replace("max_capacitance : 0.06", "max_capacitance : 0.05")
                                  for cell in cells_at(CORNERS[1])])
    with pytest.raises(datasheet.DatasheetError, match="max_capacitance of pl_lat_1 differs"):
        build(views, "pl_lat_1")


def test_output_without_max_load_fails(views):
    write_lib(views, CORNERS[0], [cell.replace("max_capacitance : 0.06;", "") for cell in cells_at(CORNERS[0])])
    with pytest.raises(datasheet.DatasheetError, match="Q: no max_capacitance"):
        build(views, "pl_lat_1")


def test_garbled_other_drive_fails(views):
    broken = latch("pl_lat_2", CORNERS[0]).replace('timing_type : rising_edge', 'timing_type : falling_edge')
    write_lib(views, CORNERS[0], cells_at(CORNERS[0]) + [broken])
    with pytest.raises(datasheet.DatasheetError, match="pl_lat_2"):
        build(views, "pl_lat_1")


# LARGEST ENERGY OVER STATES

@pytest.mark.parametrize("states", [(0.005, 0.007), (0.007, 0.005)])
def test_arc_energy_is_the_largest_state(views, states):
    for corner in CORNERS:
        write_lib(views, corner, [voter("maj3_1", corner, states=states)])
    assert row("A to X energy (fJ)", "28.0 / 78.0", "1028.0 / 1078.0", "2028.0 / 2078.0") in build(views, "maj3_1")


@pytest.mark.parametrize("bases", [(0.003, 0.008), (0.008, 0.003)])
def test_own_energy_is_the_largest_state(views, bases):
    for corner in CORNERS:
        offset = CORNERS.index(corner)
        states = " ".join(own(base + offset, f"state {index}") for index, base in enumerate(bases))
        text = latch("pl_lat_1", corner).replace(own(0.003 + offset, "!P"), states)
        write_lib(views, corner, [text, *cells_at(corner)[1:]])
    assert row("D rise and fall while P is low (fJ)", "70.0", "2070.0", "4070.0") in build(views, "pl_lat_1")


# MISSING AND GARBLED INPUTS

def replace_in(corner, old, new, cell="tplat_1"):
    def change(folder):
        path = folder / "lib" / f"nipla_{corner}.lib"
        text = path.read_text()
        start = text.index(f"cell ({cell})")
        assert old in text[start:]
        path.write_text(text[:start] + text[start:].replace(old, new, 1))
    return change


def write(name, text):
    return lambda folder: (folder / name).write_text(text)


GARBLED = {
    "no slow Liberty": lambda folder: (folder / "lib" / "nipla_slow_1p08V_125C.lib").unlink(),
    "cut Liberty": lambda folder: (folder / "lib" / "nipla_fast_1p32V_m40C.lib").write_text(
        liberty("fast_1p32V_m40C", cells_at("fast_1p32V_m40C"))[:-40]),
    "no cell at fast": lambda folder: write_lib(folder, "fast_1p32V_m40C", [voter("maj3_1", "fast_1p32V_m40C")]),
    "swapped corners": lambda folder: write_lib(folder, "slow_1p08V_125C", cells_at("slow_1p08V_125C"),
                                                conditions="fast_1p32V_m40C"),
    "time unit": lambda folder: write_lib(folder, "typ_1p20V_25C", cells_at("typ_1p20V_25C"), time_unit="1ps"),
    "no transition table": replace_in("slow_1p08V_125C", "rise_transition (delay_5x5)", "rise_slew (delay_5x5)"),
    "no 30 fF point": replace_in("typ_1p20V_25C", "0.012, 0.03, 0.06", "0.012, 0.031, 0.06"),
    "no 150 ps constraint point": replace_in("fast_1p32V_m40C", '("0.01, 0.15, 1")', '("0.01, 0.2, 1")'),
    "short table": replace_in("typ_1p20V_25C", '"0.2, 0.201, 0.202, 0.203, 0.204"', '"0.2, 0.201"'),
    "no setup arc": replace_in("slow_1p08V_125C", "timing_type : setup_falling", "timing_type : setup_rising"),
    "no hold arc": replace_in("typ_1p20V_25C", "timing_type : hold_falling", "timing_type : x"),
    "no pulse width": replace_in("fast_1p32V_m40C", "timing_type : min_pulse_width", "timing_type : x"),
    "no arc energy": replace_in("typ_1p20V_25C", 'power () { related_pin : "D";', 'power () { related_pin : "Q";'),
    "no own energy": replace_in("slow_1p08V_125C", '{ when : "!P";', '{ related_pin : "P"; when : "!P";'),
    "no leakage": replace_in("fast_1p32V_m40C", "cell_leakage_power", "leakage_total"),
    "other area": replace_in("slow_1p08V_125C", f"area : {area('tplat_1')};", "area : 64.0;"),
    "no LEF": lambda folder: (folder / "lef" / "tplat_1.lef").unlink(),
    "no macro": write("lef/tplat_1.lef", lef("tplat_1").replace("tplat_1", "nokit_1")),
    "no size": write("lef/tplat_1.lef", lef("tplat_1").replace("  SIZE 16.8 BY 3.78 ;\n", "")),
    "LEF pins": write("lef/tplat_1.lef", lef("tplat_1", {"D": "INPUT", "EN": "INPUT", "Q": "OUTPUT"})),
    "LEF direction": write("lef/tplat_1.lef", lef("tplat_1", {"D": "INPUT", "P": "OUTPUT", "Q": "OUTPUT"})),
    "no GDS": lambda folder: (folder / "gds" / "tplat_1.gds").unlink(),
    "no cell in GDS": lambda folder: gds(folder / "gds" / "tplat_1.gds", "pl_lat_1"),
    "no record": lambda folder: (folder / "tplat_1.qcrit.json").unlink(),
    "record without vote_n2": write("tplat_1.qcrit.json", json.dumps(record(drop=("vote_n2", 1)))),
    "record without qa": write("tplat_1.qcrit.json", json.dumps(record(drop=("qa", 0)))),
    "record with an extra node": lambda folder: (folder / "tplat_1.qcrit.json").write_text(json.dumps(
        record(nodes=record()["nodes"] + [{"node": "net7", "copy": "a", "bit": 0, "qcrit_fc": 3}]))),
    "no commit": write("tplat_1.qcrit.json", json.dumps(record(commit="unknown"))),
    "other corner": write("tplat_1.qcrit.json", json.dumps(record(corner="slow_1p08V_125C"))),
    "cut record": write("tplat_1.qcrit.json", json.dumps(record())[:-20]),
    "shared node marked as a copy": write("tplat_1.qcrit.json",
                                          json.dumps(record()).replace('"copy": "shared"', '"copy": "a"', 1)),
    "unread charge": write("tplat_1.qcrit.json", json.dumps(record()).replace('"> 200"', '"above 200"', 1)),
    "no rise time": write("tplat_1.qcrit.json", json.dumps(record(rise_ps=None))),
}


@pytest.mark.parametrize("changed", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_input_fails(views, changed):
    changed(views)
    with pytest.raises(datasheet.DatasheetError):
        build(views)


GARBLED_PULSE = {
    "no pulse record": lambda folder: (folder / "pulse_budget.json").unlink(),
    "cut pulse record": write("pulse_budget.json", json.dumps(pulse_record())[:-30]),
    "runt at slow": write("pulse_budget.json", json.dumps(pulse_record(runt="slow_1p08V_125C"))),
    "pulse record without commit": write("pulse_budget.json", json.dumps(pulse_record(commit="ded38b0"))),
    "width not a number": write("pulse_budget.json", json.dumps(pulse_record()).replace("115.2", '"115"')),
    "other study": write("pulse_budget.json", json.dumps(pulse_record(command="python -m nipla.study.launch"))),
    "no CLK energy": replace_in("typ_1p20V_25C", 'internal_power () { related_pin : "CLK";',
                                'internal_power () { related_pin : "P";', cell="pl_pgen_1"),
}


@pytest.mark.parametrize("changed", GARBLED_PULSE.values(), ids=GARBLED_PULSE.keys())
def test_garbled_generator_input_fails(views, changed):
    changed(views)
    with pytest.raises(datasheet.DatasheetError):
        build(views, "pl_pgen_1")


def test_typical_corner_is_required(views):
    folder = views / "lib"
    libraries = {corner: folder / f"nipla_{corner}.lib" for corner in CORNERS[1:]}
    with pytest.raises(datasheet.DatasheetError, match="typ_1p20V_25C"):
        datasheet.page("pl_lat_1", datasheet.Views(libraries=libraries, lef=views / "lef", gds=views / "gds",
                                                    pictures=views / "doc"))


def test_unknown_cell_kind_fails(views):
    with pytest.raises(datasheet.DatasheetError, match="no cell kind"):
        build(views, "dff_1")


# PICTURE

def test_render_is_repeatable_and_sized(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "nowhere"))
    monkeypatch.delenv("DISPLAY", raising=False)
    source = gds(tmp_path / "small.gds", "small", width=1.2)
    first = datasheet.render(source, "small", tmp_path / "one" / "small.png")
    second = datasheet.render(source, "small", tmp_path / "two" / "small.png")
    assert first.read_bytes() == second.read_bytes()
    # the cell's box (1.2 by 4.0 um with the rail) and 0.3 um around it, at 100 pixels per um
    assert png_size(first) == (180, 460)


def test_render_of_a_missing_gds_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such GDS"):
        datasheet.render(tmp_path / "none.gds", "small", tmp_path / "small.png")
    assert not (tmp_path / "small.png").exists()


def test_render_of_an_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("small")
    layout.write(str(tmp_path / "small.gds"))
    with pytest.raises(datasheet.DatasheetError, match="empty"):
        datasheet.render(tmp_path / "small.gds", "small", tmp_path / "small.png")


# COMMAND LINE

def test_command_writes_pages_and_fails_on_a_missing_view(views, tmp_path):
    arguments = ["--out", str(tmp_path / "out"), "--libs", str(views / "lib"), "--corners", *CORNERS,
                 "--lef", str(views / "lef"), "--gds", str(views / "gds"),
                 "--pictures", str(tmp_path / "pictures"),
                 "--records", str(views), "--pulse-record", str(views / "pulse_budget.json"),
                 "pl_lat_1", "tplat_1"]
    assert datasheet.main(arguments) == 0
    first = (tmp_path / "out" / "tplat_1.rst").read_text()
    assert (tmp_path / "pictures" / "pl_lat_1.png").is_file()
    assert datasheet.main(arguments) == 0
    assert (tmp_path / "out" / "tplat_1.rst").read_text() == first
    (views / "gds" / "tplat_1.gds").unlink()
    assert datasheet.main(arguments) == 1


# STORAGE NODE SPACING

@pytest.mark.parametrize("near, far", [(("qa", "qb"), "qc"), (("qb", "qc"), "qa"), (("qa", "qc"), "qb")])
def test_smallest_distance_picks_the_nearest_pair(near, far):
    places = {near[0]: 0.0, near[1]: 2.0, far: 5.0}
    diffusion = {node: [(x, 0.0, x + 0.5, 1.0)] for node, x in places.items()}
    assert datasheet.smallest_distance(diffusion) == (pytest.approx(1.5), tuple(sorted(near)))


def test_distance_of_diagonal_and_overlapping_boxes():
    assert datasheet.box_distance((0, 0, 1, 1), (4, 5, 6, 6)) == pytest.approx(5.0)
    assert datasheet.box_distance((4, 5, 6, 6), (0, 0, 1, 1)) == pytest.approx(5.0)
    assert datasheet.box_distance((0, 0, 2, 2), (1, 1, 3, 3)) == 0.0


@pytest.mark.parametrize("diffusion", [
    {"qa": DIFFUSION["qa"], "qb": DIFFUSION["qb"]},
    {**DIFFUSION, "qc": []},
    {**DIFFUSION, "qc": [(9.8, 0.5, 9.2, 1.1)]},
    {**DIFFUSION, "qc": [(9.2, 0.5, 9.8)]},
    [],
])
def test_bad_storage_diffusion_fails(diffusion):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.smallest_distance(diffusion)
