# ============================================================================
# records_doc.py : supply sweep and band documents from corner files
# ============================================================================

import argparse
import csv
import json
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from scpa.characterise import IMPEDANCE_TOLERANCE
from scpa.model_records import (BAND_MHZ, BAND_PA_HZ, BAND_STEP_MHZ, CONFIG, RECORDS, REFERENCE_VOLTS,
                                SUPPLY_PA_VOLTS, SUPPLY_VOLTS, RecordError, corner_path, wrap_degrees)

LIMITS      = Path("signoff/scpa.limits.toml")
DOC         = Path("doc")
DISAGREE_DB = 0.5
FIGURE_SIZE = (7.0, 4.5)
DPI         = 100
COLOURS     = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:green"}
SOURCES     = ("model", "model_own_gate", "transistors")
SOURCE_TEXT = {"model": "model", "model_own_gate": "own-gate model", "transistors": "transistor"}
CSV_COLUMNS = ("corner", "source", "gate_vddpa_v", "vddpa_v", "out_amplitude_v", "pout_dbm", "de_pct",
               "phase_deg", "am_pm_deg", "status")


# ----------------------------------------------------------------------------
# Corner files
# ----------------------------------------------------------------------------

def load(bench, corners, records=RECORDS, limits=LIMITS):
    """Each corner's file, refused when one is missing or does not hold the
    corner that the limits define."""
    defined = {corner["name"]: corner for corner in tomllib.loads(Path(limits).read_text())["corner"]}
    unknown = [corner for corner in corners if corner not in defined]
    if unknown:
        raise RecordError(f"{', '.join(unknown)} is not a corner of {limits}")
    missing = [str(corner_path(bench, corner, records)) for corner in corners
               if not corner_path(bench, corner, records).is_file()]
    if missing:
        raise RecordError(f"no {bench} results in {', '.join(missing)}; run its corners first")

    loaded = {}
    for corner in corners:
        path = corner_path(bench, corner, records)
        data = json.loads(path.read_text())
        if data.get("record") != bench or data.get("corner") != corner:
            raise RecordError(f"{path} holds {data.get('record')} at {data.get('corner')}, not {bench} at {corner}")
        condition = defined[corner]
        if not (math.isclose(data["vdd_v"], condition["vdd"]) and math.isclose(data["temp_c"], condition["temp"])):
            raise RecordError(f"{path} was run at {data['vdd_v']} V and {data['temp_c']} C, which is not {corner} "
                              f"in {limits}")
        loaded[corner] = dict(data, condition=condition)
    return loaded


def common_view(records):
    found = {json.dumps(record["views"], sort_keys=True) for record in records.values()}
    if len(found) != 1:
        raise RecordError("the corners' netlists differ in which cells are extracted")
    return next(iter(records.values()))["views"]


def transistor_label(records):
    extracted = sorted(cell for cell, kind in common_view(records).items() if kind == "extracted")
    return f"transistors with {', '.join(extracted)} extracted" if extracted else "transistors, all schematics"


def views(records):
    """Which cells were extracted, the same at every corner."""
    view = common_view(records)
    extracted = sorted(cell for cell, kind in view.items() if kind == "extracted")
    schematic = sorted(cell for cell, kind in view.items() if kind == "schematic")
    parts = []
    if extracted:
        parts.append(f"{listed(extracted)} extracted")
    if schematic:
        parts.append(f"{listed(schematic)} as schematics")
    return " and ".join(parts)


def listed(names, quoted=True):
    names = [f"`{name}`" if quoted else name for name in names]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def condition_text(condition):
    temp = f"{condition['temp']:g}".replace("-", "−")
    text = f"{condition['name']} ({condition['process']} process, vdd {condition['vdd']:g} V, {temp} °C"
    if "res" in condition:
        text += f", {condition['res']} resistors and capacitors"
    return text + ")"


def first_line(target, bench, record, records):
    corner_list = ",".join(records)
    return (f"Written by `make {target}`, which runs `signoff sim {CONFIG} {bench} --corner {corner_list}` and then "
            f"`python3 -m scpa.records_doc {record} --corners {corner_list}`. Model figures come from "
            f"the class-E model (scpa/model.py), and transistor figures from the whole PA in ngspice with "
            f"{views(records)}. Corners: {', '.join(condition_text(r['condition']) for r in records.values())}.")


# ----------------------------------------------------------------------------
# Number formats
# ----------------------------------------------------------------------------

