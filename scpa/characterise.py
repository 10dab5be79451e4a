# ============================================================================
# characterise.py : corner values of the model from the simulator
# ============================================================================

import math
import resource
from pathlib import Path

import numpy as np

from scpa import spice
from scpa.measure import NODES, WINDOW_CYCLES, enabled_interval, pa_figures, steady_windows
from scpa.model import F0, Gate, ModelError, Network, Switch, channel_loss_split, expand, flatten
from scpa.raw import Waveforms

PACKAGE = Path("benches/package.spice")
LOAD_OHM = 50.0
GATE_VOLTS = (-0.5, 2.3, 0.05)
DRAIN_VOLTS = (-1.0, 7.5, 0.05)
CAP_VOLTS = (-1.0, -0.5, -0.25, 0.0, 0.15, 0.3, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 5.5, 7.5)
CHARGE_GATES = (-0.4, 2.2, 0.1)
GATE_SAMPLES = 2048
IMPEDANCE_TOLERANCE = 0.02

# core with its MIM nodes grounded, gate forced by each deck
FORCED_CORE = """
xcore  drv gate pd drain 0 0 0 0 vdd vddpa 0 scpa_core
vdrv   drv    0  {vdd}
vpd    pd     0  0
vvdd   vdd    0  {vdd}
vvddpa vddpa  0  {vdd}
"""


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return start + step * np.arange(count)


# ----------------------------------------------------------------------------
# Switch
# ----------------------------------------------------------------------------

def switch_sweep(setting, folder):
    """Drain current of the drawn core against drain and gate voltage."""
    gates, drains = grid(*GATE_VOLTS), grid(*DRAIN_VOLTS)
    body = FORCED_CORE + f"""
vg     gate   0  0
vd     drain  0  0

.control
set num_threads=1
dc vd {DRAIN_VOLTS[0]} {DRAIN_VOLTS[1]} {DRAIN_VOLTS[2]} vg {GATE_VOLTS[0]} {GATE_VOLTS[1]} {GATE_VOLTS[2]}
set wr_singlescale
set wr_vecnames
let drain_current = -i(vd)
wrdata switch.txt drain_current
.endc
"""
    spice.run(spice.deck("switch against gate and drain voltage", setting, body), "switch", folder)
    table = np.loadtxt(Path(folder) / "switch.txt", skiprows=1)
    if table.shape != (len(gates) * len(drains), 2):
        raise ModelError(f"switch sweep gave {table.shape[0]} points, not {len(gates) * len(drains)}")
    if not np.allclose(table[: len(drains), 0], drains, atol=1e-6):
        raise ModelError("switch sweep's drain voltages are not the grid asked for")
    return gates, drains, table[:, 1].reshape(len(gates), len(drains))


def drain_charge(setting, folder, frequency=F0):
    """dQ_d/dv_d over gate and drain voltage, and dQ_d/dv_g at zero drain
    voltage, from AC points of the drawn core."""
    gates = grid(*CHARGE_GATES)
    drains = sorted(set(CAP_VOLTS) | {round(setting.vdd, 4)})
    gate_list = " ".join(f"{volts:.4g}" for volts in gates)
    drain_list = " ".join(f"{volts:g}" for volts in drains)
    omega = f"(2 * pi * {frequency:g})"
    body = FORCED_CORE + f"""
vg     gate   0  dc 0 ac 0
vd     drain  0  dc 0 ac 1

* Each AC point keeps a plot, and with every vector saved the sweep ran the
* extracted core out of memory.
.save i(vd)

.control
set num_threads=1
foreach gatev {gate_list}
  alter vg dc = $gatev
  foreach drainv {drain_list}
    alter vd dc = $drainv
    ac lin 1 {frequency:g} {frequency:g}
    let drain_c = -imag(i(vd)) / {omega}
    echo drain_cap $gatev $drainv $&drain_c
  end
end
.endc
"""
    log = spice.run(spice.deck("drain capacitance against gate and drain voltage", setting, body), "drain_cap", folder)
    rows = np.array(spice.echoed(log, "drain_cap"))
    if rows.shape != (len(gates) * len(drains), 3):
        raise ModelError(f"drain capacitance sweep gave {len(rows)} of {len(gates) * len(drains)} points")
    capacitance = rows[:, 2].reshape(len(gates), len(drains))

    trans = gate_sweep(setting, folder, gates, frequency)
    if np.any(capacitance <= 0):
        raise ModelError("drain capacitance sweep gave a negative capacitance: a current sign is reversed")
    return gates, np.array(drains), capacitance, trans[:, 0]


