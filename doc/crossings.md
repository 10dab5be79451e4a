# Crossings

Written by `make crossings` (scpa/crossings.py), which runs `signoff sim crossings/scpa_crossings.toml BENCH
--corner CROSSING` for each bench and crossing below. Each mark is signoff's own verdict on a row that
holds at every corner. A bench that did not run is marked as such and counts as a miss.

The crossings are listed below with their process, supply, temperature and passives.

| Crossing | Process | VDD (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 | 85 | low |
| ss_cold_low | ss | 1.62 | -20 | low |
| ff_cold_high | ff | 1.98 | -20 | high |
| ff_hot_1v62 | ff | 1.62 | 85 | low |
| ff_hot | ff | 1.98 | 85 | low |
| tt_low | tt | 1.8 | 27 | low |
| tt_high | tt | 1.8 | 27 | high |
| sf_hot | sf | 1.62 | 85 | high |
| sf_cold_1v98 | sf | 1.98 | -20 | low |
| sf_hot_1v98 | sf | 1.98 | 85 | low |
| fs_cold | fs | 1.62 | -20 | high |
| fs_hot | fs | 1.62 | 85 | high |
| fs_cold_1v98 | fs | 1.98 | -20 | low |
| fs_hot_1v98 | fs | 1.98 | 85 | low |

The rows judged at each crossing are below. A cell with a layout in signoff/scpa.toml is simulated as its extraction, the others as schematics (signoff's label: schematic). A row marked with an asterisk was missed.

| Crossing | pout | drain_efficiency | vds_peak | h2 | soft_switching | buffer_stability | buffer_startup | idle_power | gated_vds_peak | powerup_gate_off | vdd_ripple | rail_peak | last_stage_overstress | drain_exit_average | drain_exit_rms | vss_exit_average | vss_exit_rms | vdd_exit_average | vdd_exit_rms | buffer_idle_margin | buffer_small_carrier | buffer_gate_enabled | buffer_gate_off | buffer_settling_budget | buffer_margin_budget | Benches not run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 7.371 | 34.29 | 2.397 | -43.37 | 0.1343 | 87.85 | 7.75 | 1.575 | 2.374 | 0.06446 | 8.382 | 1.631 | 1.803 | 9.847 | 20.18 | 16.05 | 19 | 5.966 | 7.454 | 101 | 97.21 | 1.664 | 1.62 | 7.75 | 87.85 | none |
| ss_cold_low | 8.459 | 39.98 | 2.659 | -43.51 | 0.06023 | 93.44 | 7.867 | 0.8772 | 2.681 | 0.06474 | 6.835 | 1.632 | 1.848 | 10.85 | 22.63 | 16.78 | 20.2 | 5.725 | 7.195 | 134 | 92.09 | 1.682 | 1.62 | 7.867 | 93.44 | none |
| ff_cold_high | 11.88 | 53.91 | 2.682 | -48.01 | 0.1284 | 92.88 | 7.233 | 6.817 | 2.659 | 0.06919 | 17.23 | 2.007* | 2.09* | 14.49 | 30.72 | 22.57 | 28.61 | 7.725 | 10.68 | 105 | 103.6 | 1.94 | 1.98 | 7.233 | 92.88 | none |
| ff_hot_1v62 | 8.959 | 40.02 | 2.607 | -44.44 | 0.01116 | 92.84 | 6.592 | 3.497 | 2.594 | 0.06231 | 14.55 | 1.639 | 1.743 | 12.16 | 24.32 | 18.55 | 21.96 | 6.12 | 7.952 | 52 | 101.5 | 1.623 | 1.62 | 6.592 | 92.84 | none |
| ff_hot | 11.79 | 46.01 | 2.839 | -44.23 | 0.1047 | 87.09 | 5.242 | 9.261 | 2.862 | 0.05763 | 17.18 | 2.011* | 2.111* | 16.59 | 33.51 | 24.86 | 29.71 | 7.903 | 10.7 | 28* | 102.7 | 1.941 | 1.98 | 5.242 | 87.09 | none |
| tt_low | 10.94 | 45.96 | 2.855 | -44.77 | 0.1616 | 90.27 | 6.392 | 3.369 | 2.842 | 0.0618 | 15.65 | 1.821 | 1.947 | 15.01 | 30.29 | 21.73 | 26.03 | 6.429 | 8.62 | 94 | 102.6 | 1.804 | 1.8 | 6.392 | 90.27 | none |
| tt_high | 10 | 46.07 | 2.473 | -48.02 | 0.2911 | 91.22 | 8.592 | 3.214 | 2.383 | 0.07286 | 17.06 | 1.816 | 1.935 | 12.08 | 25.06 | 19.51 | 23.94 | 7.128 | 9.139 | 98 | 102.6 | 1.807 | 1.8 | 8.592 | 91.22 | none |
| sf_hot | 8.317 | 39.94 | 2.3 | -47.7 | 0.5757* | 90.05 | 9.358 | 2.098 | 2.251 | 0.07117 | 11.74 | 1.635 | 1.759 | 10.51 | 21.11 | 17.73 | 20.96 | 6.987 | 8.556 | 57 | 99.37 | 1.644 | 1.62 | 9.358 | 90.05 | none |
| sf_cold_1v98 | 12.79 | 54.37 | 3.166 | -44.94 | 0.2625 | 85.89 | 4.958 | 4.636 | 3.566 | 0.0599 | 16.35 | 2.001* | 2.146* | 17.68 | 37.01 | 25.38 | 31 | 7.388 | 10.01 | 70 | 103.3 | 1.96 | 1.98 | 4.958 | 85.89 | none |
| sf_hot_1v98 | 11.82 | 45.56 | 2.859 | -44.21 | 0.07358 | 85.39 | 5.258 | 6.316 | 2.883 | 0.05705 | 17.38 | 2.005* | 2.133* | 16.9 | 33.76 | 25.14 | 29.76 | 7.872 | 10.34 | 31 | 102.4 | 1.954 | 1.98 | 5.258 | 85.39 | none |
| fs_cold | 8.072 | 45.15 | 2.381 | -46.98 | 0.234 | 92.15 | 10.07 | 1.569 | 2.361 | 0.07763 | 11.81 | 1.632 | 1.774 | 8.79 | 19.41 | 14.91 | 18.86 | 5.882 | 7.432 | 156 | 102.5 | 1.671 | 1.62 | 10.07 | 92.15 | none |
| fs_hot | 6.715 | 36.82 | 2.155 | -45.58 | 0.4237 | 94.08 | 9.775 | 2.425 | 2.12 | 0.07799 | 13.44 | 1.634 | 1.723 | 7.89 | 17.02 | 14.34 | 17.7 | 6.181 | 7.661 | 117 | 97.31 | 1.655 | 1.62 | 9.775 | 94.08 | none |
| fs_cold_1v98 | 12.46 | 51.78 | 3.039 | -44.98 | 0.2637 | 89.57 | 5.575 | 5.154 | 3.016 | 0.06098 | 16.67 | 2.008* | 2.098* | 17.23 | 35.72 | 24.18 | 29.47 | 6.575 | 9.581 | 137 | 103.8 | 1.964 | 1.98 | 5.575 | 89.57 | none |
| fs_hot_1v98 | 11.1 | 42.65 | 2.711 | -44.44 | 0.05518 | 92.13 | 5.433 | 6.822 | 2.68 | 0.06071 | 17.99 | 2.005* | 2.112* | 15.3 | 30.96 | 22.99 | 27.34 | 7.304 | 9.903 | 91 | 102.2 | 1.946 | 1.98 | 5.433 | 92.13 | none |

14 misses in all.
