# ============================================================================
# measure.py : class-E figures from a transient of the whole PA
# ============================================================================

import numpy as np

F0 = 2.4e9
LOAD_OHM = 50.0
WINDOW_CYCLES = 10
WINDOWS = 3
SETTLED_DB = 0.01
SAMPLES_PER_CYCLE = 256
SLOPE_STEP = 2e-12

NODES = {
    "out": "v(rfout)",
    "drain": "v(xpa.drain)",
    "gate": "v(xpa.gate)",
    "pd": "v(pd)",
    "rfin": "v(rfin)",
    "input_current": "i(vsense)",
    "vdd_current": "i(vdd)",
    "vddpa_current": "i(vddpa)",
    "vdd_rail": "v(vdd)",
    "vss": "v(vss)",
    "core_drain_current": "i(v.xpa.vdrain)",
    "core_vdd_current": "i(v.xpa.vcvdd)",
    "core_vss_current": "i(v.xpa.vcvss)",
}

# core ports, each with the sign that makes its mean current positive
PORTS = {"drain": ("core_drain_current", 1), "vdd": ("core_vdd_current", 1), "vss": ("core_vss_current", -1)}

# winding resistors of the load network: current, then its two ends
BRANCHES = {
    "l1": ("i(@r.xpa.xload.r1[i])", "v(xpa.xload.x1)", "v(xpa.drain)"),
    "l2": ("i(@r.xpa.xload.r2[i])", "v(xpa.xload.x2)", "v(xpa.ser)"),
    "tank": ("i(@r.xpa.xload.rtk[i])", "v(xpa.xload.x5)", "v(xpa.tank)"),
    "trap": ("i(@r.xpa.xload.rt[i])", "v(xpa.xload.x3)", "v(xpa.trap)"),
    "match": ("i(@r.xpa.xload.rm[i])", "v(xpa.xload.x4)", "v(rfout)"),
}


class MeasureError(Exception):
    pass


class Unsettled(MeasureError):
    pass


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def crossings(time, values, level, rising):
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def uniform(time, values, start, cycles, f0=F0):
    grid = start + np.arange(cycles * SAMPLES_PER_CYCLE) / (SAMPLES_PER_CYCLE * f0)
    return grid, np.interp(grid, time, values)


def harmonics(samples, cycles, orders=(1, 2, 3)):
    """Peak amplitudes of the given harmonics over a whole number of cycles."""
    spectrum = np.fft.rfft(samples) / len(samples)
    return {order: 2 * abs(spectrum[order * cycles]) for order in orders}


def fundamental_power(time, out, start, cycles, f0=F0, load=LOAD_OHM):
    _, samples = uniform(time, out, start, cycles, f0)
    return harmonics(samples, cycles, (1,))[1] ** 2 / (2 * load)


def db(ratio):
    return 10 * np.log10(ratio)


# ----------------------------------------------------------------------------
# Enable interval and settling
# ----------------------------------------------------------------------------

def enabled_interval(time, pd, vdd):
    falls = crossings(time, pd, vdd / 2, rising=False)
    if len(falls) == 0:
        raise MeasureError("pd never falls, so the PA is never enabled")
    rises = crossings(time, pd, vdd / 2, rising=True)
    rises = rises[rises > falls[0]]
    end = rises[0] if len(rises) else time[-1]
    return falls[0], end


def steady_windows(time, out, enable, disable, f0=F0):
    """Starts of the three windows ahead of disable, refused unless settled."""
    length = WINDOW_CYCLES / f0
    last_end = disable - 1 / f0
    starts = [last_end - (WINDOWS - k) * length for k in range(WINDOWS)]
    if starts[0] < enable:
        raise MeasureError(f"run too short: {WINDOWS} windows of {WINDOW_CYCLES} cycles do not fit after enable")
    powers = [fundamental_power(time, out, start, WINDOW_CYCLES, f0) for start in starts]
    if min(powers) <= 0:
        raise Unsettled("no output in a window")
    drift = abs(db(powers[-1] / powers[-2]))
    if drift > SETTLED_DB:
        raise Unsettled(f"output moved {drift:.4f} dB between the last two windows (limit {SETTLED_DB} dB)")
    return starts


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def supply_power(time, current, start, cycles, volts, name, f0=F0):
    _, samples = uniform(time, current, start, cycles, f0)
    power = -volts * samples.mean()
    if power <= 0:
        raise MeasureError(f"{name} supply absorbs {-power * 1e3:.3g} mW: its current sign is inverted or the source is miswired")
    return power