def gate_sweep(setting, folder, gates, frequency=F0, name="gate_cap"):
    """dQ_d/dv_g and the gate node's own capacitance at each gate voltage,
    with the drain held at zero, from AC points of the drawn core."""
    gate_list = " ".join(f"{volts:.4g}" for volts in gates)
    omega = f"(2 * pi * {frequency:g})"
    body = FORCED_CORE + f"""
vg     gate   0  dc 0 ac 1
vd     drain  0  dc 0
.save i(vd) i(vg)

.control
set num_threads=1
foreach gatev {gate_list}
  alter vg dc = $gatev
  ac lin 1 {frequency:g} {frequency:g}
  let trans_c = -imag(i(vd)) / {omega}
  let gate_c = -imag(i(vg)) / {omega}
  echo gate_cap $gatev $&trans_c $&gate_c
end
.endc
"""
    log = spice.run(spice.deck("drain charge and gate node capacitance against gate voltage", setting, body),
                    name, folder)
    rows = np.array(spice.echoed(log, "gate_cap"))
    if rows.shape != (len(gates), 3):
        raise ModelError(f"gate sweep gave {len(rows)} of {len(gates)} points")
    if np.any(rows[:, 2] <= 0):
        raise ModelError("gate sweep gave a negative gate capacitance: a current sign is reversed")
    return rows[:, 1:]


def gate_charge(setting, folder, frequency=F0, step=0.05):
    """Charge that the last stage puts on the switch gate node from vss to
    vdd with the drain held at zero, as in a switch turned on and off at
    zero voltage."""
    gates = grid(0.0, setting.vdd, step)
    capacitance = gate_sweep(setting, folder, gates, frequency, "gate_node")[:, 1]
    return float(np.sum(step * (capacitance[1:] + capacitance[:-1]) / 2))


# ----------------------------------------------------------------------------
# Passives and the network's drain impedance
# ----------------------------------------------------------------------------

def passive_values(setting, elements, folder, frequency=F0):
    """Corner values of the kit's resistors from an operating point, and of
    its MIM capacitors and of the core's MOS capacitors, the latter biased at
    vdd, from an AC point."""
    kit = [item for item in elements if item.kind in ("res", "mim", "moscap")]
    if not kit:
        return {}
    lines, resistors, capacitors = [], [], []
    for k, item in enumerate(kit):
        params = " ".join(f"{key}={value}" for key, value in item.params.items())
        if item.kind == "res":
            # The kit's poly resistors are subcircuits, its metal ones models.
            if item.line.lower().startswith("x"):
                lines.append(f"x{k} a{k} {' '.join(['0'] * (len(item.nodes) - 1))} {item.model} {params}")
            else:
                lines.append(f"r{k} a{k} 0 {item.model} {params}")
            lines.append(f"i{k} 0 a{k} dc 1m")
            resistors.append(f"echo passive {k} $&v(a{k})")
            continue
        if item.kind == "mim":
            lines += [f"x{k} b{k} 0 {item.model} {params}", f"v{k} b{k} 0 dc 0 ac 1"]
        else:
            lines += [f"x{k} 0 b{k} 0 0 {item.model} {params}", f"v{k} b{k} 0 dc {{vdd}} ac 1"]
        capacitors.append(f"let c{k} = -imag(i(v{k})) / (2 * pi * {frequency:g})")
        capacitors.append(f"echo passive {k} $&c{k}")
    body = "\n".join(lines) + "\n\n.control\nset num_threads=1\nop\n" + "\n".join(resistors)
    body += f"\nac lin 1 {frequency:g} {frequency:g}\n" + "\n".join(capacitors) + "\n.endc\n"
    log = spice.run(spice.deck("kit passives at the corner", setting, body), "passives", folder)
    rows = spice.echoed(log, "passive")
    values = {}
    for index, value in rows:
        item = kit[int(index)]
        values[item.name] = value / 1e-3 if item.kind == "res" else value
    missing = [item.name for item in kit if item.name not in values]
    if missing:
        raise ModelError(f"no corner value printed for {', '.join(missing)}")
    return values


