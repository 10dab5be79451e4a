# ============================================================================
# crossings.py : runs the crossing corners and writes their table
# ============================================================================

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/scpa_crossings.toml"
BENCHES = ("buffer_loop", "buffer_start", "buffer_levels", "buffer_drive", "load_z", "pa", "pa_gated", "pa_powerup")
ROW = re.compile(r"^row (\w+), (met|missed) on the (schematic|extracted layout|\w+): (\S+)")


def crossing_corners(path):
    return [corner for corner in tomllib.loads(Path(path).read_text())["corner"]]


def every_corner_rows():
    """Rows that hold at every corner; rows named for fewer corners are not judged at a crossing."""
    rows = {}
    for path in ("signoff/scpa.limits.toml", "signoff/scpa.toml"):
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            if "corners" not in row and "samples" not in row and not row.get("stretch"):
                rows[row["name"]] = row
    return rows


def run(bench, corner):
    out = Path("build/crossings") / corner / bench
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)],
                          capture_output=True, text=True)
    figures, verdicts, view = {}, {}, None
    for line in done.stdout.splitlines():
        if line.startswith(f"{bench} {corner}:"):
            figures = dict(re.findall(r"(\w+)=(-?[\d.e+-]+)", line))
        match = ROW.match(line)
        if match:
            verdicts[match.group(1)] = match.group(2)
            view = match.group(3)
    # signoff sim exits non-zero on any missed row, so a run counts by its figures
    if not figures:
        figures = None
    return bench, corner, figures, verdicts, view


def table(results, corners, rows):
    lines = ["# Crossings", "",
             "Written by `make crossings` (scpa/crossings.py), which runs `signoff sim " + CONFIG + " BENCH",
             "--corner CROSSING` for each bench and crossing below. Each mark is signoff's own verdict on a row that",
             "holds at every corner. A bench that did not run is marked as such and counts as a miss.", "",
             "The crossings are listed below with their process, supply, temperature and passives.", "",
             "| Crossing | Process | VDD (V) | Temperature (C) | Passives |", "|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {corner.get('res', 'typical')} |")
    views = sorted({view for (_, _, view) in results.values() if view})
    lines += ["", "The rows judged at each crossing are below. A cell with a layout in signoff/scpa.toml is simulated as its "
              f"extraction, the others as schematics (signoff's label: {', '.join(views) or 'none reported'}). "
              "A row marked with an asterisk was missed.", ""]
    names = [name for name in rows if any(name in verdicts for (_, verdicts, _) in results.values())]
    lines += ["| Crossing | " + " | ".join(names) + " | Benches not run |", "|---" * (len(names) + 2) + "|"]
    misses = []
    for corner in corners:
        cells, absent = [], []
        for name in names:
            figure = rows[name]["figure"]
            bench, key = figure.split(".", 1)
            figures, verdicts, _ = results[(bench, corner["name"])]
            if figures is None:
                cells.append("not run")
                continue
            mark = "" if verdicts.get(name) == "met" else "*"
            if mark:
                misses.append((corner["name"], name, figures.get(key)))
            cells.append(f"{float(figures[key]):.4g}{mark}" if key in figures else "absent*")
        for (bench, name), (figures, _, _) in results.items():
            if name == corner["name"] and figures is None:
                absent.append(bench)
                misses.append((corner["name"], bench, "not run"))
        lines.append(f"| {corner['name']} | " + " | ".join(cells) + f" | {', '.join(absent) or 'none'} |")
    lines += ["", f"{len(misses)} misses in all."]
    return "\n".join(lines) + "\n", misses


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m scpa.crossings")
    parser.add_argument("--jobs", type=int, default=6, help="simulations at once")
    parser.add_argument("--output", default="doc/crossings.md")
    options = parser.parse_args(argv)
    corners = crossing_corners(CONFIG)
    work = [(bench, corner["name"]) for corner in corners for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = {(bench, corner): (figures, verdicts, view)
                   for bench, corner, figures, verdicts, view in pool.map(lambda item: run(*item), work)}
    text, misses = table(results, corners, every_corner_rows())
    Path(options.output).write_text(text)
    for corner, name, value in misses:
        print(f"crossing {corner}: {name} missed ({value})")
    print(f"{len(misses)} misses, table in {options.output}")


if __name__ == "__main__":
    main(sys.argv[1:])
