import json
import subprocess
from pathlib import Path

import pytest

from nipla import lef, spice
from nipla.study import comparison, latch_compare, launch
from nipla.study.latch_compare import StudyError

CASES = Path(__file__).parent / "cases" / "comparison"
TYPICAL = "typ_1p20V_25C"
STUDY = "python -m nipla.study.latch_compare --record doc/comparison.json"
LAUNCH = "python -m nipla.study.launch --record doc/launch.json"
SLOW = "slow_1p08V_125C"


def kit_lef():
    return spice.kit() / comparison.KIT_LEF


# KIT AREAS

def test_kit_bit_is_170_55():
    rows, kit = comparison.areas(CASES, kit_lef())
    totals = {cell: total for cell, _, _, total in rows}
    assert totals["tplat_1"] == pytest.approx(170.55, abs=0.005)
    assert totals["maj3_1"] == pytest.approx(2.4 * 3.78 + 2 * 1.92 * 3.78)
    assert totals["pl_lat_1"] == pytest.approx(8.16 * 3.78)
    assert kit["sg13g2_dfrbpq_1"] == pytest.approx(12.96 * 3.78)


def test_own_areas_come_from_the_lef_folder():
    rows, _ = comparison.areas(CASES, kit_lef())
    own = {cell: area for cell, area, _, _ in rows}
    assert own == {"tplat_1": pytest.approx(72.576), "pl_lat_1": pytest.approx(19.9584),
                   "maj3_1": pytest.approx(14.5152)}


# LEF INPUTS

def lef_with(text):
    return "VERSION 5.7 ;\n\n" + text + "\nEND LIBRARY\n"


def test_missing_lef_fails(tmp_path):
    (tmp_path / "pl_lat_1.lef").write_text((CASES / "pl_lat_1.lef").read_text())
    (tmp_path / "tplat_1.lef").write_text((CASES / "tplat_1.lef").read_text())
    with pytest.raises(lef.LefError, match="maj3_1.lef: no LEF"):
        comparison.areas(tmp_path, kit_lef())


def test_missing_kit_macro_fails():
    with pytest.raises(lef.LefError, match="no macro sg13g2_nokit_1"):
        lef.area(kit_lef(), "sg13g2_nokit_1")


# GIT

def git(root, *arguments):
    subprocess.run(["git", "-C", str(root), "-c", "user.name=nipla tests", "-c", "user.email=tests@nipla.invalid",
                    "-c", "commit.gpgsign=false", *arguments], check=True, capture_output=True)


@pytest.fixture
def repo(tmp_path):
    root = tmp_path / "repo"
    for name in ("nipla/study/latch_compare.py", "cells/pl_lat_1.cdl", "lef/pl_lat_1.lef", "doc/note.rst",
                 *comparison.LAUNCH_INPUTS):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"{name}\n")
    git(root, "init", "-q")
    git(root, "add", "-A")
    git(root, "commit", "-q", "-m", "first")
    return root


def test_clean_tree_gives_its_commit(repo):
    latch_compare.require_clean(repo)
    commit = latch_compare.head_commit(repo)
    assert len(commit) == 40


@pytest.mark.parametrize("change", ["edit nipla", "untracked cells", "staged lef", "deleted lef"])
def test_dirty_tree_refuses(repo, change):
    if change == "edit nipla":
        (repo / "nipla/study/latch_compare.py").write_text("changed\n")
    elif change == "untracked cells":
        (repo / "cells/maj3_1.cdl").write_text("* new\n")
    elif change == "staged lef":
        (repo / "lef/pl_lat_1.lef").write_text("changed\n")
        git(repo, "add", "lef/pl_lat_1.lef")
    else:
        (repo / "lef/pl_lat_1.lef").unlink()
    with pytest.raises(StudyError, match="uncommitted"):
        latch_compare.require_clean(repo)


def test_change_outside_the_fed_folders_is_clean(repo):
    (repo / "doc/note.rst").write_text("changed\n")
    latch_compare.require_clean(repo)


def test_folder_that_is_not_a_repository_fails(tmp_path):
    with pytest.raises(StudyError):
        latch_compare.head_commit(tmp_path)