def number(value, digits):
    text = f"{value:.{digits}f}"
    if float(text) == 0:
        text = f"{0:.{digits}f}"
    return text.replace("-", "−")


def cell(point, name, digits):
    if point is None:
        return ""
    if "failed" in point:
        return "failed"
    if name == "am_pm_deg" and "am_pm_failed" in point:
        return "failed"
    return number(point[name], digits)


def difference(model, transistor, name, digits, wrap=False):
    if model is None or transistor is None:
        return ""
    if any("failed" in point or name not in point for point in (model, transistor)):
        return "failed"
    value = model[name] - transistor[name]
    return number(wrap_degrees(value) if wrap else value, digits)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def failure_notes(records, keys):
    notes = []
    for corner, record in records.items():
        if record.get("switch_failed"):
            notes.append(f"At {corner} the switch characterisation failed: {record['switch_failed']}.")
        for key in keys:
            for point in record[key]:
                where = (f"vddpa = {point['vddpa_v']:g} V" if "vddpa_v" in point
                         else f"{point['frequency_hz'] / 1e9:.3f} GHz")
                source = SOURCE_TEXT[key]
                if "failed" in point:
                    notes.append(f"At {corner}, {where}, the {source} point failed: {point['failed']}.")
                elif "am_pm_failed" in point:
                    notes.append(f"At {corner}, {where}, the {source} AM-PM failed: {point['am_pm_failed']}.")
    return notes


def cost(records):
    """CPU seconds of every model run and of every transistor run."""
    model = [point["cpu_s"] for record in records.values() for key in ("model", "model_own_gate")
             for point in record.get(key, []) if "failed" not in point]
    transistors = [point["cpu_s"] for record in records.values() for point in record["transistors"]
                   if "failed" not in point]
    return model, transistors


def cost_paragraph(records):
    model, transistors = cost(records)
    if not model:
        return "No model run completed, so no CPU time is given."
    text = (f"Each of the {len(model)} model runs took {min(model):.1f} s to {max(model):.1f} s of CPU "
            f"(mean {np.mean(model):.1f} s), after the switch is characterised once for each corner.")
    if transistors:
        text += (f" Each pa transient took {min(transistors):.0f} s to {max(transistors):.0f} s "
                 f"of CPU (mean {np.mean(transistors):.0f} s).")
    return text


def impedance_text(records):
    errors = [point["impedance_error_pct"] for record in records.values() for key in ("model", "model_own_gate")
              for point in record.get(key, []) if "impedance_error_pct" in point]
    return f" (the largest error was {max(errors):.2f}%)" if errors else ""


def plot_note(figure, target, text):
    figure.text(0.01, 0.01, f"generated by scpa/records_doc.py, make {target}; {text}", fontsize=6, color="grey")


# ----------------------------------------------------------------------------
# Supply sweep
# ----------------------------------------------------------------------------

def by_supply(points):
    return {point["vddpa_v"]: point for point in points}


def supply_corner_section(index, corner, record):
    model, transistors = by_supply(record["model"]), by_supply(record["transistors"])
    lines = [f"### 2.{index} {corner}", "",
             f"Table {index} gives the model at every supply and the transistors at their own supplies at "
             f"{corner}. The model's gate waveform is the one from the transistor run at vddpa = "
             f"{record['gate_vddpa_v']:g} V at every row.", ""]
    header = ["vddpa (V)", "Model amplitude (V)", "Model Pout (dBm)", "Model DE (%)", "Model AM-PM (°)",
              "Transistor amplitude (V)", "Transistor Pout (dBm)", "Transistor DE (%)", "Transistor AM-PM (°)"]
    rows = []
    for volts in sorted(set(model) | set(transistors)):
        row = [f"{volts:.2f}"]
        for point in (model.get(volts), transistors.get(volts)):
            row += [cell(point, "out_amplitude_v", 3), cell(point, "pout_dbm", 2), cell(point, "de_pct", 1),
                    cell(point, "am_pm_deg", 2)]
        rows.append(row)
    return lines + table(header, rows) + [""]


def worst(pairs, name, wrap=False):
    """Largest magnitude of model minus transistors over the pairs that both hold the figure."""
    values = [model[name] - transistor[name] for model, transistor in pairs
              if model is not None and name in model and name in transistor]
    values = [abs(wrap_degrees(value) if wrap else value) for value in values]
    return max(values) if values else None


