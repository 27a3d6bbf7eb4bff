import argparse
import concurrent.futures
import os
from pathlib import Path

from nipla import spice

CELLS = Path(__file__).resolve().parents[2] / "cells"
KIT_INVERTER = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# PHASE LINE
# 250 um of 0.20 um Metal2: 1250 squares at the Magic high-corner 0.103 ohm/sq, and
# the flow's 0.169 fF/um, split as a pi model with the 33 P inputs at the far end.
LINE_OHMS = 129
LINE_FARADS = 42e-15
LOADS = 33
SEARCH_PS = 2


def generator(stages):
    """pl_pgen_1 as drawn (seven chain stages), or with the middle of its chain cut out."""
    text = spice.subcircuit(CELLS / "pl_pgen_1.cdl")
    if stages not in (3, 5, 7):
        raise ValueError("the chain must keep an odd number of stages, 3 to 7")
    removed = {f"XM{kind}{index}" for kind in "NP" for index in range(stages, 7)}
    kept = [line for line in text.splitlines() if line.split()[:1] and line.split()[0] not in removed]
    last = f"delay{stages - 1}"
    return "\n".join(line.replace(" delay6 ", f" {last} ") if line.startswith(("XMN7 ", "XMP7 ")) else line
                     for line in kept) + "\n"


def edge_measures(node, vdd):
    """Width at 50 %, 20-80 % rise and fall, and peak of the first pulse on node."""
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    return f"""meas tran width trig v({node}) val={half} rise=1 targ v({node}) val={half} fall=1
meas tran rise trig v({node}) val={low} rise=1 targ v({node}) val={high} rise=1
meas tran fall trig v({node}) val={high} fall=1 targ v({node}) val={low} fall=1
meas tran peak max v({node})"""


def line_deck(corner, stages=7):
    _, vdd, _ = spice.CORNERS[corner]
    half = vdd / 2
    loads = "\n".join(f"xload{index} data far q{index} VDD VSS pl_lat_1" for index in range(LOADS))
    return f"""* pulse width at the far end of a loaded phase line
{spice.header(corner)}{spice.subcircuit(CELLS / 'pl_lat_1.cdl')}
{generator(stages)}
vdd VDD 0 {{vdd}}
vss VSS 0 0
vdata data 0 0
vclk CLK 0 pwl(0 0 1n 0 1.05n {{vdd}} 3n {{vdd}} 3.05n 0)
xgen CLK P VDD VSS pl_pgen_1
cnear P 0 {LINE_FARADS / 2}
rline P far {LINE_OHMS}
cfar far 0 {LINE_FARADS / 2}
{loads}
.control
set num_threads=1
tran 1p 5n
{edge_measures("far", vdd)}
meas tran delay trig v(CLK) val={half} rise=1 targ v(far) val={half} rise=1
meas tran stage trig v(xgen.delay1) val={half} fall=1 targ v(xgen.late_b) val={half} fall=1
meas tran second max v(far) from=3.2n to=5n
print width delay rise fall peak stage second
.endc
.end
"""


def pulse(width_ps, edge_ps, vdd, start=1e-9):
    """PWL points of a pulse with the given 50% width and a full-swing edge time.

    A pulse narrower than its edge keeps the slope and peaks below the rail."""
    width, edge = width_ps * 1e-12, edge_ps * 1e-12
    if width >= edge:
        points = [(0, 0), (start, 0), (start + edge, vdd), (start + width, vdd), (start + width + edge, 0)]
    else:
        peak = vdd * (0.5 + width / (2 * edge))
        points = [(0, 0), (start, 0), (start + (edge + width) / 2, peak), (start + edge + width, 0)]
    return " ".join(f"{time:.4g} {level:.4g}" for time, level in points)


