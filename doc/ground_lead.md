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
| `pout_dbm` | dBm | 10.46 | 10.46 | 10.45 | 10.45 | min 9 (pout_typical, tt only), min 6 (pout) |
| `de_pct` | % | 46.0 | 46.2 | 46.4 | 46.5 | min 30 (drain_efficiency) |
| `pae_pct` | % | 22.9 | 22.9 | 22.9 | 22.9 | min 36 (pae, stretch, tt only) |
| `ptotal_mw` | mW | 48.2 | 48.1 | 48.0 | 48.0 | max 60 (supply_power, tt only) |
| `vds_peak_ratio` | x VDD | 2.675 | 2.668 | 2.658 | 2.651 | max 4.0 (vds_peak) |
| `vds_min_v` | V | -0.226 | -0.216 | -0.193 | -0.167 | none |
| `h2_dbc` | dBc | -49.9 | -49.7 | -49.3 | -49.0 | max -25 (h2), max -35 (h2_stretch, stretch) |
| `von_ratio` | x VDD | 0.057 | 0.061 | 0.067 | 0.072 | max 0.10 (zvs_voltage, tt only), max 0.5 (soft_switching) |
| `slope_ratio` | x VDD w | 0.395 | 0.357 | 0.301 | 0.262 | max 0.5 (zvs_slope, tt only) |
| `gate_stress_v` | V | 1.934 | 1.934 | 1.936 | 1.937 | max 1.98 (last_stage_overstress) |
| `vdd_peak_v` | V | 1.834 | 1.837 | 1.841 | 1.846 | max 1.98 (rail_peak) |
| `vdd_ripple_mv` | mV | 13.4 | 13.0 | 12.4 | 12.0 | max 30 (vdd_ripple) |
| `vss_bounce_mv` | mV | 41.1 | 74.0 | 144.8 | 203.1 | none |

## 3. Figures at ss_hot

Table 2 gives the pa bench's figures at ss_hot against the ground lead's inductance.

| Figure | Unit | 0.05 nH | 0.1 nH | 0.2 nH | 0.3 nH | Limit |
|---|---|---|---|---|---|---|
| `pout_dbm` | dBm | 7.08 | 7.09 | 7.12 | 7.13 | min 6 (pout) |
| `de_pct` | % | 36.2 | 36.4 | 36.6 | 36.8 | min 30 (drain_efficiency) |
| `pae_pct` | % | 15.1 | 15.1 | 15.2 | 15.2 | none |
| `ptotal_mw` | mW | 33.3 | 33.4 | 33.4 | 33.4 | none |
| `vds_peak_ratio` | x VDD | 2.142 | 2.143 | 2.146 | 2.149 | max 4.0 (vds_peak) |
| `vds_min_v` | V | 0.288 | 0.286 | 0.285 | 0.285 | none |
| `h2_dbc` | dBc | -48.8 | -48.8 | -48.8 | -48.7 | max -25 (h2), max -35 (h2_stretch, stretch) |
| `von_ratio` | x VDD | 0.469 | 0.473 | 0.481 | 0.487 | max 0.5 (soft_switching) |
| `slope_ratio` | x VDD w | 0.115 | 0.097 | 0.068 | 0.046 | none |
| `gate_stress_v` | V | 1.765 | 1.765 | 1.765 | 1.765 | max 1.98 (last_stage_overstress) |
| `vdd_peak_v` | V | 1.651 | 1.652 | 1.656 | 1.659 | max 1.98 (rail_peak) |
| `vdd_ripple_mv` | mV | 11.5 | 11.2 | 10.7 | 10.3 | max 30 (vdd_ripple) |
| `vss_bounce_mv` | mV | 26.5 | 49.2 | 95.6 | 132.8 | none |
