# ============================================================================
# model_record_cases.py : synthetic corner files of the model records
# ============================================================================

import json

from scpa.model_records import BAND_HZ, BAND_PA_HZ, SUPPLY_PA_VOLTS, SUPPLY_VOLTS, corner_path, nearest, with_am_pm

CORNERS = {"tt": (1.8, 27.0, "tt"), "ss_hot": (1.62, 85.0, "ss"), "ss_cold": (1.62, -20.0, "ss")}
VIEWS = {"scpa_core": "extracted", "scpa_buffer": "schematic", "scpa_driver": "schematic", "scpa_load": "schematic"}


def point(key, value, scale, fail=None):
    if fail is not None and value == fail:
        return {key: value, "failed": "synthetic failure"}
    return {key: value, "out_amplitude_v": scale, "pout_dbm": 10 * scale, "de_pct": 40 * scale, "h2_dbc": -30.0,
            "h3_dbc": -32.0, "phase_deg": 170 + 20 * scale, "von_ratio": 0.08, "cpu_s": 8.0}


def header(bench, corner):
    vdd, temp, process = CORNERS[corner]
    return {"record": bench, "run": f"synthetic {bench} at {corner}", "corner": corner, "process": process,
            "vdd_v": vdd, "temp_c": temp, "views": VIEWS, "switch_failed": None}


def supply_record(corner, fail_model=None, fail_transistor=None):
    vdd = CORNERS[corner][0]
    model = [point("vddpa_v", volts, volts, fail_model) for volts in sorted(set(SUPPLY_VOLTS) | {vdd})]
    transistors = [point("vddpa_v", volts, 1.01 * volts, fail_transistor)
                   for volts in sorted(set(SUPPLY_PA_VOLTS) | {vdd})]
    own = [point("vddpa_v", volts, 1.005 * volts) for volts in sorted(set(SUPPLY_PA_VOLTS) | {vdd})]
    return dict(header("supply_sweep", corner), gate_vddpa_v=vdd, model=with_am_pm(model),
                model_own_gate=with_am_pm(own), transistors=with_am_pm(transistors))


def band_record(corner):
    model = [dict(point("frequency_hz", frequency, 1.0), gate_from_hz=nearest(frequency)) for frequency in BAND_HZ]
    transistors = [point("frequency_hz", frequency, 1.02) for frequency in BAND_PA_HZ]
    return dict(header("band", corner), model=model, transistors=transistors)


def write_corner(records, record):
    path = corner_path(record["record"], record["corner"], records)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return path