# RECORD

def figures(rise, fall, energy):
    return {"delay_ps": {"rise": rise, "fall": fall},
            "energy_fj": {"write_rise": energy, "write_fall": energy - 4.0, "same_1": 5.0, "same_0": 5.5,
                          "enable": 4.0}}


def record_file(folder, commit, own=(100.0, 120.0), kit=(200.0, 150.0)):
    netlists = {}
    for cell in latch_compare.ENABLES:
        netlists[cell] = folder / f"{cell}.spice"
        netlists[cell].write_text(f".subckt {cell} D P Q VDD VSS\n.ends\n")
    measured = {}
    for corner in spice.CORNERS:
        measured["pl_lat_1", corner] = figures(*own, 20.0)
        measured["sg13g2_dlhq_1", corner] = figures(*kit, 40.0)
    references = {corner: {"rise": 173.0, "fall": 182.0} for corner in spice.CORNERS}
    return latch_compare.write_record(folder / "comparison.json", STUDY, commit, measured, references, netlists)


# LAUNCH RECORD

def edge(write, voter):
    return {"t_cq_ps": write + voter, "q_slew_ps": 50.0, "copy_write_ps": write, "voter_ps": voter,
            "copies_ps": {"qa": write - 5.0, "qb": write, "qc": write + 5.0}}


def split(factor=1.0, fall_slower=True):
    """Copies' write and voter part of each load; the fall is the slower edge unless told."""
    loads = {"none": ((100.0, 80.0), (120.0, 70.0)), "one_d": ((101.0, 130.0), (121.0, 120.0)),
             "one_d_routing": ((102.0, 160.0), (122.0, 150.0))}
    found = {}
    for load, (faster, slower) in loads.items():
        rise, fall = (faster, slower) if fall_slower else (slower, faster)
        found[load] = {"rise": edge(*(value * factor for value in rise)),
                       "fall": edge(*(value * factor for value in fall))}
    return found


def variant(t_cq, writes, fall_slower=True):
    """A voter variant whose slower edge into one D and routing has t_cq."""
    slower, faster = edge(100.0, t_cq - 100.0), edge(100.0, t_cq - 150.0)
    loads = {"one_d": {"rise": edge(100.0, t_cq - 160.0), "fall": edge(100.0, t_cq - 140.0)},
             "one_d_routing": {"rise": faster, "fall": slower} if fall_slower else {"rise": slower, "fall": faster}}
    return {"split": loads, "least_write_ps": dict(zip(("0", "1"), writes))}


VOTER = {"1": (250.0, (120.0, 140.0)), "1.5": (245.0, (150.0, 130.0), False), "2": (240.0, (170.0, 160.0))}
NETS = {"stages": 42, "largest_ff": 9.5, "largest_stage": "bit13", "median_ff": 4.5, "least_ff": 4.0,
        "least_stage": "boundary7", "cell_q_ff": 0.7, "cell_d_ff": 2.9, "routing_ff": 5.9}


def launch_file(folder, commit, splits=None, voter=None, nets=None, uncommitted=()):
    sources = {}
    for name in launch.SOURCES:
        sources[name] = folder / name
        sources[name].write_text(f"{name}\n")
    splits = splits or {SLOW: split(), TYPICAL: split(0.6)}
    lines = {corner: {"rise_ps": 80.0, "fall_ps": 70.0, "width_ps": 270.0} for corner in splits}
    variants = {name: variant(*figures) for name, figures in (voter or VOTER).items()}
    return launch.write_record(folder / "launch.json", LAUNCH, commit, list(uncommitted), sources, nets or NETS,
                               splits, variants, 100.0, lines)


def lef_folder(folder):
    """LEF files of the case folder, with a tplat_1 of 16 x 4 um and a pl_pgen_1 of 32 x 4 um."""
    folder.mkdir(exist_ok=True)
    for cell in ("maj3_1", "pl_lat_1"):
        (folder / f"{cell}.lef").write_text((CASES / f"{cell}.lef").read_text())
    for cell, width in (("tplat_1", 16), ("pl_pgen_1", 32)):
        (folder / f"{cell}.lef").write_text(lef_with(f"MACRO {cell}\n  SIZE {width} BY 4 ;\nEND {cell}\n"))
    return folder


