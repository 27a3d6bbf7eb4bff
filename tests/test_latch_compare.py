import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from nipla import spice
from nipla.char import measure
from nipla.study import latch_compare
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
