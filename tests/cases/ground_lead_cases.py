# ============================================================================
# ground_lead_cases.py : package texts and ground lead records
# ============================================================================

import json

LEAD_NH = (0.05, 0.1, 0.2, 0.3)
CONDITIONS = {
    "tt":     {"process": "tt", "vdd": 1.8,  "temp": 27.0, "res": "typ",  "cap": "typ"},
    "ss_hot": {"process": "ss", "vdd": 1.62, "temp": 85.0, "res": "high", "cap": "high"},
}
CELLS = {"scpa_core": "extracted", "scpa_buffer": "schematic", "scpa_driver": "schematic",
         "scpa_load": "schematic"}
FAILURE = "ngspice exited with 1, see pa.log"

SUPPLIES = """\
.subckt package vdd_src vddpa_src vdd vddpa
lvdd   vdd_src   xvdd   1n
rvdd   xvdd      vdd    0.2
lvddpa vddpa_src xvddpa 1n
rvddpa xvddpa    vddpa  0.2
.ends package
"""

GROUND = """\
.subckt ground vss
lvss   vss       xvss   0.1n
rvss   xvss      0      0.05
.ends ground
"""

PACKAGE = "* supply and ground leads\n" + SUPPLIES + "\n" + GROUND
NO_GROUND = "* supply leads only\n" + SUPPLIES


def record(corner, pout_dbm, failed=(), leads=LEAD_NH):
    """A record whose Pout falls by 0.1 dB a point from pout_dbm, failed at the given leads."""
    points = []
    for index, lead_nh in enumerate(leads):
        if lead_nh in failed:
            points.append({"lead_nh": lead_nh, "status": "failed", "reason": FAILURE})
            continue
        points.append({"lead_nh": lead_nh, "status": "measured", "pout_dbm": pout_dbm - 0.1 * index,
                       "de_pct": 45.0, "pae_pct": 22.0, "ptotal_mw": 48.0, "vds_peak_ratio": 3.2,
                       "vds_min_v": -0.1, "h2_dbc": -50.0, "von_ratio": 0.05, "slope_ratio": 0.4,
                       "gate_stress_v": 1.9, "vdd_peak_v": 1.9, "vdd_ripple_mv": 20.0,
                       "vss_bounce_mv": 10.0 * (index + 1)})
    return {"record": "ground_lead", "corner": corner, "conditions": CONDITIONS[corner], "cells": CELLS,
            "command": f"signoff sim records/scpa_records.toml ground_lead --corner {corner}",
            "folder": "tests/cases", "series_ohm": 0.05, "cpu_s_per_run": 70.0, "points": points}


def write_record(folder, corner, pout_dbm, **options):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{corner}.json").write_text(json.dumps(record(corner, pout_dbm, **options), indent=2) + "\n")