def build(repo, record, launch_path=None):
    folder = record.parent
    launch_path = launch_path or launch_file(folder, latch_compare.head_commit(repo))
    return comparison.build(record, lef_folder=lef_folder(folder / "lef"), kit_lef=kit_lef(), root=repo,
                            launch_path=launch_path)


def section(text):
    return text[text.index("Launching stage"):]


def row(text, label):
    """Cells of the table row that starts with label."""
    lines = text[text.index(f"* - {label}\n"):].splitlines()[1:]
    cells = []
    for line in lines:
        if not line.strip().startswith("- "):
            break
        cells.append(line.strip()[2:])
    return cells


def test_document_names_command_and_commit_of_every_figure(repo, tmp_path):
    commit = latch_compare.head_commit(repo)
    text = build(repo, record_file(tmp_path, commit))
    assert text.startswith(".. Generated by python -m nipla.study.comparison")
    flat = " ".join(text.split())
    assert f"``python -m nipla.study.comparison`` on commit {commit[:7]}" in flat
    assert f"``{STUDY}`` on commit {commit[:7]}" in flat

    # The paragraph before each table names its run, or says that it is the run of the table before.
    blocks = [" ".join(block.split()) for block in text.split("\n\n")]
    tables = [number for number, block in enumerate(blocks) if block.startswith(".. list-table::")]
    assert len(tables) == 7
    for number in tables:
        assert f"on commit {commit[:7]}" in blocks[number - 1] or "same run" in blocks[number - 1]

    assert "170.55" in text
    assert "0.65" in text             # 19.96 um2 against 30.84 um2
    assert f"``{LAUNCH}`` on commit {commit[:7]}" in flat


@pytest.mark.parametrize("own, kit", [((100.0, 120.0), (200.0, 150.0)), ((120.0, 100.0), (150.0, 200.0))])
def test_delay_ratio_takes_the_slower_edges(repo, tmp_path, own, kit):
    text = build(repo, record_file(tmp_path, latch_compare.head_commit(repo), own, kit))
    row = text[text.index("Delay ratio"):].splitlines()
    assert row[1].strip() == "- 0.60"


def test_garbled_record_fails(repo, tmp_path):
    path = record_file(tmp_path, latch_compare.head_commit(repo))
    record = json.loads(path.read_text())
    del record["corners"][TYPICAL]["sg13g2_dlhq_1"]["energy_fj"]["write_fall"]
    path.write_text(json.dumps(record))
    with pytest.raises(StudyError):
        build(repo, path)


def test_zero_figure_fails(repo, tmp_path):
    path = record_file(tmp_path, latch_compare.head_commit(repo))
    record = json.loads(path.read_text())
    record["corners"][TYPICAL]["sg13g2_dlhq_1"]["delay_ps"] = {"rise": 0.0, "fall": 0.0}
    path.write_text(json.dumps(record))
    with pytest.raises(StudyError):
        build(repo, path)


def test_dirty_tree_refuses_the_document(repo, tmp_path):
    path = record_file(tmp_path, latch_compare.head_commit(repo))
    (repo / "cells/pl_lat_1.cdl").write_text("changed\n")
    with pytest.raises(StudyError, match="uncommitted"):
        build(repo, path)


@pytest.mark.parametrize("name, stale", [("cells/pl_lat_1.cdl", True), ("nipla/study/latch_compare.py", True),
                                         ("doc/note.rst", False)])
def test_record_older_than_its_inputs(repo, tmp_path, name, stale):
    path = record_file(tmp_path, latch_compare.head_commit(repo))
    (repo / name).write_text("changed\n")
    git(repo, "commit", "-q", "-a", "-m", "second")
    if stale:
        with pytest.raises(StudyError, match="stale"):
            build(repo, path)
    else:
        build(repo, path)


def test_record_of_an_unknown_commit_fails(repo, tmp_path):
    path = record_file(tmp_path, "0123456789abcdef0123456789abcdef01234567")
    with pytest.raises(StudyError):
        build(repo, path)


