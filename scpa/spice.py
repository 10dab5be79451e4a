# ============================================================================
# spice.py : ngspice runs through the sign-off header and netlist
# ============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

PA_DECK = Path("benches/pa.sp")
SOURCE_OHM = 50.0
RUN_LIMIT_S = 1800


class SpiceError(Exception):
    pass


class Setting:
    """The corner that signoff hands a command bench, read from its environment."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                     "SIGNOFF_CORNER") if not environ.get(name)]
        if missing:
            raise SpiceError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.corner = environ["SIGNOFF_CORNER"]
        self.temp = float(environ.get("SIGNOFF_TEMP", "27"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SpiceError(f"{path}: no such file")


def deck(title, setting, body, extra_includes=()):
    """A deck around body that takes the corner's models and the configured cells."""
    lines = [f"* {title}", f".include {setting.header}", f".include {setting.netlist}"]
    lines += [f".include {Path(path).resolve()}" for path in extra_includes]
    return "\n".join(lines) + "\n\n" + body.strip() + "\n\n.end\n"


def run(text, name, folder):
    """Run one deck in folder; ngspice's own errors void the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{path}: ngspice ran past {RUN_LIMIT_S} s") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited with {done.returncode}, see {name}.log")
    for line in log.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "simulation(s) aborted" in line:
            raise SpiceError(f"{path}: {line.strip()}")
    return log


def echoed(log, tag):
    """Rows of numbers that a deck echoed after a tag."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError as error:
                raise SpiceError(f"unreadable {tag} line: {line.strip()}") from error
    return rows


# ----------------------------------------------------------------------------
# Whole-PA transient
# ----------------------------------------------------------------------------

def carrier_volts(pin_dbm, source=SOURCE_OHM):
    """Open-circuit peak of a source that makes pin_dbm available."""
    return math.sqrt(8 * source * 1e-3 * 10 ** (pin_dbm / 10))


def substitute(text, pattern, replacement):
    result, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise SpiceError(f"{PA_DECK}: line {pattern!r} is found {count} times, not once")
    return result


def pa_body(vddpa=None, pin_dbm=None, f0=None, deck_path=PA_DECK, package=None):
    """The pa bench with its cell includes dropped and, where given, the PA
    supply, the available input power, the carrier frequency or the package
    file changed."""
    text = Path(deck_path).read_text()
    text = re.sub(r"^\.include cells/scpa_(buffer|driver|core|load)\.spice\n", "", text, flags=re.MULTILINE)
    if package is not None:
        text = substitute(text, r"^\.include benches/package\.spice$", lambda _: f".include {Path(package).resolve()}")
    text = re.sub(r"\A(\*.*\n)+", "", text)
    text = re.sub(r"^\.end\s*$", "", text, flags=re.MULTILINE)
    if vddpa is not None:
        text = substitute(text, r"^(vddpa\s+vddpa_src\s+0\s+).*$", rf"\g<1>{vddpa:.6g}")
    if pin_dbm is not None or f0 is not None:
        match = re.search(r"^vrf\s+src\s+0\s+sin\(0\s+(\S+)\s+(\S+)\)\s*$", text, flags=re.MULTILINE)
        if not match:
            raise SpiceError(f"{PA_DECK}: no carrier source line")
        volts = carrier_volts(pin_dbm) if pin_dbm is not None else match.group(1)
        frequency = f"{f0:.6g}" if f0 is not None else match.group(2)
        volts = f"{volts:.6g}" if isinstance(volts, float) else volts
        text = substitute(text, r"^vrf\s+src\s+0\s+sin\(.*$", f"vrf    src    0  sin(0 {volts} {frequency})")
        if pin_dbm is not None:
            text = re.sub(r"^\* carrier, .* dBm available", f"* carrier, {pin_dbm:g} dBm available", text, flags=re.MULTILINE)
    text = re.sub(r"^\.include (\S+)$", lambda match: f".include {Path(match.group(1)).resolve()}", text,
                  flags=re.MULTILINE)
    return text
