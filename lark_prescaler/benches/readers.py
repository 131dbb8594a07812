"""Which stages of a clocked CMOS cell read a net in a clock phase, from the
transistors of its netlist (the design reference, section 5, f_min bench).
The clock's level is known, and the levels of inputs held through the run
(a divider's mode) with the static nets that follow from them; every other
gate may be on.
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

    def __init__(self, devices, ports, rails, clock: str, held=None):
        self.devices = tuple(devices)
        self.rails = {"n": rails[1].lower(), "p": rails[0].lower()}
        self.ports = frozenset(p.lower() for p in ports)
        self.clock = clock.lower()
        gates = {t.gate for t in self.devices}
        # a stack net joins channels only: no gate, no port, no rail
        self.outputs = (gates | self.ports) - set(self.rails.values())
        self.held = {}
        for net, level in (held or {}).items():
            if net.lower() not in self.ports or net.lower() == self.clock or level not in (0, 1):
                raise BenchError(f"held input {net} = {level!r} is no port of the cell at 0 or 1, or is its clock")
            self.held[net.lower()] = level
        self._follow_held()
        self.tied = self._tied()
        self._dead = None

    @staticmethod
    def _conducts(t: Transistor, level: int) -> bool:
        return level == (1 if t.kind == "n" else 0)

    def _follow_held(self) -> None:
        """Add every output whose stage's gates are all held, at the level it is pulled to."""
        while True:
            found = {}
            for net in self.outputs - set(self.held) - self.ports:
                stage = self.stage(net)
                if not stage or not all(t.gate in self.held for t in stage):
                    continue
                on = [t for t in stage if self._conducts(t, self.held[t.gate])]
                reached = {kind for kind, rail in self.rails.items() if self._joined(net, rail, on)}
                if len(reached) == 1:
                    found[net] = 0 if reached == {"n"} else 1
            if not found:
                return
            self.held.update(found)

    def _joined(self, net: str, rail: str, on) -> bool:
        seen, todo = {net}, [net]
        while todo:
            here = todo.pop()
            for t in on:
                if here not in (t.drain, t.source):
                    continue
                there = t.source if here == t.drain else t.drain
                if there == rail:
                    return True
                if there not in seen and there not in self.outputs and there not in self.rails.values():
                    seen.add(there)
                    todo.append(there)
        return False

    def _tied(self) -> dict:
        """Stack nets joined to a rail through held-on transistors: that rail, whatever else is on."""
        tied = {}
        for rail in self.rails.values():
            todo = [rail]
            while todo:
                here = todo.pop()
                for t in self.devices:
                    if t.gate not in self.held or not self._conducts(t, self.held[t.gate]) \
                            or here not in (t.drain, t.source):
                        continue
                    there = t.source if here == t.drain else t.drain
                    if there in self.outputs or there in self.rails.values() or there in tied:
                        continue
                    tied[there] = rail
                    todo.append(there)
        return tied

    def _off(self, t: Transistor, ck: int) -> bool:
        if t.gate == self.clock:
            return not self._conducts(t, ck)
        return t.gate in self.held and not self._conducts(t, self.held[t.gate])

    def _ends(self, net: str, ck: int, skip: Transistor) -> set:
        """Rails and outputs joined to `net` through stack nets, past transistors on at ck."""
        if net in self.rails.values() or net in self.outputs:
            return {net}
        if net in self.tied:
            return {self.tied[net]}
        seen, todo, ends = {net}, [net], set()
        while todo:
            here = todo.pop()
            for t in self.devices:
                if t is skip or self._off(t, ck) or here not in (t.drain, t.source):
                    continue
                there = t.source if here == t.drain else t.drain
                if there in self.rails.values() or there in self.outputs:
                    ends.add(there)
                elif there in self.tied:
                    ends.add(self.tied[there])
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
        inputs = sorted({t.gate for t in stage} - {self.clock} - set(self.held))
        if not stage or len(inputs) > MAX_INPUTS:
            return False
        for levels in itertools.product((0, 1), repeat=len(inputs)):
            level = {**self.held, **dict(zip(inputs, levels)), self.clock: ck}
            on = [t for t in stage if self._conducts(t, level[t.gate])]
            if not any(self._joined(net, rail, on) for rail in self.rails.values()):
                return False
        return True

    def watched(self, net: str) -> set:
        """Every output whose level can decide whether `net` is read, in either phase."""
        return {m for ck in (0, 1) for m, _ in self.targets(net, ck)}

    def never_read(self, net: str) -> bool:
        """True where every output that a transistor `net` gates can reach, in
        either phase, is itself never read: a held input can leave a whole
        flip-flop driving nothing but its own stages."""
        if self._dead is None:
            reach = {m: {o for ck in (0, 1) for o, _ in self.targets(m, ck)}
                     for m in self.outputs - self.ports}
            dead = set(reach)
            while True:
                live = {m for m in dead if reach[m] - dead}
                if not live:
                    break
                dead -= live
            self._dead = frozenset(dead)
        return net.lower() in self._dead

    def unread(self, net: str, ck: int, levels: dict):
        """None where `net` is read in the phase at clock level ck, else the outputs whose
        levels leave it unread.  A net is read where a transistor it gates can pull an
        output off its level (levels: net -> 0, 1 or None for undecided) at this
        phase's clock level or the next one's, whose transistors see the net at the
        edge, or where its own stage does not drive it in the next phase."""
        net = net.lower()
        if net in self.ports:
            return None
        if self.never_read(net):
            return frozenset()
        found = [self.targets(net, level_ck) for level_ck in (ck, 1 - ck)]
        watch = set()
        for targets in found:
            for m, pull in targets:
                if pull is None or levels.get(m) is None or levels[m] != pull:
                    return None
                watch.add(m)
        if not self.driven(net, 1 - ck):
            return None
        return frozenset(watch)


def stages(path, cell: str, ports, rails, clock: str, held=None) -> Stages:
    return Stages(transistors(path, cell), ports, rails, clock, held)