def supply_comparison(records, table_number):
    header = ["Corner", "vddpa (V)", "ΔPout, nominal gate (dB)", "ΔPout, own gate (dB)", "ΔDE, nominal gate (%)",
              "ΔAM-PM, nominal gate (°)", "ΔAM-PM, own gate (°)"]
    rows, apart, nominal_pairs, own_pairs = [], [], [], []
    for corner, record in records.items():
        model, own = by_supply(record["model"]), by_supply(record["model_own_gate"])
        for volts, transistor in sorted(by_supply(record["transistors"]).items()):
            nominal, gate = model.get(volts), own.get(volts)
            rows.append([corner, f"{volts:.2f}",
                         difference(nominal, transistor, "pout_dbm", 2), difference(gate, transistor, "pout_dbm", 2),
                         difference(nominal, transistor, "de_pct", 1),
                         difference(nominal, transistor, "am_pm_deg", 2, wrap=True),
                         difference(gate, transistor, "am_pm_deg", 2, wrap=True)])
            nominal_pairs.append((nominal, transistor))
            own_pairs.append((gate, transistor))
            if "pout_dbm" in transistor and nominal is not None and "pout_dbm" in nominal:
                error = nominal["pout_dbm"] - transistor["pout_dbm"]
                if abs(error) > DISAGREE_DB:
                    apart.append(f"{corner} at {volts:g} V ({number(error, 2)} dB)")
    compared = sum(1 for model, transistor in nominal_pairs
                   if model is not None and "pout_dbm" in model and "pout_dbm" in transistor)
    lines = [f"Table {table_number} gives the model minus the transistors at each transistor point. The own-gate "
             "columns run the model with the gate waveform of that same transistor run, which separates the "
             "nominal-gate assumption from the model's own error.", ""]
    lines += table(header, rows) + [""]
    if apart:
        lines.append(f"The model's output power is more than {DISAGREE_DB} dB from the transistors' at "
                     f"{len(apart)} of {compared} points: {', '.join(apart)}.")
    else:
        lines.append(f"The model's output power is within {DISAGREE_DB} dB of the transistors' at all {compared} "
                     "points compared.")
    spans = [worst(nominal_pairs, "pout_dbm"), worst(nominal_pairs, "am_pm_deg", wrap=True),
             worst(own_pairs, "pout_dbm"), worst(own_pairs, "am_pm_deg", wrap=True)]
    if None not in spans:
        lines[-1] += (f" With the nominal gate the largest differences are {spans[0]:.2f} dB in output power and "
                      f"{spans[1]:.2f}° in AM-PM, and with each run's own gate {spans[2]:.2f} dB and "
                      f"{spans[3]:.2f}°.")
    return lines + [""]


def supply_csv(records, path, target):
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by make {target} (scpa/records_doc.py) from build/records/supply_sweep; "
                     "sources and columns are described in doc/supply_sweep.md\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(CSV_COLUMNS)
        for corner, record in records.items():
            for source in SOURCES:
                for point in record[source]:
                    gate = record["gate_vddpa_v"] if source == "model" else point["vddpa_v"]
                    values = [corner, source, f"{gate:g}", f"{point['vddpa_v']:g}"]
                    if "failed" in point:
                        writer.writerow(values + [""] * 5 + [f"failed: {point['failed']}"])
                        continue
                    values += [f"{point[name]:.5g}" for name in ("out_amplitude_v", "pout_dbm", "de_pct", "phase_deg")]
                    if "am_pm_failed" in point:
                        writer.writerow(values + ["", f"failed AM-PM: {point['am_pm_failed']}"])
                    else:
                        writer.writerow(values + [f"{point['am_pm_deg']:.5g}", "ok"])