def branch_loss(waves, branch, start, cycles, f0=F0):
    current, near, far = (waves[name] for name in branch)
    _, drop = uniform(waves.time, near - far, start, cycles, f0)
    _, flow = uniform(waves.time, current, start, cycles, f0)
    loss = np.mean(drop * flow)
    if loss < 0:
        raise MeasureError(f"resistor {branch[0]} returns {-loss * 1e3:.3g} mW: its current or node order is reversed")
    return loss


def port_current(time, current, start, cycles, name, f0=F0):
    """Mean and RMS of a core port's current over whole cycles."""
    _, samples = uniform(time, current, start, cycles, f0)
    mean = samples.mean()
    if mean <= 0:
        raise MeasureError(f"core {name} port carries {mean * 1e3:.3g} mA the wrong way: its ammeter is reversed")
    return mean, np.sqrt(np.mean(samples ** 2))


def rising_edges(time, gate, start, stop, vdd):
    """Each rise of the gate from 10% to 90% of VDD that starts inside the
    window, as the pair of instants."""
    lows = crossings(time, gate, 0.1 * vdd, rising=True)
    highs = crossings(time, gate, 0.9 * vdd, rising=True)
    lows = lows[(lows >= start) & (lows < stop)]
    edges = []
    for low in lows:
        later = highs[highs > low]
        if len(later):
            edges.append((low, later[0]))
    if not edges:
        raise MeasureError("the switch gate never rises through 90% of VDD in the measured window")
    return edges


def rise_time(time, gate, start, stop, vdd):
    """Mean 10 to 90% rise of the gate over the rising edges inside the window."""
    return float(np.mean([high - low for low, high in rising_edges(time, gate, start, stop, vdd)]))


def turn_on_peak(time, gate, drain, start, stop, vdd):
    """Largest drain voltage while the gate rises from 10% to 90% of VDD,
    the worst over the rising edges inside the window. The samples between
    the two instants count, and the drain interpolated at each of them."""
    worst = -np.inf
    for low, high in rising_edges(time, gate, start, stop, vdd):
        inside = drain[(time > low) & (time < high)]
        ends = np.interp([low, high], time, drain)
        worst = max(worst, np.max(np.concatenate([inside, ends])))
    return worst


def duty(time, gate, start, cycles, vdd, f0=F0):
    """Share of the cycle with the switch gate above VDD/2."""
    _, samples = uniform(time, gate, start, cycles, f0)
    return float(np.mean(samples > vdd / 2))


def switching_instants(time, gate, drain, start, stop, vdd):
    """Worst drain voltage and slope where the gate rises through 10% of VDD."""
    instants = crossings(time, gate, 0.1 * vdd, rising=True)
    instants = instants[(instants >= start) & (instants <= stop)]
    if len(instants) == 0:
        raise MeasureError("the switch gate never rises in the measured window")
    volts = np.interp(instants, time, drain)
    slopes = (np.interp(instants + SLOPE_STEP, time, drain) - np.interp(instants - SLOPE_STEP, time, drain)) / (2 * SLOPE_STEP)
    return np.max(np.abs(volts)), np.max(np.abs(slopes))


def carrier_phase(grid, samples, f0=F0):
    """Phase of the fundamental in degrees against the source carrier sin(2 pi f0 t)."""
    phasor = np.mean(samples * np.exp(-2j * np.pi * f0 * grid))
    # Turn by +90 degrees, because the carrier's own phasor is -j/2.
    degrees = np.degrees(np.angle(1j * phasor))
    return 180 - (180 - degrees) % 360


