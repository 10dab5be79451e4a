# ============================================================================
# model_bench.py : class-E model against the transistors at one corner
# ============================================================================

import sys
import time

import numpy as np

from scpa.characterise import (check_impedance, drain_impedance, gate_charge, gate_waveform, network_at_corner,
                               pa_loss_split, pa_run, switch_at_corner)
from scpa.measure import MeasureError
from scpa.model import F0, ClassE, ModelError
from scpa.raw import RawError
from scpa.spice import Setting, SpiceError

SPLIT = ("turn_on", "conduction", "turn_off", "off")
COMPARED = ("pout_dbm", "de_pct", "von_ratio", "slope_ratio", "turn_on_peak_ratio", "h2_dbc", "h3_dbc", "vds_peak_ratio", "vss_bounce_mv")


def main():
    try:
        setting = Setting()
        folder = setting.folder
        network = network_at_corner(setting, folder)
        switch = switch_at_corner(setting, folder)
        charge = gate_charge(setting, folder)
        errors = check_impedance(network, switch, drain_impedance(setting, folder))
        waves, transistors = pa_run(setting, folder)
        gate = gate_waveform(waves, setting.vdd)
        start = time.process_time()
        model = ClassE(network, switch, gate, setting.vdd).run()
        model_cpu = time.process_time() - start
        pa_split = pa_loss_split(waves, switch, setting.vdd)
    except (ModelError, SpiceError, MeasureError, RawError) as error:
        sys.exit(f"model bench failed: {error}")

    # transistor switch loss, what the load and windings leave of the vddpa power
    supply_mw = 10 ** (transistors["pout_dbm"] / 10) / (transistors["de_pct"] / 100)
    figures = {
        "pout_error_db": abs(model["pout_dbm"] - transistors["pout_dbm"]),
        **{f"model_{name}": model[name] for name in COMPARED},
        "model_switch_loss_mw": model["switch_loss_mw"],
        "model_channel_loss_mw": model["channel_loss_mw"],
        "model_supply_mw": model["supply_mw"],
        **{f"model_{name}_loss_mw": model[f"{name}_loss_mw"] for name in SPLIT},
        **{f"pa_{name}": transistors[name] for name in COMPARED},
        "pa_switch_loss_mw": supply_mw * transistors["loss_switch_pct"] / 100,
        "pa_supply_mw": supply_mw,
        **{f"pa_{name}_loss_mw": 1e3 * pa_split[name] for name in SPLIT},
        "ron_ohm": switch.on_resistance(setting.vdd),
        "gate_charge_pc": 1e12 * charge,
        "gate_drive_mw": 1e3 * charge * setting.vdd * F0,
        "drain_cap_ff": 1e15 * switch.charge(0.0, np.array([setting.vdd]))[1][0],
        **{f"z{order}_error_pct": 100 * error for order, error in errors.items()},
        "pa_cpu_s": transistors["cpu_s"],
        "model_cpu_s": model_cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
