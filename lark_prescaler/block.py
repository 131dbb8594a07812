"""The routed block lark_block (the design reference, section 7)."""
import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import libread, runrecord, tomlfile

TOP = "lark_block"
CLOCK_PORT = "CK"
KIT = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_LEF = f"{KIT}/lef/sg13g2_stdcell.lef"

# kit glue: (cell, input, output)
BUFFER = ("sg13g2_buf_4", "A", "X")
# rising-edge flip-flop with an active-low reset, tied off
FLOP = {"cell": "sg13g2_dfrbpq_1", "clock": "CLK", "d": "D", "q": "Q", "reset": "RESET_B"}
TIE_HIGH = ("sg13g2_tiehi", "L_HI")

SEQUENTIAL = ("ff", "statetable")


class BlockError(Exception):
    pass


def expand(path: str) -> Path:
    """A path of the configuration, with $PDK_ROOT and the like filled in."""
    out = os.path.expandvars(path)
    if "$" in out:
        raise BlockError(f"{path}: an environment variable is not set")
    return Path(out)


# LEF pins

def lef_pins(path) -> dict:
    """{macro: {pin: direction}} of the signal pins of every MACRO in a LEF."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"LEF {path} is missing")
    macros, macro, pin, attrs = {}, None, None, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].replace(";", " ").split()
        if not words:
            continue
        key = words[0]
        if key == "MACRO" and len(words) == 2:
            macro = words[1]
            macros[macro] = {}
        elif macro is None:
            continue
        elif key == "PIN" and len(words) == 2 and pin is None:
            pin, attrs = words[1], {}
        elif pin is not None and key in ("DIRECTION", "USE") and len(words) >= 2:
            attrs[key] = words[1].lower()
        elif key == "END" and len(words) == 2 and words[1] == pin:
            if "DIRECTION" not in attrs:
                raise BlockError(f"{path}, line {number}: pin {macro}/{pin} has no DIRECTION")
            if attrs.get("USE", "signal") not in ("power", "ground"):
                macros[macro][pin] = attrs["DIRECTION"]
            pin = None
        elif key == "END" and len(words) == 2 and words[1] == macro:
            if pin is not None:
                raise BlockError(f"{path}, line {number}: {macro} ends inside pin {pin}")
            macro = None
    if macro is not None or pin is not None:
        raise BlockError(f"{path}: the file ends inside MACRO {macro}")
    if not macros:
        raise BlockError(f"{path} holds no MACRO")
    return macros


# cell descriptions

@dataclass
class Cell:
    name: str
    lef: Path
    pins: dict                       # signal pin -> input, output or inout
    clocks: tuple = ()               # Liberty pins with clock : true
    sequential: bool = False         # an ff or a statetable: an edge-triggered cell
    edge_inputs: dict = field(default_factory=dict)    # input -> clock it is set up to, rising
    edge_outputs: dict = field(default_factory=dict)   # output -> clock whose rising edge starts it

    def inputs(self):
        return [p for p, d in self.pins.items() if d == "input"]

    def outputs(self):
        return [p for p, d in self.pins.items() if d == "output"]


def cell_names(config: dict) -> list:
    names = list(config.get("library", {}).get("cells", []))
    for entry in config.get("cell", []):
        if entry["name"] not in names:
            names.append(entry["name"])
    if not names:
        raise BlockError("the configuration lists no cell")
    return names


def cell_lef(config: dict, name: str, root: Path) -> Path:
    for entry in config.get("cell", []):
        if entry["name"] == name and "lef" in entry:
            patterns = entry["lef"]
            break
    else:
        patterns = config.get("library", {}).get("lef", [])
    patterns = [patterns] if isinstance(patterns, str) else patterns
    own = [p for p in patterns if "{cell}" in p]
    if len(own) != 1:
        raise BlockError(f"cell {name}: the configuration names {len(own)} LEF files of its own, expected one")
    path = root / own[0].format(cell=name)
    if not path.is_file():
        raise BlockError(f"cell {name}: its LEF {own[0].format(cell=name)} is missing")
    return path


def liberty_cell(lib: libread.Group, name: str, lef: dict, source: str) -> Cell:
    found = lib.find("cell", name)
    if not found:
        raise BlockError(f"cell {name} has no Liberty in {source}")
    group = found[0]
    pins = {g.args[0]: g for g in group.find("pin")}
    signal = {p: g.attrs.get("direction") for p, g in pins.items()
              if g.attrs.get("direction") != "internal"}
    if signal != lef:
        raise BlockError(f"cell {name}: the pins of {source} {sorted(signal.items())} "
                         f"differ from its LEF's {sorted(lef.items())}")
    clocks = tuple(p for p, g in pins.items() if g.attrs.get("clock") == "true")
    edge_inputs, edge_outputs = {}, {}
    for p, g in pins.items():
        for timing in g.find("timing"):
            kind, related = timing.attrs.get("timing_type"), timing.attrs.get("related_pin")
            if kind == "setup_rising":
                edge_inputs[p] = related
            if kind == "rising_edge" and related in clocks:
                edge_outputs[p] = related
    sequential = any(group.find(kind) for kind in SEQUENTIAL)
    return Cell(name, None, lef, clocks, sequential, edge_inputs, edge_outputs)


def describe(config_path, liberty, root=Path(".")) -> list:
    """One Cell a cell of the configuration, from its LEF and the Liberty."""
    root = Path(root)
    config = tomlfile.load(root / config_path, "configuration", BlockError)
    lib = libread.read(root / liberty)
    cells = []
    for name in cell_names(config):
        lef = cell_lef(config, name, root)
        macros = lef_pins(lef)
        if name not in macros:
            raise BlockError(f"cell {name}: its LEF {lef} has no MACRO {name}")
        cell = liberty_cell(lib, name, macros[name], str(liberty))
        cell.lef = lef
        cells.append(cell)
    return cells


# wiring

@dataclass
class Instance:
    name: str
    master: str
    pins: dict                       # pin -> net


@dataclass
class Netlist:
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    generated: list = field(default_factory=list)     # (clock name, source, pin, edges)

    def nets(self):
        out = set(self.inputs) | set(self.outputs)
        for inst in self.instances:
            out |= set(inst.pins.values())
        return sorted(out)

    def check_case(self):
        # SPICE folds case, so the routed LVS would join ck and CK
        seen = {}
        for w in self.nets():
            if w.lower() in seen:
                raise BlockError(f"nets {seen[w.lower()]} and {w} differ only in case")
            seen[w.lower()] = w


def instance_name(cell: str) -> str:
    return f"u_{cell}"


def wire(cells: list) -> Netlist:
    """The block's netlist: an input named like another cell's output takes
    that output; the edge-triggered cells are cascaded, each output clocking
    the next; every other clock comes from the block clock; an input set up to
    a rising clock takes a kit flip-flop on that clock; every other input comes
    from a port, and every output that no cell takes by name goes to a port,
    each through a kit buffer."""
    net = {}                         # (cell, pin) -> net
    producers = {}
    for c in cells:
        for p in c.outputs():
            producers.setdefault(p, []).append(c.name)
            net[c.name, p] = f"{instance_name(c.name)}_{p}"
    taken = set()
    for c in cells:
        for p in c.inputs():
            makers = [m for m in producers.get(p, []) if m != c.name]
            if len(makers) > 1:
                raise BlockError(f"{c.name}/{p}: {', '.join(makers)} all have an output {p}")
            if makers:
                net[c.name, p] = net[makers[0], p]
                taken.add((makers[0], p))

    n = Netlist()
    clock = f"{CLOCK_PORT}_in"
    n.inputs.append(CLOCK_PORT)
    glue = [Instance(f"in_{CLOCK_PORT}", BUFFER[0], {BUFFER[1]: CLOCK_PORT, BUFFER[2]: clock})]

    # Each divider's output is a clock of half its input's rate: no divider
    # of the list divides by less than 2, so this is the tightest case.
    # OpenSTA wants a generated clock's source where its master clock is
    # defined, not at the divider's own clock pin: there it never returns.
    source = {clock: f"[get_ports {CLOCK_PORT}]"}
    upstream = clock
    for c in cells:
        free = [p for p in c.clocks if (c.name, p) not in net]
        if c.sequential and len(free) == 1 and len(c.outputs()) == 1:
            net[c.name, free[0]] = upstream
            out = c.outputs()[0]
            pin = f"[get_pins {instance_name(c.name)}/{out}]"
            n.generated.append((net[c.name, out], source[upstream], pin, "-divide_by 2"))
            upstream = net[c.name, out]
            source[upstream] = pin
        for p in free:
            net.setdefault((c.name, p), clock)
    # A pulse that clocks another cell rises and falls after the same rising
    # edge of its cell's clock: the arc's rise and fall delays place both.
    clock_pins = {net[c.name, p] for c in cells for p in c.clocks if (c.name, p) in net}
    for c in cells:
        for p, related in c.edge_outputs.items():
            w = net[c.name, p]
            if not c.sequential and w in clock_pins and net.get((c.name, related)) in source:
                n.generated.append((w, source[net[c.name, related]],
                                    f"[get_pins {instance_name(c.name)}/{p}]", "-edges {1 1 3}"))

    tie = None
    for c in cells:
        for p in c.inputs():
            if (c.name, p) in net:
                continue
            port = f"{c.name}_{p}"
            n.inputs.append(port)
            if p in c.edge_inputs:
                if (c.name, c.edge_inputs[p]) not in net:
                    raise BlockError(f"{c.name}/{p} is set up to {c.edge_inputs[p]}, which has no net")
                if tie is None:
                    tie = "logic_one"
                    glue.append(Instance("tie_high", TIE_HIGH[0], {TIE_HIGH[1]: tie}))
                net[c.name, p] = f"{port}_q"
                glue.append(Instance(f"in_{port}", BUFFER[0], {BUFFER[1]: port, BUFFER[2]: f"{port}_d"}))
                glue.append(Instance(f"flop_{port}", FLOP["cell"], {
                    FLOP["clock"]: net[c.name, c.edge_inputs[p]], FLOP["d"]: f"{port}_d",
                    FLOP["reset"]: tie, FLOP["q"]: net[c.name, p]}))
            else:
                net[c.name, p] = f"{port}_in"
                glue.append(Instance(f"in_{port}", BUFFER[0], {BUFFER[1]: port, BUFFER[2]: net[c.name, p]}))
        for p in c.outputs():
            if (c.name, p) in taken:
                continue
            port = f"{c.name}_{p}"
            n.outputs.append(port)
            glue.append(Instance(f"out_{port}", BUFFER[0], {BUFFER[1]: net[c.name, p], BUFFER[2]: port}))
        for p, d in c.pins.items():
            if d not in ("input", "output"):
                raise BlockError(f"{c.name}/{p} is {d}: the block wires inputs and outputs only")

    n.instances = [Instance(instance_name(c.name), c.name, {p: net[c.name, p] for p in c.pins})
                   for c in cells] + glue
    n.check_case()
    return n


def verilog(n: Netlist) -> str:
    ports = n.inputs + n.outputs
    lines = [f"// {TOP}: written by lark_prescaler.block from the cell list of signoff/lark.toml.",
             f"module {TOP} ({', '.join(ports)});"]
    lines += [f"  input {p};" for p in n.inputs]
    lines += [f"  output {p};" for p in n.outputs]
    lines += [f"  wire {w};" for w in n.nets() if w not in ports]
    for inst in n.instances:
        conns = ", ".join(f".{p}({w})" for p, w in inst.pins.items())
        lines.append(f"  {inst.master} {inst.name} ({conns});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def sdc(n: Netlist, period_ns: float) -> str:
    lines = [f"# {TOP}: written by lark_prescaler.block.",
             f"create_clock -name {CLOCK_PORT} -period {period_ns:.4f} [get_ports {CLOCK_PORT}]"]
    for name, source, pin, edges in n.generated:
        lines.append(f"create_generated_clock -name {name} -source {source} {edges} {pin}")
    lines.append("set_propagated_clock [all_clocks]")
    # The ports are a test harness's: the inputs are held still while the
    # block runs and the outputs are divided clocks, so no port is timed.
    if n.outputs:
        lines.append(f"set_load 0.005 [get_ports {{{' '.join(n.outputs)}}}]")
    lines.append("")
    return "\n".join(lines)


def clock_period(limits_path, row: str) -> float:
    """1 / the row's lower bound in GHz, in ns."""
    limits = tomlfile.load(limits_path, "limits file", BlockError)
    rows = [s for s in limits.get("spec", []) if s.get("name") == row]
    if len(rows) != 1 or rows[0].get("unit") != "GHz" or not isinstance(rows[0].get("min"), (int, float)):
        raise BlockError(f"{limits_path}: no row {row} with a lower bound in GHz")
    return 1.0 / rows[0]["min"]


