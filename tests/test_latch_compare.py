import json
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from nipla import spice
from nipla.char import measure
from nipla.char.bench import RAMP, Probe
from nipla.study import latch_compare
from nipla.study import record as study_record
from nipla.study.latch_compare import StudyError, bilinear, kit_reference, ratio

TYPICAL = "typ_1p20V_25C"
INDEX_1 = [0.1, 0.2]
INDEX_2 = [1.0, 2.0, 4.0]
VALUES = [[10.0, 20.0, 40.0], [30.0, 50.0, 90.0]]

LIBERTY = """library (small) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.11");
    index_2 ("0.001, 0.011");
  }
  cell (%s) {
    area : 30.8448;
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.021");
          values ("0.1, 0.3", "0.5, 0.7");
        }
      }
    }
  }
}
"""


# INTERPOLATION

@pytest.mark.parametrize("first, second, expected", [
    (0.2, 2.0, 50.0),       # grid node
    (0.1, 4.0, 40.0),       # last node of the second index
    (0.125, 3.0, 40.0),     # between nodes
])
def test_bilinear_against_hand_values(first, second, expected):
    assert bilinear(INDEX_1, INDEX_2, VALUES, first, second) == pytest.approx(expected)


@pytest.mark.parametrize("first, second", [(0.2001, 2.0), (0.0999, 2.0), (0.15, 4.001), (0.15, 0.999)])
def test_point_outside_the_table_fails(first, second):
    with pytest.raises(StudyError):
        bilinear(INDEX_1, INDEX_2, VALUES, first, second)


# RATIO

@pytest.mark.parametrize("own, kit", [
    ({"rise": 100.0, "fall": 120.0}, {"rise": 200.0, "fall": 150.0}),
    ({"rise": 120.0, "fall": 100.0}, {"rise": 150.0, "fall": 200.0}),
])
def test_ratio_takes_the_slower_edges(own, kit):
    assert ratio(own, kit) == pytest.approx(0.6)


# INPUTS

def test_kit_liberty_is_read_at_the_point():
    found = kit_reference(parse_liberty(LIBERTY % "sg13g2_dlhq_1"), "sg13g2_dlhq_1", "GATE", 0.06, 0.006)
    assert found["rise"] == pytest.approx(250.0)     # indices of the template
    assert found["fall"] == pytest.approx(350.0)     # indices of the table itself
    assert found["area"] == pytest.approx(30.8448)


def test_missing_liberty_cell_fails():
    with pytest.raises(StudyError):
        kit_reference(parse_liberty(LIBERTY % "sg13g2_inv_1"), "sg13g2_dlhq_1", "GATE", 0.06, 0.006)


def test_missing_liberty_file_fails(tmp_path):
    with pytest.raises(StudyError):
        latch_compare.read_liberty(tmp_path / "sg13g2_stdcell_nokit.lib")


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        latch_compare.extracted("pl_lat_1", tmp_path)


# GARBLED NGSPICE OUTPUT

def flat(names):
    return [f"{step * 1e-10:g} " + " ".join(["0"] * len(names)) for step in range(60)]


def unreadable(names):
    return flat(names)[:10] + ["1e-9 " + " ".join(["x"] * len(names))]


@pytest.mark.parametrize("output, rows, error", [
    ("Error: unknown subckt: x0 d0 p0 q0 vdd0 0 pl_lat_1\n", flat, spice.SpiceError),
    ("", unreadable, measure.MeasureError),
    ("", flat, measure.MeasureError),     # Q never leaves 0
])
def test_garbled_ngspice_output_fails(tmp_path, monkeypatch, output, rows, error):
    def ngspice(command, cwd, **options):
        deck = (Path(cwd) / "deck.sp").read_text()
        names = re.search(r"^wrdata waves\.txt (.*)$", deck, re.MULTILINE).group(1).split()
        (Path(cwd) / "waves.txt").write_text("\n".join(["time " + " ".join(names)] + rows(names)) + "\n")
        return subprocess.CompletedProcess(command, 0, output, "")

    netlist = tmp_path / "pl_lat_1.spice"
    netlist.write_text(".subckt pl_lat_1 D P Q VDD VSS\n.ends\n")
    monkeypatch.setattr(spice.subprocess, "run", ngspice)
    with pytest.raises(error):
        latch_compare.simulate("pl_lat_1", TYPICAL, tmp_path / "runs", netlist)


# ENERGY

IDEAL = Path(__file__).parent / "cases" / "comparison" / "ideal_latch.spice"


def test_energy_of_an_ideal_latch_matches_hand_values(tmp_path):
    # Every closing edge charges the 2 fF of the inverted enable, a write of a 1 also charges the
    # 4 fF load, and the enable pin is 3 fF: all C V^2 from VDD.
    vdd = spice.CORNERS[TYPICAL][1]
    found = latch_compare.simulate("pl_lat_1", TYPICAL, tmp_path, IDEAL)["energy_fj"]
    square = vdd * vdd
    assert found["write_rise"] == pytest.approx(6.0 * square, rel=0.02)
    for name in ("write_fall", "same_1", "same_0"):
        assert found[name] == pytest.approx(2.0 * square, rel=0.02)
    assert found["enable"] == pytest.approx(3.0 * square, rel=0.02)


