# ============================================================================
# model.py : piecewise class-E model, switch and coupled-pair network
# ============================================================================

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

F0 = 2.4e9
STEPS_PER_CYCLE = 1024
WARM_CYCLES = 10
SHOOTING_ROUNDS = 12
NEWTON_ROUNDS = 40
DAMPED_AFTER = 8
SETTLED_VOLTS = 1e-6
SETTLED_AMPS = 1e-8
GAMMA = 2 - math.sqrt(2)
CHARGE_STEP = 2e-3

GROUNDS = {"0", "gnd"}
TOP = "(deck)"
MAX_DEPTH = 8
KIT_PREFIX = "sky130_fd_pr__"
SWITCH_MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_")
MIM_MODELS = {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2"}
RES_MODEL = re.compile(r"sky130_fd_pr__res_")
PASSIVE_KINDS = {"r", "c", "l", "k", "res", "mim", "moscap"}
CAPACITOR_KINDS = {"c", "mim", "moscap"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def is_number(text):
    try:
        number(text)
        return True
    except ModelError:
        return False


def subcircuits(text):
    """Each .subckt of a netlist, its ports and element lines, and the deck's
    own lines under the name TOP, all lower case."""
    lines, control = [], False
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith(".control"):
            control = True
        if control:
            control = not line.startswith(".endc")
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    cells, current = {TOP: ([], [])}, TOP
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            current = fields[1]
            cells[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif fields[0] == ".ends":
            current = TOP
        elif not line.startswith("."):
            cells[current][1].append(line)
    return cells


@dataclass
class Element:
    name: str
    kind: str
    nodes: tuple
    value: float = None
    model: str = None
    params: dict = field(default_factory=dict)
    cell: str = ""
    line: str = ""


def element(line, cell, rename):
    """One element line, its nodes and inductor names passed through rename."""
    fields = re.sub(r"\s*=\s*", "=", line).split()
    name, letter = fields[0], fields[0][0]
    params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    plain = [field for field in fields[1:] if "=" not in field]

    def made(kind, nodes, value=None, model=None):
        return Element(rename(name), kind, tuple(rename(node, True) for node in nodes), value, model, params, cell, line)

    if letter in "rcl" and len(plain) >= 3:
        nodes, rest = plain[:2], plain[2:]
        if is_number(rest[0]):
            return made(letter, nodes, number(rest[0]))
        return made("res" if letter == "r" else letter, nodes, model=rest[0])
    if letter == "k" and len(plain) == 3:
        return Element(rename(name), "k", (rename(plain[0]), rename(plain[1])), number(plain[2]), None, params,
                       cell, line)
    if letter == "v" and len(plain) >= 2:
        return Element(rename(name), "v", tuple(rename(node, True) for node in plain[:2]), None,
                       " ".join(fields[3:]), params, cell, line)
    if letter == "x" and len(plain) >= 2:
        model, nodes = plain[-1], plain[:-1]
        kind = "mim" if model in MIM_MODELS else "switch" if model == SWITCH_MODEL else "device"
        if RES_MODEL.match(model):
            kind = "res"
        return made(kind, nodes, model=model)
    return made(letter, plain)


def flatten(text):
    """Every element of a deck with its subcircuits opened, named by the path
    of instances that holds it (xpa.xload.l1, on nets such as xpa.drain), and
    its 0 V sources between two nets taken as shorts."""
    cells = subcircuits(text)
    elements = []

    def open_cell(cell, prefix, mapping, depth):
        if depth > MAX_DEPTH:
            raise ModelError(f"subcircuits nest deeper than {MAX_DEPTH} levels at {prefix}")

        def rename(name, node=False):
            if node:
                return "0" if name in GROUNDS else mapping.get(name, prefix + name)
            return prefix + name

        for line in cells[cell][1]:
            fields = line.split()
            plain = [field for field in fields[1:] if "=" not in field]
            if fields[0].startswith("x") and plain and plain[-1] in cells:
                inner = plain[-1]
                ports, nets = cells[inner][0], plain[:-1]
                if len(ports) != len(nets):
                    raise ModelError(f"instance {prefix}{fields[0]} has {len(nets)} nets for the "
                                     f"{len(ports)} ports of {inner}")
                open_cell(inner, f"{prefix}{fields[0]}.", {port: rename(net, True) for port, net in zip(ports, nets)},
                          depth + 1)
            else:
                elements.append(element(line, cell, rename))

    open_cell(TOP, "", {}, 0)
    return shorted(elements)


def is_short(item):
    """A 0 V source between two nets, neither of them ground."""
    if item.kind != "v" or "0" in item.nodes:
        return False
    words = (item.model or "").split()
    if words[:1] == ["dc"]:
        words = words[1:]
    return not words or (len(words) == 1 and is_number(words[0]) and number(words[0]) == 0.0)


def shorted(elements):
    """Elements without their ammeters, each 0 V source's second net merged
    into its first (xpa.core_drain into xpa.drain)."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for item in elements:
        if is_short(item):
            first, second = root(item.nodes[0]), root(item.nodes[1])
            if first != second:
                parent[second] = first

    kept = []
    for item in elements:
        if is_short(item):
            continue
        if item.kind != "k":
            item.nodes = tuple(root(node) for node in item.nodes)
        kept.append(item)
    return kept


def expand(text, folder="."):
    """A deck's text with its .include files read in, recursively."""
    def include(match):
        path = Path(match.group(1).strip("'\""))
        path = path if path.is_absolute() else Path(folder) / path
        if not path.is_file():
            raise ModelError(f"included file {path} is missing")
        return expand(path.read_text(), path.parent)
    return re.sub(r"^\.include\s+(\S+)\s*$", include, text, flags=re.MULTILINE | re.IGNORECASE)


def source_volts(source, params):
    """DC value of a voltage source, a number or a {parameter}, else None."""
    words = (source.model or "").split()
    if words[:1] == ["dc"]:
        words = words[1:]
    if not words:
        return 0.0
    match = re.fullmatch(r"\{(\w+)\}", words[0])
    if match:
        if match.group(1) not in params:
            raise ModelError(f"source {source.name} uses the parameter {match.group(1)}, which is not given")
        return params[match.group(1)]
    return number(words[0]) if is_number(words[0]) else None


# ----------------------------------------------------------------------------
# Switch, from the simulator's sweeps of the drawn core
# ----------------------------------------------------------------------------

class Switch:
    """The drawn switch as the simulator sees it: a channel current
    i(v_g, v_d) and a drain charge Q_d(v_g, v_d), both from tables. At small
    v_d the channel is v_d / R_on(v_g). The charge is built from the drain
    capacitance dQ_d/dv_d at each gate voltage and from dQ_d/dv_g at one
    drain voltage, because the gate-drain capacitance grows as the channel
    forms and a capacitance taken with the switch off misses that."""

    def __init__(self, gate_volts, drain_volts, current, charge_gates, charge_drains, drain_capacitance,
                 gate_transcapacitance, reference_drain=0.0):
        self.gate_volts = uniform(gate_volts, "channel gate")
        self.drain_volts = uniform(drain_volts, "channel drain")
        self.current = np.asarray(current, float)
        if self.current.shape != (len(self.gate_volts), len(self.drain_volts)):
            raise ModelError("channel table shape does not match its voltage grids")
        self.charge_gates = uniform(charge_gates, "charge gate")
        charge_drains = np.asarray(charge_drains, float)
        drain_capacitance = np.asarray(drain_capacitance, float)
        gate_transcapacitance = np.asarray(gate_transcapacitance, float)
        if np.any(np.diff(charge_drains) <= 0):
            raise ModelError("drain capacitance needs a rising drain voltage grid")
        if drain_capacitance.shape != (len(self.charge_gates), len(charge_drains)):
            raise ModelError("drain capacitance table shape does not match its voltage grids")
        if np.any(drain_capacitance <= 0):
            raise ModelError("drain capacitance must be positive")
        if gate_transcapacitance.shape != self.charge_gates.shape:
            raise ModelError("gate transcapacitance needs one value for each gate voltage")

        # Q_d along the gate at the reference drain voltage
        gate_step = self.charge_gates[1] - self.charge_gates[0]
        reference = np.concatenate(([0.0], np.cumsum(gate_step * (gate_transcapacitance[1:]
                                                                  + gate_transcapacitance[:-1]) / 2)))

        # Q_d along the drain, one fine row for each gate voltage
        low = min(charge_drains[0], self.drain_volts[0])
        high = max(charge_drains[-1], self.drain_volts[-1])
        self.fine_start, self.fine_step = low, CHARGE_STEP
        fine = low + CHARGE_STEP * np.arange(int(np.ceil((high - low) / CHARGE_STEP)) + 1)
        self.fine_level = np.array([np.interp(fine, charge_drains, row) for row in drain_capacitance])
        steps = CHARGE_STEP * (self.fine_level[:, 1:] + self.fine_level[:, :-1]) / 2
        self.fine_charge = np.hstack([np.zeros((len(self.fine_level), 1)), np.cumsum(steps, axis=1)])
        at_reference = np.array([np.interp(reference_drain, fine, row) for row in self.fine_charge])
        self.fine_charge += (reference - at_reference)[:, None]

    @classmethod
    def ideal(cls, on_ohm, off_ohm, capacitance, threshold, drain_span=(-20.0, 20.0)):
        """A resistive switch that is on above threshold, with a constant capacitance."""
        gates = np.array([0.0, threshold, 2 * threshold])
        drains = np.linspace(*drain_span, 3)
        conductance = np.array([1 / off_ohm, (1 / off_ohm + 1 / on_ohm) / 2, 1 / on_ohm])
        return cls(gates, drains, np.outer(conductance, drains), gates, drain_span,
                   np.full((3, 2), capacitance), np.zeros(3))

    def on_resistance(self, gate):
        """Channel resistance at the smallest drain voltage step above zero."""
        step = self.drain_volts[1] - self.drain_volts[0]
        current, _ = self.channel(gate, np.array([step]))
        return step / current[0]

    def row(self, gate):
        """Channel current against drain voltage at one gate voltage."""
        return between_rows(self.current, self.gate_volts, gate)

    def charge_rows(self, gate):
        """Fine drain capacitance and charge rows at one gate voltage."""
        return (between_rows(self.fine_level, self.charge_gates, gate),
                between_rows(self.fine_charge, self.charge_gates, gate))

    def channel(self, gate, drain, row=None):
        """Channel current and its drain conductance, bilinear in the table and
        linear beyond its edges."""
        row = self.row(gate) if row is None else row
        return cell_linear(row, self.drain_volts[0], self.drain_volts[1] - self.drain_volts[0], drain)

    def channel_power(self, gates, drains):
        """The channel's loss, i(v_g, v_d) v_d, at each pair of samples."""
        return np.array([self.channel(g, np.array([v]))[0][0] * v for g, v in zip(gates, drains)])

    def charge(self, gate, drain, rows=None):
        """Drain charge and dQ_d/dv_d; the capacitance is linear in each fine
        cell, so the charge is quadratic there and its slope continuous."""
        level, charges = self.charge_rows(gate) if rows is None else rows
        position = np.minimum(np.maximum((drain - self.fine_start) / self.fine_step, 0.0), len(level) - 1.000001)
        index = position.astype(int)
        offset = drain - self.fine_start - index * self.fine_step
        low = level[index]
        rise = (level[index + 1] - low) / self.fine_step
        inside = np.minimum(offset, self.fine_step)
        capacitance = low + rise * inside
        charge = charges[index] + low * inside + rise * inside ** 2 / 2 + capacitance * (offset - inside)
        return charge, capacitance


def gate_phases(gate, vdd):
    """One period of uniform gate samples in order from its rise through 10%
    of vdd, with the places in that order where it first reaches 90%, last
    falls through 90% and falls below 10%, so that ringing across 90% stays
    within the on-time."""
    low, high = 0.1 * vdd, 0.9 * vdd
    rising = np.nonzero((gate < low) & (np.roll(gate, -1) >= low))[0]
    if len(rising) != 1:
        raise ModelError(f"the gate rises through {low:.3g} V {len(rising)} times a period, not once")
    order = (rising[0] + 1 + np.arange(len(gate))) % len(gate)
    level = gate[order]
    top = np.nonzero(level >= high)[0]
    if len(top) == 0:
        raise ModelError(f"the gate never reaches {high:.3g} V")
    on = top[0]
    off = on + np.argmax(level[on:] < low) if np.any(level[on:] < low) else len(level)
    fall = top[top < off][-1] + 1
    return order, on, fall, off


def channel_loss_split(gate, power, vdd):
    """Mean of the channel's loss over one period of uniform samples, split by
    the gate: turn-on while it rises from 10% to 90% of vdd, conduction until
    its last fall through 90%, turn-off until it is below 10%, and off."""
    order, on, fall, off = gate_phases(gate, vdd)
    parts = {"turn_on": (0, on), "conduction": (on, fall), "turn_off": (fall, off), "off": (off, len(gate))}
    return {name: power[order[first:last]].sum() / len(gate) for name, (first, last) in parts.items()}


def uniform(values, name):
    grid = np.asarray(values, float)
    steps = np.diff(grid)
    if len(grid) < 2 or np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise ModelError(f"the {name} grid must be uniform and rising")
    return grid


def between_rows(table, grid, value):
    """Rows of a table interpolated at value along its uniform first axis."""
    position = min(max((value - grid[0]) / (grid[1] - grid[0]), 0.0), len(grid) - 1.000001)
    index = int(position)
    return table[index] + (position - index) * (table[index + 1] - table[index])


def cell_linear(table, start, step, x):
    """Linear interpolation on a uniform grid, and the slope of its cell."""
    position = np.minimum(np.maximum((x - start) / step, 0.0), len(table) - 1.000001)
    index = position.astype(int)
    low = table[index]
    slope = (table[index + 1] - low) / step
    value = low + slope * (x - start - index * step)
    return value, slope


class Gate:
    """One period of the switch gate, on absolute time modulo the period, so
    that phases taken against it are phases against the carrier."""

    def __init__(self, samples, f0=F0):
        self.samples = np.asarray(samples, float)
        self.f0 = f0
        self.count = len(self.samples)
        if self.count < 16:
            raise ModelError("gate waveform needs at least 16 samples a period")

    @classmethod
    def square(cls, high, duty=0.5, edge=0.01, count=4096, f0=F0):
        """A gate that is high for duty of each period from time zero, with linear edges."""
        phase = np.arange(count) / count
        rise = np.clip(phase / edge, 0, 1)
        fall = np.clip((duty - phase) / edge + 1, 0, 1)
        return cls(high * np.minimum(rise, fall), f0)

    def at(self, time):
        position = (time * self.f0 % 1.0) * self.count
        index = int(position) % self.count
        fraction = position - int(position)
        after = self.samples[(index + 1) % self.count]
        return self.samples[index] + fraction * (after - self.samples[index])


# ----------------------------------------------------------------------------
# Load network and its state equations
# ----------------------------------------------------------------------------

@dataclass
class Topology:
    switch: list
    elements: list
    nets: set
    inductors: dict
    couplings: list
    sources: dict
    ground: str


def mos_capacitor(item, switch_cell):
    """A MOS of the switch's cell with drain, source and body on one net, as
    the vdd decoupling banks are drawn."""
    if item.kind != "device" or item.cell != switch_cell or not MOS_MODEL.match(item.model or ""):
        return False
    return len(item.nodes) == 4 and item.nodes[0] == item.nodes[2] == item.nodes[3] != item.nodes[1]


class Network:
    """The switch node and every passive that it reaches in the bench, as
    A x + d/dt (B x + Q_d) + i_channel = sources, where x holds the free node
    voltages and the inductor currents. The switch sits between the drain
    and its return net (the IP's vss), which is free where a ground lead
    takes it to the board. Nets held by the bench's sources or driven by the
    rest of the IP bound it."""

    def __init__(self, elements, values, params, drain="xpa.drain", gate="xpa.gate", output="rfout",
                 supply="vddpa", switch_cell="scpa_core"):
        self.drain, self.gate, self.output = drain, gate, output
        topology = self.topology(elements, params, drain, output, switch_cell)
        self.elements, self.couplings, self.ground = topology.elements, topology.couplings, topology.ground
        nets, inductors, sources = topology.nets, topology.inductors, topology.sources
        if supply not in {source.name for source in sources.values()}:
            raise ModelError(f"no source {supply} in the bench")
        self.supply_net = next(net for net, source in sources.items() if source.name == supply)
        self.supply_volts = source_volts(sources[self.supply_net], params)
        self.held_values = {net: source_volts(source, params) or 0.0 for net, source in sources.items()}

        # unknowns, then held nets
        self.nets = [drain] + sorted(nets - {drain})
        self.inductors = sorted(inductors)
        self.held = sorted({node for e in self.elements for node in e.nodes} - nets - {"0"} | {self.supply_net})
        self.size = len(self.nets) + len(self.inductors)
        index = {net: k for k, net in enumerate(self.nets)}
        index.update({net: self.size + k for k, net in enumerate(self.held)})
        branch = {name: len(self.nets) + k for k, name in enumerate(self.inductors)}
        full = self.size + len(self.held)
        self.A = np.zeros((full, full))
        self.B = np.zeros((full, full))
        self.values = {}

        def stamp(matrix, a, b, admittance):
            for p, sign_p in ((a, 1), (b, -1)):
                for q, sign_q in ((a, 1), (b, -1)):
                    if p in index and q in index:
                        matrix[index[p], index[q]] += sign_p * sign_q * admittance

        for item in self.elements:
            a, b = item.nodes[:2]
            value = item.value if item.kind in ("r", "c", "l") else values.get(item.name)
            if value is None:
                raise ModelError(f"no corner value for {item.name} ({item.model})")
            self.values[item.name] = value
            if item.kind in ("r", "res"):
                stamp(self.A, a, b, 1 / value)
            elif item.kind in CAPACITOR_KINDS:
                stamp(self.B, a, b, value)
            elif item.kind == "l":
                row = branch[item.name]
                for node, sign in ((a, 1), (b, -1)):
                    if node in index:
                        self.A[index[node], row] += sign
                        self.A[row, index[node]] += sign
                self.B[row, row] -= value

        # mutual inductance, dots at each inductor's first node
        for coupling in self.couplings:
            first, second = coupling.nodes
            mutual = coupling.value * math.sqrt(inductors[first].value * inductors[second].value)
            self.B[branch[first], branch[second]] -= mutual
            self.B[branch[second], branch[first]] -= mutual
            self.values[coupling.name] = coupling.value
        self.index = index

        # The gate is held against the switch's return net, because the last
        # stage drives it from the IP's own rails.
        if self.ground in index and gate in index:
            for matrix in (self.A, self.B):
                matrix[:, index[self.ground]] += matrix[:, index[gate]]

        # switch terminals, drain against return
        self.across = np.zeros(self.size)
        self.across[0] = 1.0
        if self.ground in index:
            self.across[index[self.ground]] = -1.0

        loads = [e for e in self.elements if e.kind in ("r", "res") and set(e.nodes) == {output, "0"}]
        if len(loads) != 1:
            raise ModelError(f"the output net {output} needs one load resistor to ground, not {len(loads)}")
        self.load_ohm = self.values[loads[0].name]

    @staticmethod
    def topology(elements, params, drain="xpa.drain", output="rfout", switch_cell="scpa_core"):
        """Switch elements and its return net, network elements and nets,
        inductors, couplings and the bench's grounded sources, found from the
        drain and the switch's return outwards."""
        on_drain = [e for e in elements if e.cell == switch_cell and drain in e.nodes]
        switches = [e for e in on_drain if e.kind == "switch"]
        if not switches:
            raise ModelError(f"no {SWITCH_MODEL} device on the {drain} net of {switch_cell}")
        returns = {node for e in switches for node in e.nodes[:1] + e.nodes[2:4]} - {drain}
        if len(returns) != 1:
            raise ModelError(f"the switch returns to {', '.join(sorted(returns)) or 'no net'}, not to one net")
        ground = returns.pop()
        rest = [e for e in elements if e not in on_drain]
        sources = {e.nodes[0]: e for e in rest if e.kind == "v" and e.nodes[1] == "0"}

        # rails and decoupling banks
        # vdd is left behind its package lead, because it follows vss in the pa bench (3 mV of vdd - vss at f0).
        rails = {ground} - {"0"}
        capacitors, grown = {}, True
        while grown:
            grown = False
            for item in rest:
                if item.name in capacitors or not mos_capacitor(item, switch_cell) or item.nodes[0] not in rails:
                    continue
                capacitors[item.name] = Element(item.name, "moscap", (item.nodes[1], item.nodes[0]), None,
                                                item.model, item.params, item.cell, item.line)
                if item.nodes[1] not in rails | set(sources) | {"0"}:
                    rails.add(item.nodes[1])
                    grown = True

        # nets held by sources or driven by the rest of the IP
        driven = {"0"}
        for item in rest:
            if item.kind in ("device", "switch", "v"):
                driven |= set(item.nodes)
        driven -= rails | {drain}
        by_ip = driven - set(sources) - {"0"}

        # network nets, reached through passives
        # On a rail, the other kit devices and the passives to nets that only
        # they drive are left out with their currents (last stage, clamp,
        # buffer and driver). The model holds its agreement without them.
        nets, frontier, chosen = {drain} | rails, [drain, *sorted(rails)], set()
        while frontier:
            net = frontier.pop()
            for item in rest:
                if net not in item.nodes or item.kind == "k":
                    continue
                kit = item.kind in ("device", "switch") and item.model.startswith(KIT_PREFIX)
                if net in rails and kit and item.name not in capacitors:
                    continue
                item = capacitors.get(item.name, item)
                if item.kind not in PASSIVE_KINDS:
                    raise ModelError(f"unknown element {item.name} on net {net}: {item.line}")
                if net in rails and set(item.nodes) & by_ip:
                    continue
                chosen.add(item.name)
                for other in item.nodes:
                    if other not in nets and other not in driven:
                        nets.add(other)
                        frontier.append(other)
        if output not in nets:
            raise ModelError(f"the output net {output} is not reached from the {drain} net")
        network = [capacitors.get(e.name, e) for e in rest if e.name in chosen]
        for item in network:
            for other in set(item.nodes) - nets - {"0"}:
                steady = other in sources and source_volts(sources[other], params) is not None
                if item.kind not in CAPACITOR_KINDS and not steady:
                    raise ModelError(f"element {item.name} ties the network to the driven net {other}")

        # the coupled pair
        inductors = {e.name: e for e in network if e.kind == "l"}
        couplings = [e for e in rest if e.kind == "k" and all(name in inductors for name in e.nodes)]
        if not couplings:
            raise ModelError("the load network holds no coupled pair: no K element couples two of its inductors")
        return Topology(on_drain, network, nets, inductors, couplings, sources, ground)

    def held_volts(self, gate_volts=0.0):
        """Held nets, the gate at its waveform's value and the rest at their
        sources' DC values or, where only capacitors reach them, at zero."""
        return np.array([gate_volts if net == self.gate else self.held_values.get(net, 0.0) for net in self.held])

    def supply_current(self, states, gate_volts=0.0):
        """Resistive and inductive current out of the supply's net; its
        capacitive part has no mean over a period."""
        row = self.index[self.supply_net]
        return self.A[row, :self.size] @ states + self.A[row, self.size:] @ self.held_volts(gate_volts)

    def impedance(self, frequency, switch, bias):
        """Small-signal impedance at the drain with the switch off at bias volts."""
        omega = 2 * math.pi * frequency
        n = self.size
        matrix = self.A[:n, :n] + 1j * omega * self.B[:n, :n]
        _, conductance = switch.channel(0.0, np.array([bias]))
        _, capacitance = switch.charge(0.0, np.array([bias]))
        matrix += (conductance[0] + 1j * omega * capacitance[0]) * np.outer(self.across, self.across)
        excitation = np.zeros(n, complex)
        excitation[0] = 1.0
        return np.linalg.solve(matrix, excitation)[0]


# ----------------------------------------------------------------------------
# Integration to steady state
# ----------------------------------------------------------------------------

class ClassE:
    """The switch driven by its gate into the network, integrated by TR-BDF2
    over whole periods and brought to steady state by shooting."""

    def __init__(self, network, switch, gate, vdd, steps=STEPS_PER_CYCLE):
        self.network, self.switch, self.gate, self.vdd = network, switch, gate, vdd
        self.f0 = gate.f0
        self.steps = steps
        self.h = 1 / (self.f0 * steps)
        n = network.size
        self.n = n
        self.A, self.Af = network.A[:n, :n], network.A[:n, n:]
        self.B, self.Bf = network.B[:n, :n], network.B[:n, n:]
        self.across = network.across
        self.alpha1 = GAMMA * self.h / 2
        self.alpha2 = (1 - GAMMA) / (2 - GAMMA) * self.h
        self.c1 = 1 / (GAMMA * (2 - GAMMA))
        self.c2 = (1 - GAMMA) ** 2 / (GAMMA * (2 - GAMMA))
        self.inverse1 = np.linalg.inv(self.B + self.alpha1 * self.A)
        self.inverse2 = np.linalg.inv(self.B + self.alpha2 * self.A)
        self.scale = np.array([SETTLED_VOLTS] * len(network.nets) + [SETTLED_AMPS] * len(network.inductors))
        self.tolerance = 1e-2 * self.scale[:, None]

    def parts(self, x, time):
        """Q(x) and f(x) of d/dt Q + f = 0 at one time, for columns of states."""
        gate = self.gate.at(time)
        held = self.network.held_volts(gate)
        volts = self.across @ x
        current, _ = self.switch.channel(gate, volts)
        charge, _ = self.switch.charge(gate, volts)
        q = self.B @ x + (self.Bf @ held)[:, None] + np.outer(self.across, charge)
        f = self.A @ x + (self.Af @ held)[:, None] + np.outer(self.across, current)
        return q, f

    def solve(self, guess, alpha, inverse, constant, time):
        """Newton on Q(x) + alpha f(x) + constant = 0, the switch a rank-one
        term across its drain and return."""
        gate = self.gate.at(time)
        held = self.network.held_volts(gate)
        fixed = (self.Bf @ held + alpha * (self.Af @ held))[:, None] + constant
        combined = self.B + alpha * self.A
        row = self.switch.row(gate)
        rows = self.switch.charge_rows(gate)
        column = (inverse @ self.across)[:, None]
        corner = self.across @ column[:, 0]
        x = guess.copy()
        for rounds in range(NEWTON_ROUNDS):
            volts = self.across @ x
            current, conductance = self.switch.channel(gate, volts, row)
            charge, capacitance = self.switch.charge(gate, volts, rows)
            residual = combined @ x + fixed + np.outer(self.across, charge + alpha * current)
            extra = capacitance + alpha * conductance
            step = inverse @ residual
            step -= column * (extra * (self.across @ step) / (1 + extra * corner))
            # Steps are halved after a few rounds, because the channel table's
            # slope jumps at its grid lines and plain Newton can cycle across one.
            if rounds >= DAMPED_AFTER:
                step *= 0.5 ** (rounds - DAMPED_AFTER + 1)
            x -= step
            if (np.abs(step) <= self.tolerance).all():
                return x
        raise ModelError(f"Newton did not converge in {NEWTON_ROUNDS} rounds at {time * 1e12:.1f} ps")

    def period(self, start, record=False):
        """States after one period from start, optionally every step."""
        x = start.copy()
        q, f = self.parts(x, 0.0)
        trace = [x.copy()] if record else None
        for k in range(self.steps):
            time = k * self.h
            middle = self.solve(x, self.alpha1, self.inverse1, -q + self.alpha1 * f, time + GAMMA * self.h)
            q_middle, _ = self.parts(middle, time + GAMMA * self.h)
            x = self.solve(middle, self.alpha2, self.inverse2, -self.c1 * q_middle + self.c2 * q,
                           time + self.h)
            q, f = self.parts(x, time + self.h)
            if record:
                trace.append(x.copy())
        return (x, np.array(trace)) if record else x

    def operating_point(self):
        """DC state with the switch off: inductors shorted, capacitors open."""
        n = self.n
        held = self.network.held_volts(0.0)
        _, conductance = self.switch.channel(0.0, np.array([self.network.supply_volts]))
        matrix = self.A + conductance[0] * np.outer(self.across, self.across)
        x, *_ = np.linalg.lstsq(matrix, -self.Af @ held, rcond=None)
        return x.reshape(n, 1)

    def steady_state(self):
        x = self.operating_point()
        for _ in range(WARM_CYCLES):
            x = self.period(x)
        for _ in range(SHOOTING_ROUNDS):
            perturb = 1e3 * self.scale
            columns = np.hstack([x, x + np.diag(perturb)])
            ends = self.period(columns)
            error = ends[:, :1] - x
            if np.all(np.abs(error[:, 0]) <= self.scale):
                return x
            jacobian = (ends[:, 1:] - ends[:, :1]) / perturb
            x = x - np.linalg.solve(jacobian - np.eye(self.n), error)
        raise ModelError(f"no periodic steady state after {SHOOTING_ROUNDS} shooting rounds")

    def run(self):
        """Steady-state waveforms over one period and the figures from them."""
        start = self.steady_state()
        _, trace = self.period(start, record=True)
        states = trace[:-1, :, 0].T
        time = np.arange(self.steps) * self.h
        net = self.network

        # gate and drain against vss
        gate = np.array([self.gate.at(t) for t in time])
        drain = self.across @ states
        ground = states[0] - drain
        out = states[net.index[net.output]]

        # output spectrum over one period
        spectrum = np.fft.rfft(out) / self.steps
        amplitude = 2 * np.abs(spectrum[1:4])
        pout = amplitude[0] ** 2 / (2 * net.load_ohm)
        supply = net.supply_current(states).mean() * net.supply_volts
        if supply <= 0:
            raise ModelError(f"the vddpa supply absorbs {-supply * 1e3:.3g} mW")
        # power into the switch's drain terminal, the channel and the drain charge
        channel = np.array([self.switch.channel(g, np.array([v]))[0][0] for g, v in zip(gate, drain)])
        charge = np.array([self.switch.charge(g, np.array([v]))[0][0] for g, v in zip(gate, drain)])
        charging = (np.roll(charge, -1) - np.roll(charge, 1)) / (2 * self.h)

        # drain at switch-on, the gate rising through 10% of vdd
        level = 0.1 * self.vdd
        rising = np.nonzero((gate < level) & (np.roll(gate, -1) >= level))[0]
        if len(rising) != 1:
            raise ModelError(f"the gate rises through {level:.3g} V {len(rising)} times a period, not once")
        k = rising[0]
        fraction = (level - gate[k]) / (gate[(k + 1) % self.steps] - gate[k])
        von = drain[k] + fraction * (drain[(k + 1) % self.steps] - drain[k])
        # from the off side, since an ideal switch collapses the drain within a step
        slope = (drain[k] - drain[k - 1]) / self.h
        vddpa = net.supply_volts
        split = channel_loss_split(gate, channel * drain, self.vdd)

        # largest drain while the gate rises on to 90% of vdd
        order, on, _, _ = gate_phases(gate, self.vdd)
        turn_on = max(von, drain[order[:on]].max()) if on else von
        return {
            "pout_dbm": 10 * math.log10(pout / 1e-3),
            "de_pct": 100 * pout / supply,
            "supply_mw": 1e3 * supply,
            "switch_loss_mw": 1e3 * np.mean((channel + charging) * drain),
            "channel_loss_mw": 1e3 * np.mean(channel * drain),
            **{f"{name}_loss_mw": 1e3 * value for name, value in split.items()},
            "h2_dbc": 20 * math.log10(amplitude[1] / amplitude[0]),
            "h3_dbc": 20 * math.log10(amplitude[2] / amplitude[0]),
            "von_ratio": abs(von) / vddpa,
            "drain_on_v": von,
            "slope_ratio": abs(slope) / (2 * math.pi * self.f0 * vddpa),
            "turn_on_peak_ratio": turn_on / vddpa,
            "vds_peak_ratio": drain.max() / vddpa,
            "vss_bounce_mv": 1e3 * np.ptp(ground),
            "out_amplitude_v": amplitude[0],
            "phase_deg": math.degrees(np.angle(spectrum[1] * 1j)),
            "waveforms": {"time": time, "gate": gate, "drain": drain, "vss": ground, "out": out},
        }
