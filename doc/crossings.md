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

| Crossing | pout | drain_efficiency | vds_peak | h2 | soft_switching | buffer_stability | buffer_startup | vdd_ripple | rail_peak | last_stage_overstress | buffer_idle_margin | buffer_small_carrier | buffer_gate_enabled | buffer_gate_off | buffer_settling_budget | buffer_margin_budget | Benches not run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 7.203 | 32.7 | 2.358 | -52.04 | 0.3318 | 87.91 | 7.817 | 10.96 | 1.648 | 1.78 | 101 | 99.08 | 1.664 | 1.62 | 7.817 | 87.91 | none |
| ss_cold_low | 8.122 | 37.47 | 2.559 | -54.17 | 0.1881 | 93.44 | 7.892 | 10.16 | 1.647 | 1.816 | 134 | 94.37 | 1.681 | 1.62 | 7.892 | 93.44 | none |
| ff_cold_high | 12.13 | 54.37 | 2.676 | -50.98 | 0.1513 | 93.05 | 7.242 | 16.85 | 2.017* | 2.079* | 105 | 103.8 | 1.939 | 1.98 | 7.242 | 93.05 | none |
| ff_hot_1v62 | 8.693 | 38.17 | 2.586 | -52.73 | 0.1576 | 92.86 | 6.55 | 12.3 | 1.654 | 1.744 | 52 | 102.4 | 1.622 | 1.62 | 6.55 | 92.86 | none |
| ff_hot | 11.64 | 43.82 | 2.806 | -52.29 | 0.07495 | 90.29 | 5.308 | 16.09 | 2.025* | 2.12* | 28* | 103.1 | 1.941 | 1.98 | 5.308 | 90.29 | none |
| tt_low | 10.62 | 43.5 | 2.809 | -53.87 | 0.03335 | 90.37 | 6.383 | 13.07 | 1.832 | 1.936 | 94 | 103.4 | 1.804 | 1.8 | 6.383 | 90.37 | none |
| tt_high | 10.17 | 46.13 | 2.462 | -50.91 | 0.3186 | 91.3 | 8.6 | 14.6 | 1.833 | 1.926 | 98 | 103.5 | 1.807 | 1.8 | 8.6 | 91.3 | none |
| sf_hot | 8.489 | 39.62 | 2.307 | -50.77 | 0.544* | 90.09 | 9.375 | 12.93 | 1.654 | 1.762 | 57 | 100.8 | 1.643 | 1.62 | 9.375 | 90.09 | none |
| sf_cold_1v98 | 12.71 | 51.91 | 3.058 | -54.95 | 0.2677 | 86.57 | 5.075 | 13.85 | 2.018* | 2.143* | 70 | 103.7 | 1.96 | 1.98 | 5.075 | 86.57 | none |
| sf_hot_1v98 | 11.73 | 43.55 | 2.808 | -52.2 | 0.08374 | 86.31 | 5.35 | 14.99 | 2.021* | 2.151* | 32 | 103.1 | 1.953 | 1.98 | 5.35 | 86.31 | none |
| fs_cold | 8.161 | 45.52 | 2.349 | -49.79 | 0.2766 | 92.17 | 10.11 | 12.45 | 1.648 | 1.746 | 156 | 103.7 | 1.67 | 1.62 | 10.11 | 92.17 | none |
| fs_hot | 6.768 | 36.19 | 2.123 | -48.23 | 0.443 | 94.15 | 9.783 | 12.78 | 1.653 | 1.726 | 117 | 99.63 | 1.655 | 1.62 | 9.783 | 94.15 | none |
| fs_cold_1v98 | 12.1 | 48.67 | 3.024 | -55.01 | 0.123 | 89.94 | 5.658 | 14.4 | 2.015* | 2.094* | 137 | 104.3 | 1.963 | 1.98 | 5.658 | 89.94 | none |
| fs_hot_1v98 | 10.8 | 40.45 | 2.632 | -52.6 | 0.106 | 92.42 | 5.533 | 15.67 | 2.021* | 2.114* | 91 | 103 | 1.946 | 1.98 | 5.533 | 92.42 | none |

14 misses in all.
