"""Corners, deck headers and ngspice runs shared by the benches and block runs."""

import dataclasses
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

from simulation import slots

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
# that run many decks side by side lower their priority and leave those cells whole cores; they also
# wait behind the quad cells for a simulator slot (simulation/slots.py).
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


KLU_OPTION = re.compile(r"(?im)^(\s*\.options?\b[^\n]*?)\s+klu\b")
OPERATING_POINT_FAILED = re.compile(r"source stepping failed|operating point could not be simulated|transient op failed",
                                    re.IGNORECASE)
ANALYSES = {"run", "op", "tran", "ac", "dc", "noise", "pz", "sp", "tf", "disto", "sens", "foreach", "while",
            "repeat", "dowhile", "if", "source", "reset"}
SETUP_COMMANDS = {"alter", "altermod", "set", "option", "options"}


def _ngspice(text, folder, name, timeout_s):
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        with slots.held():
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                                  text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout_s} s") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = done.returncode != 0 or FATAL.search(log)
    return log, done.returncode if failed else None


def _failure(name, folder, log, code):
    bad = [line for line in log.splitlines() if FATAL.search(line)][:3]
    return SimulationError(f"{name}: ngspice failed (exit {code}): {bad}; see {folder / name}.log")


def uses_klu(deck):
    return bool(KLU_OPTION.search(deck))


def without_klu(deck):
    return KLU_OPTION.sub(r"\1", deck)


def operating_point_deck(deck, table):
    """The deck on the default solver, its control block cut to the setup lines ahead of the first analysis,
    then an op whose node voltages go to table."""
    text = without_klu(deck)
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    setup = []
    if starts:
        ends = [index for index in range(starts[0], len(lines)) if lines[index].strip().lower() == ".endc"]
        if not ends:
            raise SimulationError(".control with no .endc")
        for line in lines[starts[0] + 1:ends[0]]:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            command = words[0].lower()
            if command in ANALYSES:
                break
            if command in SETUP_COMMANDS:
                setup.append(line)
        lines = lines[:starts[0]] + lines[ends[0] + 1:]
    lines = [line for line in lines if line.strip().lower() != ".end"]
    return "\n".join(lines + [".control", *setup, "op", f"wrnodev {table}", ".endc", ".end"]) + "\n"


def nodesets(table):
    """.nodeset lines from a wrnodev table; device-internal nodes are left to the solver."""
    found = []
    for line in Path(table).read_text().splitlines():
        match = re.fullmatch(rf"\s*\.ic\s+v\(([^)#\s]+)\)\s*=\s*({NUMBER})\s*", line)
        if match:
            found.append(f".nodeset v({match.group(1)})={match.group(2)}")
        elif line.strip() and not line.lstrip().startswith("*") and "#" not in line:
            raise SimulationError(f"{table}: unparsed line {line!r}")
    if not found:
        raise SimulationError(f"{table}: no node voltages")
    return found


def with_nodesets(deck, lines):
    """The deck with the nodeset lines ahead of its control block, or ahead of .end without one."""
    text = deck.rstrip()
    if text.lower().endswith(".end"):
        text = text[:-4].rstrip()
    body = text.splitlines()
    starts = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
    cut = starts[0] if starts else len(body)
    return "\n".join(body[:cut] + lines + body[cut:] + [".end"]) + "\n"


def start_from_default_op(deck, folder, name, timeout_s=3600):
    """Run a KLU deck from the default solver's operating point: an op run without KLU writes every node
    voltage, and the deck runs again with those as nodesets. Without KLU where the nodesets do not help.

    Returns the log of the last run and how the deck got there ("nodesets" or "no klu")."""
    table = f"{name}_op.ic"
    log, code = _ngspice(operating_point_deck(deck, table), folder, f"{name}_op", timeout_s)
    if code is not None:
        raise _failure(f"{name}_op", folder, log, code)
    lines = nodesets(folder / table)
    log, code = _ngspice(with_nodesets(deck, lines), folder, name, timeout_s)
    if code is None:
        return log, "nodesets"
    if not OPERATING_POINT_FAILED.search(log):
        raise _failure(name, folder, log, code)
    (folder / f"{name}.log").rename(folder / f"{name}_nodesets.log")
    log, code = _ngspice(with_nodesets(without_klu(deck), lines), folder, name, timeout_s)
    if code is not None:
        raise _failure(name, folder, log, code)
    return log, "no klu"


def run(deck, folder, name, timeout_s=3600, expect=()):
    """Run one deck in batch mode. Returns the log; raises on any error, abort or missing measure.

    A KLU deck whose operating point fails runs again from the default solver's operating point
    (start_from_default_op); its first log is kept as NAME_klu.log.
    """
    folder = spiceinit(folder)
    for stale in (f"{name}_klu.log", f"{name}_nodesets.log"):
        (folder / stale).unlink(missing_ok=True)
    text = deck if deck.rstrip().endswith(".end") else deck + "\n.end\n"
    log, code = _ngspice(text, folder, name, timeout_s)
    if code is not None and uses_klu(text) and OPERATING_POINT_FAILED.search(log):
        (folder / f"{name}.log").rename(folder / f"{name}_klu.log")
        log, route = start_from_default_op(text, folder, name, timeout_s)
        print(f"{name}: operating point failed under KLU, ran from the default solver's with {route}; "
              f"see {folder / name}_klu.log", file=sys.stderr, flush=True)
    elif code is not None:
        raise _failure(name, folder, log, code)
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
