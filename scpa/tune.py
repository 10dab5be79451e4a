# ============================================================================
# tune.py : corner search over the switch stage and load network
# ============================================================================

import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from scpa.design import mim_capacitance, mim_side, start_values, tank_capacitance

F0 = 2.4e9
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "sf_cold")
COPIED = ("cells", "benches", "signoff", "scpa", "layout", "Makefile")

# metal-5 winding 10 um wide, from an operating point of the kit's resistor at 27 C
OHM_PER_UM = 2.775e-3

# ----------------------------------------------------------------------------
# Knobs
# ----------------------------------------------------------------------------

# name: (step, low, high); every search starts from the design's own values
# The tank stays at 4.6 GHz or above, where load_z still finds the drain open
# at 2f0, because the search scores the pa bench alone.
KNOBS = {
    "c2p_um":      (4,    4,   40),
    "c1n_um":      (4,    4,   40),
    "lm_nh":       (0.30, 3.0, 14.0),
    "ltk_nh":      (0.20, 1.0, 5.0),
    "tank_ghz":    (0.10, 4.6, 5.2),
    # for grids only, since the cells carry the trap MIM and not its resonance
    "trap_ghz":    (0.10, 4.8, 5.6),
    "csh_um":      (0.50, 2.0, 15.0),
    "l1_nh":       (0.30, 2.0, 9.0),
    "sw_fingers":  (4,    30,  90),
    "l2_nh":       (0.05, 0.1, 2.0),
    "lt_nh":       (0.30, 2.0, 8.0),
    "ct_um":       (0.50, 6.0, 20.0),
    "cm_um":       (0.50, 1.0, 12.0),
    "cs_um":       (2.00, 10.0, 30.0),
    "lsn_um":      (12,   36,  240),
    "lsp_um":      (10,   200, 480),
}

# the knobs that a search moves unless told otherwise, in the order tried
SEARCHED = ("c1n_um", "ltk_nh", "tank_ghz", "csh_um", "lm_nh", "c2p_um", "l1_nh", "sw_fingers")

WINDINGS = {"l1": ("l1_nh", "r1", 13), "l2": ("l2_nh", "r2", 10), "ltk": ("ltk_nh", "rtk", 13),
            "lt": ("lt_nh", "rt", 13), "lm": ("lm_nh", "rm", 13)}
MIMS = {"xcsh": "csh_um", "xctk": "ctk_um", "xcs": "cs_um", "xct": "ct_um", "xcm": "cm_um"}
DRIVER = {"xc1n": "c1n_um", "xc2p": "c2p_um"}
# last stage: knob, then the finger width that the drawn core keeps
LAST_STAGE = {"xlsn": ("lsn_um", 6), "xlsp": ("lsp_um", 5)}

# aims with margin over the specification's limits, and the scale of one unit of margin
AIMS = [
    # figure, corners, aim, sense, scale
    ("pout_dbm",           ("tt",),  10.5, +1, 1.0),
    ("pout_dbm",           CORNERS,  7.0,  +1, 1.0),
    ("de_pct",             ("tt",),  48.0, +1, 3.0),
    ("de_pct",             CORNERS,  38.0, +1, 3.0),
    ("von_ratio",          ("tt",),  0.08, -1, 0.1),
    ("slope_ratio",        ("tt",),  0.40, -1, 0.2),
    ("von_ratio",          CORNERS,  0.45, -1, 0.1),
    ("turn_on_peak_ratio", ("tt",),  0.35, -1, 0.1),
    ("turn_on_peak_ratio", CORNERS,  0.65, -1, 0.1),
    ("h2_dbc",             CORNERS,  -45,  -1, 3.0),
    ("vds_peak_ratio",     CORNERS,  3.8,  -1, 0.3),
    ("vdd_mw",             ("tt",),  24.0, -1, 2.0),
    ("pae_pct",            ("tt",),  24.0, +1, 2.0),
]