def drain_impedance(setting, folder, vddpa=None, frequency=F0):
    """The drawn core and the load network seen from the drain, with the
    supplies and ground behind the bench's package and the switch gate held
    at vss. drv is held at vdd, because drv held to the board would tie both
    rails to it through the last stage."""
    supply = "{vdd}" if vddpa is None else f"{vddpa:.6g}"
    body = f"""
vdd    vdd_src   0  {{vdd}}
vddpa  vddpa_src 0  {supply}
xpkg   vdd_src vddpa_src vdd vddpa package
xgnd   vss       ground
vpd    pd_src 0  0
rpd    pd_src pd 200
vdrv   drv    vdd  0
vg     gate   vss  0
idrain 0      drain dc 0 ac 1
xcore  drv gate pd drain ser tank mid trap vdd vddpa vss scpa_core
xload  vddpa drain ser tank mid trap rfout scpa_load
rload  rfout  0  {LOAD_OHM:g}

.control
set num_threads=1
ac lin 3 {frequency:g} {3 * frequency:g}
let z1_re = real(v(drain)[0])
let z1_im = imag(v(drain)[0])
let z2_re = real(v(drain)[1])
let z2_im = imag(v(drain)[1])
let z3_re = real(v(drain)[2])
let z3_im = imag(v(drain)[2])
echo impedance 1 $&z1_re $&z1_im
echo impedance 2 $&z2_re $&z2_im
echo impedance 3 $&z3_re $&z3_im
.endc
"""
    text = spice.deck("drain impedance, switch held off", setting, body, [PACKAGE])
    log = spice.run(text, "impedance", folder)
    rows = spice.echoed(log, "impedance")
    if len(rows) != 3:
        raise ModelError(f"drain impedance gave {len(rows)} of 3 harmonics")
    return {int(order): complex(real, imag) for order, real, imag in rows}


# ----------------------------------------------------------------------------
# Whole PA transient
# ----------------------------------------------------------------------------

def pa_run(setting, folder, vddpa=None, pin_dbm=None, f0=None):
    """The pa bench through the corner's netlist; its waveforms, its figures
    and the CPU time of its ngspice run."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = spice.deck("whole PA", setting, spice.pa_body(vddpa=vddpa, pin_dbm=pin_dbm, f0=f0))
    spice.run(text, "pa", folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    waves = Waveforms(Path(folder) / "pa.raw")
    figures = pa_figures(waves, setting.vdd, vddpa, f0=f0 or F0)
    figures["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return waves, figures


def folded(waves, vdd, node, f0=F0, count=GATE_SAMPLES):
    """One node against the IP's vss over the last steady window, folded on
    absolute time into cycles of one period each."""
    time = waves.time
    enable, disable = enabled_interval(time, waves[NODES["pd"]], vdd)
    start = steady_windows(time, waves[NODES["out"]], enable, disable, f0)[-1]
    first = math.ceil(start * f0) / f0
    cycles = WINDOW_CYCLES - 1
    grid_times = first + np.arange(cycles * count) / (count * f0)
    values = waves[NODES[node]] - waves[NODES["vss"]]
    return np.interp(grid_times, time, values).reshape(cycles, count)


def gate_waveform(waves, vdd, f0=F0, count=GATE_SAMPLES):
    """The switch gate over one period, the mean of the folded cycles."""
    return Gate(folded(waves, vdd, "gate", f0, count).mean(axis=0), f0)


def pa_loss_split(waves, switch, vdd, f0=F0):
    """Channel loss of the transistor run by the gate's phase, from the
    characterised channel current along its gate and drain, the mean over
    the folded cycles."""
    gates, drains = folded(waves, vdd, "gate", f0), folded(waves, vdd, "drain", f0)
    splits = [channel_loss_split(gate, switch.channel_power(gate, drain), vdd) for gate, drain in zip(gates, drains)]
    return {name: float(np.mean([split[name] for split in splits])) for name in splits[0]}


# ----------------------------------------------------------------------------
# Model at one corner
# ----------------------------------------------------------------------------

def network_at_corner(setting, folder, vddpa=None, f0=None):
    """The load network read from the pa bench and the simulated netlists,
    with the kit passives' corner values."""
    bench = spice.pa_body(vddpa=vddpa, f0=f0)
    elements = flatten(setting.netlist.read_text() + "\n" + expand(bench))
    params = {"vdd": setting.vdd}
    reached = Network.topology(elements, params).elements
    values = passive_values(setting, reached, folder)
    return Network(elements, values, params)


def switch_at_corner(setting, folder):
    gates, drains, current = switch_sweep(setting, folder)
    return Switch(gates, drains, current, *drain_charge(setting, folder))


def check_impedance(network, switch, simulated, f0=F0):
    """Relative error of the model's drain impedance at each harmonic, refused
    above the tolerance."""
    errors = {}
    for order, target in simulated.items():
        model = network.impedance(order * f0, switch, network.supply_volts)
        errors[order] = abs(model - target) / abs(target)
    worst = max(errors, key=errors.get)
    if errors[worst] > IMPEDANCE_TOLERANCE:
        raise ModelError(f"the model's network misses the simulated drain impedance at {worst} f0 by "
                         f"{100 * errors[worst]:.2f}% (limit {100 * IMPEDANCE_TOLERANCE:g}%)")
    return errors
