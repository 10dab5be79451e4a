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

| Crossing | pout | drain_efficiency | vds_peak | h2 | soft_switching | buffer_stability | buffer_startup | vdd_ripple | rail_peak | last_stage_overstress | drain_exit_average | drain_exit_rms | vss_exit_average | vss_exit_rms | vdd_exit_average | vdd_exit_rms | buffer_idle_margin | buffer_small_carrier | buffer_gate_enabled | buffer_gate_off | buffer_settling_budget | buffer_margin_budget | Benches not run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 7.249 | 33.14 | 2.36 | -52.92 | 0.3293 | 87.86 | 7.808 | 10.46 | 1.652 | 1.784 | 9.887 | 21.31 | 15.54 | 18.8 | 5.652 | 7.164 | 101 | 98.94 | 1.664 | 1.62 | 7.808 | 87.86 | none |
| ss_cold_low | 8.221 | 38.17 | 2.559 | -55.4 | 0.1718 | 93.44 | 7.892 | 9.768 | 1.651 | 1.836 | 10.73 | 24.02 | 16.06 | 19.79 | 5.324 | 6.844 | 134 | 94.09 | 1.681 | 1.62 | 7.892 | 93.44 | none |
| ff_cold_high | 12.08 | 54.58 | 2.642 | -51.48 | 0.2038 | 92.89 | 7.225 | 15.83 | 2.023* | 2.079* | 14.93 | 30.61 | 22.28 | 29.24 | 7.351 | 10.39 | 105 | 103.8 | 1.939 | 1.98 | 7.225 | 92.89 | none |
| ff_hot_1v62 | 8.675 | 38.49 | 2.578 | -52.47 | 0.1551 | 92.84 | 6.542 | 11.59 | 1.658 | 1.743 | 11.82 | 24.98 | 17.62 | 21.41 | 5.798 | 7.629 | 52 | 102.2 | 1.622 | 1.62 | 6.542 | 92.84 | none |
| ff_hot | 11.61 | 44.23 | 2.788 | -52.12 | 0.07096 | 88.32 | 5.308 | 15.19 | 2.032* | 2.119* | 16.55 | 34.47 | 23.93 | 29.45 | 7.38 | 10.24 | 28* | 103 | 1.94 | 1.98 | 5.308 | 88.32 | none |
| tt_low | 10.6 | 43.86 | 2.791 | -53.54 | 0.03909 | 90.27 | 6.392 | 12.32 | 1.837 | 1.937 | 14.54 | 31 | 20.57 | 25.34 | 6.031 | 8.234 | 94 | 103.3 | 1.804 | 1.8 | 6.392 | 90.27 | none |
| tt_high | 10.13 | 46.4 | 2.437 | -51.51 | 0.3585 | 91.22 | 8.592 | 13.53 | 1.838 | 1.925 | 12.33 | 24.98 | 19.1 | 24.12 | 6.766 | 8.818 | 98 | 103.4 | 1.807 | 1.8 | 8.592 | 91.22 | none |
| sf_hot | 8.466 | 39.91 | 2.292 | -50.56 | 0.5878* | 90.05 | 9.383 | 11.81 | 1.658 | 1.759 | 10.86 | 21.21 | 17.52 | 21.13 | 6.651 | 8.242 | 57 | 100.7 | 1.643 | 1.62 | 9.383 | 90.05 | none |
| sf_cold_1v98 | 12.65 | 52.25 | 3.045 | -54.53 | 0.2621 | 86.19 | 5.083 | 13.05 | 2.027* | 2.146* | 17.8 | 38.45 | 24.54 | 30.93 | 6.737 | 9.476 | 70 | 103.6 | 1.96 | 1.98 | 5.083 | 86.19 | none |
| sf_hot_1v98 | 11.69 | 43.82 | 2.797 | -52.04 | 0.07401 | 85.75 | 5.35 | 13.97 | 2.029* | 2.151* | 16.99 | 34.73 | 24.29 | 29.6 | 7.298 | 9.831 | 32 | 103 | 1.953 | 1.98 | 5.35 | 85.75 | none |
| fs_cold | 8.173 | 46.02 | 2.338 | -50.42 | 0.2955 | 92.15 | 10.1 | 11.74 | 1.651 | 1.749 | 8.807 | 19.3 | 14.45 | 18.9 | 5.639 | 7.212 | 156 | 103.6 | 1.67 | 1.62 | 10.1 | 92.15 | none |
| fs_hot | 6.778 | 36.57 | 2.117 | -48.63 | 0.4615 | 94.09 | 9.775 | 12.03 | 1.656 | 1.724 | 8.039 | 17.14 | 13.94 | 17.7 | 5.905 | 7.396 | 117 | 99.43 | 1.655 | 1.62 | 9.775 | 94.09 | none |
| fs_cold_1v98 | 12.11 | 49.28 | 2.997 | -54.67 | 0.1503 | 89.66 | 5.65 | 13.66 | 2.02* | 2.094* | 16.66 | 36.78 | 22.91 | 28.8 | 6.253 | 9.266 | 137 | 104.2 | 1.963 | 1.98 | 5.65 | 89.66 | none |
| fs_hot_1v98 | 10.8 | 40.86 | 2.617 | -52.27 | 0.09622 | 92.2 | 5.542 | 14.85 | 2.028* | 2.115* | 14.85 | 31.79 | 21.82 | 26.75 | 6.969 | 9.561 | 91 | 102.8 | 1.946 | 1.98 | 5.542 | 92.2 | none |

14 misses in all.
