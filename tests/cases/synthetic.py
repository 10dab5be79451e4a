# ============================================================================
# synthetic.py : writes synthetic PA raw files with known figures
# ============================================================================

import struct

import numpy as np

F0 = 2.4e9
VDD = 1.8
SAMPLES_PER_CYCLE = 64
CYCLES = 34
ENABLE_CYCLE = 0.5
DISABLE_CYCLE = 33.0
GATE_RISE = 100e-12
BUMP_WIDTH = 8e-12
BRANCH_LOSSES_MW = {"r1": 1.5, "r2": 0.1, "rtk": 0.3, "rt": 0.4, "rm": 0.8}
PORTS_MA = {"drain": (15.0, 30.0), "vdd": (6.0, 8.0), "vss": (20.0, 24.0)}
PORT_TRACES = {"drain": ("i(v.xpa.vdrain)", 1), "vdd": ("i(v.xpa.vcvdd)", 1), "vss": ("i(v.xpa.vcvss)", -1)}
BRANCH_NODES = {"r1": ("v(xpa.xload.x1)", "v(xpa.drain)"), "r2": ("v(xpa.xload.x2)", "v(xpa.ser)"),
                "rtk": ("v(xpa.xload.x5)", "v(xpa.tank)"), "rt": ("v(xpa.xload.x3)", "v(xpa.trap)"),
                "rm": ("v(xpa.xload.x4)", "v(rfout)")}

def write_raw(path, traces, title="synthetic PA waveforms, written by tests/cases/synthetic.py"):
    names = list(traces)
    points = len(traces["time"])
    header = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        header.append(f"\t{index}\t{name}\t{kind}")
    header.append("Binary:")
    data = np.column_stack([traces[name] for name in names]).astype("<f8")
    with open(path, "wb") as stream:
        stream.write(("\n".join(header) + "\n").encode())
        stream.write(data.tobytes())


def drain_shape(theta, von, slope, peak):
    """The drain in vddpa units against theta, zero where the gate rises through 10% of VDD."""
    rise = peak - von
    height = (rise ** 2 - slope ** 2) / rise
    return von + slope * np.sin(theta) + height / 2 * (1 - np.cos(theta))


