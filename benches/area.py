#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nipla.chain import demo, netlist  # noqa: E402
from nipla.chain.plan import ChainError  # noqa: E402

# Every instance is listed with its master's size in database units.
LISTING = """read_db {odb}
set block [ord::get_db_block]
puts "DBU [$block getDefUnits]"
foreach inst [$block getInsts] {{
    set master [$inst getMaster]
    puts "INST [$inst getName] [$master getName] [$master getWidth] [$master getHeight]"
}}
"""


class AreaError(Exception):
    pass


def listing(odb):
    """Instance names, masters and sizes in um from a routed OpenROAD database."""
    odb = Path(odb)
    if not odb.is_file():
        raise AreaError(f"{odb}: no routed database")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "list.tcl"
        script.write_text(LISTING.format(odb=odb.resolve()))
        try:
            done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                  capture_output=True, text=True, timeout=600)
        except FileNotFoundError:
            raise AreaError("openroad is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise AreaError("openroad ran past 10 minutes") from None
    if done.returncode != 0:
        raise AreaError(f"openroad exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    return parse(done.stdout)


def parse(text):
    units, found = None, {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["DBU"] and len(words) == 2:
            units = int(words[1])
        elif words[:1] == ["INST"]:
            if len(words) != 5 or units is None:
                raise AreaError(f"unreadable line: '{line}'")
            found[words[1]] = (words[2], int(words[3]) / units, int(words[4]) / units)
    if units is None or not found:
        raise AreaError("openroad listed no database units or no instances")
    return found


def areas(placed, design):
    """Cell area of the TMR chain and of the reference chain, each over its bits, in um2."""
    tmr = [instance.name for instance in design.instances()]
    reference = [instance.name for instance in demo.reference(design.bits)]
    totals = []
    for names in (tmr, reference):
        missing = [name for name in names if name not in placed]
        if missing:
            raise AreaError(f"{len(missing)} instances of the generator are not in the block, "
                            f"such as {', '.join(missing[:3])}")
        totals.append(sum(placed[name][1] * placed[name][2] for name in names) / design.bits)
    return tuple(totals)


def signed_off(path, name):
    """Device count of the signed-off chain in the netlist that signoff hands the bench, whose
    subcircuit must be the chain with its ports, so that the figure belongs to that cell."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: no extracted netlist")
    text = path.read_text()
    header = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not header:
        raise AreaError(f"{path}: no subcircuit {name}")
    if sorted(header.group(1).split()) != sorted(("CLK", "D", "Q", "VDD", "VSS")):
        raise AreaError(f"{path}: {name} has ports {header.group(1)}, not CLK D Q VDD VSS")
    devices = len(re.findall(r"(?im)^X\S*\s.*\ssg13_lv_[np]mos\s", text))
    if not devices:
        raise AreaError(f"{path}: {name} holds no transistor")
    return devices


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: area.py ROUTED.odb", file=sys.stderr)
        return 2
    try:
        design = netlist.build()
        devices = signed_off(os.environ.get("SIGNOFF_NETLIST", ""), design.name)
        tmr, reference = areas(listing(argv[0]), design)
    except (AreaError, ChainError) as problem:
        print(f"area: {problem}", file=sys.stderr)
        return 1
    print(f"tmr_um2 = {tmr:.3f}")
    print(f"reference_um2 = {reference:.3f}")
    print(f"ratio = {tmr / reference:.4f}")
    print(f"devices = {devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
