"""One evaluation of the sizing loop, in its own run folder.

The run folder is a small project root: the candidate's sizing file, GDS,
CDL and LEF, a copy of the limits file and a configuration of its own under
signoff/, so that `signoff run` and `signoff extract` write only inside it.
"""
import contextlib
import json
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..benches import divider as bench
from ..benches.spice import ROOT, BenchError, corner, corner_header
from . import variables
from .objective import CORNERS

STEPS = ("generate", "drc_lvs", "extract", "bench")
MARGIN_STEP = "margin"
ECYC_CORNER = "tt"
KPEX = ROOT / ".venv" / "bin" / "kpex"
# capacitance only (CC), as signoff's pex of these cells
KPEX_ARGS = ("--pdk", "ihp-sg13g2", "--2.5D", "--mode", "CC", "--threads", "1")
SIGNOFF_MINUTES = 10
KPEX_MINUTES = 10


class EvaluationError(RuntimeError):
    pass


@dataclass
class Outcome:
    figures: dict = field(default_factory=dict)
    reasons: list = field(default_factory=list)
    times: dict = field(default_factory=dict)
    drc_lvs: str = ""
    per_tag: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)     # corner -> the margin bench's figures
    failed: bool = False            # no figure: a step stopped with an error

    def stop(self, why: str) -> "Outcome":
        self.failed = True
        self.reasons.append(why)
        self.figures = {}
        return self


def steps(margins=()) -> tuple:
    """The evaluation's steps: the margin benches follow the divider bench where a cell has margin bounds."""
    return STEPS + ((MARGIN_STEP,) if margins else ())


def tags(modes) -> list:
    """(tag, corner, mode) of each bench run: every corner, every mode."""
    if not modes:
        return [(c, c, None) for c in CORNERS]
    return [(f"{c}_mc{m}", c, m) for c in CORNERS for m in modes]


# the steps

def generate(cell_name: str, sizing: dict, folder: Path) -> dict:
    """Sizing file, GDS, CDL and LEF of the candidate, by the generator of `make`,
    and the same views of each sub-cell from its own sizing file: {cell: Circuit}."""
    from .. import cdl, lef, sizingfile
    from ..cells import get, with_children
    from ..layoutgen import generate as draw
    cell = get(cell_name)
    path = folder / "sizing.toml"
    variables.write(sizing, path)
    s = sizingfile.load(path, cell)
    circuits = {cell_name: with_children(cell_name, cell.circuit(s), ROOT)}
    circuits.update(circuits[cell_name].children)
    for name, circuit in circuits.items():
        gds = folder / f"{name}.gds"
        draw(circuit).write(str(gds))
        cdl.write(get(name), circuit, folder / f"{name}.cdl")
        lef.write(gds, name, folder / f"{name}.lef")
    return circuits


def configuration(cells, name: str, folder: Path) -> Path:
    """signoff/NAME.toml in the run folder: the limits file and these cells."""
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    (folder / "lef").mkdir(exist_ok=True)
    shutil.copy(ROOT / "signoff" / "lark.limits.toml", folder / "signoff" / "lark.limits.toml")
    shutil.copy(ROOT / "lef" / "lark_site.lef", folder / "lef" / "lark_site.lef")
    conf = folder / "signoff" / f"{name}.toml"
    conf.write_text(
        'include = "signoff/lark.limits.toml"\n'
        f'name = "{name}"\n\n'
        "[library]\n"
        f"cells = {json.dumps(list(cells))}\n"
        'layout = "{cell}.gds"\n'
        'schematic = "{cell}.cdl"\n'
        'lef = ["{cell}.lef", "lef/lark_site.lef"]\n'
        'joined = ["VSS"]\n')
    return conf


