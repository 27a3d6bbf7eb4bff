import concurrent.futures
import copy
import json
import math
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from nipla import lef, spice
from nipla.char import measure
from nipla.char.bench import RAMP, Probe
from nipla.study import drive_compare
from nipla.study import record as study_record
from nipla.study.latch_compare import StudyError

CASES = Path(__file__).parent / "cases" / "drive_compare"
RECORD = CASES / "record.json"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
VDD = spice.CORNERS[TYPICAL][1]
RAMP_NS = drive_compare.SLEW * RAMP


def rc_delay(ohms, farads):
    """50 % delay of a step through a resistor into a capacitor, in ps."""
    return math.log(2) * ohms * farads * 1e12


# INVENTED WAVEFORMS

def probe(vectors, stop, step=0.001):
    """A run of piecewise-linear vectors, each a list of (ns, share of VDD) points."""
    times = [index * step for index in range(round(stop / step) + 1)]

    def level(points, moment):
        for (start, first), (end, second) in zip(points, points[1:]):
            if start <= moment <= end:
                return (first + (second - first) * (moment - start) / (end - start)) * VDD
        return points[-1][1] * VDD

    waves = {name: [level(points, moment) for moment in times] for name, points in vectors.items()}
    return Probe(measure.Waves([moment * 1e-9 for moment in times], waves))


def ramp(start, old, new, delay=0.0):
    """A ramp over the study's slew that starts delay ns after start."""
    return [(start + delay, old), (start + delay + RAMP_NS, new)]


def transparent_probe(rise_delay, fall_delay, q_start=0.0):
    at, _ = drive_compare.latch_events(RAMP_NS)
    end = at["end"] + 0.1
    data = [(0.0, 0.0)] + ramp(at["data_rise"], 0, 1) + ramp(at["data_fall"], 1, 0) + [(end, 0.0)]
    output = ([(0.0, q_start), (at["data_rise"], q_start)] + ramp(at["data_rise"], 0, 1, rise_delay)
              + ramp(at["data_fall"], 1, 0, fall_delay) + [(end, 0.0)])
    return probe({"v(d0)": data, "v(q0)": output}, end)


def test_data_delays_of_invented_waveforms():
    found = drive_compare.data_delays(transparent_probe(0.03, 0.05), 0, VDD, RAMP_NS)
    assert found == {"rise": pytest.approx(30.0, abs=0.01), "fall": pytest.approx(50.0, abs=0.01)}


@pytest.mark.parametrize("q_start, passes", [(0.09, True), (0.11, False)])
def test_q_off_its_level_before_d_moves_fails(q_start, passes):
    run = transparent_probe(0.03, 0.05, q_start)
    if passes:
        drive_compare.data_delays(run, 0, VDD, RAMP_NS)
    else:
        with pytest.raises(measure.MeasureError, match="Q is at"):
            drive_compare.data_delays(run, 0, VDD, RAMP_NS)


def voter_probe(rise_delay, fall_delay, x_end=1.0):
    """Input A and output X of one instance per load; X ends its rise at x_end times VDD."""
    at, window = drive_compare.gate_events(RAMP_NS)
    end = at["stop"] + 0.1
    vectors, plan = {}, []
    for index, load in enumerate(drive_compare.LOADS):
        vectors[f"v(a{index})"] = [(0.0, 0.0)] + ramp(at["rise"], 0, 1) + ramp(at["fall"], 1, 0) + [(end, 0.0)]
        vectors[f"v(x{index})"] = ([(0.0, 0.0)] + ramp(at["rise"], 0, x_end, rise_delay)
                                   + ramp(at["fall"], x_end, 0, fall_delay) + [(end, 0.0)])
        vectors[f"i(vdd{index})"] = [(0.0, 0.0), (end, 0.0)]
        plan.append(("A", "B&!C", load, index))
    return probe(vectors, end), plan, at, window


