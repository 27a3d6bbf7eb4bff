import json
import math
import subprocess

import pytest

from nipla.study import record


class Refused(Exception):
    pass


def test_numbers_must_hold_exactly_their_names():
    fields = record.Fields("run.json", Refused)
    assert fields.numbers({"delay": {"rise": 1.0, "fall": 2}}, "delay", ("rise", "fall"), "delay") == \
        {"rise": 1.0, "fall": 2}
    for values in ({"rise": 1.0}, {"rise": 1.0, "fall": math.nan}, {"rise": 1.0, "fall": True}):
        with pytest.raises(Refused):
            fields.numbers({"delay": values}, "delay", ("rise", "fall"), "delay")
    with pytest.raises(Refused, match="run.json: no delay"):
        fields.field({}, "delay", "delay")


def test_changed_files_and_head(tmp_path):
    def git(*arguments):
        subprocess.run(["git", "-C", str(tmp_path), *arguments], check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "kept.txt").write_text("a\n")
    git("add", "kept.txt")
    git("-c", "user.name=nipla tests", "-c", "user.email=tests@nipla.invalid", "commit", "-qm", "first")
    assert len(record.head(tmp_path, Refused)) == 40
    assert record.changed(tmp_path, ["."], Refused) == []
    (tmp_path / "kept.txt").write_text("b\n")
    (tmp_path / "new.txt").write_text("c\n")
    assert record.changed(tmp_path, ["."], Refused) == ["kept.txt", "new.txt"]


def test_outside_a_repository_fails(tmp_path):
    with pytest.raises(Refused):
        record.head(tmp_path, Refused)


@pytest.mark.parametrize("text, message", [
    ('{"command": "python -m nipla.study.x", "commit": "' + "a" * 40 + '"}', None),
    ('{"command": "python -m other", "commit": "' + "a" * 40 + '"}', "command is not"),
    ('{"command": "python -m nipla.study.x", "commit": "' + "a" * 39 + '"}', "40-digit"),
    ('{"command": "python -m nipla.study.x"', "unreadable"),
])
def test_record_head_is_checked(tmp_path, text, message):
    path = tmp_path / "record.json"
    path.write_text(text)
    if message is None:
        found, fields = record.load(path, "python -m nipla.study.x", Refused)
        assert fields.field(found, "commit", "commit") == "a" * 40
    else:
        with pytest.raises(Refused, match=message):
            record.load(path, "python -m nipla.study.x", Refused)
    with pytest.raises(Refused, match="no record"):
        record.load(tmp_path / "missing.json", "python -m nipla.study.x", Refused)


def test_save_puts_a_record_in_place_only_after_its_check(tmp_path):
    def refuse(path):
        raise ValueError(f"{path.name} refused")

    path = tmp_path / "study" / "record.json"
    with pytest.raises(ValueError, match="record.json.partial refused"):
        record.save(path, {"corner": "typ_1p20V_25C"}, refuse)
    assert not path.exists() and not path.with_name("record.json.partial").exists()
    assert record.save(path, {"corner": "typ_1p20V_25C"}, lambda partial: None) == path
    assert json.loads(path.read_text()) == {"corner": "typ_1p20V_25C"}
