import json
import subprocess
from pathlib import Path

import pytest

from nipla import spice
from nipla.study import comparison, latch_compare
from nipla.study.latch_compare import StudyError

CASES = Path(__file__).parent / "cases" / "comparison"
TYPICAL = "typ_1p20V_25C"
STUDY = "python -m nipla.study.latch_compare --record doc/comparison.json"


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


MACRO = "MACRO maj3_1\n  CLASS CORE ;\n  SIZE 3.84 BY 3.78 ;\nEND maj3_1\n"


@pytest.mark.parametrize("text", [
    MACRO.replace("3.84 BY", "3,84 BY"),                        # unparsed SIZE
    MACRO.replace("  SIZE 3.84 BY 3.78 ;\n", ""),               # no SIZE
    MACRO.replace("END maj3_1\n", ""),                          # no END
    MACRO + MACRO,                                              # second macro
    MACRO.replace("CLASS CORE ;", "SIZE 1 BY 1 ;"),             # second SIZE
    "SIZE 3.84 BY 3.78 ;\n" + MACRO,                            # SIZE outside a macro
])
def test_garbled_lef_fails(tmp_path, text):
    path = tmp_path / "maj3_1.lef"
    path.write_text(lef_with(text))
    with pytest.raises(StudyError):
        comparison.macro_area(path, "maj3_1")


def test_lef_macro_is_read(tmp_path):
    path = tmp_path / "maj3_1.lef"
    path.write_text(lef_with(MACRO))
    assert comparison.macro_area(path, "maj3_1") == pytest.approx(14.5152)


def test_missing_lef_fails(tmp_path):
    (tmp_path / "pl_lat_1.lef").write_text((CASES / "pl_lat_1.lef").read_text())
    (tmp_path / "tplat_1.lef").write_text((CASES / "tplat_1.lef").read_text())
    with pytest.raises(StudyError, match="maj3_1.lef: no LEF"):
        comparison.areas(tmp_path, kit_lef())


def test_missing_macro_fails(tmp_path):
    path = tmp_path / "maj3_1.lef"
    path.write_text(lef_with(MACRO.replace("maj3_1", "maj3_2")))
    with pytest.raises(StudyError, match="no macro maj3_1"):
        comparison.macro_area(path, "maj3_1")


def test_missing_kit_macro_fails():
    with pytest.raises(StudyError, match="no macro sg13g2_nokit_1"):
        comparison.macro_area(kit_lef(), "sg13g2_nokit_1")


# GIT

def git(root, *arguments):
    subprocess.run(["git", "-C", str(root), "-c", "user.name=nipla tests", "-c", "user.email=tests@nipla.invalid",
                    "-c", "commit.gpgsign=false", *arguments], check=True, capture_output=True)


@pytest.fixture
def repo(tmp_path):
    root = tmp_path / "repo"
    for name in ("nipla/study/latch_compare.py", "cells/pl_lat_1.cdl", "lef/pl_lat_1.lef", "doc/note.rst"):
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


def build(repo, record):
    return comparison.build(record, lef_folder=CASES, kit_lef=kit_lef(), root=repo)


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
    assert len(tables) == 3
    for number in tables:
        assert f"on commit {commit[:7]}" in blocks[number - 1] or "same run" in blocks[number - 1]

    assert "170.55" in text
    assert "0.65" in text             # 19.96 um2 against 30.84 um2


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