def replace_line(text, instance, rewrite):
    pattern = re.compile(rf"^{re.escape(instance)}\s.*$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise SystemExit(f"tune: instance {instance} is not found exactly once")
    return pattern.sub(lambda match: rewrite(match.group(0)), text)


def set_field(line, key, value):
    return re.sub(rf"\b{key}=\S+", f"{key}={value}", line)


def sized(width, count, diffusion, digits):
    """A rewrite of a transistor line to this width and finger count, with the
    junction areas and perimeters of shared diffusion; digits 0 rounds to whole
    numbers, otherwise to that many significant digits."""
    finger = width / count
    # count + 1 diffusions: an odd count has as many drains as sources
    drains, sources = count - count // 2, count // 2 + 1
    form = (lambda value: f"{value:.0f}") if digits == 0 else (lambda value: f"{value:.{digits}g}")
    fields = {"w": form(width), "nf": count,
              "ad": form(drains * finger * diffusion), "as": form(sources * finger * diffusion),
              "pd": form(drains * (2 * finger + 2 * diffusion)), "ps": form(sources * (2 * finger + 2 * diffusion))}

    def rewrite(line):
        # A device already at this width and count keeps its own junction
        # figures, which the drawn core's rounding set.
        if re.search(rf"\bw={fields['w']}\s", line) and re.search(rf"\bnf={count}\b", line):
            return line
        for key, value in fields.items():
            line = set_field(line, key, value)
        return line
    return rewrite


def apply(values, root):
    """Write the knob values into the cells and the layout script under root.
    The tank capacitor follows the tank inductor, so that the tank stays
    resonant where tank_ghz puts it wherever a search moves the inductor."""
    capacitance = tank_capacitance(values["ltk_nh"] * 1e-9, values["tank_ghz"] * 1e9 / 2)
    values = dict(values, ctk_um=mim_side(capacitance)[0])
    # the trap MIM follows the trap inductor only where a grid names its resonance
    if "trap_ghz" in values:
        trap = 1 / ((2 * math.pi * values["trap_ghz"] * 1e9) ** 2 * values["lt_nh"] * 1e-9)
        values["ct_um"] = mim_side(trap)[0]
    load = root / "cells/scpa_load.spice"
    text = load.read_text()
    # inter-winding capacitance, about sqrt(L1)
    scale = math.sqrt(values["l1_nh"] / float(re.search(r"^l1\s.*?(\S+)n\s*$", text, re.MULTILINE).group(1)))
    for inductor, (knob, resistor, quality) in WINDINGS.items():
        henry = values[knob] * 1e-9
        length = 2 * math.pi * F0 * henry / quality / OHM_PER_UM
        text = replace_line(text, inductor, lambda line: re.sub(r"\S+n$", f"{values[knob]:.4g}n", line))
        text = replace_line(text, resistor, lambda line: set_field(line, "l", f"{length:.0f}"))
    for capacitor in ("cw1", "cw2"):
        text = replace_line(text, capacitor,
                            lambda line: re.sub(r"(\S+)f$", lambda match: f"{float(match.group(1)) * scale:.3g}f", line))
    load.write_text(text)

    # drawn transistors as width and fingers: the switch in fingers of 10 um,
    # the last stage in whole fingers of the drawn core's width
    fingers = int(values["sw_fingers"])
    drawn = {"xsw": (fingers * 10, fingers)}
    for instance, (knob, finger) in LAST_STAGE.items():
        if knob in values:
            count = max(1, round(values[knob] / finger))
            drawn[instance] = (finger * count, count)

    core = root / "cells/scpa_core.spice"
    text = core.read_text()
    for instance, knob in MIMS.items():
        side = f"{values[knob]:.2f}"
        text = replace_line(text, instance, lambda line: set_field(set_field(line, "w", side), "l", side))
    for instance, (width, count) in drawn.items():
        # the switch has 0.5 um of diffusion each side, the last stage 0.29 um
        text = replace_line(text, instance, sized(width, count, 0.5, 0) if instance == "xsw" else sized(width, count, 0.29, 3))
    core.write_text(text)

    # the delay's edges, in fingers of about 4 um, set when late rises
    driver = root / "cells/scpa_driver.spice"
    text = driver.read_text()
    for instance, knob in DRIVER.items():
        width = values[knob]
        text = replace_line(text, instance, sized(width, max(1, round(width / 4)), 0.29, 3))
    driver.write_text(text)

    script = root / "layout/scpa_core.tcl"
    if script.exists():
        text = script.read_text()
        for instance, knob in MIMS.items():
            side = f"{values[knob]:.2f}"
            text = re.sub(rf"^(set mim\({instance}\)\s+{{)\S+\s+\S+\s+", rf"\g<1>{side:<7}{side:<8}", text, flags=re.MULTILINE)
        for instance, (width, count) in drawn.items():
            text = re.sub(rf"^(set mos\({instance}\)\s+{{\S+\s+)\S+(\s+\S+\s+)\S+",
                          rf"\g<1>{width}\g<2>{count}", text, flags=re.MULTILINE)
        script.write_text(text)


# ----------------------------------------------------------------------------
# Evaluation
# ----------------------------------------------------------------------------

def figures_of(output, corner):
    for line in output.splitlines():
        if line.startswith(f"pa {corner}:"):
            return {key: float(value) for key, value in re.findall(r"(\w+)=(-?[\d.e+-]+)", line)}
    return None


def wiring(extracted):
    """The wiring capacitors of an extracted core, as lines for its schematic."""
    lines = [line for line in Path(extracted).read_text().splitlines() if re.match(r"^Cw\d+\s", line)]
    if not lines:
        raise SystemExit(f"tune: no wiring capacitors in {extracted}")
    return lines


def evaluate(values, source, work, corners, pool, proxy=None, keep=False):
    root = Path(tempfile.mkdtemp(prefix="candidate-", dir=work))
    for name in COPIED:
        path = source / name
        if path.is_dir():
            shutil.copytree(path, root / name)
        elif path.exists():
            shutil.copy(path, root / name)
    apply(values, root)
    if proxy:
        # The schematic carries the extraction's wiring, which runs ten times
        # faster than the extracted core and is close to it while the drawn
        # sizes move little.
        core = root / "cells/scpa_core.spice"
        core.write_text(core.read_text().replace(".ends scpa_core", "\n".join(proxy) + "\n.ends scpa_core"))
    elif (root / "layout/scpa_core.tcl").exists():
        # drawn in a slot of the pool, so the jobs bound magic too
        pool.submit(subprocess.run, ["make", "-s", "layout"], cwd=root, check=True, capture_output=True).result()

    def run(corner):
        command = ["signoff", "sim", "signoff/scpa.toml", "pa", "--corner", corner, "--out", f"build/{corner}"]
        if proxy:
            command.append("--schematic")
        done = subprocess.run(command, cwd=root, capture_output=True, text=True)
        return corner, figures_of(done.stdout, corner)

    results = dict(pool.map(run, corners))
    if keep:
        (root / "values.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in values.items()))
    else:
        shutil.rmtree(root)
    return results


def margins(results):
    """Margin of every aim at every corner, in units of the aim's scale; None where a run failed."""
    found = {}
    for figure, corners, aim, sense, scale in AIMS:
        for corner in corners:
            if corner not in results:
                continue
            figures = results[corner]
            if figures is None or figure not in figures:
                return None
            # keyed by the aim too, since a figure can have a tighter aim at tt
            found[f"{figure}@{corner}:{aim:g}"] = sense * (figures[figure] - aim) / scale
    return found


def score(results):
    """Worst margin over the aims; a failed run scores minus infinity."""
    found = margins(results)
    return min(found.values()) if found else -math.inf


def worst_aims(results, count=3):
    found = margins(results)
    if not found:
        return "a run failed"
    return ", ".join(f"{name} {value:+.2f}" for name, value in sorted(found.items(), key=lambda item: item[1])[:count])


# ----------------------------------------------------------------------------
# Coordinate search
# ----------------------------------------------------------------------------

def search(source, start, budget, jobs, corners, knobs, proxy=None, work=None, keep=False):
    values = dict(start)
    steps = {name: KNOBS[name][0] for name in knobs}
    work = Path(work or Path(source, "build/tune"))
    work.mkdir(parents=True, exist_ok=True)
    log = []
    with ThreadPoolExecutor(max_workers=jobs) as pool, ThreadPoolExecutor(max_workers=2) as both:
        best = evaluate(values, source, work, corners, pool, proxy, keep)
        best_score = score(best)
        log.append((dict(values), best_score, best))
        print(f"start: score {best_score:.3f}, worst {worst_aims(best)}", flush=True)
        count = 1
        while count < budget and any(step >= KNOBS[name][0] / 8 for name, step in steps.items()):
            improved = False
            for name in knobs:
                if count >= budget:
                    break
                low, high = KNOBS[name][1:]
                trials = []
                for direction in (+1, -1):
                    trial = dict(values)
                    trial[name] = min(high, max(low, values[name] + direction * steps[name]))
                    if name == "sw_fingers":
                        trial[name] = 2 * round(trial[name] / 2)
                    if trial[name] != values[name]:
                        trials.append(trial)

                # both directions at once, the better one kept if it gains
                outcomes = list(both.map(lambda trial: evaluate(trial, source, work, corners, pool, proxy, keep), trials))
                for trial, results in zip(trials, outcomes):
                    count += 1
                    trial_score = score(results)
                    log.append((dict(trial), trial_score, results))
                    print(f"{count:3d} {name} = {trial[name]:.4g}: score {trial_score:.3f} (best {best_score:.3f}), worst {worst_aims(results)}", flush=True)
                    if trial_score > best_score:
                        values, best, best_score, improved = trial, results, trial_score, True
            if not improved:
                steps = {name: step / 2 for name, step in steps.items()}
    return values, best, best_score, log


def grid(source, jobs, corners, axes, work=None, keep=False):
    """Every combination of the listed knob values, from the design's own values; the best is kept."""
    base = read_values(source)
    work = Path(work or Path(source, "build/tune"))
    work.mkdir(parents=True, exist_ok=True)
    names = list(axes)
    points = [dict(base)]
    for name in names:
        points = [dict(point, **{name: value}) for point in points for value in axes[name]]
    best, best_values, best_score = None, base, -math.inf
    with ThreadPoolExecutor(max_workers=jobs) as pool, ThreadPoolExecutor(max_workers=jobs) as many:
        outcomes = many.map(lambda point: evaluate(point, source, work, corners, pool, keep=keep), points)
        for count, (point, results) in enumerate(zip(points, outcomes), 1):
            trial_score = score(results)
            shown = ", ".join(f"{name} = {point[name]:.4g}" for name in names)
            print(f"{count:3d} {shown}: score {trial_score:.3f}, worst {worst_aims(results)}", flush=True)
            for corner in corners:
                figures = (results or {}).get(corner) or {}
                print(f"      {corner}: " + ", ".join(f"{key} {figures.get(key, float('nan')):.4g}"
                                                    for key in ("pout_dbm", "de_pct", "pae_pct", "vdd_mw", "von_ratio",
                                                                "slope_ratio", "turn_on_peak_ratio", "h2_dbc")), flush=True)
            if trial_score > best_score:
                best, best_values, best_score = results, point, trial_score
    return best_values, best, best_score


def read_values(source):
    """The values now in the cells, so that a search starts where the design is."""
    values = {}
    load = (source / "cells/scpa_load.spice").read_text()
    for inductor, (knob, _, _) in WINDINGS.items():
        match = re.search(rf"^{inductor}\s.*?(\S+)n\s*$", load, re.MULTILINE)
        values[knob] = float(match.group(1))
    core = (source / "cells/scpa_core.spice").read_text()
    for instance, knob in MIMS.items():
        values[knob] = float(re.search(rf"^{instance}\s.*\bw=(\S+)", core, re.MULTILINE).group(1))
    values["sw_fingers"] = int(re.search(r"^xsw\s.*\bnf=(\d+)", core, re.MULTILINE).group(1))
    driver = (source / "cells/scpa_driver.spice").read_text()
    for instance, knob in DRIVER.items():
        values[knob] = float(re.search(rf"^{instance}\s.*\bw=(\S+)", driver, re.MULTILINE).group(1))
    for instance, (knob, _) in LAST_STAGE.items():
        values[knob] = float(re.search(rf"^{instance}\s.*\bw=(\S+)", core, re.MULTILINE).group(1))

    # tank resonance from the tank inductor and the MIM's side
    side = values.pop("ctk_um")
    tank = values["ltk_nh"] * 1e-9 * mim_capacitance(side)
    values["tank_ghz"] = round(1 / (2 * math.pi * math.sqrt(tank)) / 1e9, 3)
    return values


def report(values, best, best_score, corners, path):
    lines = ["# Switch stage tuning", "",
             "Written by `make tune` (scpa/tune.py), a coordinate search over whole-IP `pa` transients",
             f"at {', '.join(corners)}. The figures are those of the best candidate, from the netlists that",
             "`signoff/scpa.toml` simulates (the core extracted where it has a layout).", "",
             "The values found are listed below.", "", "| Knob | Value |", "|---|---|"]
    lines += [f"| `{name}` | {value:.4g} |" for name, value in values.items()]
    lines += ["", f"The worst margin over the aims is {best_score:.3f} units. The figures at each corner are below.", ""]
    names = ["pout_dbm", "de_pct", "pae_pct", "von_ratio", "slope_ratio", "turn_on_peak_ratio", "h2_dbc",
             "vds_peak_ratio", "vdd_mw", "ptotal_mw", "loss_switch_pct"]
    lines += ["| Corner | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for corner in corners:
        figures = best.get(corner) or {}
        lines.append(f"| {corner} | " + " | ".join(f"{figures.get(name, float('nan')):.4g}" for name in names) + " |")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m scpa.tune")
    parser.add_argument("--budget", type=int, default=40, help="candidates to simulate at the most")
    parser.add_argument("--jobs", type=int, default=8, help="simulations at once")
    parser.add_argument("--knobs", default=",".join(SEARCHED), help="comma-separated knobs to move")
    parser.add_argument("--apply", action="store_true", help="write the best values into the cells")
    parser.add_argument("--report", default="doc/tune.md")
    parser.add_argument("--work", help="folder for the candidate copies, build/tune unless given")
    parser.add_argument("--keep", action="store_true", help="keep each candidate's copy and runs")
    parser.add_argument("--proxy", metavar="EXTRACTED", help="simulate the schematic with this extraction's wiring capacitors")
    parser.add_argument("--grid", action="append", metavar="KNOB=V1,V2,...",
                        help="simulate every combination of these knob values instead of the coordinate search")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners to simulate")
    parser.add_argument("--ohms", type=float, default=125.0, help="series branch resistance that the search starts from")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--from-cells", action="store_true", help="start from the values in the cells instead")
    options = parser.parse_args(argv)
    corners = tuple(options.corners.split(","))
    if set(corners) - set(CORNERS):
        raise SystemExit(f"tune: unknown corners {sorted(set(corners) - set(CORNERS))}")
    if options.grid:
        axes = {}
        for item in options.grid:
            name, _, values = item.partition("=")
            if name not in KNOBS or not values:
                raise SystemExit(f"tune: cannot read the grid axis {item!r}")
            axes[name] = [float(value) for value in values.split(",")]
        values, best, best_score = grid(Path.cwd(), options.jobs, corners, axes, options.work, options.keep)
        if best_score == -math.inf:
            raise SystemExit("tune: no grid point ran at every corner")
        report(values, best, best_score, corners, options.report)
        if options.apply:
            apply(values, Path.cwd())
        print(f"best score {best_score:.3f}: " + ", ".join(f"{name}={value:.4g}" for name, value in values.items()))
        return
    knobs = options.knobs.split(",")
    unknown = set(knobs) - set(KNOBS)
    if unknown:
        raise SystemExit(f"tune: unknown knobs {sorted(unknown)}")
    source = Path.cwd()
    proxy = wiring(options.proxy) if options.proxy else None
    start = read_values(source)
    if not options.from_cells:
        start.update(start_values(options.ohms, options.vdd))
        start.pop("ctk_um")
        start["tank_ghz"] = 2 * F0 / 1e9
    values, best, best_score, _ = search(source, start, options.budget, options.jobs, corners, knobs, proxy, options.work, options.keep)
    if best_score == -math.inf:
        raise SystemExit("tune: no candidate ran at every corner")
    report(values, best, best_score, corners, options.report)
    if options.apply:
        apply(values, source)
    print(f"best score {best_score:.3f}: " + ", ".join(f"{name}={value:.4g}" for name, value in values.items()))


if __name__ == "__main__":
    main(sys.argv[1:])
