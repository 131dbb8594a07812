"""A divider's function model under Icarus: its output after each clock edge.

The test bench is written into the run folder: `cycles` rising edges, MC set
before each edge as the ngspice run sets it (at the fall before the edge), the
model's state set after time 0 where a power-up state asks for it, and Q
printed before the first edge and after each edge.
"""
import re
import shutil
import subprocess
from pathlib import Path

from .divider_cells import Model
from .spice import ROOT, BenchError, shown

TB = "tb.v"
HALF_NS = 10            # half period: longer than any model delay


def bench_text(model: Model, cycles: int, mc: tuple | None, init: str) -> str:
    ports = [f".{model.clock}(ck)", f".{model.out}(q)"]
    if model.mode:
        ports.append(f".{model.mode}(mc)")
    seq = "".join(str(b) for b in reversed(mc)) if mc else "0" * cycles   # bit k = edge k
    return "\n".join([
        "`timescale 1ns/1ps",
        "module lark_divider_tb;",
        "    reg ck = 1'b0;",
        f"    reg mc = 1'b{mc[0] if mc else 0};",
        f"    reg [{cycles - 1}:0] mcseq = {cycles}'b{seq};",
        "    wire q;",
        "    integer k;",
        f"    {model.module} dut ({', '.join(ports)});",
        "    initial begin",
        "        #1;",
        f"        {init}",
        f"        #{HALF_NS} $display(\"q -1 %b\", q);",
        f"        for (k = 0; k < {cycles}; k = k + 1) begin",
        "            mc = mcseq[k];",
        f"            #{HALF_NS} ck = 1'b1;",
        f"            #{HALF_NS} $display(\"q %0d %b\", k, q);",
        "            ck = 1'b0;",
        "        end",
        "        $finish;",
        "    end",
        "endmodule",
        ""])


def run_model(model: Model, cycles: int, mc: tuple | None, state: str | None, folder) -> list:
    """[Q before any edge, Q after edge 0, ..., after edge cycles-1] as 0/1."""
    folder = Path(folder)
    src = ROOT / model.path
    if not src.is_file():
        raise BenchError(f"function model {model.path} is missing")
    if mc is not None and (len(mc) != cycles or set(mc) - {0, 1}):
        raise BenchError(f"model run: MC needs one level 0 or 1 for each of {cycles} edges")
    if state is not None and state not in model.init:
        raise BenchError(f"model {model.module} has no way to start from state {state!r}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH: the function model cannot run")
    folder.mkdir(parents=True, exist_ok=True)
    if any(folder.iterdir()):
        raise BenchError(f"model run folder {shown(folder)} is not empty: one folder a run")
    (folder / TB).write_text(bench_text(model, cycles, mc, model.init.get(state, "") if state else ""))
    comp = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", TB, str(src)],
                          cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.out").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise BenchError(f"iverilog failed on {model.path}: {(comp.stderr or comp.stdout).strip()[:300]}")
    sim = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.out").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"vvp failed on {model.path}: {(sim.stderr or sim.stdout).strip()[:300]}")
    rows = re.findall(r"(?m)^q (-?\d+) (\S+)$", sim.stdout)
    if [int(k) for k, _ in rows] != list(range(-1, cycles)):
        raise BenchError(f"model run printed {len(rows)} of {cycles + 1} output lines")
    bad = [(k, v) for k, v in rows if v not in ("0", "1")]
    if bad:
        raise BenchError(f"model output is {bad[0][1]} after edge {bad[0][0]}: not 0 or 1")
    return [int(v) for _, v in rows]
