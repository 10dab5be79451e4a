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

| Crossing | pout | drain_efficiency | vds_peak | h2 | soft_switching | buffer_stability | buffer_startup | idle_power | gated_vds_peak | vdd_ripple | rail_peak | last_stage_overstress | drain_exit_average | drain_exit_rms | vss_exit_average | vss_exit_rms | vdd_exit_average | vdd_exit_rms | buffer_idle_margin | buffer_small_carrier | buffer_gate_enabled | buffer_gate_off | buffer_settling_budget | buffer_margin_budget | Benches not run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 7.66 | 35.79 | 2.427 | -43.76 | 0.1123 | 87.86 | 7.808 | 1.575 | 2.431 | 10.59 | 1.652 | 1.78 | 10.06 | 20.68 | 15.79 | 19.2 | 5.726 | 7.253 | 101 | 99.01 | 1.664 | 1.62 | 7.808 | 87.86 | none |
| ss_cold_low | 8.829 | 42.05 | 2.698 | -43.91 | 0.09685 | 93.44 | 7.892 | 0.8769 | 2.727 | 9.973 | 1.651 | 1.85 | 11.21 | 23.43 | 16.71 | 20.66 | 5.497 | 7.02 | 134 | 94.26 | 1.682 | 1.62 | 7.892 | 93.44 | none |
| ff_cold_high | 11.9 | 54.87 | 2.687 | -48.06 | 0.1246 | 92.89 | 7.233 | 6.817 | 2.653 | 16.18 | 2.023* | 2.085* | 14.24 | 30.48 | 21.62 | 28.69 | 7.377 | 10.38 | 105 | 103.8 | 1.939 | 1.98 | 7.233 | 92.89 | none |
| ff_hot_1v62 | 9.093 | 41.33 | 2.658 | -44.47 | 0.02853 | 92.84 | 6.55 | 3.425 | 2.652 | 11.66 | 1.659 | 1.738 | 12.12 | 24.44 | 17.93 | 21.96 | 5.806 | 7.67 | 52 | 102.5 | 1.622 | 1.62 | 6.55 | 92.84 | none |
| ff_hot | 11.84 | 47.24 | 2.864 | -44.02 | 0.117 | 88.32 | 5.3 | 9.163 | 2.895 | 15.49 | 2.031* | 2.108* | 16.32 | 33.35 | 23.77 | 29.66 | 7.449 | 10.3 | 28* | 103.1 | 1.94 | 1.98 | 5.3 | 88.32 | none |
| tt_low | 11.03 | 47.41 | 2.88 | -44.76 | 0.1747 | 90.27 | 6.383 | 3.368 | 2.88 | 12.57 | 1.837 | 1.938 | 14.86 | 30.32 | 20.96 | 26.05 | 6.097 | 8.33 | 94 | 103.5 | 1.803 | 1.8 | 6.383 | 90.27 | none |
| tt_high | 10.05 | 47.05 | 2.488 | -48.14 | 0.2985 | 91.22 | 8.592 | 3.214 | 2.436 | 13.94 | 1.838 | 1.927 | 11.95 | 24.98 | 18.8 | 23.9 | 6.853 | 8.886 | 98 | 103.5 | 1.806 | 1.8 | 8.592 | 91.22 | none |
| sf_hot | 8.387 | 40.88 | 2.34 | -47.49 | 0.5766* | 90.05 | 9.383 | 2.098 | 2.296 | 12.15 | 1.658 | 1.753 | 10.41 | 21.09 | 17.15 | 20.85 | 6.74 | 8.32 | 57 | 100.7 | 1.643 | 1.62 | 9.383 | 90.05 | none |
| sf_cold_1v98 | 12.81 | 55.82 | 3.2 | -44.8 | 0.27 | 86.19 | 5.083 | 74.23* | 3.516 | 13.72 | 2.027* | 2.137* | 17.29 | 36.73 | 24.27 | 31.01 | 6.979 | 9.653 | 70 | 103.8 | 1.96 | 1.98 | 5.083 | 86.19 | none |
| sf_hot_1v98 | 11.87 | 46.82 | 2.885 | -44.11 | 0.08642 | 85.75 | 5.342 | 82.1* | 3.272 | 14.45 | 2.029* | 2.136* | 16.6 | 33.59 | 24.06 | 29.69 | 7.459 | 9.969 | 32 | 103 | 1.953 | 1.98 | 5.342 | 85.75 | none |
| fs_cold | 8.26 | 46.45 | 2.393 | -47.38 | 0.2245 | 92.15 | 10.12 | 1.569 | 2.366 | 12.05 | 1.651 | 1.751 | 8.902 | 19.68 | 14.59 | 19.02 | 5.686 | 7.267 | 156 | 103.6 | 1.67 | 1.62 | 10.12 | 92.15 | none |
| fs_hot | 6.888 | 37.81 | 2.164 | -45.88 | 0.4176 | 94.09 | 9.783 | 2.425 | 2.124 | 12.34 | 1.656 | 1.719 | 7.974 | 17.23 | 13.94 | 17.71 | 5.968 | 7.468 | 117 | 99.21 | 1.655 | 1.62 | 9.783 | 94.09 | none |
| fs_cold_1v98 | 12.53 | 53.24 | 3.06 | -44.79 | 0.2758 | 89.66 | 5.65 | 5.127 | 3.039 | 13.78 | 2.02* | 2.086* | 16.99 | 35.64 | 23.2 | 29.54 | 6.202 | 9.274 | 137 | 104.3 | 1.963 | 1.98 | 5.65 | 89.66 | none |
| fs_hot_1v98 | 11.2 | 43.91 | 2.72 | -44.32 | 0.07043 | 92.2 | 5.525 | 6.602 | 2.717 | 14.81 | 2.027* | 2.109* | 15.17 | 31 | 22.07 | 27.32 | 6.9 | 9.55 | 91 | 103 | 1.946 | 1.98 | 5.525 | 92.2 | none |

16 misses in all.