def test_voter_delays_of_invented_waveforms():
    run, plan, at, window = voter_probe(0.02, 0.04)
    found = drive_compare.voter_figures(run, plan, at, window, VDD)
    for load in drive_compare.LOADS:
        assert found[load]["delay_ps"]["A"]["rise"] == {"B&!C": pytest.approx(20.0, abs=0.01)}
        assert found[load]["delay_ps"]["A"]["fall"] == {"B&!C": pytest.approx(40.0, abs=0.01)}


@pytest.mark.parametrize("x_end, passes", [(0.91, True), (0.89, False)])
def test_x_short_of_its_rail_fails(x_end, passes):
    run, plan, at, window = voter_probe(0.02, 0.04, x_end)
    if passes:
        drive_compare.voter_figures(run, plan, at, window, VDD)
    else:
        with pytest.raises(measure.MeasureError, match="A rise under B&!C"):
            drive_compare.voter_figures(run, plan, at, window, VDD)


# STAND-IN DECKS

def test_ideal_latch_matches_hand_values(tmp_path):
    # Q rises through 4 kohm and falls through 2 kohm. A write of a 1 charges the load and the
    # 2 fF of the inverted enable, a write of a 0 only the inverted enable.
    found = drive_compare.latch_run("pl_lat_2", TYPICAL, tmp_path, CASES / "ideal_latch.spice")
    large = found["40ff"]
    for arc in drive_compare.LATCH_ARCS:
        assert large[arc]["rise"] == pytest.approx(rc_delay(4e3, 40e-15), abs=4)
        assert large[arc]["fall"] == pytest.approx(rc_delay(2e3, 40e-15), abs=4)
        assert found["4ff"][arc]["rise"] == pytest.approx(rc_delay(4e3, 4e-15), abs=4)
    square = VDD * VDD
    assert found["4ff"]["energy_fj"]["write_rise"] == pytest.approx(6.0 * square, rel=0.02)
    assert large["energy_fj"]["write_rise"] == pytest.approx(42.0 * square, rel=0.02)
    assert large["energy_fj"]["write_fall"] == pytest.approx(2.0 * square, rel=0.02)


def test_ideal_voter_matches_hand_values(tmp_path):
    found = drive_compare.voter_run("maj3_2", TYPICAL, tmp_path, CASES / "ideal_voter.spice")
    for pin in drive_compare.INPUTS:
        for side in drive_compare.sides(pin):
            assert found["40ff"]["delay_ps"][pin]["rise"][side] == pytest.approx(rc_delay(4e3, 40e-15), abs=4)
            assert found["40ff"]["delay_ps"][pin]["fall"][side] == pytest.approx(rc_delay(2e3, 40e-15), abs=4)
    assert found["4ff"]["energy_fj"]["rise"] == pytest.approx(4.0 * VDD * VDD, rel=0.02)
    assert found["40ff"]["energy_fj"]["fall"] == pytest.approx(0.0, abs=0.01)


def stand_ins():
    return {"sg13g2_nand2_1": (CASES / "ideal_nand2.spice").resolve(),
            "sg13g2_o21ai_1": (CASES / "ideal_o21ai.spice").resolve()}


def test_kit_voter_is_wired_as_a_majority(tmp_path):
    # Under B&!C, A passes the first NAND into 1 fF and the vote NAND, which charges X and its own
    # 1 fF through 2 kohm.
    path = drive_compare.kit_voter(tmp_path / "netlists", stand_ins())
    found = drive_compare.voter_run("kit_voter", TYPICAL, tmp_path, path)
    assert found["40ff"]["delay_ps"]["A"]["rise"]["B&!C"] == pytest.approx(rc_delay(2e3, 41e-15), abs=4)
    for load in drive_compare.LOADS:
        for pin in drive_compare.INPUTS:
            for edge in drive_compare.EDGES:
                assert set(found[load]["delay_ps"][pin][edge]) == set(drive_compare.sides(pin))
    assert drive_compare.added_energy(found, "rise") == pytest.approx(drive_compare.load_energy(TYPICAL), rel=0.02)