def case(amplitude=1.0, phase_deg=0.0, out_delay=0.0, h2_dbc=-30.0, h3_dbc=-40.0,
         envelope_decay=0.0, vddpa=VDD, von=0.05, slope=0.2, peak=3.6, vddpa_ma=10.0, vdd_ma=2.0,
         input_mw=1.8, spike=None, worst_cycle=None, ripple_mv=20.0, rail_spike=None,
         gate_spike=None, losses_mw=BRANCH_LOSSES_MW, disable_cycle=DISABLE_CYCLE, duty=0.5, drop=(),
         vss_offset=0.0, vss_mv=0.0, ports_ma=PORTS_MA, samples=SAMPLES_PER_CYCLE, bumps=()):
    """Traces of one run, with the figures that they must give.

    The output fundamental is amplitude sin(2 pi F0 (t - out_delay) + phase_deg).
    The drain follows von + s sin(theta) + (P/2)(1 - cos theta) in vddpa units, with theta
    zero where the gate rises through 10% of VDD, so its value and slope there are
    exactly von and slope, and its peak is von + P/2 + sqrt(s^2 + P^2/4). The
    gate ramps take GATE_RISE each way, so it is above VDD/2 for duty of the cycle.
    The IP's vss sits vss_offset above the board with a ripple of vss_mv peak to
    peak, and the drain, gate and rail ride on it. Each core port current is
    mean + peak sin(2 pi F0 t) with (mean, peak) from ports_ma, so its RMS is
    sqrt(mean^2 + peak^2/2). Each of bumps, (delay, height), adds to the drain in
    every cycle a Gaussian of height vddpa units and 1/e half-width BUMP_WIDTH,
    centred delay seconds after the gate's 10% point, for a delay from 0 to
    just under one period. samples sets the points a cycle.
    """
    omega = 2 * np.pi * F0
    time = np.arange(CYCLES * samples + 1) / (samples * F0)
    cycle = time * F0
    enabled = (cycle >= ENABLE_CYCLE) & (cycle < disable_cycle)

    # pd with 100 ps edges
    edge = 100e-12
    t_fall, t_rise = ENABLE_CYCLE / F0, disable_cycle / F0
    pd = VDD * np.clip(1 - (time - t_fall) / edge, 0, 1) + VDD * np.clip((time - t_rise) / edge, 0, 1)

    # output with its harmonics
    envelope = amplitude * (1 + envelope_decay * np.exp(-time / 20e-9))
    late = time - out_delay
    out = envelope * (np.sin(omega * late + np.radians(phase_deg))
                      + 10 ** (h2_dbc / 20) * np.sin(2 * omega * late + 0.3)
                      + 10 ** (h3_dbc / 20) * np.sin(3 * omega * late + 0.7))
    out = np.where(enabled, out, 0.0)

    # gate, rising a quarter into each cycle
    phase = (cycle - 0.25) % 1.0 / F0
    gate = np.where(phase < duty / F0, np.minimum(VDD * phase / GATE_RISE, VDD),
                    np.maximum(VDD - VDD * (phase - duty / F0) / GATE_RISE, 0))
    gate = np.where(enabled, gate, 0.0)
    if gate_spike is not None:
        at_cycle, level = gate_spike
        gate = np.where(np.abs(cycle - at_cycle) < 0.5 / samples, level, gate)
    crossing = (np.floor(cycle - 0.25) + 0.25) / F0 + 0.1 * GATE_RISE
    theta = omega * (time - crossing)
    drain_von = np.full_like(time, von)
    if worst_cycle is not None:
        index, value = worst_cycle
        drain_von = np.where(np.floor(cycle - 0.25) == index, value, drain_von)
    drain = vddpa * drain_shape(theta, drain_von, slope, peak)
    for delay, bump in bumps:
        drain = drain + vddpa * bump * np.exp(-((time - crossing - delay) / BUMP_WIDTH) ** 2)
    drain = np.where(enabled, drain, 0.0)
    if spike is not None:
        at_cycle, level = spike
        drain = np.where(np.abs(cycle - at_cycle) < 0.5 / samples, vddpa * level, drain)

    # IP ground behind its lead, under the drain, gate and rail
    ground = vss_offset + vss_mv * 1e-3 / 2 * np.sin(omega * time + 1.1)
    drain = drain + ground
    gate = gate + ground

    # supplies and input
    vin = 0.6 * np.sin(omega * time)
    iin = 2 * input_mw * 1e-3 / 0.6 * np.sin(omega * time)
    traces = {
        "time": time, "v(rfout)": out, "v(xpa.drain)": drain, "v(xpa.gate)": gate, "v(pd)": pd,
        "v(rfin)": vin, "i(vsense)": iin,
        "i(vdd)": np.full_like(time, -vdd_ma * 1e-3), "i(vddpa)": np.full_like(time, -vddpa_ma * 1e-3),
    }

    # core rail with its ripple
    rail = VDD + ripple_mv * 1e-3 / 2 * np.sin(omega * time + 0.4)
    if rail_spike is not None:
        at_cycle, level = rail_spike
        rail = np.where(np.abs(cycle - at_cycle) < 0.5 / samples, level, rail)
    traces["v(vdd)"] = rail + ground
    traces["v(vss)"] = ground

    # core ports, the vss ammeter reading into the core
    for port, (mean, peak) in ports_ma.items():
        name, sign = PORT_TRACES[port]
        traces[name] = sign * 1e-3 * (mean + peak * np.sin(omega * time + 0.6))

    # winding resistors, 1 ohm each, with the far node the one that the figures use
    # The resistor drop is I sin, so the mean loss is I^2/2.
    for name, (near, far) in BRANCH_NODES.items():
        peak = np.sqrt(2 * losses_mw[name] * 1e-3)
        flow = peak * np.sin(omega * time + 0.2)
        if far not in traces:
            traces[far] = 0.1 * np.sin(omega * time)
        traces[f"i(@r.xpa.xload.{name}[i])"] = flow
        traces[near] = traces[far] + flow

    for name in drop:
        traces.pop(name)
    return traces