def drc_lvs(cells, name: str, folder: Path) -> tuple:
    """(status, area um2 of the first cell, reasons) from report.json of `signoff run --only drc,lvs`."""
    cell_name = cells[0]
    conf = configuration(cells, name, folder)
    report = folder / "build" / "signoff" / name / "report.json"
    try:
        p = subprocess.run(["signoff", "run", str(conf.relative_to(folder)), "--only", "drc,lvs"],
                           cwd=folder, capture_output=True, text=True, timeout=SIGNOFF_MINUTES * 60)
    except FileNotFoundError:
        raise EvaluationError("signoff is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise EvaluationError(f"signoff run took over {SIGNOFF_MINUTES} minutes") from None
    (folder / "signoff.log").write_text(p.stdout + p.stderr)
    if not report.is_file():
        raise EvaluationError(f"signoff run wrote no report.json (exit {p.returncode})")
    try:
        r = json.loads(report.read_text())
        checks = r["checks"]
    except (ValueError, KeyError) as exc:
        raise EvaluationError(f"report.json of {name} is not signoff's report: {exc}") from None
    reasons = []
    for check in ("drc", "lvs"):
        c = checks.get(check)
        if c is None:
            raise EvaluationError(f"report.json of {name} has no {check} check")
        for item in c.get("items", []):
            if item.get("status") != "pass":
                reasons.append(f"{check} {item.get('name')}: {item.get('status')}: {item.get('text')}")
        if c.get("status") != "pass" and not reasons:
            reasons.append(f"{check}: {c.get('status')}")
    if reasons:
        return "fail", None, reasons
    area = r.get("figures", {}).get(f"{cell_name}.area_um2")
    if not isinstance(area, (int, float)):
        raise EvaluationError(f"report.json of {name} has no figure {cell_name}.area_um2")
    return "pass", float(area), []


def _xref(lvsdb: Path, cell_name: str) -> dict:
    """{layout net: schematic net} of the one circuit pair; every net must match."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    x = lvs.xref()
    pairs = [cp for cp in x.each_circuit_pair()
             if cp.first() and cp.first().name.lower() == cell_name.lower()]
    if len(pairs) != 1:
        raise EvaluationError(f"klayout-pex LVS database holds no circuit pair {cell_name}")
    names = {}
    for np_ in x.each_net_pair(pairs[0]):
        a, b = np_.first(), np_.second()
        if a is None or b is None or np_.status() != kdb.NetlistCrossReference.Match:
            raise EvaluationError(f"klayout-pex LVS: net {a.expanded_name() if a else None} against "
                                  f"{b.expanded_name() if b else None} does not match")
        names[a.expanded_name()] = b.name.lower()
    return names


def flatten(cell_name: str, circuit, folder: Path) -> tuple:
    """(GDS, CDL) of the cell with its sub-cells dissolved, each sub-cell's inner
    net named INSTANCE_NET, as `signoff extract` names them."""
    import klayout.db as kdb
    from ..cdl import BULK, MODEL, _um
    from ..cells import get
    cell = get(cell_name)
    ly = kdb.Layout()
    ly.read(str(folder / f"{cell_name}.gds"))
    top = ly.cell(cell_name)
    top.flatten(-1, True)
    # a sub-cell's pin labels would make its pins ports of the flat cell
    for layer in ly.layer_indexes():
        inner = [s for s in top.shapes(layer).each(kdb.Shapes.STexts) if s.text_string not in cell.PORTS]
        for s in inner:
            top.shapes(layer).erase(s)
    gds = folder / f"{cell_name}.flat.gds"
    ly.write(str(gds))
    lines = [f".SUBCKT {cell_name} {' '.join(cell.PORTS)}"]

    def devices(c, prefix, net):
        for name, dv in c.devices.items():
            lines.append(f"{'M' + prefix if prefix else ''}{name} {net(dv.d)} {net(dv.g)} {net(dv.s)} {BULK[dv.kind]} "
                         f"{MODEL[dv.kind]} m=1 w={_um(dv.w)} l={_um(dv.l)} ng=1")
        for inst, (sub, conns) in c.subcells.items():
            devices(c.children[sub], f"{prefix}{inst}_",
                    lambda n, inst=inst, conns=conns: net(conns[n]) if n in conns else f"{prefix}{inst}_{n}")

    devices(circuit, "", lambda n: n)
    cdl = folder / f"{cell_name}.flat.cdl"
    cdl.write_text("\n".join(lines + [".ENDS", ""]))
    return gds, cdl


def kpex(cell_name: str, folder: Path, circuit=None) -> Path:
    """klayout-pex 2.5D netlist with the schematic's net names: folder/CELL.kpex.spice.
    A cell with sub-cells is extracted flat, since klayout-pex leaves the
    sub-cell's pins as extra ports of the top cell."""
    out = folder / "kpex" / cell_name
    raw = folder / f"{cell_name}.kpex.raw.spice"
    gds, cdl = folder / f"{cell_name}.gds", folder / f"{cell_name}.cdl"
    if circuit is not None and circuit.subcells:
        gds, cdl = flatten(cell_name, circuit, folder)
    cmd = [str(KPEX), "extract", *KPEX_ARGS, "--gds", str(gds),
           "--schematic", str(cdl), "--cell", cell_name,
           "--out-dir", str(out), "--out-netlist", str(raw)]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=KPEX_MINUTES * 60)
    except FileNotFoundError:
        raise EvaluationError(f"klayout-pex is missing ({KPEX.relative_to(ROOT)}): run `make setup`") from None
    except subprocess.TimeoutExpired:
        raise EvaluationError(f"klayout-pex took over {KPEX_MINUTES} minutes") from None
    (folder / f"{cell_name}.kpex.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not raw.is_file():
        raise EvaluationError(f"klayout-pex exit {p.returncode}, netlist {'written' if raw.is_file() else 'missing'}")
    dbs = list(out.glob(f"*/{cell_name}.lvsdb.gz"))
    if len(dbs) != 1:
        raise EvaluationError(f"klayout-pex left {len(dbs)} LVS databases, not one")
    names = _xref(dbs[0], cell_name)
    text = raw.read_text()
    if f".SUBCKT {cell_name}" not in text or ".ENDS" not in text:
        raise EvaluationError("klayout-pex netlist holds no complete subcircuit")

    def rename(m):
        net = m.group(0).replace("\\", "")
        if net not in names:
            raise EvaluationError(f"klayout-pex netlist net {net} is not in its LVS cross-reference")
        return names[net]

    text = re.sub(r"\\\$\d+", rename, text)
    # device names X$1: ngspice reads no '$' in an instance name
    text = re.sub(r"^X\$(\d+)", r"Xk\1", text, flags=re.M)
    net = folder / f"{cell_name}.kpex.spice"
    net.write_text(text)
    return net


def _one_bench(cell_name, tag, corner_name, mode, netlist, folder, jobs, around, powerup) -> dict:
    div = bench.divider(cell_name)
    c = corner(corner_name)
    where = bench.Where(c.name, c.vdd, tuple(corner_header(c)), Path(netlist), folder / tag)
    s = bench.make_setup(div, where)
    if where.folder.exists():
        shutil.rmtree(where.folder)
    where.folder.mkdir(parents=True)
    parts = ("fmax", "powerup") if powerup else ("fmax",)
    b = bench.Bench(s, mode, where.folder, jobs, parts, around=around)
    b.all()
    if b.errors:
        raise BenchError("; ".join(b.errors))
    return dict(b.figures)


def benches(cell_name: str, modes, netlist: Path, folder: Path, jobs: int, around: dict, at_once=2) -> tuple:
    """({tag: figures}, [errors]) of every corner and mode, at_once runs at a time."""
    runs = tags(modes)
    last_mode = modes[-1] if modes else None
    with open(folder / "bench.log", "w") as logf, contextlib.redirect_stderr(logf), \
            ThreadPoolExecutor(max_workers=at_once) as pool:
        futs = {tag: pool.submit(_one_bench, cell_name, tag, c, m, netlist, folder / "bench", jobs,
                                 around.get(tag), m == last_mode)
                for tag, c, m in runs}
        return gathered(futs, "bench")


def gathered(futs: dict, kind: str) -> tuple:
    """({key: result}, [errors]) of a pool's runs."""
    out, errors = {}, []
    for key, fut in futs.items():
        try:
            out[key] = fut.result()
        except Exception as exc:            # any crash of a run is an error, never a figure
            errors.append(f"{kind} {key}: {type(exc).__name__}: {exc}")
    return out, errors


def _one_margin(cell_name, corner_name, netlists, folder) -> dict:
    from ..benches import margin
    from ..benches.fmin import WINDOW_LIMITS
    from ..benches.pulsed_cells import pulsed
    cell = pulsed(cell_name)
    c = corner(corner_name, WINDOW_LIMITS)
    s = margin.make_setup(cell, corner_header(c), c.vdd, (netlists[cell.cell], netlists[cell.core]),
                          folder / f"{cell.cell}.cdl", folder / f"{cell.core}.cdl")
    sub = folder / "margin" / corner_name
    sub.mkdir(parents=True)
    return margin.bench(s, sub, "bisect")


def margin_at_once(at_once: int, jobs: int) -> int:
    return min(len(CORNERS), at_once * jobs)


def margin_benches(cell_name: str, netlists: dict, folder: Path, at_once=2) -> tuple:
    """({corner: the margin bench's output}, [errors]): both window edges
    bisected at each corner on the extracted divider and core."""
    with open(folder / "margin.log", "w") as logf, contextlib.redirect_stderr(logf), \
            ThreadPoolExecutor(max_workers=at_once) as pool:
        futs = {c: pool.submit(_one_margin, cell_name, c, netlists, folder) for c in CORNERS}
        return gathered(futs, "margin")


MARGIN_FIGURES = ("skew", "w_min", "w_race", "m_low", "m_high")
EDGE_FIGURES = ("w_pulse", "lead", "trail")


def margin_figures(per_corner: dict, names) -> tuple:
    """({NAME_CORNER: value}, {corner: widths, skews and margins}) from the
    margin bench's bisections.  A pulse that never crosses vdd/2 gives m_low 0
    and no other figure, which the bounds judge."""
    f, kept = {}, {}
    for c in CORNERS:
        m = per_corner[c]
        e = m.get("edges")
        if e is not None:
            missing = [n for n in (*names, *MARGIN_FIGURES) if n not in m] + [n for n in EDGE_FIGURES if n not in e]
            if missing:
                raise BenchError(f"margin {c} printed no {', '.join(missing)}")
        kept[c] = {n: m.get(n) for n in MARGIN_FIGURES}
        kept[c].update({n: (e or {}).get(n) for n in EDGE_FIGURES})
        for n in names:
            f[f"{n}_{c}"] = m.get(n)
    return f, kept


def figures(per_tag: dict, modes) -> dict:
    """The loop's figures from the runs: worst f_max a corner, worst E_cyc, and verdicts."""
    f = {}
    for tag, c, m in tags(modes):
        g = per_tag[tag]
        if "fmax_ghz" not in g:
            raise BenchError(f"bench {tag} printed no f_max")
        if m is not None:
            f[f"fmax_{tag}_ghz"] = g["fmax_ghz"]
    for c in CORNERS:
        f[f"fmax_{c}_ghz"] = min(per_tag[t]["fmax_ghz"] for t, cc, _ in tags(modes) if cc == c)
    e = [per_tag[t].get("ecyc_total_2g_fj") for t, cc, _ in tags(modes) if cc == ECYC_CORNER]
    f["ecyc_2g_fj"] = None if None in e else max(e)
    f["function"] = min(per_tag[t].get("function", 0) for t, _, _ in tags(modes))
    pu = [per_tag[t]["powerup"] for t in per_tag if "powerup" in per_tag[t]]
    if len(pu) != len(CORNERS):
        raise BenchError(f"power-up figures from {len(pu)} runs, not one a corner")
    f["powerup"] = min(pu)
    return f


# the evaluation

def evaluate(cell_name: str, sizing: dict, folder: Path, name: str, modes=(), jobs=2,
             around=None, extractor="kpex", at_once=2, margins=()) -> Outcome:
    """Generate, drc and lvs, extract, benches: an Outcome with figures or with
    the reason there are none.  extractor "signoff" takes `signoff extract`'s
    netlist in place of klayout-pex's (the final re-measure).  margins names
    the margin bench's figures to take at each corner, after the divider bench."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)               # one run folder an evaluation
    folder.mkdir(parents=True)
    o = Outcome()
    step = "generate"
    t = time.monotonic()

    def lap(s):
        nonlocal step, t
        now = time.monotonic()
        o.times[step] = now - t
        step, t = s, now

    try:
        circuits = generate(cell_name, sizing, folder)
        lap("drc_lvs")
        o.drc_lvs, area, reasons = drc_lvs(list(circuits), name, folder)
        if reasons:
            lap("extract")
            return o.stop("; ".join(reasons))
        o.figures["area_um2"] = area
        lap("extract")
        if extractor == "kpex":
            netlists = {c: kpex(c, folder, circuit) for c, circuit in circuits.items()}
        else:
            netlists = signoff_extract(list(circuits), name, folder)
        lap("bench")
        per_tag, errors = benches(cell_name, modes, netlists[cell_name], folder, jobs, around or {}, at_once)
        if errors:
            lap("done")
            return o.stop("; ".join(errors))
        o.figures.update(figures(per_tag, modes))
        o.per_tag = per_tag
        if margins:
            lap(MARGIN_STEP)
            # as many runs at once as a bench step, each margin bench being one ngspice run at a time
            per_corner, errors = margin_benches(cell_name, netlists, folder, margin_at_once(at_once, jobs))
            if errors:
                lap("done")
                return o.stop("; ".join(errors))
            found, o.margins = margin_figures(per_corner, margins)
            o.figures.update(found)
        lap("done")
    except Exception as exc:                # a crash of any step is an infeasible point, never a figure
        failed = step
        lap("done")
        return o.stop(f"{failed}: {type(exc).__name__}: {str(exc) or 'no message'}")
    return o


def signoff_extract(cells, name: str, folder: Path) -> dict:
    """{cell: the netlist that `signoff extract` writes} of the candidate, in the run folder."""
    conf = folder / "signoff" / f"{name}.toml"
    try:
        p = subprocess.run(["signoff", "extract", str(conf.relative_to(folder))], cwd=folder,
                           capture_output=True, text=True, timeout=SIGNOFF_MINUTES * 60)
    except FileNotFoundError:
        raise EvaluationError("signoff is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise EvaluationError(f"signoff extract took over {SIGNOFF_MINUTES} minutes") from None
    (folder / "extract.log").write_text(p.stdout + p.stderr)
    nets = {c: folder / "build" / "extracted" / f"{c}.spice" for c in cells}
    missing = [c for c, net in nets.items() if not net.is_file()]
    if p.returncode != 0 or missing:
        raise EvaluationError(f"signoff extract exit {p.returncode}, netlist of {', '.join(missing) or 'every cell'} "
                              f"{'missing' if missing else 'written'}")
    return nets

