# ============================================================================
# model_records.py : supply sweep and band records at one corner
# ============================================================================

import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from scpa.characterise import (check_impedance, drain_impedance, gate_waveform, network_at_corner, pa_run,
                               switch_at_corner)
from scpa.measure import MeasureError
from scpa.model import F0, ClassE, Gate, ModelError
from scpa.pin_sweep import RecordError, netlist_views
from scpa.raw import RawError
from scpa.spice import Setting, SpiceError

RECORDS         = Path("build/records")
CONFIG          = "records/scpa_records.toml"
FAILURES        = (ModelError, SpiceError, MeasureError, RawError)

SUPPLY_VOLTS    = (1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 1.98)
SUPPLY_PA_VOLTS = (1.0, 1.4, 1.8, 1.98)
REFERENCE_VOLTS = 1.8

BAND_MHZ        = (2402, 2480)
BAND_STEP_MHZ   = 8
BAND_PA_HZ      = (2.402e9, 2.440e9, 2.480e9)
BAND_HZ         = tuple(sorted({1e6 * mhz for mhz in range(*BAND_MHZ, BAND_STEP_MHZ)} | set(BAND_PA_HZ)))

MODEL_FIGURES   = ("out_amplitude_v", "pout_dbm", "de_pct", "h2_dbc", "h3_dbc", "phase_deg", "von_ratio")
PA_FIGURES      = MODEL_FIGURES + ("pae_pct", "ptotal_mw", "cpu_s")


# ----------------------------------------------------------------------------
# Phase reference
# ----------------------------------------------------------------------------

def wrap_degrees(angle):
    """An angle brought into (-180, 180] degrees."""
    return 180 - (180 - angle) % 360


def with_am_pm(points, reference=REFERENCE_VOLTS):
    """Each point's output phase against that of the point at the reference
    supply from the same source, so that the carrier's own phase cancels."""
    base = next((point for point in points if math.isclose(point["vddpa_v"], reference)), None)
    if base is None or "failed" in base:
        missing = f"no phase at vddpa = {reference:g} V to refer to"
        return [dict(point) if "failed" in point else dict(point, am_pm_failed=missing) for point in points]
    return [dict(point) if "failed" in point else
            dict(point, am_pm_deg=wrap_degrees(point["phase_deg"] - base["phase_deg"])) for point in points]


def nearest(frequency, candidates=BAND_PA_HZ):
    """The candidate nearest to frequency, the lower one on a tie."""
    return min(candidates, key=lambda candidate: (abs(candidate - frequency), candidate))


# ----------------------------------------------------------------------------
# One point, model or transistors
# ----------------------------------------------------------------------------

def failed(point, error):
    return dict(point, failed=str(error))


def pa_point(setting, folder, point, vddpa=None, f0=None):
    """Transistor figures of one pa run and its switch gate folded into one
    period; the gate is None where the run failed."""
    try:
        waves, figures = pa_run(setting, folder, vddpa=vddpa, f0=f0)
        gate = gate_waveform(waves, setting.vdd, f0 or F0)
    except FAILURES as error:
        return failed(point, error), None
    return dict(point, **{name: float(figures[name]) for name in PA_FIGURES}), gate


def model_point(setting, switch, gate, folder, point, vddpa=None, f0=F0):
    """Model figures with the network rebuilt for vddpa and f0, after its
    drain impedance is checked against the simulator's."""
    if switch is None or gate is None:
        return failed(point, "no switch tables" if switch is None else "no gate waveform")
    try:
        network = network_at_corner(setting, folder, vddpa=vddpa, f0=f0)
        errors = check_impedance(network, switch, drain_impedance(setting, folder, vddpa, f0), f0)
        start = time.process_time()
        figures = ClassE(network, switch, gate, setting.vdd).run()
        cpu = time.process_time() - start
    except FAILURES as error:
        return failed(point, error)
    return dict(point, **{name: float(figures[name]) for name in MODEL_FIGURES},
                impedance_error_pct=100 * max(errors.values()), cpu_s=cpu)


def characterised_switch(setting, folder):
    try:
        return switch_at_corner(setting, folder), None
    except FAILURES as error:
        return None, f"switch characterisation failed: {error}"


# ----------------------------------------------------------------------------
# Supply sweep
# ----------------------------------------------------------------------------

def volts_label(volts):
    return f"{volts:.2f}".replace(".", "v")


def supply_sweep(setting):
    folder = setting.folder
    vdd = round(setting.vdd, 4)

    # transistors, the nominal run giving the model's gate
    transistors, gates = [], {}
    for vddpa in sorted(set(SUPPLY_PA_VOLTS) | {vdd}):
        point, gates[vddpa] = pa_point(setting, folder / f"pa_{volts_label(vddpa)}", {"vddpa_v": vddpa}, vddpa)
        transistors.append(point)
    switch, switch_failure = characterised_switch(setting, folder / "switch")

    # model at every supply, nominal gate
    model = []
    for vddpa in sorted(set(SUPPLY_VOLTS) | {vdd}):
        model.append(model_point(setting, switch, gates[vdd], folder / f"model_{volts_label(vddpa)}",
                                 {"vddpa_v": vddpa}, vddpa))

    # model at the transistor points, each with its own run's gate
    own_gate = []
    for vddpa, gate in gates.items():
        own_gate.append(model_point(setting, switch, gate, folder / f"own_{volts_label(vddpa)}",
                                    {"vddpa_v": vddpa}, vddpa))

    record = {
        "gate_vddpa_v": vdd,
        "switch_failed": switch_failure,
        "model": with_am_pm(model),
        "model_own_gate": with_am_pm(own_gate),
        "transistors": with_am_pm(transistors),
    }
    return record, supply_figures(record)


