"""ngspice runs for the benches and the model, under signoff or by hand."""
import copy
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rx.limits.toml"
CONFIG = ROOT / "signoff" / "rx.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
LOG_FAILURES = ("error", "timestep too small", "aborted", "no convergence")

# A bench runs one ngspice process at a time unless a runner is given slots of its own, since
# the benches stage of a sign-off run keeps every core busy already and more processes than cores
# only slow each one down. Decks run from several threads still wait their turn here.
SLOTS = threading.BoundedSemaphore(1)


class SpiceError(RuntimeError):
    pass


# corners

def locked_corners():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


# Crossings the specification's ranges allow, run by hand only. Each takes the parameters of the
# locked corner named in "like" and changes what it lists.
CROSSED = {
    "slow_cold": {"like": "slow", "temp": 0},
    "fast_hot": {"like": "fast", "temp": 100, "vdd": 0.665},
    "slow_low_rc": {"like": "slow", "params": {"rscale": 0.85, "cscale": 0.90}},
    "fast_high_rc": {"like": "fast", "params": {"rscale": 1.15, "cscale": 1.10}},
}


def corner_table(name):
    """A locked corner, or a crossed one built from its locked neighbour."""
    locked = locked_corners()
    if name in locked:
        return locked[name]
    if name not in CROSSED:
        raise SpiceError(f"no corner {name} in {LIMITS.name} or among the crossed corners")
    cross = CROSSED[name]
    base = locked[cross["like"]]
    corner = {"name": name, "process": base["process"], "vdd": cross.get("vdd", base["vdd"]),
              "temp": cross.get("temp", base["temp"]), "params": dict(base["params"])}
    corner["params"].update(cross.get("params", {}))
    return corner


def leaf_cells():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root)


def header_text(name, temp=None, vdd=None):
    corner = corner_table(name)
    lines = [f"* {name}",
             f".include {pdk_root() / 'asap7/models/ngspice' / MODELS[corner['process']]}",
             f".temp {corner['temp'] if temp is None else temp}",
             f".param vdd={corner['vdd'] if vdd is None else vdd}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def varied_header(text, temp=None, vdd=None, params=None):
    """A corner's header with .temp, the vdd parameter or other parameters replaced."""
    changes = dict(params or {})
    if vdd is not None:
        changes["vdd"] = vdd
    if temp is not None:
        text, count = re.subn(r"^\.temp\s+\S+[ \t]*$", f".temp {temp:g}", text, flags=re.M | re.I)
        if count != 1:
            raise SpiceError(f"header has {count} .temp lines, not one")
    for key, value in changes.items():
        pattern = rf"^(\.param\b.*?\b{re.escape(key)}\s*=\s*)([^\s{{}}]+|\{{[^}}]*\}})"
        text, count = re.subn(pattern, lambda m: f"{m.group(1)}{value:g}", text, flags=re.M | re.I)
        if count != 1:
            raise SpiceError(f"header has {count} {key} parameters, not one")
    return text


def spiceinit_text():
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                      f"osdi {pdk_root() / 'asap7/models/osdi/bsimcmg.osdi'}"]) + "\n"


def cells_text():
    parts = []
    for cell in leaf_cells():
        source = ROOT / "circuits" / f"{cell}.sp"
        if not source.is_file():
            raise SpiceError(f"missing {source}")
        parts.append(f"* {cell}\n{source.read_text()}\n")
    return "".join(parts)


class Corner:
    """Where decks run and the corner they run at."""

    def __init__(self, folder, header, netlist, env):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SpiceError(f"missing {path}")
        try:
            self.name = env["SIGNOFF_CORNER"]
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.tx_ppm = float(env["SIGNOFF_TX_PPM"])
        except KeyError as missing:
            raise SpiceError(f"{missing.args[0]} is not set") from None
        except ValueError as problem:
            raise SpiceError(f"garbled corner setting: {problem}") from None
        self.params = {}
        for key in ("rscale", "cscale", "cwire", "vt_sigma_fin", "tx_ppm"):
            value = env.get(f"SIGNOFF_{key.upper()}")
            if value is not None:
                self.params[key] = float(value)

    def varied(self, name, temp=None, vdd=None, params=None):
        """This corner with its header changed, written beside it as header_NAME.spice."""
        header = self.folder / f"header_{name}.spice"
        header.write_text(varied_header(self.header.read_text(), temp, vdd, params))
        moved = copy.copy(self)
        moved.header = header.resolve()
        moved.name = f"{self.name}_{name}"
        moved.vdd = self.vdd if vdd is None else float(vdd)
        moved.temp = self.temp if temp is None else float(temp)
        moved.params = {**self.params, **(params or {})}
        return moved

    @classmethod
    def from_environment(cls, env=None):
        env = os.environ if env is None else env
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not env.get(k)]
        if missing:
            raise SpiceError(f"not run by signoff and no corner given ({', '.join(missing)})")
        return cls(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env)

    @classmethod
    def for_bench(cls, bench, name=None):
        """Under signoff when no corner is named, else by hand in build/BENCH/NAME."""
        if name is None:
            return cls.from_environment()
        return cls.by_hand(name, ROOT / "build" / bench / name)

    @classmethod
    def by_hand(cls, name, folder):
        """The corner as signoff would set it up, from the locked table (or a crossed corner)
        and circuits/."""
        corner_table(name)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header_text(name))
        (folder / ".spiceinit").write_text(spiceinit_text())
        (folder / "cells.spice").write_text(cells_text())
        os.environ["SPICE_USERINIT_DIR"] = str(folder)
        return cls(folder, folder / "header.spice", folder / "cells.spice", environment(name))


