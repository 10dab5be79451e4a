# ============================================================================
# raw.py : ngspice raw file reader with integrity checks
# ============================================================================

from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawError(Exception):
    pass


def _header(path):
    fields = {}
    with open(path, "rb") as stream:
        for line in stream:
            text = line.decode("latin-1").strip()
            if text in ("Binary:", "Values:"):
                fields["format"] = text[:-1].lower()
                break
            if ":" in text:
                key, value = text.split(":", 1)
                fields[key.strip().lower()] = value.strip()
        fields["data_offset"] = stream.tell()
    if "format" not in fields:
        raise RawError(f"{path}: no Binary or Values section")
    return fields


def _check_length(path, fields):
    points = int(fields["no. points"])
    variables = int(fields["no. variables"])
    if fields["format"] == "binary":
        width = 16 if "complex" in fields.get("flags", "") else 8
        expected = points * variables * width
        found = Path(path).stat().st_size - fields["data_offset"]
        if found < expected:
            raise RawError(f"{path}: truncated, {found} of {expected} data bytes")
    else:
        with open(path, "rb") as stream:
            stream.seek(fields["data_offset"])
            numbers = len(stream.read().split())
        # each point is its index followed by one value a variable
        if numbers < points * (variables + 1):
            raise RawError(f"{path}: truncated, {numbers} of {points * (variables + 1)} values")


class Waveforms:
    """Real transient traces of one ngspice raw file, by lower-case name."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise RawError(f"{path}: no such raw file")
        fields = _header(path)
        if "no. points" not in fields or "no. variables" not in fields:
            raise RawError(f"{path}: header lacks its point or variable count")
        _check_length(path, fields)
        try:
            raw = RawRead(str(path), dialect="ngspice", verbose=False)
        except Exception as error:
            raise RawError(f"{path}: unreadable ({error})") from error
        self.path = path
        self.traces = {}
        for name in raw.get_trace_names():
            values = np.real(np.asarray(raw.get_trace(name).get_wave(), dtype=complex))
            self.traces[name.lower()] = values
        points = int(fields["no. points"])
        if "time" not in self.traces:
            raise RawError(f"{path}: no time axis")
        for name, values in self.traces.items():
            if len(values) != points:
                raise RawError(f"{path}: {name} has {len(values)} points, header says {points}")
        self.time = np.abs(self.traces["time"])
        if np.any(np.diff(self.time) < 0):
            raise RawError(f"{path}: time axis is not monotonic")

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.traces:
            raise RawError(f"{self.path}: needed trace {name} is missing")
        return self.traces[key]
