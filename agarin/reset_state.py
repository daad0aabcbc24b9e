"""Reset state of the TSPC flops and slicer SR latches under a deck's instances, as .ic and .nodeset lines."""
import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

FLOP_NET = re.compile(r"^(?P<flop>\w+?)_(?P<stage>x|y|qn|[a-e])$")
GROUNDS = {"0", "gnd"}

CYCLES = 16
SETTLE_ROUNDS = 200


class ResetStateError(RuntimeError):
    pass


@dataclass
class Cell:
    name: str
    ports: list
    transistors: list = field(default_factory=list)
    instances: list = field(default_factory=list)


@dataclass(frozen=True)
class Switch:
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ResetStateError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split(";")[0].lower() for line in lines]


def parse_cells(text):
    """Subcircuits of a netlist text by name, with their transistors and instances."""
    cells, cell = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if cell is not None or len(words) < 2:
                raise ResetStateError(f"garbled subcircuit line: {line}")
            cell = Cell(words[1], [word for word in words[2:] if "=" not in word])
        elif words[0] == ".ends":
            if cell is None:
                raise ResetStateError(".ends without .subckt")
            cells[cell.name] = cell
            cell = None
        elif cell is None or words[0].startswith("."):
            continue
        elif words[0][0] in "nm":
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) != 5 or not nets[4].startswith(("nmos", "pmos")):
                raise ResetStateError(f"{cell.name}: not a four-terminal transistor: {line}")
            cell.transistors.append(Switch(nets[4][0], *nets[:4]))
        elif words[0][0] == "x":
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) < 2:
                raise ResetStateError(f"{cell.name}: garbled instance: {line}")
            cell.instances.append((words[0], nets[:-1], nets[-1]))
    if cell is not None:
        raise ResetStateError(f".subckt {cell.name} has no .ends")
    if not cells:
        raise ResetStateError("the netlist defines no subcircuit")
    return cells


def flops(cell):
    """TSPC flops of a cell by name: the nets <flop>_x, _y and _qn, and any stack nets _a to _e."""
    nets = {net for switch in cell.transistors for net in (switch.drain, switch.gate, switch.source)}
    found = defaultdict(dict)
    for net in nets:
        match = FLOP_NET.match(net)
        if match:
            found[match["flop"]][match["stage"]] = net
    return {name: stages for name, stages in found.items() if {"x", "y", "qn"} <= stages.keys()}


def sr_latches(cell):
    """Cross-coupled NAND2 pairs: each net pulled up by a pmos gated by the other and pulled down by a
    two-nmos stack whose upper device the other gates."""
    by_net = defaultdict(list)
    for switch in cell.transistors:
        by_net[switch.drain].append(switch)
        if switch.source != switch.drain:
            by_net[switch.source].append(switch)

    def far_end(switch, net):
        return switch.source if switch.drain == net else switch.drain

    def stack_to_ground(net, gate):
        for first in by_net[net]:
            if first.kind != "n" or first.gate != gate:
                continue
            middle = far_end(first, net)
            rest = [switch for switch in by_net[middle] if switch is not first]
            if len(rest) == 1 and rest[0].kind == "n" and far_end(rest[0], middle) == rest[0].bulk != middle:
                return True
        return False

    pull_ups = {(net, switch.gate) for switch in cell.transistors if switch.kind == "p"
                for net in (switch.drain, switch.source) if far_end(switch, net) == switch.bulk != net}
    return sorted({order_latch(cell, one, other) for one, other in pull_ups
                   if (other, one) in pull_ups and stack_to_ground(one, other) and stack_to_ground(other, one)})


def order_latch(cell, one, other):
    """The latch's two nets, the one set low first: the earlier in the port list, else by name."""
    rank = {net: index for index, net in enumerate(cell.ports)}
    return tuple(sorted((one, other), key=lambda net: (rank.get(net, len(rank)), net)))


