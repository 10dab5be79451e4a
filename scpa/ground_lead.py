# ============================================================================
# ground_lead.py : whole-IP figures against the ground lead
# ============================================================================

import json
import re
import sys
from pathlib import Path

from scpa.pin_sweep import (CONFIG, RecordError, conditions, corner_sentence, entry, failures, netlist_views,
                            record_main, report_points, simulated, timed, views)
from scpa.spice import Setting, pa_body

BENCH    = "ground_lead"
LEAD_NH  = (0.05, 0.1, 0.2, 0.3)
PACKAGE  = Path("benches/package.spice")
RECORDS  = Path("build/records/ground_lead")
TABLE    = Path("doc/ground_lead.md")

LEAD_LINE   = re.compile(r"^(lvss\s+vss\s+xvss\s+)(\S+)(.*)$", re.IGNORECASE)
SERIES_LINE = re.compile(r"^rvss\s+xvss\s+0\s+(\S+)", re.IGNORECASE)

# Limits are typed from signoff/scpa.limits.toml and signoff/scpa.toml for the
# reader only. Each entry is a row's name and bound, then its notes.
FIGURES = {
    "pout_dbm":       ("dBm",     2, (("pout_typical", "min 9", "tt only"), ("pout", "min 6"))),
    "de_pct":         ("%",       1, (("drain_efficiency", "min 30"),)),
    "pae_pct":        ("%",       1, (("pae", "min 36", "stretch", "tt only"),)),
    "ptotal_mw":      ("mW",      1, (("supply_power", "max 60", "tt only"),)),
    "vds_peak_ratio": ("x VDD",   3, (("vds_peak", "max 4.0"),)),
    "vds_min_v":      ("V",       3, ()),
    "h2_dbc":         ("dBc",     1, (("h2", "max -25"), ("h2_stretch", "max -35", "stretch"))),
    "von_ratio":      ("x VDD",   3, (("zvs_voltage", "max 0.10", "tt only"), ("soft_switching", "max 0.5"))),
    "slope_ratio":    ("x VDD w", 3, (("zvs_slope", "max 0.5", "tt only"),)),
    "gate_stress_v":  ("V",       3, (("last_stage_overstress", "max 1.98"),)),
    "vdd_peak_v":     ("V",       3, (("rail_peak", "max 1.98"),)),
    "vdd_ripple_mv":  ("mV",      1, (("vdd_ripple", "max 30"),)),
    "vss_bounce_mv":  ("mV",      1, ()),
}


def label(lead_nh):
    return f"{lead_nh:g}".replace(".", "p") + "nh"


# ----------------------------------------------------------------------------
# Package with the lead changed
# ----------------------------------------------------------------------------