def write_deck(corner, width_ps, edge_ps, value):
    """A pulse on P of the given 50% width and 0-100% edge writes value into one latch."""
    _, vdd, _ = spice.CORNERS[corner]
    return f"""* write of one latch by a pulse of given width
{spice.header(corner)}{spice.subcircuit(CELLS / 'pl_lat_1.cdl')}
.include {spice.kit() / KIT_INVERTER}
vdd VDD 0 {{vdd}}
vss VSS 0 0
vin in 0 {{{1 - value}*vdd}}
xdrive data in VDD VSS sg13g2_inv_1
xlatch data P Q VDD VSS pl_lat_1
cload Q 0 4f
vpulse P 0 pwl({pulse(width_ps, edge_ps, vdd)})
.ic v(xlatch.store)={{{value}*vdd}}
.control
set num_threads=1
tran 1p 4n
meas tran final find v(Q) at=3.9n
print final
.endc
.end
"""


def writes(corner, width_ps, edge_ps, value, folder):
    found = spice.run(write_deck(corner, width_ps, edge_ps, value), folder, ["final"])
    _, vdd, _ = spice.CORNERS[corner]
    return abs(found["final"] - value * vdd) < 0.1 * vdd


def minimum_write(corner, edge_ps, value, folder, low=0, high=400):
    """Shortest pulse that writes value, by bisection to SEARCH_PS."""
    if not writes(corner, high, edge_ps, value, folder / "high"):
        raise spice.SpiceError(f"{corner}: a {high} ps pulse does not write {value}")
    if writes(corner, low, edge_ps, value, folder / "low"):
        raise spice.SpiceError(f"{corner}: a {low} ps pulse already writes {value}")
    step = 0
    while high - low > SEARCH_PS:
        middle = (low + high) / 2
        if writes(corner, middle, edge_ps, value, folder / f"step{step}"):
            high = middle
        else:
            low = middle
        step += 1
    return high


def corner_figures(corner, root, stages=7):
    line = spice.run(line_deck(corner, stages), root / corner / "line",
                     ["width", "delay", "rise", "fall", "peak", "stage", "second"])
    edge_ps = max(line["rise"], line["fall"]) / 0.6 * 1e12
    need = {value: minimum_write(corner, edge_ps, value, root / corner / f"write{value}") for value in (0, 1)}
    _, vdd, _ = spice.CORNERS[corner]
    return {
        "corner": corner,
        "width_ps": line["width"] * 1e12,
        "clk_to_p_ps": line["delay"] * 1e12,
        "rise_ps": line["rise"] * 1e12,
        "fall_ps": line["fall"] * 1e12,
        "peak_share": line["peak"] / vdd,
        "second_pulse_share": line["second"] / vdd,
        "stage_ps": line["stage"] * 1e12 / (stages - 1),
        "write0_ps": need[0],
        "write1_ps": need[1],
        "margin_ps": line["width"] * 1e12 - max(need.values()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nipla.study.pulse_width")
    parser.add_argument("--out", default="build/study/pulse_width")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--stages", type=int, default=7, choices=(3, 5, 7))
    arguments = parser.parse_args(argv)
    root = Path(arguments.out)
    with concurrent.futures.ProcessPoolExecutor(arguments.jobs) as pool:
        count = len(spice.CORNERS)
        rows = list(pool.map(corner_figures, spice.CORNERS, [root] * count, [arguments.stages] * count))
    print("| corner | width at far latch (ps) | CLK to P (ps) | 20-80 rise / fall (ps) | peak (share of VDD) "
          "| chain stage (ps) | 3 stages (ps) | least write 0 / 1 (ps) | margin (ps) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['corner']} | {row['width_ps']:.0f} | {row['clk_to_p_ps']:.0f} | {row['rise_ps']:.0f} / "
              f"{row['fall_ps']:.0f} | {row['peak_share']:.2f} | {row['stage_ps']:.0f} | {3 * row['stage_ps']:.0f} "
              f"| {row['write0_ps']:.0f} / {row['write1_ps']:.0f} | {row['margin_ps']:.0f} |")
        if row["second_pulse_share"] > 0.1:
            raise spice.SpiceError(f"{row['corner']}: a second pulse reached {row['second_pulse_share']:.2f} of VDD")


if __name__ == "__main__":
    main()
