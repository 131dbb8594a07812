"""ngspice for the own benches: results, corners, the pin wrapper and one run.

Every probe returns a Result: pass, fail or error.  An error carries its
reason and no values, so it can never be read as a figure (the design
reference, section 5; review finding R9).  Inputs that cannot be used (a
missing or garbled limits file, an unknown corner, a truncated netlist, pins
unlike the schematic's) raise BenchError with a message that says what to do.
A run is bounded by a count of time points, never by time.
"""
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import tomlfile

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "lark.limits.toml"
KIT = "ihp-sg13g2"
MOS_LIB = "libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
DECK = "deck.cir"
LOG = "ngspice.out"

PASS, FAIL, ERROR = "pass", "fail", "error"


class BenchError(RuntimeError):
    """A bench input that cannot be used: missing, garbled or unlike its reference."""


@dataclass(frozen=True)
class Result:
    status: str                 # pass, fail or error
    detail: str = ""            # why; an error always says why
    values: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.status not in (PASS, FAIL, ERROR):
            raise ValueError(f"result status {self.status!r} is not pass, fail or error")
        if self.status == ERROR and not self.detail:
            raise ValueError("an error result needs its reason")
        if self.status == ERROR and self.values:
            raise ValueError("an error result carries no values: an error is never a figure")

    @classmethod
    def error(cls, detail: str) -> "Result":
        return cls(ERROR, detail)


def shown(path: Path) -> str:
    """A path as the project names it: relative to the root where it lies inside."""
    try:
        return str(Path(path).relative_to(ROOT))
    except ValueError:
        return str(path)


# corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str                # mos_<process> section of cornerMOSlv.lib
    vdd: float                  # V
    temp: float                 # C


def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def load_corners(path=LIMITS) -> dict:
    """The [[corner]] rows of the limits file, by name."""
    path = Path(path)
    data = tomlfile.load(path, "limits file", BenchError)
    rows = data.get("corner")
    if not isinstance(rows, list) or not rows:
        raise BenchError(f"limits file {path} has no [[corner]] rows")
    out = {}
    for i, row in enumerate(rows, 1):
        if not isinstance(row, dict):
            raise BenchError(f"limits file {path}: corner row {i} is not a table")
        name, process = row.get("name"), row.get("process")
        vdd, temp = row.get("vdd"), row.get("temp")
        if not isinstance(name, str) or not name:
            raise BenchError(f"limits file {path}: corner row {i} has no name")
        if not isinstance(process, str) or not re.fullmatch(r"[a-z]+", process):
            raise BenchError(f"limits file {path}: corner {name}: process {process!r} is not a model section name")
        if not _number(vdd) or vdd <= 0:
            raise BenchError(f"limits file {path}: corner {name}: vdd {vdd!r} is not a positive number")
        if not _number(temp):
            raise BenchError(f"limits file {path}: corner {name}: temp {temp!r} is not a number")
        if name in out:
            raise BenchError(f"limits file {path}: corner {name} is given twice")
        out[name] = Corner(name, process, float(vdd), float(temp))
    return out


def corner(name: str, path=LIMITS) -> Corner:
    table = load_corners(path)
    if name not in table:
        raise BenchError(f"corner {name!r} is not in limits file {path}; known: {', '.join(table)}")
    return table[name]


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    if not (Path(root) / KIT).is_dir():
        raise BenchError(f"kit {KIT} is not under $PDK_ROOT ({root})")
    return Path(root)


def corner_header(c: Corner, root=None) -> list:
    """Model, temperature and supply lines of a deck at corner c."""
    lib = Path(root or pdk_root()) / KIT / MOS_LIB
    if not lib.is_file():
        raise BenchError(f"model file $PDK_ROOT/{KIT}/{MOS_LIB} is missing")
    # A process with no section in the model file would only show up as an
    # ngspice error after the deck is written: say it here, by corner name.
    if not re.search(rf"^\.lib\s+mos_{c.process}\s*$", lib.read_text(), re.I | re.M):
        raise BenchError(f"corner {c.name}: no section mos_{c.process} in $PDK_ROOT/{KIT}/{MOS_LIB}")
    return [f".lib {lib} mos_{c.process}", f".temp {c.temp:g}", f".param vdd={c.vdd:g}"]


@dataclass(frozen=True)
class SignoffRun:
    corner: str
    vdd: float
    header: tuple               # the model, temperature and supply lines
    netlist: Path
    folder: Path