def test_nothing_is_written_on_refusal(tmp_path, monkeypatch):
    out = tmp_path / "comparison.rst"

    def refuse(*arguments, **options):
        raise StudyError("uncommitted changes")

    monkeypatch.setattr(comparison, "require_clean", refuse)
    assert comparison.main(["--record", str(tmp_path / "comparison.json"), "--out", str(out)]) == 1
    assert not out.exists()


# LAUNCHING STAGE

@pytest.mark.parametrize("fall_slower, slower", [(True, "fall"), (False, "rise")])
def test_slow_split_takes_the_slower_edge_apart(repo, tmp_path, fall_slower, slower):
    commit = latch_compare.head_commit(repo)
    path = launch_file(tmp_path, commit, {SLOW: split(fall_slower=fall_slower), TYPICAL: split(0.6)})
    text = section(build(repo, record_file(tmp_path, commit), path))
    flat = " ".join(text.split())
    assert f"the slower Q edge into one D and routing is the {slower}, with a t_CQ of 272.0 ps" in flat
    assert row(text, "Copies' write (second storage node at half of VDD)") == ["122.0", "44.9"]
    assert row(text, "Voter on its own") == ["70.0", "25.7"]
    assert row(text, "Next stage's D input") == ["50.0", "18.4"]
    assert row(text, "Q routing") == ["30.0", "11.0"]
    assert row(text, f"t_CQ, Q {slower}") == ["272.0", "100.0"]


def test_loads_at_each_corner_of_the_record(repo, tmp_path):
    commit = latch_compare.head_commit(repo)
    text = section(build(repo, record_file(tmp_path, commit)))
    assert row(text, "Figure") == [TYPICAL, SLOW]
    assert row(text, "t_CQ into no load, Q rise / fall (ps)") == ["108.0 / 114.0", "180.0 / 190.0"]
    assert row(text, "t_CQ into one D and routing, Q rise / fall (ps)") == ["157.2 / 163.2", "262.0 / 272.0"]
    flat = " ".join(text.split())
    assert "most loaded is that of stage ``bit13``, with 9.50 fF" in flat
    assert "remaining 5.90 fF of routing" in flat


def test_area_per_bit_from_the_lef_widths(tmp_path):
    areas = comparison.chain_areas(lef_folder(tmp_path / "lef"))
    assert areas["present"] == {"width": 32.0, "committed": pytest.approx(100.0), "wide": pytest.approx(117.64)}
    assert areas["previous"] == {"width": 27.84, "committed": pytest.approx(97.92), "wide": pytest.approx(115.56)}


def test_voter_scales_against_scale_1(repo, tmp_path):
    commit = latch_compare.head_commit(repo)
    text = section(build(repo, record_file(tmp_path, commit)))
    assert row(text, "``pl_pgen_1`` as committed") == ["32.00", "100.00", "117.64"]
    assert row(text, "Delay-chain ``pl_pgen_1`` of commit 07f05ff") == ["27.84", "97.92", "115.56"]
    assert row(text, "1x") == ["250.0", "+0.0", "140.0", "+0.0", "100.00", "+0.0"]
    assert row(text, "1.5x") == ["245.0", "-2.0", "150.0", "+10.0", "117.64", "+17.6"]
    assert row(text, "2x") == ["240.0", "-4.0", "170.0", "+30.0", "117.64", "+17.6"]
    assert " ".join(text.split()).endswith("We keep the voter at its size, because the best of the larger voters, "
                                           "2x, takes 4.0 % off t_CQ at the slow corner, no more than the 17.6 % "
                                           "that it adds to the area per bit.")


@pytest.mark.parametrize("strong", ["1.5", "2"])
@pytest.mark.parametrize("t_cq, sentence", [
    (205.95, "We keep the voter at its size, because the best of the larger voters, {strong}x, takes 17.6 % off "
             "t_CQ at the slow corner, no more than the 17.6 % that it adds to the area per bit."),
    (205.85, "We take the {strong}x voter, because it takes 17.7 % off t_CQ at the slow corner, more than the "
             "17.6 % that it adds to the area per bit."),
])
def test_decision_follows_the_figures(repo, tmp_path, strong, t_cq, sentence):
    commit = latch_compare.head_commit(repo)
    voter = {"1": (250.0, (120.0, 140.0)), "1.5": (249.0, (130.0, 150.0)), "2": (249.0, (130.0, 150.0))}
    voter[strong] = (t_cq, (130.0, 150.0))
    text = build(repo, record_file(tmp_path, commit), launch_file(tmp_path, commit, voter=voter))
    assert " ".join(text.split()).endswith(sentence.format(strong=strong))


