import math
import os
import re
import shutil
import subprocess
from pathlib import Path

CORNERS = {
    "typ_1p20V_25C": ("tt", 1.20, 25),
    "slow_1p08V_125C": ("ss", 1.08, 125),
    "fast_1p32V_m40C": ("ff", 1.32, -40),
}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


class SpiceError(Exception):
    pass


def kit():
    root = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
    if not (root / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise SpiceError(f"{root}: no ihp-sg13g2 ngspice set-up")
    return root


def subcircuit(cdl):
    """A hand-written CDL cell as an ngspice subcircuit: the kit's MOSFETs are subcircuits."""
    text = Path(cdl).read_text()
    return re.sub(r"(?m)^M", "XM", text)


def header(corner):
    process, vdd, temp = CORNERS[corner]
    return (f".lib cornerMOSlv.lib mos_{process}\n.param vdd={vdd}\n.temp {temp}\n"
            ".options num_threads=1\n")


def failure(line, allowed=()):
    """Whether a line of ngspice output reports an error; allowed lists whole lines that do not."""
    return bool(re.search(r"\berror\b|\bfailed\b|interrupted", line, re.IGNORECASE)) and line.strip() not in allowed


def simulate(deck, folder, minutes=10, allowed=()):
    """Run one ngspice deck in its own folder and return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice ran past {minutes} minutes") from None
    output = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(output)
    for line in output.splitlines():
        if failure(line, allowed):
            raise SpiceError(f"{folder}: {line.strip()}")
    if done.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited with {done.returncode}")
    return output


def run(deck, folder, names, minutes=10, allowed=()):
    """Run one ngspice deck in its own folder and return the figures it printed."""
    return figures(simulate(deck, folder, minutes, allowed), names, folder, allowed)


def figures(output, names, where="ngspice", allowed=()):
    """Named figures from ngspice output; any error, missing or unreadable figure fails."""
    for line in output.splitlines():
        if failure(line, allowed):
            raise SpiceError(f"{where}: {line.strip()}")
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SpiceError(f"{where}: unreadable figure in '{line.strip()}'") from None
            if not math.isfinite(value):
                raise SpiceError(f"{where}: {match.group(1)} is not finite")
            found[match.group(1).lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{where}: no figure {', '.join(missing)}")
    return found