def pa_figures(waves, vdd, vddpa=None, f0=F0, load=LOAD_OHM, nodes=NODES):
    vddpa = vdd if vddpa is None else vddpa
    if min(vdd, vddpa) <= 0:
        raise MeasureError(f"supplies must be positive, got vdd {vdd} V and vddpa {vddpa} V")
    time = waves.time
    trace = {key: waves[name] for key, name in nodes.items()}
    for key, values in trace.items():
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"trace {nodes[key]} holds values that are not finite")
    enable, disable = enabled_interval(time, trace["pd"], vdd)
    starts = steady_windows(time, trace["out"], enable, disable, f0)
    start, cycles = starts[-1], WINDOW_CYCLES
    stop = start + cycles / f0

    # output spectrum
    grid, out = uniform(time, trace["out"], start, cycles, f0)
    amplitude = harmonics(out, cycles)
    pout = amplitude[1] ** 2 / (2 * load)

    # supplies and input
    p_vddpa = supply_power(time, trace["vddpa_current"], start, cycles, vddpa, "vddpa", f0)
    p_vdd = supply_power(time, trace["vdd_current"], start, cycles, vdd, "vdd", f0)
    _, vin = uniform(time, trace["rfin"], start, cycles, f0)
    _, iin = uniform(time, trace["input_current"], start, cycles, f0)
    pin = np.mean(vin * iin)
    if pin < 0:
        raise MeasureError(f"input power {pin * 1e3:.3g} mW is negative: the input sense current is reversed")
    drain_efficiency = pout / p_vddpa
    if drain_efficiency > 1:
        raise MeasureError(f"drain efficiency {100 * drain_efficiency:.1f}% exceeds 100%")

    # drain, gate and rail stress from enable to the end of the run
    # Device voltages are read against the IP's own vss, behind its ground
    # lead; output and input power return to the board.
    span = time >= enable
    ground = trace["vss"]
    drain = trace["drain"] - ground
    gate = trace["gate"] - ground
    rail = trace["vdd_rail"] - ground
    peak = np.max(drain[span])
    gate_stress = np.max(np.maximum(gate, rail - gate)[span])
    _, ripple = uniform(time, rail, start, cycles, f0)
    _, bounce = uniform(time, ground, start, cycles, f0)

    # core port currents
    currents = {}
    for port, (key, sign) in PORTS.items():
        mean, rms = port_current(time, sign * trace[key], start, cycles, port, f0)
        currents[f"{port}_avg_ma"] = 1e3 * mean
        currents[f"{port}_rms_ma"] = 1e3 * rms

    # loss split over the vddpa power
    # The switch is booked with what the load and the five windings leave.
    shares = {name: branch_loss(waves, branch, start, cycles, f0) / p_vddpa for name, branch in BRANCHES.items()}
    shares["switch"] = 1 - drain_efficiency - sum(shares.values())

    von, slope = switching_instants(time, gate, drain, start, stop, vdd)
    turn_on = turn_on_peak(time, gate, drain, start, stop, vdd)
    return {
        "pout_dbm": db(pout / 1e-3),
        "de_pct": 100 * drain_efficiency,
        "pae_pct": 100 * (pout - pin) / (p_vdd + p_vddpa),
        "ptotal_mw": 1e3 * (p_vdd + p_vddpa),
        "vdd_mw": 1e3 * p_vdd,
        "vddpa_mw": 1e3 * p_vddpa,
        "out_amplitude_v": amplitude[1],
        "phase_deg": carrier_phase(grid, out, f0),
        "vds_peak_ratio": peak / vddpa,
        "vds_peak_v": peak,
        "h2_dbc": 20 * np.log10(amplitude[2] / amplitude[1]),
        "h3_dbc": 20 * np.log10(amplitude[3] / amplitude[1]),
        "von_ratio": von / vddpa,
        "slope_ratio": slope / (2 * np.pi * f0 * vddpa),
        "turn_on_peak_ratio": turn_on / vddpa,
        "vds_min_v": np.min(drain[span]),
        "gate_rise_ps": 1e12 * rise_time(time, gate, start, stop, vdd),
        "duty_pct": 100 * duty(time, gate, start, cycles, vdd, f0),
        "gate_stress_v": gate_stress,
        "vdd_ripple_mv": 1e3 * (ripple.max() - ripple.min()),
        "vdd_peak_v": np.max(rail[span]),
        "vss_bounce_mv": 1e3 * (bounce.max() - bounce.min()),
        **currents,
        **{f"loss_{name}_pct": 100 * share for name, share in shares.items()},
    }