def test_kit_cell_with_an_open_port_fails(tmp_path):
    paths = stand_ins()
    paths["sg13g2_nand2_1"] = tmp_path / "nand2.spice"
    paths["sg13g2_nand2_1"].write_text(".subckt sg13g2_nand2_1 Y A B C VDD VSS\n.ends\n")
    with pytest.raises(StudyError, match="port C of sg13g2_nand2_1 is not connected"):
        drive_compare.kit_voter(tmp_path / "netlists", paths)


# SLOWEST ARC

def arcs(slow_pin, slow_edge, slow_side, value=300.0):
    delays = {pin: {edge: {side: 100.0 for side in drive_compare.sides(pin)} for edge in drive_compare.EDGES}
              for pin in drive_compare.INPUTS}
    delays[slow_pin][slow_edge][slow_side] = value
    return delays


@pytest.mark.parametrize("slow", [("A", "rise", "B&!C"), ("C", "fall", "A&!B"), ("B", "fall", "!A&C")])
def test_worst_finds_the_slowest_arc(slow):
    assert drive_compare.worst(arcs(*slow)) == (300.0, *slow)


@pytest.mark.parametrize("first, second", [(("A", "rise", "!B&C"), ("C", "rise", "A&!B")),
                                           (("C", "rise", "A&!B"), ("A", "rise", "!B&C"))])
def test_worst_of_two_unequal_arcs_in_either_order(first, second):
    delays = arcs(*first, value=300.0)
    delays[second[0]][second[1]][second[2]] = 300.01
    assert drive_compare.worst(delays)[1:] == second


def test_worst_of_one_edge_leaves_the_other_out():
    delays = arcs("A", "fall", "B&!C")
    delays["B"]["rise"]["A&!C"] = 200.0
    assert drive_compare.worst(delays, ("rise",)) == (200.0, "B", "rise", "A&!C")


def test_worst_of_nothing_fails():
    with pytest.raises(StudyError):
        drive_compare.worst({})


# SECOND DRIVE AGAINST THE FIRST

def corners():
    return copy.deepcopy(json.loads(RECORD.read_text())["corners"])


@pytest.mark.parametrize("margin, slower", [(0.0, True), (-0.01, False), (0.01, True)])
@pytest.mark.parametrize("arc, edge", [("enable_ps", "fall"), ("data_ps", "rise")])
def test_second_drive_not_faster_is_listed(margin, slower, arc, edge):
    figures = corners()
    first = figures[SLOW]["latches"]["pl_lat_1"]["40ff"][arc][edge]
    figures[SLOW]["latches"]["pl_lat_2"]["40ff"][arc][edge] = first + margin
    found = drive_compare.not_faster(figures)
    assert found == ([(SLOW, arc, edge, first + margin, first)] if slower else [])


# HAND AND LIBERTY CHECKS

def test_record_figures_pass_the_checks():
    drive_compare.check(corners())