def supply_plot(records, path, target):
    figure, axes = plt.subplots(2, 2, figsize=FIGURE_SIZE, dpi=DPI, sharex=True)
    panels = (("out_amplitude_v", "output amplitude (V)"), ("pout_dbm", "Pout (dBm)"),
              ("de_pct", "drain efficiency (%)"), ("am_pm_deg", "AM-PM against 1.8 V (°)"))
    for axis, (name, label) in zip(axes.flat, panels):
        for corner, record in records.items():
            colour = COLOURS.get(corner)
            model = [(p["vddpa_v"], p[name]) for p in record["model"] if name in p]
            transistors = [(p["vddpa_v"], p[name]) for p in record["transistors"] if name in p]
            if model:
                axis.plot(*zip(*model), color=colour, linewidth=1.2, label=f"{corner} model")
            if transistors:
                axis.plot(*zip(*transistors), linestyle="none", marker="o", markersize=4, markerfacecolor="none",
                          color=colour, label=f"{corner} transistors")
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("vddpa (V)", fontsize=8)
    axes[0][0].legend(fontsize=6, ncol=2)
    figure.suptitle(f"Supply sweep: model at the nominal gate (lines), {transistor_label(records)} (circles)",
                    fontsize=8)
    plot_note(figure, target, "points that failed are not drawn and are listed in doc/supply_sweep.md")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def supply_document(records, target, bench):
    pa_supplies = listed([f"{volts:g}" for volts in SUPPLY_PA_VOLTS], quoted=False)
    lines = [first_line(target, bench, "supply", records), "", "# PA supply sweep", "",
             "The output amplitude of a class-E stage follows its drain supply, so the PA can be amplitude-modulated "
             "through `vddpa` while `vdd` holds the buffer and driver. This record gives the output amplitude, output "
             f"power, drain efficiency and AM-PM of the IP against `vddpa` from {min(SUPPLY_VOLTS):g} V to "
             f"{max(SUPPLY_VOLTS):g} V, with `vdd` at the corner's value, a 2.4 GHz carrier at 0 dBm available from "
             "50 Ω, and a 50 Ω load. The table in doc/supply_sweep.csv, beside this file, holds the same points for "
             "polar operation.", "",
             "## 1. Method", "",
             "At each corner the drawn switch is characterised once, and the pa bench is run at the corner's own "
             "supply (vddpa = vdd) to give the switch gate waveform. The model is then run at every `vddpa` with "
             "that nominal gate waveform and with its load network rebuilt from the bench with the PA supply source "
             "at `vddpa`. Every rebuilt network must match the simulator's drain impedance at the first three "
             f"harmonics to within {100 * IMPEDANCE_TOLERANCE:g}%{impedance_text(records)}. Transistor points come "
             f"from the pa bench at vddpa = {pa_supplies} V and at the corner's vdd.", "",
             "AM-PM is the phase of the output fundamental against the source carrier, less the phase at vddpa = "
             f"{REFERENCE_VOLTS:g} V from the same source, wrapped into (−180°, 180°]. The model is referred to "
             "the model and the transistors to the transistors. A positive AM-PM means that the output advances in phase.", "",
             "## 2. Results", ""]
    for index, (corner, record) in enumerate(records.items(), start=1):
        lines += supply_corner_section(index, corner, record)
    lines += ["## 3. Model against transistors", ""] + supply_comparison(records, len(records) + 1)
    notes = failure_notes(records, SOURCES)
    lines += ["## 4. Failed points", ""]
    lines += notes if notes else ["No point failed."]
    lines += ["", "## 5. Figure", "",
              "Figure 1 plots the model as lines and the transistors as circles for each corner.", "",
              "![Figure 1. Output amplitude, Pout, drain efficiency and AM-PM against vddpa](supply_sweep.png)", "",
              "## 6. Machine-readable copy", "",
              "doc/supply_sweep.csv has one row for each point, with a comment line first. Its columns are given "
              "below.", ""]
    lines += table(["Column", "Content"], [
        ["corner", "corner name"],
        ["source", "`model` (nominal gate), `model_own_gate` (gate of the transistor run at the same vddpa) or "
                   "`transistors`"],
        ["gate_vddpa_v", "vddpa of the transistor run that gave the gate waveform, V"],
        ["vddpa_v", "PA supply, V"],
        ["out_amplitude_v", "output fundamental, peak, V"],
        ["pout_dbm", "output power into 50 Ω, dBm"],
        ["de_pct", "drain efficiency against the vddpa power, %"],
        ["phase_deg", "output fundamental against the source carrier, degrees"],
        ["am_pm_deg", "phase_deg less that of the same source at 1.8 V, wrapped, degrees"],
        ["status", "`ok`, or `failed:` with the reason, in which case the figures are empty"],
    ])
    lines += ["", "## 7. Run cost", "", cost_paragraph(records), ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Band
# ----------------------------------------------------------------------------

def by_frequency(points):
    return {point["frequency_hz"]: point for point in points}


def band_corner_section(index, corner, record):
    model, transistors = by_frequency(record["model"]), by_frequency(record["transistors"])
    lines = [f"### 2.{index} {corner}", "",
             f"Table {index} gives the model at every frequency and the transistors at the band's edges and "
             f"centre at {corner}.", ""]
    header = ["Carrier (GHz)", "Gate from (GHz)", "Model Pout (dBm)", "Model DE (%)", "Model H2 (dBc)",
              "Transistor Pout (dBm)", "Transistor DE (%)", "Transistor H2 (dBc)"]
    rows = []
    for frequency in sorted(set(model) | set(transistors)):
        point = model.get(frequency)
        row = [f"{frequency / 1e9:.3f}", f"{point['gate_from_hz'] / 1e9:.3f}" if point else ""]
        for point in (model.get(frequency), transistors.get(frequency)):
            row += [cell(point, "pout_dbm", 2), cell(point, "de_pct", 1), cell(point, "h2_dbc", 1)]
        rows.append(row)
    return lines + table(header, rows) + [""]


def band_comparison(records, table_number):
    header = ["Corner", "Carrier (GHz)", "ΔPout (dB)", "ΔDE (%)", "ΔH2 (dB)"]
    rows, apart, compared = [], [], 0
    for corner, record in records.items():
        model = by_frequency(record["model"])
        for frequency, transistor in sorted(by_frequency(record["transistors"]).items()):
            twin = model.get(frequency)
            rows.append([corner, f"{frequency / 1e9:.3f}", difference(twin, transistor, "pout_dbm", 2),
                         difference(twin, transistor, "de_pct", 1), difference(twin, transistor, "h2_dbc", 1)])
            if "failed" in transistor or twin is None or "failed" in twin:
                continue
            compared += 1
            error = twin["pout_dbm"] - transistor["pout_dbm"]
            if abs(error) > DISAGREE_DB:
                apart.append(f"{corner} at {frequency / 1e9:.3f} GHz ({number(error, 2)} dB)")
    lines = [f"Table {table_number} gives the model minus the transistors at each transistor point, where the model "
             "uses the gate of that same run.", ""]
    lines += table(header, rows) + [""]
    if apart:
        lines.append(f"The model's output power is more than {DISAGREE_DB} dB from the transistors' at "
                     f"{len(apart)} of {compared} points: {', '.join(apart)}.")
    else:
        lines.append(f"The model's output power is within {DISAGREE_DB} dB of the transistors' at all {compared} "
                     "points compared.")
    lines += ["", gate_jump_text(records)]
    return lines + [""]


def slope(low, high):
    return (high["pout_dbm"] - low["pout_dbm"]) / (high["frequency_hz"] - low["frequency_hz"])


def gate_jumps(points):
    """Steps in the model's output power where its gate source changes, less
    the trend of the steps on either side that keep one gate."""
    points = sorted(points, key=lambda point: point["frequency_hz"])
    jumps = []
    for k in range(1, len(points) - 2):
        before, low, high, after = points[k - 1:k + 3]
        if any("failed" in point for point in (before, low, high, after)):
            continue
        sources = [point["gate_from_hz"] for point in (before, low, high, after)]
        if sources[0] != sources[1] or sources[1] == sources[2] or sources[2] != sources[3]:
            continue
        trend = (slope(before, low) + slope(high, after)) / 2
        span = high["frequency_hz"] - low["frequency_hz"]
        jumps.append((low["frequency_hz"], high["frequency_hz"], high["pout_dbm"] - low["pout_dbm"] - trend * span))
    return jumps


def gate_jump_text(records):
    jumps = [(abs(jump), corner, low, high) for corner, record in records.items()
             for low, high, jump in gate_jumps(record["model"])]
    if not jumps:
        return "No change of gate source has model points on both sides to compare."
    size, corner, low, high = max(jumps)
    reach = max(abs(point["frequency_hz"] - point["gate_from_hz"]) for record in records.values()
                for point in record["model"])
    return (f"Where the model's gate changes from one transistor run to the next, its output power jumps by up to "
            f"{size:.2f} dB beyond the trend on either side ({corner}, {low / 1e9:.3f} GHz to {high / 1e9:.3f} GHz). "
            f"That jump is the order of the error in borrowing the gate of a run up to {reach / 1e6:.0f} MHz away.")


def band_plot(records, path, target):
    figure, axes = plt.subplots(1, 3, figsize=FIGURE_SIZE, dpi=DPI, sharex=True)
    panels = (("pout_dbm", "Pout (dBm)"), ("de_pct", "drain efficiency (%)"), ("h2_dbc", "H2 (dBc)"))
    for axis, (name, label) in zip(axes, panels):
        for corner, record in records.items():
            colour = COLOURS.get(corner)
            model = [(p["frequency_hz"] / 1e9, p[name]) for p in record["model"] if name in p]
            transistors = [(p["frequency_hz"] / 1e9, p[name]) for p in record["transistors"] if name in p]
            if model:
                axis.plot(*zip(*model), color=colour, linewidth=1.2, label=f"{corner} model")
            if transistors:
                axis.plot(*zip(*transistors), linestyle="none", marker="o", markersize=4, markerfacecolor="none",
                          color=colour, label=f"{corner} transistors")
        axis.set_ylabel(label, fontsize=8)
        axis.set_xlabel("carrier (GHz)", fontsize=8)
        axis.set_xticks([frequency / 1e9 for frequency in BAND_PA_HZ])
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=6)
    figure.suptitle(f"Bluetooth LE band: model with the nearest run's gate (lines), {transistor_label(records)} "
                    "(circles)", fontsize=8)
    plot_note(figure, target, "points that failed are not drawn and are listed in doc/band.md")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def band_document(records, target, bench):
    transistor_list = listed([f"{frequency / 1e9:.3f}" for frequency in BAND_PA_HZ], quoted=False)
    start, stop = (mhz / 1e3 for mhz in BAND_MHZ)
    lines = [first_line(target, bench, "band", records), "", "# Bluetooth LE band", "",
             "The load network is tuned at 2.4 GHz, and a Bluetooth LE transmitter uses carriers from "
             f"{start:.3f} GHz to {stop:.3f} GHz. This record gives the output power, drain efficiency and second "
             "harmonic over that band with `vddpa` and `vdd` at the corner's value, 0 dBm available from 50 Ω and a "
             "50 Ω load.", "",
             "## 1. Method", "",
             f"The pa bench is run at {transistor_list} GHz with its carrier moved. The model is run every "
             f"{BAND_STEP_MHZ} MHz from {start:.3f} GHz and at each of those carriers. Because the model needs a "
             "switch gate waveform at its own carrier, each model point takes the gate of the transistor run nearest "
             "in frequency (the lower one on a tie), stretched onto its own period. The column 'Gate from' names "
             "that run. The switch is characterised once for each corner, and the load network's drain impedance must "
             f"match the simulator's at the first three harmonics of each carrier to within "
             f"{100 * IMPEDANCE_TOLERANCE:g}%{impedance_text(records)}.", "",
             "## 2. Results", ""]
    for index, (corner, record) in enumerate(records.items(), start=1):
        lines += band_corner_section(index, corner, record)
    lines += ["## 3. Model against transistors", ""] + band_comparison(records, len(records) + 1)
    notes = failure_notes(records, ("model", "transistors"))
    lines += ["## 4. Failed points", ""]
    lines += notes if notes else ["No point failed."]
    lines += ["", "## 5. Figure", "",
              "Figure 1 plots the model as lines and the transistors as circles for each corner.", "",
              "![Figure 1. Pout, drain efficiency and H2 over the Bluetooth LE band](band.png)", "",
              "## 6. Run cost", "", cost_paragraph(records), ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def write_supply(corners, records=RECORDS, doc=DOC, limits=LIMITS):
    loaded = load("supply_sweep", corners, records, limits)
    doc = Path(doc)
    (doc / "supply_sweep.md").write_text(supply_document(loaded, "supply-sweep", "supply_sweep"))
    supply_csv(loaded, doc / "supply_sweep.csv", "supply-sweep")
    supply_plot(loaded, doc / "supply_sweep.png", "supply-sweep")
    return loaded


def write_band(corners, records=RECORDS, doc=DOC, limits=LIMITS):
    loaded = load("band", corners, records, limits)
    doc = Path(doc)
    (doc / "band.md").write_text(band_document(loaded, "band", "band"))
    band_plot(loaded, doc / "band.png", "band")
    return loaded


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m scpa.records_doc")
    parser.add_argument("record", choices=("supply", "band"))
    parser.add_argument("--corners", required=True, help="corner names with commas between them")
    parser.add_argument("--records", default=str(RECORDS))
    parser.add_argument("--doc", default=str(DOC))
    options = parser.parse_args(argv)
    write = write_supply if options.record == "supply" else write_band
    try:
        write(options.corners.split(","), options.records, options.doc)
    except RecordError as error:
        sys.exit(f"records_doc: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
