"""Corners, deck headers and ngspice runs shared by the benches and block runs."""

import dataclasses
import os
import re
import resource
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "thalweg.limits.toml"
CROSSED = ROOT / "simulation" / "crossed_corners.toml"
LEAF_CELLS = ["rx_term", "bias", "ctle", "track_hold", "ref_ladder", "strongarm", "qbuf", "clkbuf", "quad_detector"]

# ngspice prints these when a run is worthless, and may still exit with 0
FATAL = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|is not a valid .* line",
                   re.IGNORECASE | re.MULTILINE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: tuple

    def param(self, name):
        return dict(self.params)[name]


def corners(limits=LIMITS, crossed=False):
    """The locked corners by name, and with crossed=True also the crossings run outside the sign-off."""
    table = tomllib.loads(Path(limits).read_text())
    if crossed:
        table["corner"] += tomllib.loads(CROSSED.read_text())["corner"]
    found = {}
    for row in table["corner"]:
        params = tuple(sorted(row.get("params", {}).items()))
        found[row["name"]] = Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]), params)
    return found


def cpu_seconds():
    """CPU time of this process and its finished children, ngspice and Icarus included."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# The quad cells are single ngspice processes and set the sign-off's longest chain, so the benches
# that run many decks side by side lower their priority and leave those cells whole cores.
SIDE_BY_SIDE_NICE = 10


def yield_cores():
    os.nice(SIDE_BY_SIDE_NICE)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7").is_dir():
        raise SimulationError("PDK_ROOT does not hold asap7")
    return Path(root)


def header(corner):
    """Model, temperature and corner parameters, as signoff writes them into $SIGNOFF_HEADER."""
    lines = [f".include {pdk_root()}/asap7/models/ngspice/7nm_{corner.process.upper()}.pm",
             f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    lines += [f".param {name}={value}" for name, value in corner.params]
    return "\n".join(lines) + "\n"


def cell_netlist(names=LEAF_CELLS, folder=ROOT / "lane"):
    return "\n".join(Path(folder, f"{name}.sp").read_text() for name in names) + "\n"


@dataclasses.dataclass
class Context:
    """Where a bench gets its models and cells: from signoff's environment, or from a named corner."""
    corner: Corner
    header: str
    netlist: str
    folder: Path
    from_signoff: bool
    wire_scale: float = 1.0

    @classmethod
    def create(cls, corner_name=None, folder=None, cells=LEAF_CELLS, cell_folder=ROOT / "lane", wire_scale=1.0):
        if not wire_scale > 0:
            raise SimulationError(f"wire_scale must be positive, not {wire_scale}")
        if corner_name is None and "SIGNOFF_HEADER" in os.environ:
            corner = corners()[os.environ["SIGNOFF_CORNER"]]
            header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            return cls(corner, header_text, netlist, Path(os.environ["SIGNOFF_DIR"]).resolve(), True, wire_scale)
        corner = corners(crossed=True)[corner_name or "tt"]
        context = cls(corner, header(corner), cell_netlist(cells, cell_folder), Path(), False, wire_scale)
        return dataclasses.replace(context, folder=Path(folder or ROOT / "build" / "runs" / context.run_name).resolve())

    @property
    def run_name(self):
        """The corner's name, with the wire scale when it is not 1, for run folders."""
        return self.corner.name if self.wire_scale == 1 else f"{self.corner.name}_w{self.wire_scale:g}"

    def deck_head(self, wire_scale=None):
        scale = self.wire_scale if wire_scale is None else wire_scale
        return self.header + f".param wire_scale={scale:g}\n" + self.netlist


def spiceinit(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {pdk_root()}/asap7/models/osdi/bsimcmg.osdi\n")
    return folder


def run(deck, folder, name, timeout_s=3600, expect=()):
    """Run one deck in batch mode. Returns the log; raises on any error, abort or missing measure."""
    folder = spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout_s} s") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FATAL.search(log):
        bad = [line for line in log.splitlines() if FATAL.search(line)][:3]
        raise SimulationError(f"{name}: ngspice failed (exit {done.returncode}): {bad}; see {folder / name}.log")
    values = measures(log)
    missing = [key for key in expect if key.lower() not in values]
    if missing:
        raise SimulationError(f"{name}: measures missing or failed: {missing}; see {folder / name}.log")
    return log


def measures(log):
    """The 'name = number' lines of .meas and print, last value of each; failed measures are left out."""
    found = {}
    failed = {match.lower() for match in re.findall(r"(?im)^\s*\.?meas\w*\s+\w+\s+(\w+).*failed", log)}
    failed |= {match.lower() for match in re.findall(r"(?im)^error: measure\s+(\w+)", log)}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", log):
        found[name.lower()] = float(value)
    return {name: value for name, value in found.items() if name not in failed}


def read_wrdata(path, columns):
    """wrdata writes (x, y) pairs per vector; returns the shared x and each y."""
    import numpy
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]