def test_no_shorter_voter_keeps_the_size(repo, tmp_path):
    commit = latch_compare.head_commit(repo)
    voter = {"1": (250.0, (120.0, 140.0)), "1.5": (251.0, (130.0, 150.0)), "2": (250.0, (130.0, 150.0))}
    text = build(repo, record_file(tmp_path, commit), launch_file(tmp_path, commit, voter=voter))
    assert " ".join(text.split()).endswith("because no larger voter shortens t_CQ at the slow corner.")


def test_launch_figures_name_their_run(repo, tmp_path):
    first = latch_compare.head_commit(repo)
    path = launch_file(tmp_path, first)
    (repo / "doc/note.rst").write_text("changed\n")
    git(repo, "commit", "-q", "-a", "-m", "second")
    second = latch_compare.head_commit(repo)
    text = section(build(repo, record_file(tmp_path, second), path))
    blocks = [" ".join(block.split()) for block in text.split("\n\n")]
    tables = [number for number, block in enumerate(blocks) if block.startswith(".. list-table::")]
    assert len(tables) == 4
    assert f"``{LAUNCH}`` on commit {first[:7]}" in blocks[tables[0] - 1]
    assert "same run" in blocks[tables[1] - 1]
    assert f"``python -m nipla.study.comparison`` on commit {second[:7]}" in blocks[tables[2] - 1]
    assert f"``{LAUNCH}`` on commit {first[:7]}" in blocks[tables[3] - 1]
    assert f"``python -m nipla.study.comparison`` on commit {second[:7]}" in blocks[tables[3] - 1]


def test_missing_launch_record_fails(repo, tmp_path):
    commit = latch_compare.head_commit(repo)
    with pytest.raises(StudyError, match="no record"):
        build(repo, record_file(tmp_path, commit), tmp_path / "launch.json")


def garble(path, change):
    if change == "not json":
        path.write_text(path.read_text()[:-20])
        return
    record = json.loads(path.read_text())
    if change == "no least write":
        del record["voter"]["2"]["least_write_ps"]
    elif change == "parts past t_CQ":
        record["split"][SLOW]["one_d_routing"]["fall"]["t_cq_ps"] += 0.02
    elif change == "uncommitted":
        record["uncommitted"] = ["cells/tplat_1.cdl"]
    else:
        record["q_nets"]["stages"] = int(change.split()[0])
    path.write_text(json.dumps(record))


@pytest.mark.parametrize("change", ["not json", "no least write", "parts past t_CQ", "uncommitted", "41 stages",
                                    "43 stages"])
def test_garbled_launch_record_fails(repo, tmp_path, change):
    commit = latch_compare.head_commit(repo)
    path = launch_file(tmp_path, commit)
    garble(path, change)
    with pytest.raises(StudyError):
        build(repo, record_file(tmp_path, commit), path)


def test_parts_within_rounding_of_t_cq_pass(repo, tmp_path):
    commit = latch_compare.head_commit(repo)
    path = launch_file(tmp_path, commit)
    record = json.loads(path.read_text())
    record["split"][SLOW]["one_d_routing"]["fall"]["t_cq_ps"] += 0.005
    path.write_text(json.dumps(record))
    assert "Launching stage" in build(repo, record_file(tmp_path, commit), path)


@pytest.mark.parametrize("name, stale", [("nipla/study/launch.py", True), ("nipla/study/pulse_budget.py", True),
                                         ("cells/tplat_1.cdl", True), ("nipla/layout/tplat_1.py", True),
                                         ("cells/pl_lat_1.cdl", False), ("doc/note.rst", False)])