def ground_body(lines):
    """Indices of the lines inside the package's ground subcircuit."""
    starts = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+ground\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise RecordError(f"the package holds {len(starts)} ground subcircuits, not one")
    for end in range(starts[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[end], re.IGNORECASE):
            return range(starts[0] + 1, end)
    raise RecordError("the package's ground subcircuit has no .ends")


def only_line(lines, pattern, name):
    found = [index for index in ground_body(lines) if pattern.match(lines[index])]
    if len(found) != 1:
        raise RecordError(f"the package's ground subcircuit holds {len(found)} {name} lines, not one")
    return found[0]


def series_ohm(text):
    lines = text.splitlines()
    return float(SERIES_LINE.match(lines[only_line(lines, SERIES_LINE, "rvss")]).group(1))


def with_lead(text, lead_nh):
    """The package text with the ground lead at lead_nh and all else kept."""
    series_ohm(text)
    lines = text.splitlines(keepends=True)
    index = only_line(lines, LEAD_LINE, "lvss")
    lines[index] = LEAD_LINE.sub(lambda match: f"{match.group(1)}{lead_nh:g}n{match.group(3)}", lines[index])
    return f"* written by scpa/ground_lead.py with a {lead_nh:g} nH ground lead\n" + "".join(lines)


# ----------------------------------------------------------------------------
# One corner through signoff
# ----------------------------------------------------------------------------

def simulate(setting, lead_nh, package):
    title = f"pa with a {lead_nh:g} nH ground lead, corner {setting.corner}"
    return simulated({"lead_nh": lead_nh}, setting, title, pa_body(package=package), package.parent, FIGURES)


def sweep(environ, records=RECORDS, package=PACKAGE):
    setting = Setting(environ)
    cells = netlist_views(setting.netlist)

    # one package file per point
    text = Path(package).read_text()
    packages = []
    for lead_nh in LEAD_NH:
        path = setting.folder / f"lead_{label(lead_nh)}" / "package.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(with_lead(text, lead_nh))
        packages.append(path)

    points, cpu_s = timed(lambda point: simulate(setting, *point), list(zip(LEAD_NH, packages)))

    record = {"record": BENCH, "corner": setting.corner, "conditions": conditions(environ), "cells": cells,
              "command": f"signoff sim {CONFIG} {BENCH} --corner {setting.corner}", "folder": str(setting.folder),
              "series_ohm": series_ohm(text), "cpu_s_per_run": cpu_s / len(LEAD_NH), "points": points}
    records.mkdir(parents=True, exist_ok=True)
    (records / f"{setting.corner}.json").write_text(json.dumps(record, indent=2) + "\n")
    return record


def report(record):
    return report_points(record, "lead_nh", FIGURES, label, lambda lead_nh: f"lead {lead_nh:g} nH")


# ----------------------------------------------------------------------------
# Table from the corner records
# ----------------------------------------------------------------------------

def load(corners, records=RECORDS):
    loaded = {}
    for corner in corners:
        path = Path(records) / f"{corner}.json"
        if not path.is_file():
            raise RecordError(f"{path}: no record of corner {corner}; run make ground-lead")
        record = json.loads(path.read_text())
        if record.get("record") != BENCH or record.get("corner") != corner:
            raise RecordError(f"{path}: holds {record.get('record')} at {record.get('corner')}, not {BENCH} at {corner}")
        if [point["lead_nh"] for point in record["points"]] != list(LEAD_NH):
            raise RecordError(f"{path}: its ground leads are not {list(LEAD_NH)} nH")
        for point in record["points"]:
            missing = [name for name in FIGURES if point["status"] == "measured" and name not in point]
            if missing:
                raise RecordError(f"{path}: the {point['lead_nh']:g} nH point has no {', '.join(missing)}")
        loaded[corner] = record
    return loaded


def limit_text(figure, corner):
    rows = [f"{bound} ({', '.join((row, *notes))})" for row, bound, *notes in FIGURES[figure][2]
            if corner == "tt" or "tt only" not in notes]
    return ", ".join(rows) or "none"


def corner_table(number, corner, record):
    lines = [f"## {number}. Figures at {corner}", "",
             f"Table {number - 1} gives the pa bench's figures at {corner} against the ground lead's inductance.", "",
             "| Figure | Unit | " + " | ".join(f"{lead_nh:g} nH" for lead_nh in LEAD_NH) + " | Limit |",
             "|---" * (3 + len(LEAD_NH)) + "|"]
    for figure, (unit, digits, _) in FIGURES.items():
        values = [entry(point, figure, digits) for point in record["points"]]
        lines.append(f"| `{figure}` | {unit} | " + " | ".join(values) + f" | {limit_text(figure, corner)} |")
    return lines + [""]


def table(records):
    corners = list(records)
    extracted, schematic = views(records)
    ohms = {record["series_ohm"] for record in records.values()}
    if len(ohms) != 1:
        raise RecordError("the corners were run with different ground resistances")
    failed = failures(records)
    leads = ", ".join(f"{lead_nh:g}" for lead_nh in LEAD_NH[:-1]) + f" and {LEAD_NH[-1]:g}"
    lines = [f"Written by `make ground-lead` (scpa/ground_lead.py), which runs `signoff sim {CONFIG} {BENCH} "
             f"--corner CORNER` at {' and '.join(corners)} and then `python3 -m scpa.ground_lead table "
             f"{' '.join(corners)}`. Edit the generator, not this file.", "",
             "# Ground Lead", "",
             f"The IP's `vss` returns to the board through several downbonds to an exposed pad. The benches model "
             f"them as one lead in series with {ohms.pop():g} ohm (subcircuit `ground` in benches/package.spice), "
             f"and every other bench uses 0.1 nH. This record runs the pa bench with the lead at {leads} nH and "
             "nothing else changed.", "",
             "## 1. Conditions", "",
             "The figures come from transistor-level transients of the whole IP, with "
             f"{', '.join(extracted) or 'no cell'} simulated as the capacitance-only extraction of its layout and "
             f"{', '.join(schematic) or 'no cell'} as schematics. "
             + " ".join(corner_sentence(corner, record["conditions"]) for corner, record in records.items())
             + " The carrier is 2.4 GHz with 0 dBm available from 50 ohm, and the output drives 50 ohm.", "",
             "Drain, gate and rail voltages are read against the IP's own `vss`, behind the lead. The bounce "
             "(`vss_bounce_mv`) is the peak-to-peak `vss` over the last ten cycles before power-down, and "
             "`vds_min_v` is the drain's lowest voltage from release to the end of the run.", "",
             "The limit column gives each row of signoff/scpa.limits.toml and signoff/scpa.toml that reads the "
             "figure from the pa bench at that corner, as the files state it. Rows marked tt only hold at tt "
             "alone, and stretch rows are goals. signoff judges the 0.1 nH bench alone.", ""]
    for index, (corner, record) in enumerate(records.items()):
        lines += corner_table(index + 2, corner, record)
    if failed:
        lines += [f"## {len(corners) + 2}. Failed Points", "",
                  "The points below could not be simulated or measured, so the tables mark them as failed.", ""]
        lines += [f"- {corner} at {point['lead_nh']:g} nH ({point['reason']})" for corner, point in failed]
        lines.append("")
    return "\n".join(lines), failed


def write(corners, records=RECORDS, table_path=TABLE):
    text, failed = table(load(corners, records))
    Path(table_path).write_text(text)
    return [f"{corner} at {point['lead_nh']:g} nH ({point['reason']})" for corner, point in failed]


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------

def main(argv):
    record_main(argv, "python3 -m scpa.ground_lead", "ground lead", sweep, report, write, f"table in {TABLE}")


if __name__ == "__main__":
    main(sys.argv[1:])