def write_inputs(cells: list, kit: dict, out: Path, period_ns: float) -> Netlist:
    """The netlist, checked, its constraints and the cell list into `out`."""
    n = wire(cells)
    text = verilog(n)
    check(text, cells, kit, "the written netlist")
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{TOP}.v").write_text(text)
    (out / f"{TOP}.sdc").write_text(sdc(n, period_ns))
    (out / "cells.tcl").write_text(inputs_tcl(cells))
    return n


def inputs_tcl(cells: list) -> str:
    """The lark cells for the OpenROAD and KLayout scripts."""
    lefs = " ".join(str(c.lef) for c in cells)
    names = " ".join(c.name for c in cells)
    return f"set lark_cells {{{names}}}\nset lark_lefs {{{lefs}}}\n"


# netlist check

_MODULE = re.compile(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule", re.S)
_DECL = re.compile(r"^\s*(input|output|inout|wire)\s+(?:\[[^\]]*\]\s*)?(.*)$")
_INSTANCE = re.compile(r"^(\S+)\s+(\S+)\s*\((.*)\)$", re.S)
_CONN = re.compile(r"^\.(\w+)\s*\(\s*(\\\S+\s|[^()\s,]*)\s*\)$")


def _name(text: str) -> str:
    text = text.strip()
    return text[1:].strip() if text.startswith("\\") else text


def read_netlist(text: str, source: str = "netlist") -> tuple:
    """({port: direction}, [Instance]) of the one module of a structural netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    modules = _MODULE.findall(text)
    if len(modules) != 1:
        raise BlockError(f"{source}: {len(modules)} modules, expected one")
    _, _, body = modules[0]
    ports, instances = {}, []
    for number, statement in enumerate(body.split(";"), 1):
        statement = " ".join(statement.split())
        if not statement:
            continue
        decl = _DECL.match(statement)
        if decl:
            if decl.group(1) != "wire":
                for p in decl.group(2).split(","):
                    ports[_name(p)] = decl.group(1)
            continue
        if statement.startswith("assign "):
            raise BlockError(f"{source}: an assign ({statement}) is not a cell")
        inst = _INSTANCE.match(statement)
        if not inst:
            raise BlockError(f"{source}: cannot read statement {number}: {statement[:60]!r}")
        pins = {}
        body_conns = inst.group(3).strip()
        for conn in re.split(r",\s*(?=\.)", body_conns) if body_conns else []:
            m = _CONN.match(conn.strip())
            if not m:
                raise BlockError(f"{source}: instance {inst.group(2)}: cannot read {conn.strip()!r}")
            pins[m.group(1)] = _name(m.group(2))
        instances.append(Instance(_name(inst.group(2)), inst.group(1), pins))
    return ports, instances


def check(text: str, cells: list, kit: dict, source: str = "netlist") -> list:
    """Every cell of the list has an instance, every signal pin of every lark
    instance is connected, and each of those nets has one driver and a load.
    Returns the lark instances; any fault is a BlockError naming them all."""
    ports, instances = read_netlist(text, source)
    lark = {c.name: c.pins for c in cells}
    masters = {**kit, **lark}
    faults = []
    drivers, loads = {}, {}
    for p, d in ports.items():
        (drivers if d == "input" else loads).setdefault(p, []).append(f"port {p}")
    for inst in instances:
        if inst.master not in masters:
            faults.append(f"{inst.name}: no LEF has its cell {inst.master}")
            continue
        for p, w in inst.pins.items():
            d = masters[inst.master].get(p)
            if d is None:
                if inst.master in lark:
                    faults.append(f"{inst.name}: {inst.master} has no signal pin {p}")
                continue
            if w:
                (drivers if d == "output" else loads).setdefault(w, []).append(f"{inst.name}/{p}")
    used = [i for i in instances if i.master in lark]
    for c in cells:
        if not any(i.master == c.name for i in used):
            faults.append(f"cell {c.name} has no instance in {source}")
    for inst in used:
        for p, d in lark[inst.master].items():
            w = inst.pins.get(p)
            if not w:
                faults.append(f"{inst.name}/{p} is not connected")
                continue
            have = len(drivers.get(w, []))
            if have != 1:
                faults.append(f"{inst.name}/{p}: net {w} has {have} drivers"
                              + (f" ({', '.join(drivers[w])})" if have else ""))
            if not loads.get(w):
                faults.append(f"{inst.name}/{p}: net {w} has no load")
    if faults:
        raise BlockError(f"{source}: " + "; ".join(faults))
    return used


def kit_pins() -> dict:
    return lef_pins(expand(KIT_LEF))


# the flow

FLOW = Path("flow/block")
KIT_GDS = f"{KIT}/gds/sg13g2_stdcell.gds"
KIT_MAP = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"
RCX_RULES = "$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules"
_FIGURE = re.compile(r"^block: (\w+) (\S+)$")
_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")


def tool(name: str) -> str:
    found = shutil.which(name)
    if found is None:
        raise BlockError(f"{name} is not on the PATH")
    return found


def step(command, log: Path, env=None) -> tuple:
    """Runs a tool into its log; its exit status or an [ERROR line fails it."""
    started = time.monotonic()
    with open(log, "w") as f:
        done = subprocess.run(command, stdout=f, stderr=subprocess.STDOUT, env=env)
    seconds = time.monotonic() - started
    text = log.read_text()
    errors = [line for line in text.splitlines() if line.startswith(("[ERROR", "Error"))]
    if done.returncode != 0 or errors:
        last = text.strip().splitlines()[-1] if text.strip() else "no output"
        raise BlockError(f"{Path(command[0]).name} stopped (exit {done.returncode}): "
                         f"{'; '.join(errors[:5]) or last}; log {log}")
    return text, seconds


def wire_length(text: str, source: str) -> float:
    """The sum of OpenROAD's table of detailed route wire length by layer."""
    lines = text.splitlines()
    heads = [i for i, line in enumerate(lines) if "Detailed route wire length by layer" in line]
    if len(heads) != 1:
        raise BlockError(f"{source}: {len(heads)} tables of detailed route wire length, expected one")
    start = heads[0] + 3
    if len(lines) < start or not lines[start - 2].startswith("Layer") or not lines[start - 1].startswith("---"):
        raise BlockError(f"{source}: the wire length table has no Layer heading")
    total, rows = 0.0, 0
    for line in lines[start:]:
        if line.startswith("---"):
            break
        m = re.match(r"^(\w+)\s+([\d.]+)um\s+\d+%$", line.strip())
        if not m:
            raise BlockError(f"{source}: cannot read {line.strip()!r} in the wire length table")
        total += float(m.group(2))
        rows += 1
    if not rows:
        raise BlockError(f"{source}: the wire length table is empty")
    return total


def figures(text: str, source: str) -> dict:
    out = {"wire_um": wire_length(text, source)}
    for line in text.splitlines():
        m = _FIGURE.match(line.strip())
        if m:
            out[m.group(1)] = _number(m.group(2), line, source)
    return out


def def_wire_length(text: str, source: str) -> float:
    """Routed wire length from the DEF's NETS segments, as a second count
    beside OpenROAD's table; vias and patches add nothing."""
    units = re.search(r"\bUNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text)
    start, end = text.find("\nNETS "), text.find("\nEND NETS")
    if units is None or start < 0 or end < start:
        raise BlockError(f"{source}: no UNITS or no NETS section")
    total = 0
    for statement in re.split(r"\b(?:ROUTED|NEW)\b", text[start:end])[1:]:
        statement = re.split(r"[;+]|\n\s*- ", statement)[0]
        points = re.findall(r"\(\s*(\S+)\s+(\S+)(?:\s+\S+)?\s*\)", statement)
        x = y = None
        for px, py in points:
            try:
                nx = x if px == "*" else int(px)
                ny = y if py == "*" else int(py)
            except ValueError:
                raise BlockError(f"{source}: cannot read the point ({px} {py})") from None
            if nx is None or ny is None:
                raise BlockError(f"{source}: a segment starts with *")
            if x is not None:
                total += abs(nx - x) + abs(ny - y)
            x, y = nx, ny
    return total / int(units.group(1))


_LISTS = (("unconstrained", re.compile(r"There (?:is|are) (\d+) unconstrained endpoints?\.$")),
          ("unclocked", re.compile(r"There (?:is|are) (\d+) unclocked register/latch pins?\.$")),
          ("unannotated", re.compile(r"^Found (\d+) unannotated drivers?\.$")),
          ("partially unannotated", re.compile(r"^Found (\d+) partially unannotated drivers?\.$")))
_PIN = re.compile(r"^block: pin (\S+) (input|output|internal) (\S+) (\S+)$")


def sta_result(text: str, lark: list, source: str) -> dict:
    """Worst slacks, the lark pins that STA times, and those it leaves
    unconstrained, unclocked or without parasitics."""
    slack, lists, timed = {}, {}, []
    lines = text.splitlines()
    for i, line in enumerate(lines):
        m = _SLACK.match(line.strip())
        if m:
            slack[m.group(1)] = _number(m.group(2), line, source)
        m = _PIN.match(line.strip())
        if m and m.group(3) != "INF":
            _number(m.group(3), line, source)
            timed.append(m.group(1))
        for key, head in _LISTS:
            m = head.search(line.strip())
            if m:
                items = [x.strip() for x in lines[i + 1:i + 1 + int(m.group(1))]]
                if len(items) != int(m.group(1)) or any(not x or " " in x for x in items):
                    raise BlockError(f"{source}: cannot read the {m.group(1)} pins after {line.strip()!r}")
                lists[key] = items
    missing = [k for k in ("max", "min") if k not in slack]
    if missing:
        raise BlockError(f"{source}: no worst slack {' or '.join(missing)}")
    missing = [k for k, _ in _LISTS if k not in lists and k != "unclocked"]
    if missing:
        raise BlockError(f"{source}: no count of {', '.join(missing)} pins")
    prefixes = tuple(f"{instance_name(c)}/" for c in lark)
    return {"setup_ns": slack["max"], "hold_ns": slack["min"], "timed": timed,
            **{k: [p for p in lists.get(k, []) if p.startswith(prefixes)] for k, _ in _LISTS}}


def _number(text: str, line: str, source: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise BlockError(f"{source}: cannot read {line.strip()!r}") from None


def run(config, liberty, limits, clock_row, out: Path, threads: int) -> dict:
    for name in ("openroad", "sta"):
        tool(name)
    cells = describe(config, liberty)
    kit = kit_pins()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    tree = runrecord.tree_now(Path.cwd())
    started = time.monotonic()
    write_inputs(cells, kit, out, clock_period(limits, clock_row))

    env = dict(os.environ, BLOCK_DIR=str(out), KIT_DIR=str(expand(KIT)), LARK_LIB=str(liberty),
               BLOCK_THREADS=str(threads), RCX_RULES=str(expand(RCX_RULES)))
    log, seconds = step(["openroad", "-exit", "-no_init", str(FLOW / "block.tcl")], out / "openroad.log", env)
    result = {"seconds": {"openroad": round(seconds, 1)}, **figures(log, "openroad.log")}
    for key in ("die_x_um", "die_y_um", "core_um2", "cell_um2", "instances", "fillers", "wire_um"):
        if key not in result:
            raise BlockError(f"{out / 'openroad.log'}: no figure {key}")

    routed = out / f"{TOP}_routed.v"
    if not routed.is_file():
        raise BlockError(f"OpenROAD wrote no {routed}")
    check(routed.read_text(), cells, kit, str(routed))

    config_data = tomlfile.load(config, "configuration", BlockError)
    layout = config_data["library"]["layout"]
    lefs = [expand(f"{KIT}/lef/sg13g2_tech.lef"), expand(f"{KIT}/lef/sg13g2_stdcell.lef"), Path("lef/lark_site.lef")]
    command = [sys.executable, str(FLOW / "merge.py"), str(out / f"{TOP}.def"), str(out / f"{TOP}.gds"),
               "--map", str(expand(KIT_MAP)), "--gds", str(expand(KIT_GDS))]
    for c in cells:
        lefs.append(c.lef)
        command += ["--gds", layout.format(cell=c.name)]
    for lef in lefs:
        command += ["--lef", str(lef)]
    _, seconds = step(command, out / "merge.log")
    result["seconds"]["merge"] = round(seconds, 1)

    log, seconds = step(["sta", "-exit", str(FLOW / "sta.tcl")], out / "sta.log", env)
    result["seconds"]["sta"] = round(seconds, 1)
    result["sta"] = sta_result(log, [c.name for c in cells], "sta.log")
    result["seconds"]["block"] = round(time.monotonic() - started, 1)
    result["clock_ns"] = clock_period(limits, clock_row)
    result["clock_row"] = clock_row
    result["tree"] = tree
    result["def_wire_um"] = def_wire_length((out / f"{TOP}.def").read_text(), f"{TOP}.def")
    result["lark_instances"] = len(cells)
    (out / "figures.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


# the report

def _read_json(path: Path, remedy: str) -> dict:
    if not path.is_file():
        raise BlockError(f"{path} is missing: {remedy}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise BlockError(f"{path} cannot be read: {exc}") from None


def routed_verdict(report_path: Path, gds: Path) -> dict:
    """signoff's routed items, from a run that judged this very GDS."""
    report = _read_json(report_path, "run signoff run signoff/lark.toml --only routed")
    routed = report.get("checks", {}).get("routed")
    if routed is None:
        raise BlockError(f"{report_path} has no routed check")
    judged = report.get("inputs", {}).get(str(gds))
    if judged != hashlib.sha256(gds.read_bytes()).hexdigest():
        raise BlockError(f"{report_path} judged another {gds} than the one in build/block")
    items = {i["name"]: i for i in routed["items"]}
    for name in ("lvs", "drc/KLayout"):
        if name not in items:
            raise BlockError(f"{report_path}: the routed check has no item {name}")
    run = ("the whole signoff run" if not report.get("not_run")
           else f"the signoff run of {', '.join(sorted(report.get('checks', {})))} alone")
    return {"status": routed["status"], "seconds": routed["seconds"], "items": items, "run": run}


def report_text(result: dict, routed: dict) -> str:
    tree = result["tree"]
    if not tree.get("commit") or tree.get("changed"):
        raise BlockError("the block's run was not made on a clean tree: "
                         + (tree.get("reason") or ", ".join(tree.get("changed", []))))
    sta = result["sta"]
    die = result["die_x_um"] * result["die_y_um"]
    lvs, drc = routed["items"]["lvs"], routed["items"]["drc/KLayout"]
    none = "none"
    lines = [
        f"# {TOP}, the routed block",
        "",
        f"Written by `python -m lark_prescaler.block report` from the run of `make block` on "
        f"{tree['commit'][:7]} ({tree['started']}, a clean tree) and {routed['run']} "
        f"(signoff/lark.toml) that judged its GDS. The block and its flow are described in "
        f"the design reference, section 7.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| die | {result['die_x_um']:.3f} x {result['die_y_um']:.3f} um, {die:.1f} um2 |",
        f"| core | {result['core_um2']:.1f} um2 |",
        f"| cells | {int(result['instances'])}: {result['lark_instances']} lark slices and "
        f"{int(result['instances']) - result['lark_instances']} kit cells, {result['cell_um2']:.2f} um2 |",
        f"| utilisation | {100 * result['cell_um2'] / result['core_um2']:.1f}% of the core |",
        f"| filler cells | {int(result['fillers'])} |",
        f"| routed wire | {result['wire_um']:.1f} um (OpenROAD's table), "
        f"{result['def_wire_um']:.1f} um (the DEF's segments summed) |",
        f"| DRC of the GDS | {drc['status']}: {drc['text']} |",
        f"| LVS of the GDS against the DEF | {lvs['status']}: {lvs['text']} |",
        f"| routed check | {routed['status']} |",
        f"| clock | {result['clock_ns']:.4f} ns, 1 / the bound of {result['clock_row']} |",
        f"| worst setup slack | {sta['setup_ns']:.4f} ns |",
        f"| worst hold slack | {sta['hold_ns']:.4f} ns |",
        f"| lark pins with a finite slack | {', '.join(sta['timed']) or none} |",
        f"| unconstrained lark pins | {', '.join(sta['unconstrained']) or none} |",
        f"| unclocked lark pins | {', '.join(sta['unclocked']) or none} |",
        f"| lark drivers without parasitics | "
        f"{', '.join(sta['unannotated'] + sta['partially unannotated']) or none} |",
        "",
        "| step | seconds |",
        "|---|---|",
        f"| OpenROAD, floorplan to parasitics | {result['seconds']['openroad']} |",
        f"| GDS merge (KLayout) | {result['seconds']['merge']} |",
        f"| STA (OpenSTA) | {result['seconds']['sta']} |",
        f"| `make block` in all | {result['seconds']['block']} |",
        f"| signoff's routed check | {routed['seconds']} |",
        "",
    ]
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m lark_prescaler.block")
    ap.add_argument("--config", default="signoff/lark.toml")
    ap.add_argument("--liberty", default="lib/lark_tt.lib")
    ap.add_argument("--out", default="build/block")
    sub = ap.add_subparsers(dest="command", required=True)
    r = sub.add_parser("run", help="the whole flow into one folder")
    r.add_argument("--limits", default="signoff/lark.limits.toml")
    r.add_argument("--clock-row", default="div2_fmax_tt")
    r.add_argument("--threads", type=int, default=3)
    p = sub.add_parser("report", help="reports/block.md from the last run and signoff's routed check")
    p.add_argument("--signoff", default="build/signoff/lark/report.json")
    p.add_argument("--report", default="reports/block.md")
    args = ap.parse_args(argv)
    try:
        if args.command == "run":
            result = run(args.config, args.liberty, args.limits, args.clock_row, Path(args.out), args.threads)
            sta = result["sta"]
            print(f"{TOP}: {int(result['instances'])} cells, {result['wire_um']:.1f} um of wire, "
                  f"worst slack {sta['setup_ns']} ns setup, {sta['hold_ns']} ns hold, "
                  f"{result['seconds']['block']} s")
            for key in ("unconstrained", "unclocked", "unannotated", "partially unannotated"):
                if sta.get(key):
                    print(f"{TOP}: {key} lark pins: {', '.join(sta[key])}")
        else:
            result = _read_json(Path(args.out) / "figures.json", "run make block")
            routed = routed_verdict(Path(args.signoff), Path(args.out) / f"{TOP}.gds")
            Path(args.report).write_text(report_text(result, routed))
            print(f"wrote {args.report}")
    except (BlockError, libread.LibertyError) as exc:
        print(f"block: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
