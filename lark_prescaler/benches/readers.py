"""Which stages of a clocked CMOS cell read a net in a clock phase, from the
transistors of its netlist (the design reference, section 5, f_min bench).
Only the clock's level is known; every other gate may be on.
"""
import itertools
from dataclasses import dataclass
from pathlib import Path

from .spice import BenchError, _lines

MAX_INPUTS = 12         # a stage with more inputs is not searched: its net counts as read


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str           # "n" or "p"
    drain: str
    gate: str
    source: str


def transistors(path, cell: str) -> tuple:
    """The MOS transistors of `cell`'s .subckt in a netlist, net names lower case.

    Only transistors and capacitors may stand in it: a resistor or a
    sub-circuit would hide which nets a channel joins, so it is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"netlist {path} is missing")
    lines = _lines(path.read_text())
    start = next((i for i, l in enumerate(lines) if l.split()[0].lower() == ".subckt"
                  and len(l.split()) > 1 and l.split()[1].lower() == cell.lower()), None)
    if start is None:
        raise BenchError(f"{path.name} has no .subckt {cell}")
    out = []
    for line in lines[start + 1:]:
        words = [w for w in line.split() if "=" not in w]
        head = words[0].lower()
        if head == ".ends":
            break
        if head[0] == "c":
            continue
        if head[0] not in "xm" or len(words) != 6:
            raise BenchError(f"{path.name}: {cell}: {line[:60]!r} is no transistor or capacitor")
        model = words[5].lower()
        kind = "n" if "nmos" in model else "p" if "pmos" in model else None
        if kind is None:
            raise BenchError(f"{path.name}: {cell}: device {words[0]} of model {words[5]} is no MOS transistor")
        d, g, s, _ = (w.lower() for w in words[1:5])
        out.append(Transistor(words[0], kind, d, g, s))
    else:
        raise BenchError(f"{path.name}: .subckt {cell} has no .ends")
    if not out:
        raise BenchError(f"{path.name}: {cell} holds no transistor")
    return tuple(out)


class Stages:
    """The channel graph of one cell: rails, ports, outputs and stack nets."""

    def __init__(self, devices, ports, rails, clock: str):
        self.devices = tuple(devices)
        self.rails = {"n": rails[1].lower(), "p": rails[0].lower()}
        self.ports = frozenset(p.lower() for p in ports)
        self.clock = clock.lower()
        gates = {t.gate for t in self.devices}
        # a stack net joins channels only: no gate, no port, no rail
        self.outputs = (gates | self.ports) - set(self.rails.values())

    def _off(self, t: Transistor, ck: int) -> bool:
        return t.gate == self.clock and ck == (0 if t.kind == "n" else 1)

    def _ends(self, net: str, ck: int, skip: Transistor) -> set:
        """Rails and outputs joined to `net` through stack nets, past transistors on at ck."""
        if net in self.rails.values() or net in self.outputs:
            return {net}
        seen, todo, ends = {net}, [net], set()
        while todo:
            here = todo.pop()
            for t in self.devices:
                if t is skip or self._off(t, ck) or here not in (t.drain, t.source):
                    continue
                there = t.source if here == t.drain else t.drain
                if there in self.rails.values() or there in self.outputs:
                    ends.add(there)
                elif there not in seen:
                    seen.add(there)
                    todo.append(there)
        return ends

    def targets(self, net: str, ck: int) -> set:
        """(output, level) pairs that a transistor gated by `net` can pull at clock level ck;
        level None where the transistor reaches no rail of its own kind."""
        out = set()
        rails = set(self.rails.values())
        for t in self.devices:
            if t.gate != net or self._off(t, ck):
                continue
            rail, level = self.rails[t.kind], 0 if t.kind == "n" else 1
            a, b = self._ends(t.drain, ck, t), self._ends(t.source, ck, t)
            for near, far in ((a, b), (b, a)):
                if rail in near:
                    out |= {(m, level) for m in far - rails}
            if rail in a or rail in b:
                continue
            if a and b:
                out |= {(m, None) for m in (a | b) - rails}
            else:
                # a dead-end stack only shares charge, which a driven output does not feel
                out |= {(m, None) for m in (a | b) - rails if not self.driven(m, ck)}
        return out

    def stage(self, net: str) -> list:
        """The transistors whose channels reach `net` through stack nets."""
        seen, todo, found = {net}, [net], []
        while todo:
            here = todo.pop()
            for t in self.devices:
                if t in found or here not in (t.drain, t.source):
                    continue
                found.append(t)
                for there in (t.drain, t.source):
                    if there not in seen and there not in self.outputs and there not in self.rails.values():
                        seen.add(there)
                        todo.append(there)
        return found

    def driven(self, net: str, ck: int) -> bool:
        """True where `net` reaches a rail at clock level ck for every level of its stage's other inputs."""
        stage = self.stage(net)
        inputs = sorted({t.gate for t in stage} - {self.clock})
        if not stage or len(inputs) > MAX_INPUTS:
            return False
        for levels in itertools.product((0, 1), repeat=len(inputs)):
            level = dict(zip(inputs, levels))
            on = [t for t in stage if (ck if t.gate == self.clock else level[t.gate]) == (1 if t.kind == "n" else 0)]
            seen, todo, reached = {net}, [net], False
            while todo and not reached:
                here = todo.pop()
                for t in on:
                    if here not in (t.drain, t.source):
                        continue
                    there = t.source if here == t.drain else t.drain
                    if there in self.rails.values():
                        reached = True
                        break
                    if there not in seen and there not in self.outputs:
                        seen.add(there)
                        todo.append(there)
            if not reached:
                return False
        return True

    def watched(self, net: str) -> set:
        """Every output whose level can decide whether `net` is read, in either phase."""
        return {m for ck in (0, 1) for m, _ in self.targets(net, ck)}

    def unread(self, net: str, ck: int, levels: dict):
        """None where `net` is read in the phase at clock level ck, else the outputs whose
        levels leave it unread.  A net is read where a transistor it gates can pull an
        output off its level (levels: net -> 0, 1 or None for undecided) at this
        phase's clock level or the next one's, whose transistors see the net at the
        edge, or where its own stage does not drive it in the next phase."""
        net = net.lower()
        if net in self.ports:
            return None
        watch = set()
        for level_ck in (ck, 1 - ck):
            for m, pull in self.targets(net, level_ck):
                if pull is None or levels.get(m) is None or levels[m] != pull:
                    return None
                watch.add(m)
        if not self.driven(net, 1 - ck):
            return None
        return frozenset(watch)


def stages(path, cell: str, ports, rails, clock: str) -> Stages:
    return Stages(transistors(path, cell), ports, rails, clock)
