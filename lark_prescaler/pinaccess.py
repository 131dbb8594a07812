"""OpenROAD's pin access on the cells of the library: `python -m lark_prescaler.pinaccess`."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from . import template as tp

PLATFORM = "platforms/ihp-sg13g2"
ORIENTATIONS = (("unflipped", "R0"), ("flipped", "MX"))
THREADS = 2
TIMEOUT = 900           # s; the four cells took 27 s on 2 threads

NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.$")
# the tech LEF's LEF58 enclosures that the detailed router skips, and the
# cells' missing Liberty: every other warning (an undefined layer in a LEF
# among them) stops the run
KNOWN_WARNINGS = ("DRT-0349", "ORD-2011")
WARNING = re.compile(r"\[WARNING (\S+)\]")
STAT = re.compile(r"#(stdCellPinNoAp|stdCellPinCnt)\s*=\s*(\d+)$")


class PinAccessError(RuntimeError):
    pass


def platform() -> dict:
    """Technology LEF and track script of the flow's ihp-sg13g2 platform."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise PinAccessError("FLOW_HOME is not set: no ihp-sg13g2 platform for the technology LEF")
    root = Path(home) / PLATFORM
    files = {"tech": root / "lef" / "sg13g2_tech.lef", "tracks": root / "make_tracks.tcl"}
    for path in files.values():
        if not path.is_file():
            raise PinAccessError(f"{path} is missing")
    return files


def read_macro(lef: Path) -> dict:
    """Name, width (um) and signal pins of the one MACRO of a cell's LEF."""
    if not lef.is_file():
        raise PinAccessError(f"{lef}: no such LEF")
    text = lef.read_text()
    macros = re.findall(r"^MACRO (\S+)$", text, re.M)
    if len(macros) != 1:
        raise PinAccessError(f"{lef}: {len(macros)} MACROs, not one")
    size = re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;$", text, re.M)
    pins = re.findall(r"^\s*PIN (\S+)\n(?:(?!\s*END ).*\n)*?\s*USE SIGNAL ;$", text, re.M)
    if size is None or not pins:
        raise PinAccessError(f"{lef}: no SIZE or no signal PIN in MACRO {macros[0]}")
    return {"name": macros[0], "width": float(size.group(1)), "pins": pins}


def design(macros: list) -> tuple:
    """Verilog netlist and placement commands: each cell unflipped and flipped,
    on a row pair of its own at x = 0."""
    lines, place = ["module pin_access ();"], []
    placed = [(m, word, orient) for m in macros for word, orient in ORIENTATIONS]
    for k, (m, word, orient) in enumerate(placed):
        inst = f"{m['name']}_{word}"
        nets = [f"{inst}_{p}" for p in m["pins"]]
        lines.append(f"  wire {', '.join(nets)};")
        conns = ", ".join(f".{p}({n})" for p, n in zip(m["pins"], nets))
        lines.append(f"  {m['name']} {inst} ({conns});")
        place.append(f"place_inst -name {inst} -location {{0 {k * tp.HEIGHT:.2f}}} "
                     f"-orientation {orient} -status FIRM")
    lines.append("endmodule")
    width = tp.SITE_W * math.ceil(max(m["width"] for m in macros) / tp.SITE_W - 1e-9)
    height = tp.HEIGHT * len(macros) * len(ORIENTATIONS)
    return "\n".join(lines) + "\n", place, (width, height)


def script(lefs: list, site_lef: Path, files: dict, place: list, die: tuple) -> str:
    width, height = die
    reads = [files["tech"], site_lef] + lefs
    return "\n".join(
        [f"read_lef {{{p}}}" for p in reads]
        + ["read_verilog pin_access.v",
           "link_design pin_access",
           f"initialize_floorplan -die_area {{0 0 {width:.2f} {height:.2f}}} "
           f"-core_area {{0 0 {width:.2f} {height:.2f}}} -site lark_dsite",
           f"source {{{files['tracks']}}}"]
        + place
        + [f"set_thread_count {THREADS}",
           "set_routing_layers -signal Metal2-Metal5",
           "pin_access",
           ""])


