# ============================================================================
# records.py : writes pin sweep records with known figures
# ============================================================================

import json

PIN_DBM = (-10, -8, -6, -4, -2, 0, 1, 2, 3)
CONDITIONS = {
    "tt":      {"process": "tt", "vdd": 1.8,  "temp": 27.0,  "res": "typ",  "cap": "typ"},
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": -20.0, "res": "high", "cap": "high"},
}
CELLS = {"scpa_core": "extracted", "scpa_buffer": "schematic", "scpa_driver": "schematic",
         "scpa_load": "schematic"}
UNSETTLED = "output moved 0.0200 dB between the last two windows (limit 0.01 dB)"


def record(corner, pout_dbm, failed=(), pins=PIN_DBM):
    """A record whose Pout rises by 0.01 dB a point from pout_dbm, failed at the given powers."""
    points = []
    for index, pin_dbm in enumerate(pins):
        if pin_dbm in failed:
            points.append({"pin_dbm": pin_dbm, "status": "failed", "reason": UNSETTLED})
            continue
        points.append({"pin_dbm": pin_dbm, "status": "measured", "pout_dbm": pout_dbm + 0.01 * index,
                       "pae_pct": 20.0 + 0.1 * index, "de_pct": 44.0 + 0.1 * index, "ptotal_mw": 50.0})
    return {"corner": corner, "conditions": CONDITIONS[corner], "cells": CELLS,
            "command": f"signoff sim records/scpa_records.toml pin_sweep --corner {corner}",
            "folder": "tests/cases", "cpu_s_per_run": 50.0, "points": points}


def write_record(folder, corner, pout_dbm, **options):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{corner}.json").write_text(json.dumps(record(corner, pout_dbm, **options), indent=2) + "\n")