def flatten(cells, instances):
    """Transistors, flops and latches of every leaf instance that holds a flop or a latch.

    instances are the deck's own X lines. Nets take ngspice's hierarchical names (xlane.xdiv.fi_qn).
    """
    switches, found_flops, latches = [], {}, []

    def expand(path, cell, mapping):
        def name(net):
            if net in GROUNDS:
                return "0"
            return mapping.get(net, f"{path}.{net}")

        cell_flops, cell_latches = flops(cell), sr_latches(cell)
        if cell_flops or cell_latches:
            switches.extend(Switch(switch.kind, name(switch.drain), name(switch.gate), name(switch.source),
                                   name(switch.bulk)) for switch in cell.transistors)
            for flop, stages in cell_flops.items():
                found_flops[f"{path}.{flop}"] = {stage: name(net) for stage, net in stages.items()}
            latches.extend((name(low), name(high)) for low, high in cell_latches)
        for instance, nets, subckt in cell.instances:
            enter(f"{path}.{instance}", subckt, [name(net) for net in nets])

    def enter(path, subckt, nets):
        if subckt not in cells:
            raise ResetStateError(f"{path}: no subcircuit {subckt}")
        cell = cells[subckt]
        if len(nets) != len(cell.ports):
            raise ResetStateError(f"{path}: {len(nets)} nets for the {len(cell.ports)} ports of {subckt}")
        expand(path, cell, dict(zip(cell.ports, nets)))

    for line in instances:
        words = [word for word in line.lower().split() if "=" not in word]
        if len(words) < 3 or words[0][0] != "x":
            raise ResetStateError(f"not an instance line: {line}")
        enter(words[0], words[-1], ["0" if net in GROUNDS else net for net in words[1:-1]])
    if not found_flops and not latches:
        raise ResetStateError("the instances hold no TSPC flop and no SR latch")
    return switches, found_flops, latches


class Network:
    """Switch-level network: a net is 1 or 0 when only one level can reach it through conducting
    devices, keeps its charge when none can, and is unknown (None) otherwise."""

    def __init__(self, switches):
        self.neighbours = defaultdict(list)
        for switch in switches:
            if switch.drain != switch.source:
                self.neighbours[switch.drain].append((switch.kind, switch.gate, switch.source))
                self.neighbours[switch.source].append((switch.kind, switch.gate, switch.drain))

    @staticmethod
    def conducts(kind, gate):
        if gate is None:
            return None
        return gate == (1 if kind == "n" else 0)

    def reach(self, values, fixed, level, possible):
        seen = [net for net, value in fixed.items() if value == level]
        found, queue = set(seen), list(seen)
        while queue:
            net = queue.pop()
            for kind, gate, other in self.neighbours[net]:
                if other in found or other in fixed:
                    continue
                state = self.conducts(kind, values.get(gate))
                if state or (possible and state is None):
                    found.add(other)
                    queue.append(other)
        return found

    def evaluate(self, values, fixed):
        high, low = self.reach(values, fixed, 1, False), self.reach(values, fixed, 0, False)
        maybe_high, maybe_low = self.reach(values, fixed, 1, True), self.reach(values, fixed, 0, True)
        new = {}
        for net in self.neighbours:
            if net in fixed:
                continue
            if net in high and net not in maybe_low:
                new[net] = 1
            elif net in low and net not in maybe_high:
                new[net] = 0
            elif net not in maybe_high and net not in maybe_low:
                new[net] = values.get(net)
            else:
                new[net] = None
        return new, maybe_high | maybe_low

    def settle(self, values, fixed, groups):
        """Update the groups in turn until nothing moves.

        At a rising clock every precharged y node must evaluate on the x that was held before the edge,
        and every qn on the new y, as in the circuit. Updated all at once, qn would see the old,
        precharged y and glitch low, and a flop on the same clock behind it would take the glitch.
        """
        values.update(fixed)
        for _ in range(SETTLE_ROUNDS):
            moved = False
            for group in groups:
                new, _ = self.evaluate(values, fixed)
                for net in group(new):
                    if values.get(net) != new[net]:
                        values[net] = new[net]
                        moved = True
            if not moved:
                return values
        raise ResetStateError("the switch network did not settle")


@dataclass
class StartState:
    ic: dict
    nodeset: dict

    def lines(self, high="{vdd}", per_line=6):
        """.ic and .nodeset lines; a 1 is written as high."""
        out = []
        for card, values in ((".ic", self.ic), (".nodeset", self.nodeset)):
            items = [f"v({net})={high if value else 0}" for net, value in sorted(values.items())]
            for start in range(0, len(items), per_line):
                out.append(f"{card if start == 0 else '+'} {' '.join(items[start:start + per_line])}")
        return out