def parse(log: str, returncode: int, instances: dict, pin_count: int) -> set:
    """(cell, pin) of every pin with no access point.  `instances` maps each
    instance name to its cell; `pin_count` is the number of signal pins placed."""
    lines = [l.strip() for l in log.splitlines()]
    misses, stats = set(), {}
    for line in lines:
        hit = NO_ACCESS.match(line)
        if hit:
            inst, pin, cell = hit.groups()
            if instances.get(inst) != cell:
                raise PinAccessError(f"the log names an instance that was not placed: {line}")
            misses.add((cell, pin))
            continue
        warning = WARNING.match(line)
        if warning and warning.group(1) not in KNOWN_WARNINGS:
            raise PinAccessError(f"OpenROAD warned: {line}")
        stat = STAT.match(line)
        if stat:
            stats[stat.group(1)] = int(stat.group(2))
        elif line.startswith("[ERROR") or (line.startswith("Error:") and "DRT-0073" not in line):
            raise PinAccessError(f"OpenROAD failed: {line}")
    if "[INFO DRT-0165] Start pin access." not in lines:
        raise PinAccessError("the log has no start of pin access")
    if misses:
        if returncode == 0 or not any(l.startswith("Error:") and "DRT-0073" in l for l in lines):
            raise PinAccessError(f"pins without access point, yet pin access did not stop (exit {returncode})")
        return misses
    if returncode != 0:
        raise PinAccessError(f"OpenROAD exited with {returncode} and named no pin")
    if "[INFO DRT-0166] Complete pin access." not in lines:
        raise PinAccessError("the log has no end of pin access")
    if stats.get("stdCellPinNoAp") != 0 or stats.get("stdCellPinCnt") != pin_count:
        raise PinAccessError(f"pin access counted {stats}, where {pin_count} signal pins with "
                             "access points were placed")
    return misses


def run(lefs: list, site_lef: Path, workdir: Path) -> set:
    """(cell, pin) of every signal pin of the cells of `lefs` with no access
    point, with the ihp-sg13g2 platform's technology LEF and tracks.  A run
    that cannot be read raises PinAccessError.  `workdir` is the run's own
    folder, which must be empty."""
    openroad = shutil.which("openroad")
    if not openroad:
        raise PinAccessError("openroad is not on the PATH")
    files = platform()
    if not Path(site_lef).is_file():
        raise PinAccessError(f"{site_lef}: no such LEF")
    macros = [read_macro(Path(p)) for p in lefs]
    verilog, place, die = design(macros)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if any(workdir.iterdir()):
        raise PinAccessError(f"{workdir} is not empty: one run a folder")
    (workdir / "pin_access.v").write_text(verilog)
    lefs = [Path(p).resolve() for p in lefs]
    (workdir / "pin_access.tcl").write_text(script(lefs, Path(site_lef).resolve(), files, place, die))
    try:
        r = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", "pin_access.tcl"],
                           cwd=workdir, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as exc:
        raise PinAccessError(f"openroad ran past {TIMEOUT} s") from exc
    (workdir / "pin_access.log").write_text(r.stdout + r.stderr)
    instances = {f"{m['name']}_{word}": m["name"] for m in macros for word, _ in ORIENTATIONS}
    pins = sum(len(m["pins"]) for m in macros) * len(ORIENTATIONS)
    return parse(r.stdout + r.stderr, r.returncode, instances, pins)


def library(root: Path = Path(".")) -> tuple:
    """Cell LEFs and the site LEF that signoff/lark.toml names."""
    lib = tomllib.loads((root / "signoff" / "lark.toml").read_text())["library"]
    cell_lef, site_lef = lib["lef"]
    return [root / cell_lef.format(cell=c) for c in lib["cells"]], root / site_lef


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="OpenROAD's pin access on every cell of signoff/lark.toml")
    ap.add_argument("--out", default="build/pin_access", help="run folder, emptied first")
    args = ap.parse_args(argv)
    out = Path(args.out)
    shutil.rmtree(out, ignore_errors=True)
    try:
        misses = run(*library(), out)
    except PinAccessError as exc:
        print(f"pin access: {exc}", file=sys.stderr)
        return 2
    for cell, pin in sorted(misses):
        print(f"no access point: {cell}/{pin}")
    print(f"pin access: {len(misses)} pins without access point (log in {out / 'pin_access.log'})")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
