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
| `pout_dbm` | dBm | 10.49 | 10.48 | 10.45 | 10.43 | min 9 (pout_typical, tt only), min 6 (pout) |
| `de_pct` | % | 47.2 | 47.3 | 47.5 | 47.6 | min 30 (drain_efficiency) |
| `pae_pct` | % | 22.6 | 22.6 | 22.5 | 22.5 | min 36 (pae, stretch, tt only) |
| `ptotal_mw` | mW | 49.3 | 49.1 | 48.9 | 48.7 | max 60 (supply_power, tt only) |
| `vds_peak_ratio` | x VDD | 2.666 | 2.663 | 2.661 | 2.660 | max 4.0 (vds_peak) |
| `vds_min_v` | V | -0.183 | -0.183 | -0.177 | -0.163 | none |
| `h2_dbc` | dBc | -48.6 | -48.5 | -48.4 | -48.2 | max -25 (h2), max -35 (h2_stretch, stretch) |
| `von_ratio` | x VDD | 0.048 | 0.050 | 0.053 | 0.056 | max 0.10 (zvs_voltage, tt only), max 0.5 (soft_switching) |
| `slope_ratio` | x VDD w | 0.213 | 0.223 | 0.239 | 0.252 | max 0.5 (zvs_slope, tt only) |
| `gate_stress_v` | V | 1.944 | 1.944 | 1.944 | 1.943 | max 1.98 (last_stage_overstress) |
| `vdd_peak_v` | V | 1.825 | 1.826 | 1.824 | 1.830 | max 1.98 (rail_peak) |
| `vdd_ripple_mv` | mV | 24.0 | 23.1 | 21.9 | 21.0 | max 30 (vdd_ripple) |
| `vss_bounce_mv` | mV | 35.1 | 64.2 | 109.5 | 143.0 | none |

## 3. Figures at ss_hot

Table 2 gives the pa bench's figures at ss_hot against the ground lead's inductance.

| Figure | Unit | 0.05 nH | 0.1 nH | 0.2 nH | 0.3 nH | Limit |
|---|---|---|---|---|---|---|
| `pout_dbm` | dBm | 7.05 | 7.05 | 7.04 | 7.04 | min 6 (pout) |
| `de_pct` | % | 37.3 | 37.4 | 37.7 | 37.8 | min 30 (drain_efficiency) |
| `pae_pct` | % | 14.8 | 14.8 | 14.8 | 14.8 | none |
| `ptotal_mw` | mW | 33.7 | 33.7 | 33.5 | 33.4 | none |
| `vds_peak_ratio` | x VDD | 2.173 | 2.174 | 2.177 | 2.179 | max 4.0 (vds_peak) |
| `vds_min_v` | V | 0.337 | 0.335 | 0.332 | 0.329 | none |
| `h2_dbc` | dBc | -46.1 | -46.0 | -46.0 | -46.0 | max -25 (h2), max -35 (h2_stretch, stretch) |
| `von_ratio` | x VDD | 0.459 | 0.460 | 0.460 | 0.461 | max 0.5 (soft_switching) |
| `slope_ratio` | x VDD w | 0.321 | 0.323 | 0.328 | 0.331 | none |
| `gate_stress_v` | V | 1.761 | 1.763 | 1.766 | 1.768 | max 1.98 (last_stage_overstress) |
| `vdd_peak_v` | V | 1.635 | 1.635 | 1.636 | 1.641 | max 1.98 (rail_peak) |
| `vdd_ripple_mv` | mV | 12.9 | 12.6 | 11.9 | 11.4 | max 30 (vdd_ripple) |
| `vss_bounce_mv` | mV | 28.2 | 51.9 | 88.9 | 116.1 | none |