def start_state(text, instances, levels, clocks):
    """Reset-state values of every flop net and latch output under the deck's instances.

    levels gives each input net of the flop cells its level at t = 0 (supplies at 1; the ground is 0),
    and clocks lists the (net, complement) pairs that run before t = 0, with their t = 0 levels in levels.

    The state is the end of a short history at switch level, with reset held throughout. Every flop
    starts as if it held 0 with its data at 0 (x, y and qn high) and each latch with its first net low.
    A divider without reset takes its phase from that start, and a flop whose clock stops in reset keeps
    it. The clocks then toggle CYCLES times with every other input at its t = 0 level, and stop at their
    t = 0 levels. A flop net left unknown fails.

    For a flop that has taken data d this gives the usual TSPC state: x = !d, y high while the clock is
    low and !x while it is high, and qn = !d. A node that no conducting path reaches at t = 0 (qn with
    the clock low, x with the clock high and d low) keeps its level from the other phase and goes
    into .ic, and the driven ones into .nodeset.
    """
    switches, found_flops, latches = flatten(parse_cells(text), instances)
    network = Network(switches)
    fixed = {"0": 0, **{net.lower(): int(bool(level)) for net, level in levels.items()}}
    clocks = [(net.lower(), complement.lower() if complement else None) for net, complement in clocks]
    for net in [net for pair in clocks for net in pair if net]:
        if net not in fixed:
            raise ResetStateError(f"clock {net} has no level at t = 0")
    for low, high in latches:
        fixed[low], fixed[high] = 0, 1

    stage_groups = [{nets["y"] for nets in found_flops.values()}, {nets["qn"] for nets in found_flops.values()}]
    groups = [lambda new, group=group: [net for net in new if net in group] for group in stage_groups]
    groups.append(lambda new: [net for net in new if not any(net in group for group in stage_groups)])

    def clocked(base, phase):
        step = dict(base)
        for net, complement in clocks:
            level = fixed[net] ^ (phase == 0)
            step[net] = level
            if complement:
                step[complement] = 1 - level
        return step

    # the gates around the seeded flops settle first, with the seeds held
    values = {}
    seeds = {nets[stage]: 1 for nets in found_flops.values() for stage in ("x", "y", "qn")}
    network.settle(values, {**clocked(fixed, 0), **seeds}, groups)
    for _ in range(CYCLES):
        for phase in (0, 1):
            network.settle(values, clocked(fixed, phase), groups)
    network.settle(values, fixed, groups)

    unknown = sorted(net for nets in found_flops.values() for net in nets.values() if values.get(net) is None)
    if unknown:
        gates = {gate for links in network.neighbours.values() for _, gate, _ in links}
        inputs = sorted(gates - network.neighbours.keys() - fixed.keys())
        raise ResetStateError(f"unknown at t = 0: {', '.join(unknown[:8])}"
                              + (f"; nets without a level: {', '.join(inputs[:8])}" if inputs else ""))

    _, driven = network.evaluate(values, fixed)
    ic, nodeset = {}, {}
    for nets in found_flops.values():
        for net in nets.values():
            (nodeset if net in driven else ic)[net] = values[net]
    for low, high in latches:
        ic[low], ic[high] = 0, 1
    return StartState(ic, nodeset)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="agarin.reset_state",
                                     description=".ic and .nodeset lines of the TSPC flops under a deck's instances")
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--instance", action="append", required=True, help="an X line of the deck")
    parser.add_argument("--level", action="append", default=[], help="NET=0 or NET=1 at t = 0")
    parser.add_argument("--clock", action="append", default=[], help="NET or NET:COMPLEMENT")
    parser.add_argument("--high", default="{vdd}")
    args = parser.parse_args(arguments)

    def pairs(items):
        found = {}
        for item in items:
            net, _, level = item.partition("=")
            if level not in ("0", "1"):
                raise SystemExit(f"agarin.reset_state: {item!r} is not NET=0 or NET=1")
            found[net] = int(level)
        return found

    text = "\n".join(path.read_text() for path in args.netlists)
    clocks = [tuple(item.split(":")) if ":" in item else (item, None) for item in args.clock]
    try:
        state = start_state(text, args.instance, pairs(args.level), clocks)
    except ResetStateError as error:
        print(f"agarin.reset_state: {error}", file=sys.stderr)
        return 1
    print("\n".join(state.lines(args.high)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
