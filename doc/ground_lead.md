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
| `pout_dbm` | dBm | 10.53 | 10.52 | 10.50 | 10.49 | min 9 (pout_typical, tt only), min 6 (pout) |
| `de_pct` | % | 47.4 | 47.5 | 47.7 | 47.8 | min 30 (drain_efficiency) |
| `pae_pct` | % | 23.2 | 23.2 | 23.1 | 23.1 | min 36 (pae, stretch, tt only) |
| `ptotal_mw` | mW | 48.3 | 48.3 | 48.2 | 48.1 | max 60 (supply_power, tt only) |
| `vds_peak_ratio` | x VDD | 2.683 | 2.681 | 2.676 | 2.671 | max 4.0 (vds_peak) |
| `vds_min_v` | V | -0.199 | -0.196 | -0.193 | -0.183 | none |
| `h2_dbc` | dBc | -48.4 | -48.2 | -47.9 | -47.6 | max -25 (h2), max -35 (h2_stretch, stretch) |
| `von_ratio` | x VDD | 0.031 | 0.041 | 0.056 | 0.068 | max 0.10 (zvs_voltage, tt only), max 0.5 (soft_switching) |
| `slope_ratio` | x VDD w | 0.166 | 0.211 | 0.280 | 0.331 | max 0.5 (zvs_slope, tt only) |
| `gate_stress_v` | V | 1.932 | 1.933 | 1.935 | 1.936 | max 1.98 (last_stage_overstress) |
| `vdd_peak_v` | V | 1.835 | 1.837 | 1.842 | 1.846 | max 1.98 (rail_peak) |
| `vdd_ripple_mv` | mV | 13.7 | 13.4 | 12.9 | 12.5 | max 30 (vdd_ripple) |
| `vss_bounce_mv` | mV | 36.7 | 63.8 | 123.5 | 171.7 | none |

## 3. Figures at ss_hot

Table 2 gives the pa bench's figures at ss_hot against the ground lead's inductance.

| Figure | Unit | 0.05 nH | 0.1 nH | 0.2 nH | 0.3 nH | Limit |
|---|---|---|---|---|---|---|
| `pout_dbm` | dBm | 7.15 | 7.16 | 7.18 | 7.19 | min 6 (pout) |
| `de_pct` | % | 37.6 | 37.7 | 37.9 | 38.0 | min 30 (drain_efficiency) |
| `pae_pct` | % | 15.3 | 15.3 | 15.4 | 15.4 | none |
| `ptotal_mw` | mW | 33.3 | 33.4 | 33.4 | 33.4 | none |
| `vds_peak_ratio` | x VDD | 2.184 | 2.186 | 2.188 | 2.190 | max 4.0 (vds_peak) |
| `vds_min_v` | V | 0.322 | 0.317 | 0.309 | 0.303 | none |
| `h2_dbc` | dBc | -46.1 | -46.1 | -46.1 | -46.0 | max -25 (h2), max -35 (h2_stretch, stretch) |
| `von_ratio` | x VDD | 0.444 | 0.449 | 0.457 | 0.463 | max 0.5 (soft_switching) |
| `slope_ratio` | x VDD w | 0.298 | 0.318 | 0.349 | 0.370 | none |
| `gate_stress_v` | V | 1.755 | 1.755 | 1.756 | 1.756 | max 1.98 (last_stage_overstress) |
| `vdd_peak_v` | V | 1.651 | 1.653 | 1.656 | 1.659 | max 1.98 (rail_peak) |
| `vdd_ripple_mv` | mV | 11.6 | 11.4 | 11.0 | 10.6 | max 30 (vdd_ripple) |
| `vss_bounce_mv` | mV | 24.9 | 46.6 | 86.8 | 120.0 | none |
