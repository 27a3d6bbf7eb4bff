import hashlib
import json
import math
import re
import subprocess
from pathlib import Path


# GIT

def git(root, *arguments, error=RuntimeError):
    try:
        done = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise error("git is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise error(f"git {arguments[0]} ran past a minute") from None
    if done.returncode != 0:
        raise error(f"git {' '.join(arguments)} exited with {done.returncode}: {done.stderr.strip()}")
    return done.stdout


def head(root, error=RuntimeError):
    commit = git(root, "rev-parse", "--verify", "HEAD", error=error).strip()
    if not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise error(f"git rev-parse HEAD gave '{commit}'")
    return commit


def changed(root, folders, error=RuntimeError):
    """Files under folders that differ from HEAD, untracked files included."""
    lines = git(root, "status", "--porcelain", "--untracked-files=all", "--", *folders, error=error).splitlines()
    return sorted(line[3:] for line in lines)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# FIELDS OF A RECORD

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


class Fields:
    """Checked access to the fields of a JSON record read from path."""

    def __init__(self, path, error):
        self.path = path
        self.error = error

    def field(self, parent, key, where):
        if not isinstance(parent, dict) or key not in parent:
            raise self.error(f"{self.path}: no {where}")
        return parent[key]

    def numbers(self, parent, key, names, where):
        values = self.field(parent, key, where)
        if not isinstance(values, dict) or set(values) != set(names):
            raise self.error(f"{self.path}: {where} must hold exactly {', '.join(names)}")
        for name in names:
            if not is_number(values[name]):
                raise self.error(f"{self.path}: {where} {name} is not a number")
        return values


def load(path, command, error):
    """A study record with its command and commit checked, and checked access to its fields."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no record")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path}: unreadable record ({problem})") from None
    fields = Fields(path, error)
    found = fields.field(record, "command", "command")
    if not isinstance(found, str) or not found.startswith(command):
        raise error(f"{path}: command is not {command}")
    commit = fields.field(record, "commit", "commit")
    if not isinstance(commit, str) or not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise error(f"{path}: commit is not a 40-digit hash")
    return record, fields


# WRITING

def save(path, record, check):
    """Write record as JSON beside path, read it back with check, and only then put it in place."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(record, indent=2) + "\n")
    try:
        check(partial)
    except Exception:
        partial.unlink()
        raise
    partial.replace(path)
    return path
