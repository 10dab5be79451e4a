# ============================================================================
# pin_sweep.py : output power and PAE against input power
# ============================================================================

import argparse
import json
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from scpa.measure import MeasureError, pa_figures
from scpa.raw import RawError, Waveforms
from scpa.spice import Setting, SpiceError, deck, pa_body, run

CONFIG       = "records/scpa_records.toml"
BENCH        = "pin_sweep"
CELLS        = ("scpa_buffer", "scpa_driver", "scpa_core", "scpa_load")
PIN_DBM      = (-10, -8, -6, -4, -2, 0, 1, 2, 3)
JOBS         = 2
FIGURES      = ("pout_dbm", "pae_pct", "de_pct", "ptotal_mw")
RECORDS      = Path("build/records/pin_sweep")
TABLE        = Path("doc/pin_sweep.md")
PLOT         = Path("doc/pin_sweep.png")
GRADES       = {"typ": "typical"}
NETLIST_CELL = re.compile(r"^\* (\w+)(, extracted by \w+)?\s*$")


class RecordError(Exception):
    pass


def label(pin_dbm):
    return f"{'m' if pin_dbm < 0 else 'p'}{abs(pin_dbm)}"


# ----------------------------------------------------------------------------
# One corner through signoff
# ----------------------------------------------------------------------------

def netlist_views(path):
    """Whether each cell in signoff's netlist is its extraction or its schematic."""
    views = {}
    for line in Path(path).read_text().splitlines():
        match = NETLIST_CELL.match(line)
        if match and match.group(1) in CELLS:
            views[match.group(1)] = "extracted" if match.group(2) else "schematic"
    missing = [cell for cell in CELLS if cell not in views]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)} in the netlist")
    return views


def point_figures(point, raw, vdd, figures=FIGURES):
    """The point with its figures, or with its failure and the reason."""
    try:
        measured_figures = pa_figures(Waveforms(raw), vdd)
    except (MeasureError, RawError) as error:
        return {**point, "status": "failed", "reason": str(error)}
    return {**point, "status": "measured", **{name: float(measured_figures[name]) for name in figures}}


def simulated(point, setting, title, body, folder, figures=FIGURES):
    """One pa run of the point in its own folder, then its figures."""
    try:
        run(deck(title, setting, body), "pa", folder)
    except SpiceError as error:
        return {**point, "status": "failed", "reason": str(error)}
    return point_figures(point, Path(folder) / "pa.raw", setting.vdd, figures)


