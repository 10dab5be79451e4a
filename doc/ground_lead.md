Written by `make ground-lead` (scpa/ground_lead.py), which runs `signoff sim records/scpa_records.toml ground_lead --corner CORNER` at tt and ss_hot and then `python3 -m scpa.ground_lead table tt ss_hot`. Edit the generator, not this file.

# Ground Lead

The IP's `vss` returns to the board through several downbonds to an exposed pad. The benches model them as one lead in series with 0.05 ohm (subcircuit `ground` in benches/package.spice), and every other bench uses 0.1 nH. This record runs the pa bench with the lead at 0.05, 0.1, 0.2 and 0.3 nH and nothing else changed.

## 1. Conditions

The figures come from transistor-level transients of the whole IP, with scpa_core simulated as the capacitance-only extraction of its layout and scpa_buffer, scpa_driver, scpa_load as schematics. Corner tt is the tt process at 1.8 V and 27 C with typical resistors and capacitors. Corner ss_hot is the ss process at 1.62 V and 85 C with high resistors and capacitors. The carrier is 2.4 GHz with 0 dBm available from 50 ohm, and the output drives 50 ohm.

Drain, gate and rail voltages are read against the IP's own `vss`, behind the lead. The bounce (`vss_bounce_mv`) is the peak-to-peak `vss` over the last ten cycles before power-down, and `vds_min_v` is the drain's lowest voltage from release to the end of the run.

The limit column gives each row of signoff/scpa.limits.toml and signoff/scpa.toml that reads the figure from the pa bench at that corner, as the files state it. Rows marked tt only hold at tt alone, and stretch rows are goals. signoff judges the 0.1 nH bench alone.

## 2. Figures at tt

Table 1 gives the pa bench's figures at tt against the ground lead's inductance.

| Figure | Unit | 0.05 nH | 0.1 nH | 0.2 nH | 0.3 nH | Limit |
|---|---|---|---|---|---|---|
| `pout_dbm` | dBm | 10.47 | 10.45 | 10.43 | 10.41 | min 9 (pout_typical, tt only), min 6 (pout) |
| `de_pct` | % | 46.2 | 46.3 | 46.4 | 46.4 | min 30 (drain_efficiency) |
| `pae_pct` | % | 22.3 | 22.3 | 22.2 | 22.2 | min 36 (pae, stretch, tt only) |
| `ptotal_mw` | mW | 49.6 | 49.4 | 49.2 | 49.1 | max 60 (supply_power, tt only) |
| `vds_peak_ratio` | x VDD | 2.651 | 2.648 | 2.644 | 2.641 | max 4.0 (vds_peak) |
| `vds_min_v` | V | -0.164 | -0.159 | -0.148 | -0.135 | none |
| `h2_dbc` | dBc | -48.5 | -48.4 | -48.2 | -48.0 | max -25 (h2), max -35 (h2_stretch, stretch) |
| `von_ratio` | x VDD | 0.041 | 0.043 | 0.046 | 0.049 | max 0.10 (zvs_voltage, tt only), max 0.5 (soft_switching) |
| `slope_ratio` | x VDD w | 0.166 | 0.175 | 0.190 | 0.201 | max 0.5 (zvs_slope, tt only) |
| `gate_stress_v` | V | 1.940 | 1.940 | 1.939 | 1.939 | max 1.98 (last_stage_overstress) |
| `vdd_peak_v` | V | 1.819 | 1.819 | 1.820 | 1.826 | max 1.98 (rail_peak) |
| `vdd_ripple_mv` | mV | 17.1 | 16.5 | 15.6 | 15.0 | max 30 (vdd_ripple) |
| `vss_bounce_mv` | mV | 32.3 | 59.0 | 100.2 | 130.5 | none |

## 3. Figures at ss_hot

Table 2 gives the pa bench's figures at ss_hot against the ground lead's inductance.

| Figure | Unit | 0.05 nH | 0.1 nH | 0.2 nH | 0.3 nH | Limit |
|---|---|---|---|---|---|---|
| `pout_dbm` | dBm | 7.01 | 7.00 | 6.99 | 6.99 | min 6 (pout) |
| `de_pct` | % | 36.6 | 36.7 | 36.8 | 37.0 | min 30 (drain_efficiency) |
| `pae_pct` | % | 14.6 | 14.6 | 14.6 | 14.6 | none |
| `ptotal_mw` | mW | 33.8 | 33.8 | 33.6 | 33.6 | none |
| `vds_peak_ratio` | x VDD | 2.164 | 2.168 | 2.173 | 2.176 | max 4.0 (vds_peak) |
| `vds_min_v` | V | 0.346 | 0.344 | 0.341 | 0.339 | none |
| `h2_dbc` | dBc | -45.9 | -45.9 | -46.0 | -46.0 | max -25 (h2), max -35 (h2_stretch, stretch) |
| `von_ratio` | x VDD | 0.453 | 0.453 | 0.454 | 0.455 | max 0.5 (soft_switching) |
| `slope_ratio` | x VDD w | 0.299 | 0.302 | 0.307 | 0.310 | none |
| `gate_stress_v` | V | 1.764 | 1.766 | 1.768 | 1.770 | max 1.98 (last_stage_overstress) |
| `vdd_peak_v` | V | 1.631 | 1.631 | 1.634 | 1.639 | max 1.98 (rail_peak) |
| `vdd_ripple_mv` | mV | 9.1 | 8.9 | 8.5 | 8.1 | max 30 (vdd_ripple) |
| `vss_bounce_mv` | mV | 26.2 | 48.1 | 82.1 | 106.9 | none |