@pytest.mark.parametrize("share, passes", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
@pytest.mark.parametrize("figure", ["latch", "voter"])
def test_kit_delay_off_the_liberty_fails(share, passes, figure):
    figures = corners()
    reference = figures[TYPICAL]["kit_liberty"]
    if figure == "latch":
        value = reference["latch"]["40ff"]["data_ps"]["fall"] * share
        figures[TYPICAL]["latches"]["sg13g2_dlhq_1"]["40ff"]["data_ps"]["fall"] = value
    else:
        value = reference["voter"]["4ff"]["rise"] * share
        figures[TYPICAL]["voters"]["kit_voter"]["4ff"]["delay_ps"]["A"]["rise"]["B&!C"] = value
    if passes:
        drive_compare.check(figures)
    else:
        with pytest.raises(StudyError, match="against the kit Liberty"):
            drive_compare.check(figures)


@pytest.mark.parametrize("share, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
@pytest.mark.parametrize("cell, group, key", [("pl_lat_2", "latches", "write_rise"), ("maj3_2", "voters", "rise")])
def test_load_energy_off_c_v_squared_fails(share, passes, cell, group, key):
    figures = corners()
    entry = figures[SLOW][group][cell]
    entry["40ff"]["energy_fj"][key] = entry["4ff"]["energy_fj"][key] + share * drive_compare.load_energy(SLOW)
    if passes:
        drive_compare.check(figures)
    else:
        with pytest.raises(StudyError, match="36 fF times VDD squared"):
            drive_compare.check(figures)


def test_load_energy_by_hand():
    assert drive_compare.load_energy(TYPICAL) == pytest.approx(0.036 * 1.2 * 1.2 * 1e3)


# KIT LIBERTY

def linear(constant, per_slew, per_load):
    """Table rows over the slews 0.01 and 0.11 ns and the loads 0.001 and 0.051 pF."""
    rows = [", ".join(f"{constant + per_slew * slew + per_load * load:.6g}" for load in (0.001, 0.051))
            for slew in (0.01, 0.11)]
    return ", ".join(f'"{row}"' for row in rows)


def timing(related, kind, rise, fall, rise_slew=(0.005, 0.2, 10.0), fall_slew=(0.004, 0.1, 8.0)):
    kind_line = f"        timing_type : {kind};\n" if kind else ""
    return (f'      timing () {{\n        related_pin : "{related}";\n{kind_line}'
            f"        cell_rise (delay_2x2) {{ values ({linear(*rise)}); }}\n"
            f"        cell_fall (delay_2x2) {{ values ({linear(*fall)}); }}\n"
            f"        rise_transition (delay_2x2) {{ values ({linear(*rise_slew)}); }}\n"
            f"        fall_transition (delay_2x2) {{ values ({linear(*fall_slew)}); }}\n      }}\n")


RISE = (0.02, 0.3, 4.0)
FALL = (0.01, 0.2, 3.0)


def library(latch_arcs=None):
    latch_arcs = latch_arcs if latch_arcs is not None else (timing("GATE", "rising_edge", RISE, FALL)
                                                            + timing("D", "combinational", FALL, RISE))
    return parse_liberty(f"""library (small) {{
  lu_table_template (delay_2x2) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.11");
    index_2 ("0.001, 0.051");
  }}
  cell (sg13g2_nand2_1) {{
    pin (A) {{ direction : input; capacitance : 0.003; }}
    pin (Y) {{
      direction : output;
{timing("A", None, RISE, FALL)}    }}
  }}
  cell (sg13g2_dlhq_1) {{
    pin (Q) {{
      direction : output;
{latch_arcs}    }}
  }}
}}
""")


def at(figures, slew, load):
    constant, per_slew, per_load = figures
    return (constant + per_slew * slew + per_load * load) * 1e3


@pytest.mark.parametrize("load", [0.004, 0.04])
def test_kit_voter_from_two_nand_stages(load):
    # Stage one drives 3 fF from the study's slew, stage two takes stage one's output slew.
    slew = drive_compare.SLEW
    found = drive_compare.kit_voter_reference(library(), load, "small")
    inner_fall = at((0.004, 0.1, 8.0), slew, 0.003) / 1e3
    inner_rise = at((0.005, 0.2, 10.0), slew, 0.003) / 1e3
    assert found["rise"] == pytest.approx(at(FALL, slew, 0.003) + at(RISE, inner_fall, load))
    assert found["fall"] == pytest.approx(at(RISE, slew, 0.003) + at(FALL, inner_rise, load))


def test_kit_latch_from_its_two_arcs():
    found = drive_compare.kit_latch_reference(library(), 0.04, "small")
    slew = drive_compare.SLEW
    assert found["enable_ps"] == {"rise": pytest.approx(at(RISE, slew, 0.04)),
                                  "fall": pytest.approx(at(FALL, slew, 0.04))}
    assert found["data_ps"] == {"rise": pytest.approx(at(FALL, slew, 0.04)),
                                "fall": pytest.approx(at(RISE, slew, 0.04))}


@pytest.mark.parametrize("arcs", ["none", "two D arcs"])
def test_missing_or_doubled_liberty_arc_fails(arcs):
    gate = timing("GATE", "rising_edge", RISE, FALL)
    data = "" if arcs == "none" else timing("D", "combinational", FALL, RISE) * 2
    with pytest.raises(StudyError, match="combinational arcs from D"):
        drive_compare.kit_latch_reference(library(gate + data), 0.04, "small")


def test_missing_kit_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(drive_compare.latch_compare, "KIT_LIBERTY", "sg13g2_stdcell_nokit_{corner}.lib")
    with pytest.raises(StudyError, match="no such Liberty"):
        drive_compare.kit_references(TYPICAL)


# NETLISTS AND LEF

def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no extracted netlist"):
        drive_compare.extracted(("pl_lat_2",), tmp_path)


def test_kit_cell_that_signoff_cannot_extract_fails(tmp_path):
    with pytest.raises(StudyError, match="sg13g2_nokit_1"):
        drive_compare.extracted(("sg13g2_nokit_1",), tmp_path)


def lef_file(folder, cell, width):
    (folder / f"{cell}.lef").write_text(f"VERSION 5.7 ;\nMACRO {cell}\n  SIZE {width} BY 3.78 ;\nEND {cell}\n"
                                        "END LIBRARY\n")


def test_areas_from_the_lef_folder_and_the_kit_lef(tmp_path):
    for cell, width in (("pl_lat_2", 5.76), ("pl_lat_1", 5.28), ("maj3_2", 4.8)):
        lef_file(tmp_path, cell, width)
    found, lefs = drive_compare.areas(tmp_path)
    assert found == {"pl_lat_2": pytest.approx(21.7728), "pl_lat_1": pytest.approx(19.9584),
                     "maj3_2": pytest.approx(18.144), "sg13g2_dlhq_1": pytest.approx(8.16 * 3.78),
                     "kit_voter": pytest.approx(2.4 * 3.78 + 2 * 1.92 * 3.78)}
    assert lefs["maj3_2"] == tmp_path / "maj3_2.lef"


def test_missing_lef_fails(tmp_path):
    lef_file(tmp_path, "pl_lat_2", 5.76)
    with pytest.raises(StudyError, match="no pl_lat_1.lef"):
        drive_compare.areas(tmp_path)


def test_lef_without_its_macro_fails(tmp_path):
    for cell in ("pl_lat_2", "pl_lat_1", "nokit"):
        lef_file(tmp_path, cell, 5.0)
    (tmp_path / "nokit.lef").rename(tmp_path / "maj3_2.lef")
    with pytest.raises(lef.LefError, match="no macro maj3_2"):
        drive_compare.areas(tmp_path)


# RECORD

def test_case_record_reads_back():
    record = drive_compare.read_record(RECORD)
    assert list(record["corners"]) == list(spice.CORNERS)
    assert record["areas_um2"]["kit_voter"] == pytest.approx(23.5872)


def test_written_record_reads_back(tmp_path):
    netlists = {"pl_lat_2": CASES / "ideal_latch.spice"}
    lefs = {cell: tmp_path / f"{cell}.lef" for cell in ("pl_lat_2", "pl_lat_1", "maj3_2")}
    for path in lefs.values():
        path.write_text("MACRO x\n")
    record = json.loads(RECORD.read_text())
    path = drive_compare.write_record(tmp_path / "drive.json", "python -m nipla.study.drive_compare --record x",
                                      "0123456789abcdef0123456789abcdef01234567", record["corners"], netlists,
                                      record["areas_um2"], lefs)
    written = drive_compare.read_record(path)
    assert written["netlists"]["pl_lat_2"]["sha256"] == study_record.digest(CASES / "ideal_latch.spice")
    assert written["corners"] == record["corners"]


def garble(record, change):
    corner = record["corners"][TYPICAL]
    if change == "no corner":
        del record["corners"][SLOW]
    elif change == "corners out of order":
        record["corners"] = dict(reversed(list(record["corners"].items())))
    elif change == "no side state":
        del corner["voters"]["maj3_2"]["40ff"]["delay_ps"]["B"]["fall"]["!A&C"]
    elif change == "zero delay":
        corner["latches"]["pl_lat_2"]["4ff"]["data_ps"]["rise"] = 0.0
    elif change == "text figure":
        corner["kit_liberty"]["voter"]["40ff"]["fall"] = "373.3"
    elif change == "no load":
        del corner["latches"]["sg13g2_dlhq_1"]["40ff"]
    elif change == "no area":
        del record["areas_um2"]["kit_voter"]
    elif change == "other command":
        record["command"] = "python -m nipla.study.latch_compare"
    elif change == "short commit":
        record["commit"] = "608a297"
    return record


@pytest.mark.parametrize("change", ["no corner", "corners out of order", "no side state", "zero delay", "text figure",
                                    "no load", "no area", "other command", "short commit"])
def test_garbled_record_fails(tmp_path, change):
    path = tmp_path / "drive.json"
    path.write_text(json.dumps(garble(json.loads(RECORD.read_text()), change)))
    with pytest.raises(StudyError):
        drive_compare.read_record(path)


@pytest.mark.parametrize("text", ["", "{", RECORD.read_text()[:-40]])
def test_unreadable_record_fails(tmp_path, text):
    path = tmp_path / "drive.json"
    path.write_text(text)
    with pytest.raises(StudyError):
        drive_compare.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(StudyError, match="no record"):
        drive_compare.read_record(tmp_path / "drive.json")


# PROVENANCE

def stub_runs(monkeypatch, ran):
    figures = corners()

    def latch_run(cell, corner, folder, path):
        ran.append(cell)
        return figures[corner]["latches"][cell]

    def voter_run(cell, corner, folder, path):
        ran.append(cell)
        return figures[corner]["voters"][cell]

    monkeypatch.setattr(concurrent.futures, "ProcessPoolExecutor", concurrent.futures.ThreadPoolExecutor)
    monkeypatch.setattr(drive_compare, "extracted", lambda cells, folder: {cell: CASES / "ideal_latch.spice"
                                                                           for cell in cells})
    monkeypatch.setattr(drive_compare, "kit_voter", lambda folder, paths: CASES / "ideal_voter.spice")
    monkeypatch.setattr(drive_compare, "areas", lambda folder: (json.loads(RECORD.read_text())["areas_um2"],
                                                                {cell: RECORD for cell in ("pl_lat_2", "pl_lat_1",
                                                                                           "maj3_2")}))
    monkeypatch.setattr(drive_compare, "latch_run", latch_run)
    monkeypatch.setattr(drive_compare, "voter_run", voter_run)
    monkeypatch.setattr(drive_compare, "kit_references", lambda corner: figures[corner]["kit_liberty"])


def test_stubbed_run_writes_a_record(tmp_path, monkeypatch):
    ran = []
    stub_runs(monkeypatch, ran)
    monkeypatch.setattr(drive_compare, "require_clean", lambda: None)
    monkeypatch.setattr(drive_compare.latch_compare, "head_commit", lambda: "0123456789abcdef0123456789abcdef01234567")
    assert drive_compare.main(["--out", str(tmp_path / "runs"), "--record", str(tmp_path / "drive.json")]) == 0
    assert len(ran) == 15
    assert drive_compare.read_record(tmp_path / "drive.json")["command"].endswith(f"--record {tmp_path}/drive.json")


def test_record_is_refused_on_a_dirty_tree(tmp_path, monkeypatch):
    ran = []
    stub_runs(monkeypatch, ran)
    monkeypatch.setattr(study_record, "git", lambda root, *arguments, error: " M cells/pl_lat_2.cdl\n")
    assert drive_compare.main(["--out", str(tmp_path / "runs"), "--record", str(tmp_path / "drive.json")]) == 1
    assert not ran
    assert not (tmp_path / "drive.json").exists()


def test_record_is_refused_when_head_moves(tmp_path, monkeypatch):
    commits = iter(["0123456789abcdef0123456789abcdef01234567", "76543210fedcba9876543210fedcba9876543210"])
    stub_runs(monkeypatch, [])
    monkeypatch.setattr(drive_compare, "require_clean", lambda: None)
    monkeypatch.setattr(drive_compare.latch_compare, "head_commit", lambda: next(commits))
    assert drive_compare.main(["--out", str(tmp_path / "runs"), "--record", str(tmp_path / "drive.json")]) == 1
    assert not (tmp_path / "drive.json").exists()