def timed(work, items):
    """The points of work over items, JOBS at once, and the CPU time of their runs."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        points = list(pool.map(work, items))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return points, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def measured(pin_dbm, raw, vdd):
    return point_figures({"pin_dbm": pin_dbm}, raw, vdd)


def simulate(setting, pin_dbm):
    title = f"pa at {pin_dbm} dBm available input power, corner {setting.corner}"
    return simulated({"pin_dbm": pin_dbm}, setting, title, pa_body(pin_dbm=pin_dbm),
                     setting.folder / f"pin_{label(pin_dbm)}")


def conditions(environ):
    return {"process": environ["SIGNOFF_PROCESS"], "vdd": float(environ["SIGNOFF_VDD"]),
            "temp": float(environ["SIGNOFF_TEMP"]), "res": environ.get("SIGNOFF_RES", "typ"),
            "cap": environ.get("SIGNOFF_CAP", "typ")}


def sweep(environ, records=RECORDS):
    setting = Setting(environ)
    views = netlist_views(setting.netlist)

    points, cpu_s = timed(lambda pin_dbm: simulate(setting, pin_dbm), PIN_DBM)

    record = {"corner": setting.corner, "conditions": conditions(environ), "cells": views,
              "command": f"signoff sim {CONFIG} {BENCH} --corner {setting.corner}",
              "folder": str(setting.folder), "cpu_s_per_run": cpu_s / len(PIN_DBM), "points": points}
    records.mkdir(parents=True, exist_ok=True)
    (records / f"{setting.corner}.json").write_text(json.dumps(record, indent=2) + "\n")
    return record


def report_points(record, key, figures, name, describe):
    """Each measured point's figures under its name, each failure on stderr,
    and the points that failed."""
    for point in record["points"]:
        if point["status"] == "measured":
            print("  ".join(f"{figure}_{name(point[key])} = {point[figure]:.6g}" for figure in figures))
        else:
            print(f"{describe(point[key])} failed: {point['reason']}", file=sys.stderr)
    print(f"cpu_s_per_run = {record['cpu_s_per_run']:.4g}")
    return [point for point in record["points"] if point["status"] != "measured"]


def report(record):
    return report_points(record, "pin_dbm", FIGURES, label, lambda pin_dbm: f"pin {pin_dbm} dBm")


# ----------------------------------------------------------------------------
# Table and plot from both corners
# ----------------------------------------------------------------------------

def load(corners, records=RECORDS):
    loaded = {}
    for corner in corners:
        path = records / f"{corner}.json"
        if not path.is_file():
            raise RecordError(f"{path}: no record of corner {corner}; run make pin-sweep")
        record = json.loads(path.read_text())
        if record.get("corner") != corner:
            raise RecordError(f"{path}: holds corner {record.get('corner')}, not {corner}")
        if [point["pin_dbm"] for point in record["points"]] != list(PIN_DBM):
            raise RecordError(f"{path}: its input powers are not {list(PIN_DBM)} dBm")
        loaded[corner] = record
    return loaded


def corner_sentence(corner, conditions):
    res, cap = (GRADES.get(conditions[key], conditions[key]) for key in ("res", "cap"))
    passives = f"{res} resistors and capacitors" if res == cap else f"{res} resistors and {cap} capacitors"
    return (f"Corner {corner} is the {conditions['process']} process at {conditions['vdd']:g} V and "
            f"{conditions['temp']:g} C with {passives}.")


def views(records):
    """Cells by view, refused unless every record simulated them alike."""
    seen = {json.dumps(record["cells"], sort_keys=True) for record in records.values()}
    if len(seen) != 1:
        raise RecordError("the corners were simulated with different cell views")
    cells = next(iter(records.values()))["cells"]
    return ([name for name in CELLS if cells[name] == "extracted"],
            [name for name in CELLS if cells[name] == "schematic"])


def entry(point, figure, digits):
    return f"{point[figure]:.{digits}f}" if point["status"] == "measured" else "failed"


def failures(records):
    return [(corner, point) for corner, record in records.items() for point in record["points"]
            if point["status"] != "measured"]


def table(records):
    corners = list(records)
    extracted, schematic = views(records)
    failed = failures(records)
    lines = ["# Output Power and Efficiency against Input Power", "",
             f"This file is written by `make pin-sweep` (scpa/pin_sweep.py), which runs `signoff sim {CONFIG} "
             f"{BENCH} --corner CORNER` at {' and '.join(corners)}. The figures come from transistor-level "
             f"transients of the whole IP, with {', '.join(extracted) or 'no cell'} simulated as the "
             f"capacitance-only extraction of its layout and {', '.join(schematic) or 'no cell'} as schematics. "
             + " ".join(corner_sentence(corner, record["conditions"]) for corner, record in records.items()),
             "", "## 1. Output Power and Efficiency", "",
             "The carrier is 2.4 GHz from a 50 ohm source, and the output drives a 50 ohm load. The table below "
             "gives the output power at the carrier (Pout), the power-added efficiency over the total supply "
             "power (PAE) and the drain efficiency over the vddpa supply power (DE) against the available input "
             "power (Pin).", "",
             "| Pin (dBm) | " + " | ".join(f"Pout {corner} (dBm) | PAE {corner} (%) | DE {corner} (%)"
                                            for corner in corners) + " |",
             "|---" * (1 + 3 * len(corners)) + "|"]
    for index, pin_dbm in enumerate(PIN_DBM):
        entries = []
        for record in records.values():
            point = record["points"][index]
            entries += [entry(point, "pout_dbm", 2), entry(point, "pae_pct", 1), entry(point, "de_pct", 1)]
        lines.append(f"| {pin_dbm} | " + " | ".join(entries) + " |")
    if failed:
        lines += ["", "The points below could not be measured, so the table marks them as failed.", ""]
        lines += [f"- {corner} at {point['pin_dbm']} dBm ({point['reason']})" for corner, point in failed]
    lines += ["", "Pout and PAE are plotted below.", "", f"![Pout and PAE against Pin]({PLOT.name})", ""]
    return "\n".join(lines), failed


def plot(records, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    extracted, _ = views(records)
    figure, (power_axes, efficiency_axes) = pyplot.subplots(1, 2, figsize=(7, 4.5), dpi=100)
    for corner, record in records.items():
        points = record["points"]
        pin = [point["pin_dbm"] for point in points]
        for axes, name in ((power_axes, "pout_dbm"), (efficiency_axes, "pae_pct")):
            values = [point[name] if point["status"] == "measured" else float("nan") for point in points]
            axes.plot(pin, values, marker="o", markersize=4, label=corner)
    power_axes.set(xlabel="Pin (dBm)", ylabel="Pout (dBm)", title="Output power")
    efficiency_axes.set(xlabel="Pin (dBm)", ylabel="PAE (%)", title="Power-added efficiency")
    for axes in (power_axes, efficiency_axes):
        axes.set_xticks(range(PIN_DBM[0], PIN_DBM[-1] + 1, 2))
        axes.grid(True, alpha=0.3)
        axes.legend()
    figure.suptitle(f"make pin-sweep, transistors with {', '.join(extracted) or 'no cell'} extracted", fontsize=10)

    # missing points are named, because a gap in a curve is easy to miss
    failed = failures(records)
    if failed:
        names = ", ".join(f"{corner} at {point['pin_dbm']} dBm" for corner, point in failed)
        figure.text(0.5, 0.01, f"Not measured: {names}", ha="center", fontsize=8)
        figure.tight_layout(rect=(0, 0.04, 1, 1))
    else:
        figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def write(corners, records=RECORDS, table_path=TABLE, plot_path=PLOT):
    loaded = load(corners, records)
    text, failed = table(loaded)
    Path(table_path).write_text(text)
    plot(loaded, plot_path)
    return [f"{corner} at {point['pin_dbm']} dBm ({point['reason']})" for corner, point in failed]


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------

def record_main(argv, prog, title, sweep_step, report_step, write_step, written):
    """The two steps of a record: sweep one corner under signoff sim, or
    write the document from the corners' records."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("step", choices=("sweep", "table"),
                        help="sweep runs one corner under signoff sim; table writes the document")
    parser.add_argument("corners", nargs="*", help="corners of the document, in its column order")
    options = parser.parse_args(argv)
    try:
        if options.step == "sweep":
            failed = report_step(sweep_step(os.environ))
        else:
            if not options.corners:
                parser.error("table needs its corners")
            failed = write_step(options.corners)
            print(written)
            for failure in failed:
                print(f"failed: {failure}", file=sys.stderr)
    except (RecordError, SpiceError) as error:
        sys.exit(f"{title}: {error}")
    if failed:
        sys.exit(f"{title}: {len(failed)} of the points failed")


def main(argv):
    record_main(argv, "python3 -m scpa.pin_sweep", "pin sweep", sweep, report, write,
                f"table in {TABLE}, plot in {PLOT}")


if __name__ == "__main__":
    main(sys.argv[1:])
