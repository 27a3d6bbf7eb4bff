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
