import re
from pathlib import Path

from nipla import spice
from nipla.char.measure import MeasureError, Waves

RAMP = 1 / 0.6          # full swing over a 20-80 % slew, for a straight ramp
EDGE_NS = 0.02          # full-swing edge of inputs that are not being measured
STEP_NS = 0.01          # print step
MAX_STEP_NS = 0.01      # largest internal step; ngspice also cuts its step at every edge
EXTRACTED = Path("build/extracted")


def netlist(cell, folder=EXTRACTED):
    """The netlist that `signoff extract` wrote for cell."""
    path = Path(folder).resolve() / f"{cell}.spice"
    if not path.is_file():
        raise spice.SpiceError(f"{path}: no extracted netlist; run signoff extract first")
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", path.read_text()):
        raise spice.SpiceError(f"{path}: holds no subcircuit {cell}")
    return path


class Ramp:
    """Piecewise-linear source built from full-swing ramps between 0 and vdd."""

    def __init__(self, vdd, level=0):
        self.vdd = vdd
        self.points = [(0.0, level * vdd)]

    def to(self, level, start, ramp=EDGE_NS):
        time, value = self.points[-1]
        if start < time - 1e-12:
            raise ValueError(f"ramp at {start} ns starts before the last point at {time} ns")
        if start > time:
            self.points.append((start, value))
        self.points.append((start + ramp, level * self.vdd))
        return self

    def peak(self, start, width, ramp, level=1):
        """Pulse of the given 50 % width; one narrower than its ramp peaks below the rail."""
        low = self.points[-1][1]
        high = level * self.vdd
        if width >= ramp:
            self.to(level, start, ramp)
            self.to(1 - level, start + width, ramp)
        else:
            top = low + (high - low) * (0.5 + width / (2 * ramp))
            middle = start + (ramp + width) / 2
            self.points.append((start, low))
            self.points.append((middle, top))
            self.points.append((start + ramp + width, low))
        return self

    def spice(self):
        return "pwl(" + " ".join(f"{time:.6g}n {value:.6g}" for time, value in self.points) + ")"


class Deck:
    """Many instances of one cell in one transient run, each with its own supply and sources."""

    def __init__(self, cell, corner, ports, title):
        self.cell, self.corner, self.ports = cell, corner, ports
        self.title = title
        self.lines = []
        self.probes = []
        self.count = 0

    @property
    def vdd(self):
        return spice.CORNERS[self.corner][1]

    def instance(self, sources, loads=None, internal=()):
        """One instance; sources maps input ports to Ramp, loads maps outputs to pF, and internal
        names nets inside the cell to be watched as well."""
        index = self.count
        self.count += 1
        nodes = []
        for port in self.ports:
            if port == "VDD":
                nodes.append(f"vdd{index}")
            elif port == "VSS":
                nodes.append("0")
            else:
                nodes.append(f"{port.lower()}{index}")
        self.lines.append(f"x{index} {' '.join(nodes)} {self.cell}")
        self.lines.append(f"vdd{index} vdd{index} 0 {self.vdd}")
        for port, source in sources.items():
            self.lines.append(f"v{port.lower()}{index} {port.lower()}{index} 0 {source.spice()}")
            self.probes.append(f"i(v{port.lower()}{index})")
        for port, farads in (loads or {}).items():
            self.lines.append(f"c{port.lower()}{index} {port.lower()}{index} 0 {farads:.6g}p")
        self.probes += [f"v({port.lower()}{index})" for port in self.ports if port not in ("VDD", "VSS")]
        self.probes.append(f"i(vdd{index})")
        self.probes += [f"v(x{index}.{node})" for node in internal]
        return index

    def text(self, stop_ns, netlist_path, max_step_ns=None, uic=False):
        return "\n".join([
            f"* {self.title}",
            spice.header(self.corner).rstrip(),
            f".include {netlist_path}",
            *self.lines,
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran {STEP_NS}n {stop_ns:.6g}n 0 {max_step_ns or MAX_STEP_NS}n" + (" uic" if uic else ""),
            "wrdata waves.txt " + " ".join(self.probes),
            ".endc",
            ".end",
            "",
        ])

    def run(self, stop_ns, folder, netlist_path, max_step_ns=None, minutes=20, allowed=(), uic=False):
        folder = Path(folder)
        # Run a little past the stop, so that a window may end exactly there.
        spice.simulate(self.text(stop_ns + 0.05, netlist_path, max_step_ns, uic), folder, minutes, allowed)
        waves = Waves.read(folder / "waves.txt")
        for probe in self.probes:
            waves[probe]
        return Probe(waves)


class Probe:
    """Instance-relative access to a run's waveforms, in ns, V, A and pJ."""

    def __init__(self, waves):
        self.waves = waves
        self.time = [moment * 1e9 for moment in waves.time]

    def voltage(self, port, index):
        return self.waves[f"v({port.lower()}{index})"]

    def internal(self, node, index):
        return self.waves[f"v(x{index}.{node})"]

    def current(self, source):
        return self.waves[f"i({source})"]

    def supply(self, index):
        """Current drawn from the instance's supply, positive into the cell."""
        return [-value for value in self.waves[f"i(vdd{index})"]]


__all__ = ["Deck", "Probe", "Ramp", "MeasureError", "netlist", "RAMP", "EDGE_NS"]
