import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
RUNS = Path("build/study/feedback_voter").resolve()
PDK_ROOT = os.environ.get("PDK_ROOT", "")
PDK = "ihp-sg13g2"
SPICEINIT = Path(PDK_ROOT, PDK, "libs.tech/ngspice/.spiceinit")

CORNERS = {
    "typical": {"model": "mos_tt", "temp": "25", "vdd": 1.2},
    "slow": {"model": "mos_ss", "temp": "125", "vdd": 1.08},
}
CHARGE = 50e-15
SHORTEST = 50
LONGEST = 600
RESOLUTION = 5

times = {}


class RunError(Exception):
    pass


# ONE RUN

def _set(text, pattern, new, what):
    text, count = re.subn(pattern, new, text, flags=re.MULTILINE)
    if count != 1:
        raise RunError(f"{what}: {count} matches in the deck")
    return text


def simulate(deck, corner, **params):
    settings = CORNERS[corner]
    text = (HERE / deck).read_text()
    text = _set(text, r"^\.lib cornerMOSlv\.lib mos_tt$", f".lib cornerMOSlv.lib {settings['model']}", "corner")
    text = _set(text, r"^\.temp 25$", f".temp {settings['temp']}", "temperature")
    for name, value in {"vdd": settings["vdd"], **params}.items():
        text = _set(text, rf"(^\.param .*\b{name}=)\S+", rf"\g<1>{value}", name)

    label = "_".join([Path(deck).stem, corner] + [f"{name}{value}" for name, value in params.items()])
    folder = RUNS / label
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(HERE / "cells.sp", folder)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / deck).write_text(text)

    environment = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK=PDK, OMP_NUM_THREADS="1")
    began = time.monotonic()
    result = subprocess.run(["ngspice", deck], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=600)
    times.setdefault(deck, []).append(time.monotonic() - began)
    (folder / "output.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{label}: ngspice returned {result.returncode}")
    if "failed!" in result.stdout:
        raise RunError(f"{label}: a measure failed")

    wanted = re.findall(r"^\.meas tran (\w+)", text, flags=re.MULTILINE)
    measures = {}
    for name in wanted:
        found = re.findall(rf"^{name}\s+=\s+(\S+)", result.stdout, flags=re.MULTILINE)
        if len(found) != 1:
            raise RunError(f"{label}: measure {name} printed {len(found)} times")
        measures[name] = float(found[0])
    return measures


# CASE 1: STRIKE ON A FEEDBACK VOTER

def strike(deck, corner, held):
    measures = simulate(deck, corner, held=held)
    charge = abs(measures["charge_injected"])
    if abs(charge - CHARGE) > 0.02 * CHARGE:
        raise RunError(f"{deck} {corner} held {held}: injected {charge * 1e15:.2f} fC")
    return measures


# CASE 2: MINIMUM WRITE PULSE

def written(deck, corner, value, width):
    vdd = CORNERS[corner]["vdd"]
    measures = simulate(deck, corner, value=value, width=f"{width}p")
    if abs(measures["width_p"] - width * 1e-12) > 0.5e-12:
        raise RunError(f"{deck} {corner}: P width {measures['width_p']} for {width} ps")
    stores = [level for name, level in measures.items() if name.startswith("store")]
    store_target = vdd * (1 - value)
    new = [abs(level - store_target) < 0.1 * vdd for level in stores]
    old = [abs(level - (vdd - store_target)) < 0.1 * vdd for level in stores]
    if not all(a or b for a, b in zip(new, old)):
        raise RunError(f"{deck} {corner} value {value} width {width} ps: a store did not settle, {stores}")
    q_new = abs(measures["q_end"] - vdd * value) < 0.1 * vdd
    return all(new) and q_new


def minimum_width(deck, corner, value):
    if written(deck, corner, value, SHORTEST):
        raise RunError(f"{deck} {corner} value {value}: {SHORTEST} ps already writes")
    if not written(deck, corner, value, LONGEST):
        raise RunError(f"{deck} {corner} value {value}: {LONGEST} ps does not write")
    low, high = SHORTEST, LONGEST
    while high - low > RESOLUTION:
        middle = (low + high) // 2
        if written(deck, corner, value, middle):
            high = middle
        else:
            low = middle
    return low, high


# REPORT

def main():
    began = time.monotonic()
    RUNS.mkdir(parents=True, exist_ok=True)
    strikes = [(deck, corner, held) for deck in ("strike_shared.sp", "strike_own.sp")
               for corner in CORNERS for held in (0, 1)]
    writes = [(deck, corner, value) for deck in ("write_voted.sp", "write_plain.sp")
              for corner in ("slow", "typical") for value in (0, 1)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        strike_results = list(pool.map(lambda case: strike(*case), strikes))
        write_results = list(pool.map(lambda case: minimum_width(*case), writes))

    print("| deck | corner | Q held | charge (fC) | store1 (V) | store2 (V) | store3 (V) | Q (V) |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    for (deck, corner, held), measures in zip(strikes, strike_results):
        levels = " | ".join(f"{measures[name]:.3f}" for name in ("store1_end", "store2_end", "store3_end", "q_end"))
        print(f"| {deck} | {corner} | {held} | {abs(measures['charge_injected']) * 1e15:.2f} | {levels} |")
    print()
    print("| deck | corner | Q held | store1 lowest (V) | store1 highest (V) | Q lowest (V) | Q highest (V) |")
    print("| --- | --- | --- | --- | --- | --- | --- |")
    for (deck, corner, held), measures in zip(strikes, strike_results):
        if deck == "strike_own.sp":
            levels = " | ".join(f"{measures[name]:.3f}" for name in ("store1_low", "store1_high", "q_low", "q_high"))
            print(f"| {deck} | {corner} | {held} | {levels} |")
    print()
    widths = dict(zip(writes, write_results))
    print("| corner | value written | plain copy (ps) | voter per copy (ps) | growth (ps) | shorter widths that failed (ps) |")
    print("| --- | --- | --- | --- | --- | --- |")
    for corner in ("slow", "typical"):
        for value in (0, 1):
            plain = widths[("write_plain.sp", corner, value)]
            voted = widths[("write_voted.sp", corner, value)]
            print(f"| {corner} | {value} | {plain[1]} | {voted[1]} | {voted[1] - plain[1]} | {plain[0]}, {voted[0]} |")
    print()
    print("| deck | runs | least (s) | mean (s) | most (s) |")
    print("| --- | --- | --- | --- | --- |")
    for deck, spans in times.items():
        print(f"| {deck} | {len(spans)} | {min(spans):.1f} | {sum(spans) / len(spans):.1f} | {max(spans):.1f} |")
    print()
    print(f"total {(time.monotonic() - began) / 60:.1f} minutes")


if __name__ == "__main__":
    try:
        main()
    except (RunError, subprocess.TimeoutExpired) as error:
        sys.exit(f"run.py: {error}")