def supply_figures(record):
    """Figures that signoff prints for the corner."""
    model = {point["vddpa_v"]: point for point in record["model"]}
    pout_errors, phase_errors = [], []
    for point in record["transistors"]:
        twin = model.get(point["vddpa_v"])
        if "failed" in point or twin is None or "failed" in twin:
            continue
        pout_errors.append(abs(twin["pout_dbm"] - point["pout_dbm"]))
        if "am_pm_deg" in point and "am_pm_deg" in twin:
            phase_errors.append(abs(wrap_degrees(twin["am_pm_deg"] - point["am_pm_deg"])))
    figures = {}
    if pout_errors:
        figures["pout_error_db"] = max(pout_errors)
    if phase_errors:
        figures["am_pm_error_deg"] = max(phase_errors)
    for source, points in (("model", record["model"]), ("pa", record["transistors"])):
        for point in points:
            if "failed" in point or point["vddpa_v"] not in (min(SUPPLY_VOLTS), REFERENCE_VOLTS):
                continue
            label = volts_label(point["vddpa_v"])
            figures[f"{source}_pout_{label}_dbm"] = point["pout_dbm"]
            if "am_pm_deg" in point:
                figures[f"{source}_am_pm_{label}_deg"] = point["am_pm_deg"]
    figures.update(cost_figures(record))
    return figures


# ----------------------------------------------------------------------------
# Bluetooth LE band
# ----------------------------------------------------------------------------

def band(setting):
    folder = setting.folder

    # transistors at the band's edges and centre
    transistors, gates = [], {}
    for frequency in BAND_PA_HZ:
        point, gates[frequency] = pa_point(setting, folder / f"pa_{frequency / 1e6:.0f}mhz",
                                           {"frequency_hz": frequency}, f0=frequency)
        transistors.append(point)
    switch, switch_failure = characterised_switch(setting, folder / "switch")

    # Each model point borrows the gate of the nearest transistor run, scaled
    # onto its own period, because the model needs a gate at its own carrier.
    model = []
    for frequency in BAND_HZ:
        source = nearest(frequency)
        gate = None if gates[source] is None else Gate(gates[source].samples, frequency)
        point = {"frequency_hz": frequency, "gate_from_hz": source}
        model.append(model_point(setting, switch, gate, folder / f"model_{frequency / 1e6:.0f}mhz", point,
                                 f0=frequency))

    record = {"switch_failed": switch_failure, "model": model, "transistors": transistors}
    return record, band_figures(record)


def band_figures(record):
    model = {point["frequency_hz"]: point for point in record["model"]}
    errors = {"pout_error_db": [], "de_error_pct": [], "h2_error_db": []}
    for point in record["transistors"]:
        twin = model.get(point["frequency_hz"])
        if "failed" in point or twin is None or "failed" in twin:
            continue
        errors["pout_error_db"].append(abs(twin["pout_dbm"] - point["pout_dbm"]))
        errors["de_error_pct"].append(abs(twin["de_pct"] - point["de_pct"]))
        errors["h2_error_db"].append(abs(twin["h2_dbc"] - point["h2_dbc"]))
    figures = {name: max(values) for name, values in errors.items() if values}
    powers = [point["pout_dbm"] for point in record["model"] if "failed" not in point]
    if powers:
        figures["model_pout_min_dbm"] = min(powers)
        figures["model_pout_max_dbm"] = max(powers)
    figures.update(cost_figures(record))
    return figures


# ----------------------------------------------------------------------------
# Corner file and command line
# ----------------------------------------------------------------------------

def cost_figures(record):
    runs = [point["cpu_s"] for key in ("model", "model_own_gate") for point in record.get(key, [])
            if "failed" not in point]
    figures = {"model_cpu_s": float(np.mean(runs))} if runs else {}
    figures["failed_points"] = len(failures(record))
    return figures


def failures(record):
    found = [f"switch: {record['switch_failed']}"] if record.get("switch_failed") else []
    for key in ("transistors", "model", "model_own_gate"):
        for point in record.get(key, []):
            where = ", ".join(f"{name} {value:g}" for name, value in point.items()
                              if name in ("vddpa_v", "frequency_hz"))
            if "failed" in point:
                found.append(f"{key} at {where}: {point['failed']}")
            elif "am_pm_failed" in point:
                found.append(f"{key} AM-PM at {where}: {point['am_pm_failed']}")
    return found


def corner_path(bench, corner, records=RECORDS):
    return Path(records) / bench / f"{corner}.json"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m scpa.model_records")
    parser.add_argument("record", choices=("supply", "band"))
    options = parser.parse_args(argv)
    bench, run = {"supply": ("supply_sweep", supply_sweep), "band": ("band", band)}[options.record]

    try:
        setting = Setting()
    except SpiceError as error:
        sys.exit(f"{bench}: {error}")
    path = corner_path(bench, setting.corner)
    path.unlink(missing_ok=True)

    try:
        views = netlist_views(setting.netlist)
    except RecordError as error:
        sys.exit(f"{bench} at {setting.corner}: {error}")
    record, figures = run(setting)
    record = {
        "record": bench,
        "run": f"signoff sim {CONFIG} {bench} --corner {setting.corner}",
        "corner": setting.corner,
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd_v": setting.vdd,
        "temp_c": setting.temp,
        "views": views,
        **record,
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    problems = failures(record)
    if problems:
        sys.exit(f"{bench} at {setting.corner}: {len(problems)} failed\n" + "\n".join(problems))


if __name__ == "__main__":
    main(sys.argv[1:])
