import argparse
import concurrent.futures
import json
import os
import time
from pathlib import Path

from nipla import lef, spice
from nipla.char import gate, latch, pgen, phgen

# Longest first, which is the order in which the jobs are started
KINDS = {"tplat_1": latch, "pl_lat_2": latch, "pl_lat_1": latch, "pl_phgen4_1": phgen, "pl_pgen_1": pgen,
         "maj3_1": gate, "maj3_2": gate}


def job(cell, corner, out, work, lef_folder, extracted):
    begin = time.time()
    size = lef.area(Path(lef_folder) / f"{cell}.lef")
    record = KINDS[cell].characterise(cell, corner, Path(work) / corner / cell, size, extracted)
    target = Path(out) / corner / f"{cell}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(record, indent=1) + "\n")
    return cell, corner, time.time() - begin


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nipla.char")
    parser.add_argument("cells", nargs="*", default=list(KINDS))
    parser.add_argument("--corners", nargs="*", default=list(spice.CORNERS))
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--work", default="build/char/runs")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    for cell in arguments.cells:
        if cell not in KINDS:
            parser.error(f"no characterisation for {cell}")
    for corner in arguments.corners:
        if corner not in spice.CORNERS:
            parser.error(f"no corner {corner}")

    # One process for each cell and corner; the longest go first.
    jobs = [(cell, corner) for cell in arguments.cells for corner in arguments.corners]
    jobs.sort(key=lambda pair: (list(KINDS).index(pair[0]), "slow" not in pair[1]))
    failed = []
    with concurrent.futures.ProcessPoolExecutor(max(1, arguments.jobs)) as pool:
        futures = {pool.submit(job, cell, corner, arguments.out, arguments.work, arguments.lef,
                               arguments.extracted): (cell, corner) for cell, corner in jobs}
        for future in concurrent.futures.as_completed(futures):
            cell, corner = futures[future]
            try:
                _, _, seconds = future.result()
                print(f"characterised {cell} at {corner} in {seconds:.0f} s")
            except Exception as error:
                failed.append(f"{cell} at {corner}: {error}")
    if failed:
        raise SystemExit("characterisation failed:\n  " + "\n  ".join(failed))


if __name__ == "__main__":
    main()