def test_launch_record_older_than_its_inputs(repo, tmp_path, name, stale):
    record = launch.read_record(launch_file(tmp_path, latch_compare.head_commit(repo)))
    (repo / name).write_text("changed\n")
    git(repo, "commit", "-q", "-a", "-m", "second")
    if stale:
        with pytest.raises(StudyError, match="stale.*nipla.study.launch"):
            comparison.require_fresh(record, repo, comparison.LAUNCH_INPUTS)
    else:
        comparison.require_fresh(record, repo, comparison.LAUNCH_INPUTS)


def test_stale_launch_record_refuses_the_document(repo, tmp_path):
    commit = latch_compare.head_commit(repo)
    path = launch_file(tmp_path, commit)
    (repo / "cells/tplat_1.cdl").write_text("changed\n")
    git(repo, "commit", "-q", "-a", "-m", "second")
    with pytest.raises(StudyError, match="stale.*nipla.study.launch"):
        build(repo, record_file(tmp_path, latch_compare.head_commit(repo)), path)


# TWO-FINGER CELLS

DRIVE = "python -m nipla.study.drive_compare --record doc/drive_compare.json"
DRIVE_CASE = Path(__file__).parent / "cases" / "drive_compare" / "record.json"
DRIVE_TITLES = ("Latch with a two-finger output", "Two output fingers against one", "Voter with a two-finger output")


def drive_file(folder, commit, change=None):
    record = json.loads(DRIVE_CASE.read_text())
    record["commit"] = commit
    if change:
        change(record)
    path = folder / "drive_compare.json"
    path.write_text(json.dumps(record))
    return path


def drive_build(repo, folder, drive_path):
    commit = latch_compare.head_commit(repo)
    return comparison.build(record_file(folder, commit), lef_folder=lef_folder(folder / "lef"), kit_lef=kit_lef(),
                            root=repo, launch_path=launch_file(folder, commit), drive_path=drive_path)


def drive_part(text):
    return text[text.index(DRIVE_TITLES[0]):]


def test_drive_sections_name_their_run(repo, tmp_path):
    commit = latch_compare.head_commit(repo)
    text = drive_build(repo, tmp_path, drive_file(tmp_path, commit))
    assert text.splitlines()[0].endswith(f"and {tmp_path.as_posix()}/drive_compare.json; do not edit.")
    part = drive_part(text)
    blocks = [" ".join(block.split()) for block in part.split("\n\n")]
    tables = [number for number, block in enumerate(blocks) if block.startswith(".. list-table::")]
    assert len(tables) == 8
    for number in tables:
        assert f"``{DRIVE}`` on commit {commit[:7]}" in blocks[number - 1] or "same run" in blocks[number - 1]
    for title in DRIVE_TITLES:
        opening = part[part.index(title):]
        opening = " ".join(opening[:opening.index(".. list-table::")].split())
        assert f"``{DRIVE}`` on commit {commit[:7]}" in opening


def test_drive_sections_leave_the_others_unchanged(repo, tmp_path):
    commit = latch_compare.head_commit(repo)
    before = build(repo, record_file(tmp_path, commit))
    after = drive_build(repo, tmp_path, drive_file(tmp_path, commit))
    assert after[:after.index(DRIVE_TITLES[0])].rstrip().splitlines()[1:] == before.rstrip().splitlines()[1:]


def test_drive_figures_reach_their_rows(repo, tmp_path):
    text = drive_part(drive_build(repo, tmp_path, drive_file(tmp_path, latch_compare.head_commit(repo))))
    assert row(text, "``pl_lat_2``") == ["21.77", "0.71", "``build/lef/pl_lat_2.lef``"]
    assert row(text, "Kit Liberty, ``sg13g2_dlhq_1`` GATE to Q (ps)") == ["173.0 / 182.0", "263.0 / 279.6",
                                                                           "117.8 / 125.8"]
    assert row(text, "P to Q rise") == ["170.5 / 216.2 (-21.1 %)", "262.1 / 332.4 (-21.1 %)", "119.6 / 147.7 (-19.0 %)"]
    assert row(text, "Kit Liberty, two NAND stages into 40 fF (ps)") == ["190.1 / 234.7", "290.0 / 373.3",
                                                                          "128.7 / 162.9"]
    assert row(text, "``pl_lat_2`` write 0 to 1, 40 fF less 4 fF (fJ)") == ["52.24", "42.32", "62.98"]
    assert row(text, "36 fF times VDD squared (fJ)") == ["51.84", "41.99", "62.73"]
    assert " ".join(text.split()).count("``pl_lat_2`` is faster than ``pl_lat_1`` on every arc at every corner.") == 1