def environment(name):
    """SIGNOFF_* settings of a corner, as signoff gives them to a command bench."""
    corner = corner_table(name)
    env = {"SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": corner["process"],
           "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_TEMP": str(corner["temp"])}
    env.update({f"SIGNOFF_{key.upper()}": str(value) for key, value in corner["params"].items()})
    return env


# decks

def subckt_text(netlist, name):
    """One subcircuit of a netlist's text, from .subckt to its .ends line."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", netlist,
                      flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SpiceError(f"no subcircuit {name} in the netlist")
    return match.group(0) + "\n"


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: {"time": t, name: values} for the names given in order."""
    try:
        rows = []
        with open(path) as handle:
            for line in handle:
                if line.strip():
                    rows.append([float(x) for x in line.split()])
    except FileNotFoundError:
        raise SpiceError(f"no waveform file {path}") from None
    except ValueError as problem:
        raise SpiceError(f"garbled waveform file {path}: {problem}") from None
    if not rows:
        raise SpiceError(f"empty waveform file {path}")
    widths = {len(r) for r in rows}
    if widths != {2 * len(names)}:
        raise SpiceError(f"{path}: rows of {sorted(widths)} columns, expected {2 * len(names)}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise SpiceError(f"{path}: time runs backwards")
    out = {"time": time}
    for index, name in enumerate(names):
        out[name] = data[:, 2 * index + 1]
    return out


def parse_figures(text):
    """Lines 'name = number' of an ngspice log (a .meas result may trail from=, at= or targ=),
    the last value of each name."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"garbled figure line: {line.strip()}") from None
    return figures


class Runner:
    """Runs decks in the corner's folder and adds up their CPU time.

    Decks of other names may run from several threads at once; each child's own CPU time is read
    when it is reaped, so that runs side by side are not counted twice."""

    def __init__(self, corner, slots=None):
        self.corner = corner
        self.cpu = 0.0
        self.slots = SLOTS if slots is None else slots
        self._lock = threading.Lock()

    def includes(self, lane=False):
        lines = [f".include {self.corner.header}", f".include {self.corner.netlist}"]
        if lane:
            lines.append(f".include {ROOT / 'circuits' / 'rx_lane.sp'}")
        return "\n".join(lines)

    def execute(self, name, deck):
        """Run a deck and return its log, failing on any sign of trouble in it."""
        folder = self.corner.folder
        path = folder / f"{name}.sp"
        logfile = folder / f"{name}.log"
        path.write_text(deck)
        with self.slots, open(logfile, "w") as handle:
            child = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                     stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(child.pid, 0)
            child.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        with self._lock:
            self.cpu += seconds
        text = logfile.read_text(errors="replace")
        lowered = text.lower()
        for sign in LOG_FAILURES:
            if sign in lowered:
                raise SpiceError(f"{name}: ngspice reports '{sign}' (see {logfile})")
        if child.returncode != 0:
            raise SpiceError(f"{name}: ngspice exit code {child.returncode} (see {logfile})")
        return text

    def add(self, other):
        """Counts another runner's CPU time in with this one's."""
        with self._lock:
            self.cpu += other.cpu

    def run(self, name, deck, waves, stop=None):
        """A whole deck that writes wrdata {name}.txt with the waves in order."""
        out = self.corner.folder / f"{name}.txt"
        if out.exists():
            out.unlink()
        self.execute(name, deck)
        data = read_wrdata(out, list(waves))
        if stop is not None and data["time"][-1] < stop * 0.999:
            raise SpiceError(f"{name}: waveform ends at {data['time'][-1]:.4g} s of {stop:.4g} s")
        return data

    def tran(self, name, body, waves, stop, step=2e-12, lane=False,
             options="method=gear rshunt=1e9 klu"):
        deck = "\n".join([f"* {name}, corner {self.corner.name}", self.includes(lane), body,
                          f".options {options}", control(name, waves, stop, step)])
        return self.run(name, deck, waves, stop)

    def figures(self, name, deck):
        """A deck that prints 'name = value' lines; returns them by lower-case name."""
        return parse_figures(self.execute(name, deck))


def side_by_side(jobs):
    """Runs each job, a function of no arguments, on a thread of its own and returns their results
    in order. All jobs run to their end before the first failure, in order, is raised."""
    jobs = list(jobs)
    if len(jobs) < 2:
        return [job() for job in jobs]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(job) for job in jobs]
    return [future.result() for future in futures]


def report(bench, work, errors):
    """Runs work() and prints its figures as `name = value`; exit status 1 on one of errors."""
    try:
        figures = work()
    except errors as problem:
        print(f"{bench}: failed: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def control(name, waves, stop, step=2e-12):
    return "\n".join([".control", f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
                      f"wrdata {name}.txt {' '.join(waves.values())}", ".endc", ".end", ""])


def rising_edges(time, value, level):
    """Times at which value crosses level going up, linearly interpolated."""
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


if __name__ == "__main__":
    import sys
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m model.spice CORNER FOLDER  (header.spice, cells.spice, .spiceinit)")
    print(Corner.by_hand(sys.argv[1], sys.argv[2]).header)