def synthetic(vdd, write_share, start_level=0.0, dip=0.0):
    """A run whose Q follows the bench and whose supply draws a steady current.

    The current gives write_rise write_share times the C V^2 of the load. Q starts at
    start_level times VDD and dips by dip times VDD in the middle of the pulse on a held 1."""
    at, window = latch_compare.events(latch_compare.SLEW * RAMP)
    bound = latch_compare.LOAD * vdd * vdd * 1e3
    current = write_share * bound / (vdd * 2 * window * 1e6)
    middle = (at["same_1"] + at["close_same_1"]) / 2
    times, levels = [], []
    for step in range(round((at["stop"] + 0.05) / 0.01) + 1):
        moment = step * 0.01
        if moment < at["rise"] + 0.2:
            level = start_level
        elif moment < at["fall"] + 0.2:
            level = 1.0 - (dip if abs(moment - middle) < 0.005 else 0.0)
        else:
            level = 0.0
        times.append(moment * 1e-9)
        levels.append(level * vdd)
    vectors = {"v(q0)": levels, "i(vdd0)": [-current] * len(times), "i(vp0)": [0.0] * len(times)}
    return Probe(measure.Waves(times, vectors))


@pytest.mark.parametrize("share, passes", [(1.01, True), (0.99, False)])
def test_write_below_the_load_energy_fails(share, passes):
    vdd = spice.CORNERS[TYPICAL][1]
    probe = synthetic(vdd, share)
    if passes:
        found = latch_compare.energies(probe, 0, "P", vdd, latch_compare.SLEW * RAMP)
        assert found["write_rise"] == pytest.approx(share * latch_compare.LOAD * vdd * vdd * 1e3)
    else:
        with pytest.raises(measure.MeasureError):
            latch_compare.energies(probe, 0, "P", vdd, latch_compare.SLEW * RAMP)


@pytest.mark.parametrize("start_level, dip, passes", [
    (0.09, 0.0, True), (0.11, 0.0, False),     # Q before the first write
    (0.0, 0.09, True), (0.0, 0.11, False),     # Q during the pulse on a held 1
])
def test_q_off_its_level_fails(start_level, dip, passes):
    vdd = spice.CORNERS[TYPICAL][1]
    probe = synthetic(vdd, 2.0, start_level, dip)
    if passes:
        latch_compare.energies(probe, 0, "P", vdd, latch_compare.SLEW * RAMP)
    else:
        with pytest.raises(measure.MeasureError):
            latch_compare.energies(probe, 0, "P", vdd, latch_compare.SLEW * RAMP)


# RECORD

def figures(first, second):
    return {"delay_ps": {"rise": first, "fall": second},
            "energy_fj": {name: first / 10 for name in latch_compare.ENERGIES}}


def record_file(tmp_path, commit="0123456789abcdef0123456789abcdef01234567"):
    netlists = {}
    for cell in latch_compare.ENABLES:
        netlists[cell] = tmp_path / f"{cell}.spice"
        netlists[cell].write_text(f".subckt {cell} D P Q VDD VSS\n.ends\n")
    measured = {(cell, corner): figures(100.0, 120.0) for cell in latch_compare.ENABLES for corner in spice.CORNERS}
    references = {corner: {"rise": 90.0, "fall": 95.0} for corner in spice.CORNERS}
    return latch_compare.write_record(tmp_path / "record.json", "python -m nipla.study.latch_compare --record x",
                                      commit, measured, references, netlists)


def test_record_reads_back(tmp_path):
    record = latch_compare.read_record(record_file(tmp_path))
    assert record["commit"].startswith("0123456")
    assert record["corners"][TYPICAL]["pl_lat_1"]["delay_ps"] == {"rise": 100.0, "fall": 120.0}
    assert record["corners"][TYPICAL]["kit_liberty"]["fall"] == 95.0
    assert len(record["netlists"]["pl_lat_1"]["sha256"]) == 64


def garble(record, change):
    corner = record["corners"][TYPICAL]
    if change == "short commit":
        record["commit"] = "c2a70e4"
    elif change == "other command":
        record["command"] = "python -m nipla.char"
    elif change == "no corner":
        del record["corners"][TYPICAL]
    elif change == "no energy":
        del corner["pl_lat_1"]["energy_fj"]["same_0"]
    elif change == "text figure":
        corner["sg13g2_dlhq_1"]["delay_ps"]["rise"] = "184.0"
    elif change == "no kit liberty":
        del corner["kit_liberty"]
    elif change == "no slew":
        del record["slew_ns"]
    return record


@pytest.mark.parametrize("change", ["short commit", "other command", "no corner", "no energy", "text figure",
                                    "no kit liberty", "no slew"])
def test_garbled_record_fails(tmp_path, change):
    path = record_file(tmp_path)
    path.write_text(json.dumps(garble(json.loads(path.read_text()), change)))
    with pytest.raises(StudyError):
        latch_compare.read_record(path)


@pytest.mark.parametrize("text", ["", "{", '{"commit": NaN}', "\x00\xff"])
def test_unreadable_record_fails(tmp_path, text):
    path = tmp_path / "record.json"
    path.write_text(text)
    with pytest.raises(StudyError):
        latch_compare.read_record(path)


def test_non_finite_figure_fails(tmp_path):
    path = record_file(tmp_path)
    path.write_text(path.read_text().replace("120.0", "NaN", 1))
    with pytest.raises(StudyError):
        latch_compare.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(StudyError):
        latch_compare.read_record(tmp_path / "comparison.json")


def test_record_is_refused_on_a_dirty_tree(tmp_path, monkeypatch):
    ran = []
    monkeypatch.setattr(study_record, "git", lambda root, *arguments, error: " M nipla/spice.py\n")
    monkeypatch.setattr(latch_compare, "simulate", lambda *arguments: ran.append(arguments))
    with pytest.raises(StudyError, match="uncommitted"):
        latch_compare.main(["--out", str(tmp_path / "runs"), "--record", str(tmp_path / "record.json")])
    assert not ran
    assert not (tmp_path / "record.json").exists()
