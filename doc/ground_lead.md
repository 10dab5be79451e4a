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
| `pout_dbm` | dBm | 10.44 | 10.44 | 10.43 | 10.43 | min 9 (pout_typical, tt only), min 6 (pout) |
| `de_pct` | % | 46.2 | 46.3 | 46.5 | 46.7 | min 30 (drain_efficiency) |
| `pae_pct` | % | 22.7 | 22.8 | 22.8 | 22.8 | min 36 (pae, stretch, tt only) |
| `ptotal_mw` | mW | 48.3 | 48.2 | 48.1 | 48.1 | max 60 (supply_power, tt only) |
| `vds_peak_ratio` | x VDD | 2.662 | 2.655 | 2.645 | 2.639 | max 4.0 (vds_peak) |
| `vds_min_v` | V | -0.203 | -0.192 | -0.169 | -0.143 | none |
| `h2_dbc` | dBc | -50.0 | -49.8 | -49.4 | -49.1 | max -25 (h2), max -35 (h2_stretch, stretch) |
| `von_ratio` | x VDD | 0.071 | 0.076 | 0.082 | 0.087 | max 0.10 (zvs_voltage, tt only), max 0.5 (soft_switching) |
| `slope_ratio` | x VDD w | 0.356 | 0.319 | 0.262 | 0.221 | max 0.5 (zvs_slope, tt only) |
| `gate_stress_v` | V | 1.934 | 1.934 | 1.936 | 1.937 | max 1.98 (last_stage_overstress) |
| `vdd_peak_v` | V | 1.835 | 1.837 | 1.842 | 1.846 | max 1.98 (rail_peak) |
| `vdd_ripple_mv` | mV | 13.4 | 13.0 | 12.4 | 12.0 | max 30 (vdd_ripple) |
| `vss_bounce_mv` | mV | 40.9 | 73.1 | 143.3 | 201.0 | none |

## 3. Figures at ss_hot

Table 2 gives the pa bench's figures at ss_hot against the ground lead's inductance.

| Figure | Unit | 0.05 nH | 0.1 nH | 0.2 nH | 0.3 nH | Limit |
|---|---|---|---|---|---|---|
| `pout_dbm` | dBm | 7.05 | 7.06 | 7.08 | 7.10 | min 6 (pout) |
| `de_pct` | % | 36.3 | 36.4 | 36.7 | 36.8 | min 30 (drain_efficiency) |
| `pae_pct` | % | 14.9 | 15.0 | 15.0 | 15.0 | none |
| `ptotal_mw` | mW | 33.4 | 33.4 | 33.4 | 33.5 | none |
| `vds_peak_ratio` | x VDD | 2.134 | 2.136 | 2.137 | 2.140 | max 4.0 (vds_peak) |
| `vds_min_v` | V | 0.290 | 0.288 | 0.287 | 0.286 | none |
| `h2_dbc` | dBc | -48.9 | -48.8 | -48.8 | -48.7 | max -25 (h2), max -35 (h2_stretch, stretch) |
| `von_ratio` | x VDD | 0.478 | 0.483 | 0.491 | 0.496 | max 0.5 (soft_switching) |
| `slope_ratio` | x VDD w | 0.086 | 0.068 | 0.040 | 0.019 | none |
| `gate_stress_v` | V | 1.763 | 1.763 | 1.763 | 1.764 | max 1.98 (last_stage_overstress) |
| `vdd_peak_v` | V | 1.651 | 1.653 | 1.656 | 1.659 | max 1.98 (rail_peak) |
| `vdd_ripple_mv` | mV | 11.4 | 11.1 | 10.6 | 10.2 | max 30 (vdd_ripple) |
| `vss_bounce_mv` | mV | 26.3 | 48.7 | 94.1 | 131.3 | none |
