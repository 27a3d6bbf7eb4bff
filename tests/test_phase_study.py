import json

import pytest

from nipla import datasheet, spice
from nipla.study import phases

COMMIT = "0123456789abcdef0123456789abcdef01234567"


def corners(**changes):
    found = {}
    for number, corner in enumerate(spice.CORNERS):
        figures = {name: 100.0 + number for name in phases.FIGURES}
        figures["fmax_mhz"] = 500.0 + 100 * number
        found[corner] = figures
    for corner, figures in changes.items():
        found[corner].update(figures)
    return found


def record(**changes):
    found = {"generated": f"by {phases.COMMAND}; do not edit", "command": phases.COMMAND, "commit": COMMIT,
             "uncommitted": [], "netlists": {}, "corners": corners()}
    found.update(changes)
    return found


def test_record_is_read_back(tmp_path):
    path = tmp_path / "phases.json"
    path.write_text(json.dumps(record()))
    assert phases.read_record(path)["corners"]["slow_1p08V_125C"]["fmax_mhz"] == 600.0


@pytest.mark.parametrize("damage", [
    lambda found: found["corners"].pop("fast_1p32V_m40C"),
    lambda found: found["corners"]["typ_1p20V_25C"].pop("gap_ps"),
    lambda found: found["corners"]["typ_1p20V_25C"].update(gap_ps="155"),
    lambda found: found.update(command="python -m nipla.study.launch"),
    lambda found: found.update(commit="0123456"),
])
def test_damaged_record_fails(tmp_path, damage):
    found = record()
    damage(found)
    path = tmp_path / "phases.json"
    path.write_text(json.dumps(found))
    with pytest.raises(phases.StudyError):
        phases.read_record(path)


def test_garbled_and_missing_records_fail(tmp_path):
    path = tmp_path / "phases.json"
    path.write_text(json.dumps(record())[:-20])
    with pytest.raises(phases.StudyError):
        phases.read_record(path)
    with pytest.raises(phases.StudyError):
        phases.read_record(tmp_path / "none.json")


def test_datasheet_section_names_the_highest_clock_at_slow(tmp_path):
    path = tmp_path / "phases.json"
    path.write_text(json.dumps(record()))
    found, figures = datasheet.read_phase_record(path, list(spice.CORNERS))
    text = "\n".join(datasheet.phase_section(found, figures))
    assert "600 MHz at slow_1p08V_125C" in " ".join(text.split())
    assert "``python -m nipla.study.phases`` on commit 0123456" in " ".join(text.split())


def test_datasheet_fails_on_a_bad_phase_record(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_phase_record(tmp_path / "none.json", list(spice.CORNERS))


def test_table_has_a_column_for_each_corner():
    text = phases.table(corners())
    assert text.splitlines()[0] == "| figure | " + " | ".join(spice.CORNERS) + " |"
    assert "| highest clock (MHz) | 500 | 600 | 700 |" in text