@pytest.mark.parametrize("margin, sentence", [
    (0.0, "``pl_lat_2`` is not faster than ``pl_lat_1`` on D to Q fall at slow_1p08V_125C. It takes 367.6 ps "
          "against 367.6 ps, which is 0.0 ps (+0.0 %) more."),
    (5.0, "``pl_lat_2`` is not faster than ``pl_lat_1`` on D to Q fall at slow_1p08V_125C. It takes 372.6 ps "
          "against 367.6 ps, which is 5.0 ps (+1.4 %) more."),
    (-0.01, "``pl_lat_2`` is faster than ``pl_lat_1`` on every arc at every corner."),
])
def test_second_drive_not_faster_is_said_plainly(repo, tmp_path, margin, sentence):
    def slower(record):
        latches = record["corners"][SLOW]["latches"]
        latches["pl_lat_2"]["40ff"]["data_ps"]["fall"] = latches["pl_lat_1"]["40ff"]["data_ps"]["fall"] + margin

    text = drive_part(drive_build(repo, tmp_path, drive_file(tmp_path, latch_compare.head_commit(repo), slower)))
    flat = " ".join(text.split())
    assert sentence in flat
    assert flat.count("is not faster than") == (margin >= 0)


@pytest.mark.parametrize("pin, edge, side, other", [("A", "rise", "B&!C", ("C", "fall", "A&!B")),
                                                    ("C", "fall", "A&!B", ("A", "rise", "B&!C"))])
def test_slowest_voter_input_is_named(repo, tmp_path, pin, edge, side, other):
    def slow(record):
        delays = record["corners"][TYPICAL]["voters"]["maj3_2"]["4ff"]["delay_ps"]
        delays[pin][edge][side] = 500.0
        delays[other[0]][other[1]][other[2]] = 499.0

    text = drive_part(drive_build(repo, tmp_path, drive_file(tmp_path, latch_compare.head_commit(repo), slow)))
    assert row(text, "``maj3_2`` slowest input into 4 fF")[0] == f"{pin}, {edge} under ``{side}``"
    entries = row(text, "``maj3_2`` X rise / fall into 4 fF, slowest arc (ps)")[0].split(" / ")
    assert entries[("rise", "fall").index(edge)] == f"500.0 ({pin}, ``{side}``)"
    assert entries[("rise", "fall").index(other[1])] == f"499.0 ({other[0]}, ``{other[2]}``)"


def test_garbled_drive_record_fails(repo, tmp_path):
    path = drive_file(tmp_path, latch_compare.head_commit(repo), lambda record: record["corners"].pop(TYPICAL))
    with pytest.raises(StudyError, match="corners must be"):
        drive_build(repo, tmp_path, path)


def test_missing_drive_record_fails(repo, tmp_path):
    with pytest.raises(StudyError, match="no record"):
        drive_build(repo, tmp_path, tmp_path / "drive_compare.json")


@pytest.mark.parametrize("name, stale", [("cells/pl_lat_2.cdl", True), ("cells/maj3_2.cdl", True),
                                         ("nipla/study/drive_compare.py", True), ("lef/maj3_2.lef", True),
                                         ("cells/tplat_1.cdl", False), ("doc/note.rst", False)])
def test_drive_record_older_than_its_inputs(repo, tmp_path, name, stale):
    path = drive_file(tmp_path, latch_compare.head_commit(repo))
    (repo / name).parent.mkdir(parents=True, exist_ok=True)
    (repo / name).write_text("changed\n")
    git(repo, "add", "-A")
    git(repo, "commit", "-q", "-m", "second")
    if stale:
        with pytest.raises(StudyError, match="stale.*nipla.study.drive_compare"):
            drive_build(repo, tmp_path, path)
    else:
        drive_build(repo, tmp_path, path)
