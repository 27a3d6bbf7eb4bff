#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from seu import BenchError, signoff_environment  # noqa: E402
from nipla import phases, spice  # noqa: E402
from nipla.char import measure  # noqa: E402


def main():
    try:
        vdd, include, netlist, folder = signoff_environment()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        figures, width_at, gap_at = phases.run(corner, include, netlist, vdd, folder)
    except (BenchError, phases.BenchError, spice.SpiceError, measure.MeasureError, ValueError) as problem:
        print(f"phgen: {problem}", file=sys.stderr)
        return 1
    print(f"least width at phase@edge {width_at}, least inner gap at {gap_at}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