def signoff_run(env) -> SignoffRun:
    """The corner, models, netlist and run folder that `signoff sim` gives a bench."""
    need = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [k for k in need if not env.get(k)]
    if missing:
        raise BenchError(f"not run by signoff, or signoff set no {', '.join(missing)}: use --corner")
    try:
        vdd = float(env["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {env['SIGNOFF_VDD']!r} is not a number") from None
    header = Path(env["SIGNOFF_HEADER"])
    if not header.is_file():
        raise BenchError(f"SIGNOFF_HEADER {header} is missing")
    lines = tuple(l for l in header.read_text().splitlines() if l.strip())
    if not any(l.lower().startswith((".lib", ".include")) for l in lines):
        raise BenchError(f"SIGNOFF_HEADER {header} loads no models")
    return SignoffRun(env["SIGNOFF_CORNER"], vdd, lines, Path(env["SIGNOFF_NETLIST"]),
                      Path(env["SIGNOFF_DIR"]))


# subcircuits and the pin wrapper

@dataclass(frozen=True)
class Subckt:
    name: str
    pins: tuple                 # in the file's order
    nets: frozenset             # pins and internal nets


def extracted_netlist(cell: str, root=ROOT) -> Path:
    path = Path(root) / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise BenchError(f"extracted netlist build/extracted/{cell}.spice is missing: run `make extract`")
    return path


def schematic(cell: str, root=ROOT) -> Path:
    path = Path(root) / "cells" / cell / f"{cell}.cdl"
    if not path.is_file():
        raise BenchError(f"schematic cells/{cell}/{cell}.cdl is missing")
    return path


def _lines(text: str) -> list:
    """Logical lines: comments dropped, '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


# Nodes a device line names, by its first letter; X lines end in a subcircuit name.
_NODES = {"m": 4, "c": 2, "r": 2, "l": 2, "d": 2}


def read_subckt(path, cell: str) -> Subckt:
    """The .subckt of `cell` in a netlist or CDL file; an empty or truncated file is an error."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = _lines(path.read_text())
    heads = [i for i, l in enumerate(lines)
             if l.split()[0].lower() == ".subckt" and len(l.split()) > 1
             and l.split()[1].lower() == cell.lower()]
    if not heads:
        raise BenchError(f"{path} has no .subckt {cell} line: empty or truncated netlist")
    if len(heads) > 1:
        raise BenchError(f"{path} defines .subckt {cell} {len(heads)} times")
    start = heads[0]
    end = next((i for i in range(start + 1, len(lines))
                if lines[i].split()[0].lower() == ".ends"), None)
    if end is None:
        raise BenchError(f"{path}: .subckt {cell} has no .ends: truncated netlist")
    pins = []
    for tok in lines[start].split()[2:]:
        if "=" in tok or tok.lower() == "params:":
            break
        pins.append(tok)
    if not pins:
        raise BenchError(f"{path}: .subckt {cell} has no pins")
    if len(set(pins)) != len(pins):
        raise BenchError(f"{path}: .subckt {cell} names a pin twice: {' '.join(pins)}")
    nets = set(pins)
    for line in lines[start + 1:end]:
        toks = [t for t in line.split() if "=" not in t]
        kind = toks[0][0].lower()
        if kind == "x":
            nets.update(toks[1:-1])
        elif kind in _NODES:
            nets.update(toks[1:1 + _NODES[kind]])
    return Subckt(cell, tuple(pins), frozenset(nets))


def wrapper_pins(netlist, cdl, cell: str) -> tuple:
    """The netlist's pin order, once its pin set is the schematic's."""
    ext, sch = read_subckt(netlist, cell), read_subckt(cdl, cell)
    if set(ext.pins) != set(sch.pins):
        only_ext = sorted(set(ext.pins) - set(sch.pins))
        only_sch = sorted(set(sch.pins) - set(ext.pins))
        raise BenchError(
            f"pins of {cell} in {netlist} differ from the schematic's in {cdl}: "
            f"only in the netlist {only_ext}, only in the schematic {only_sch}")
    return ext.pins


def instance(name: str, cell: str, pins, nets: dict) -> str:
    """An X line for `cell` that connects each pin to nets[pin], in the netlist's pin order."""
    if not name.lower().startswith("x"):
        raise BenchError(f"instance name {name!r} does not start with X")
    missing = sorted(set(pins) - set(nets))
    unknown = sorted(set(nets) - set(pins))
    if missing or unknown:
        raise BenchError(f"instance {name} of {cell}: pins not connected {missing}, not pins of {cell} {unknown}")
    return f"{name} " + " ".join(nets[p] for p in pins) + f" {cell}"


# one ngspice run

# Lines that make a run an error.  ngspice only warns on an .ic for a node that
# does not exist, and that would start a probe from the wrong state.
_FATAL = ("Error", "failed!", "non-existent node", "aborted", "Timestep too small",
          "simulation interrupted")
# Time points of one analysis at most: ngspice's `stop after N`, armed at the
# start of the control section and again after each `reset`, which clears it.
# The longest deck here, benches/ppcla_decay.sp, takes at least 150,550
# (301.1 us at a 2 ns maximum step).
MAX_POINTS = 400_000
_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
_STOPPED = re.compile(r"condition met: stop\s+after\s+(\d+)")
_FLOAT = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def _fatal(line: str) -> bool:
    return any(k in line for k in _FATAL) or "error:" in line.lower()


def parse_output(text: str, returncode: int, measures) -> Result:
    """pass with the measures' values, or error with the reason."""
    problems = [l.strip() for l in text.splitlines() if _fatal(l)]
    values, garbled = {}, []
    for line in text.splitlines():
        m = _MEAS.match(line)
        if not m:
            continue
        name, value = m.group(1).lower(), m.group(2)
        if _FLOAT.fullmatch(value):
            values[name] = float(value)
        elif name in {x.lower() for x in measures}:
            garbled.append(line.strip())
    reasons = []
    stopped = _STOPPED.search(text)
    if stopped:
        reasons.append(f"an analysis reached its count of {stopped.group(1)} time points before its end")
    if returncode != 0:
        reasons.append(f"ngspice exit status {returncode}")
    reasons += problems[:5]
    if len(problems) > 5:
        reasons.append(f"and {len(problems) - 5} more error lines")
    reasons += [f"unparsed measure line: {g}" for g in garbled]
    missing = [x for x in measures if x.lower() not in values]
    if missing:
        reasons.append(f"missing measure(s): {', '.join(missing)}")
    if reasons:
        return Result.error("; ".join(reasons))
    return Result(PASS, "ngspice ran; every measure present",
                  {x.lower(): values[x.lower()] for x in measures})


def bounded(deck: str, points: int) -> str:
    """The deck with one thread and at most `points` time points an analysis."""
    if not (isinstance(points, int) and points >= 2):
        raise BenchError(f"time point count {points!r} is not a whole number of at least 2")
    arm = f"stop after {points}"
    lines = deck.splitlines()
    start = next((i for i, l in enumerate(lines) if l.strip().lower() == ".control"), None)
    if start is None:
        # The first line of a deck is its title: the control block goes after it.
        lines[1:1] = [".control", "set num_threads=1", arm, ".endc"]
        return "\n".join(lines) + "\n"
    out = lines[:start + 1] + ["set num_threads=1", arm]
    inside = True
    for line in lines[start + 1:]:
        out.append(line)
        word = line.strip().lower()
        if word == ".endc":
            inside = False
        elif word == ".control":
            inside = True
        elif inside and word.split()[:1] == ["reset"]:
            out.append(arm)
    return "\n".join(out) + "\n"


def run(deck_text: str, folder, measures, points: int = MAX_POINTS) -> Result:
    """Run one deck in its own folder; pass carries the measures, error says why.

    The folder must be new or empty (one folder a run).  The run is bounded
    by a count, not by time: an analysis that needs more than `points` time
    points stops there, and the run is an error.
    """
    folder = Path(folder)
    body = [l.strip().lower() for l in deck_text.splitlines() if l.strip()]
    if not body or body[-1] != ".end":
        return Result.error("deck does not end with .end")
    exe = shutil.which("ngspice")
    if exe is None:
        return Result.error("ngspice is not on the PATH")
    try:
        root = pdk_root()
    except BenchError as exc:
        return Result.error(str(exc))
    spiceinit = root / KIT / SPICEINIT
    if not spiceinit.is_file():
        return Result.error(f"$PDK_ROOT/{KIT}/{SPICEINIT} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    if any(folder.iterdir()):
        return Result.error(f"run folder {shown(folder)} is not empty: one folder a run")
    try:
        text = bounded(deck_text, points)
    except BenchError as exc:
        return Result.error(str(exc))
    (folder / DECK).write_text(text)
    shutil.copy(spiceinit, folder / ".spiceinit")
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(root), OMP_NUM_THREADS="1")
    proc = subprocess.run([exe, "-b", DECK], cwd=folder, env=env,
                          capture_output=True, text=True)
    text = proc.stdout + "\n" + proc.stderr
    (folder / LOG).write_text(text)
    return parse_output(text, proc.returncode, measures)
