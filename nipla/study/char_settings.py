import argparse
from pathlib import Path

from nipla import spice
from nipla.char import bench, latch, measure, pgen

TYPICAL = "typ_1p20V_25C"
FAST = "fast_1p32V_m40C"
STEP_CAPS = (0.002, 0.01, 0.02)          # ns, for the 20-80 % slew into the least load
CONSTRAINT_CAPS = (0.01, 0.02)           # ns, for setup and hold
CLK_SLEWS = (0.2, 0.4, 0.6, 1.0)         # ns, for the pulse into the largest load at fast


def slew_against_step(root):
    """Q rise slew of pl_lat_1 into 1 fF at the fastest P slew, under each step cap."""
    path = bench.netlist("pl_lat_1")
    vdd = spice.CORNERS[TYPICAL][1]
    rows = []
    kept = bench.MAX_STEP_NS
    try:
        for cap in STEP_CAPS:
            bench.MAX_STEP_NS = cap
            probe, indices, at, window = latch.write_run("pl_lat_1", TYPICAL, root / f"step{cap}", path,
                                                         latch.SLEWS[0])
            start = at["p_rise_write1"]
            output = probe.voltage("Q", indices[0])
            rows.append((cap, measure.slew(probe.time, output, vdd, "rise", start, start + window)))
    finally:
        bench.MAX_STEP_NS = kept
    return rows


def constraints_against_step(root):
    """Largest setup or hold difference between the two constraint step caps."""
    path = bench.netlist("pl_lat_1")
    found = {}
    kept = latch.CONSTRAINT_STEP
    try:
        for cap in CONSTRAINT_CAPS:
            latch.CONSTRAINT_STEP = cap
            found[cap] = latch.constraints("pl_lat_1", TYPICAL, root / f"constraints{cap}", path)[0]
    finally:
        latch.CONSTRAINT_STEP = kept
    first, second = (found[cap] for cap in CONSTRAINT_CAPS)
    if set(first) != set(second):
        raise measure.MeasureError("the two constraint runs hold different points")
    return max(abs(first[key] - second[key]) for key in first if not key[0].startswith("mpw"))


def peak_against_clock_slew(root):
    """Peak of the pl_pgen_1 pulse into its largest load at the fast corner, as a share of vdd,
    with the step cap of the characterisation."""
    path = bench.netlist("pl_pgen_1")
    vdd = spice.CORNERS[FAST][1]
    rows = []
    for slew in CLK_SLEWS:
        probe, indices, at, _ = pgen.clock_run("pl_pgen_1", FAST, root / f"clock{slew}", path, slew,
                                               loads=(max(pgen.LOADS),))
        peak = measure.extreme(probe.time, probe.voltage("P", indices[0]), at["clk_rise"], at["clk_fall"])
        rows.append((slew, peak / vdd))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nipla.study.char_settings")
    parser.add_argument("--out", default="build/study/char_settings")
    root = Path(parser.parse_args(argv).out)

    print("| step cap (ns) | pl_lat_1 P to Q rise slew into 1 fF, typ (ps) |")
    print("|---|---|")
    for cap, slew in slew_against_step(root):
        print(f"| {cap} | {slew * 1e3:.1f} |")
    difference = constraints_against_step(root)
    print(f"\nlargest setup or hold difference, {CONSTRAINT_CAPS[0]} against {CONSTRAINT_CAPS[1]} ns cap, "
          f"typ: {difference * 1e3:.1f} ps\n")
    print("| CLK slew (ns) | pl_pgen_1 peak into 200 fF, fast (share of vdd) |")
    print("|---|---|")
    for slew, share in peak_against_clock_slew(root):
        print(f"| {slew} | {share:.2f} |")


if __name__ == "__main__":
    main()
