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
| ss_hot_low | 7.473 | 35.23 | 2.407 | -43.44 | 0.1272 | 87.86 | 7.783 | 1.674 | 2.412 | 0.065 | 11.88 | 1.635 | 1.798 | 9.813 | 20.23 | 16.02 | 19.5 | 5.972 | 7.499 | 101 | 97.2 | 1.664 | 1.62 | 7.783 | 87.86 | none |
| ss_cold_low | 8.579 | 41.11 | 2.674 | -43.53 | 0.07226 | 93.44 | 7.858 | 0.9433 | 2.698 | 0.06511 | 9.878 | 1.638 | 1.855 | 10.84 | 22.74 | 16.78 | 20.79 | 5.734 | 7.248 | 134 | 92.02 | 1.681 | 1.62 | 7.858 | 93.44 | none |
| ff_cold_high | 11.88 | 54.84 | 2.674 | -48 | 0.1457 | 92.89 | 7.242 | 6.863 | 2.652 | 0.06986 | 24.4 | 2.016* | 2.095* | 14.23 | 30.42 | 22.33 | 29.29 | 7.75 | 10.73 | 105 | 103.6 | 1.939 | 1.98 | 7.242 | 92.89 | none |
| ff_hot_1v62 | 9.028 | 41.05 | 2.617 | -44.42 | 0.01569 | 92.84 | 6.525 | 3.492 | 2.642 | 0.06298 | 20.42 | 1.647 | 1.747 | 12.04 | 24.26 | 18.43 | 22.49 | 6.131 | 7.995 | 52 | 101.5 | 1.623 | 1.62 | 6.525 | 92.84 | none |
| ff_hot | 11.81 | 47.13 | 2.856 | -44.15 | 0.1035 | 88.26 | 5.325 | 9.177 | 2.884 | 0.05872 | 24.32 | 2.019* | 2.114* | 16.3 | 33.25 | 24.58 | 30.34 | 7.919 | 10.75 | 28* | 102.7 | 1.94 | 1.98 | 5.325 | 88.26 | none |
| tt_low | 10.98 | 47.11 | 2.869 | -44.71 | 0.1661 | 90.27 | 6.342 | 3.456 | 2.867 | 0.06292 | 21.96 | 1.826 | 1.951 | 14.81 | 30.16 | 21.54 | 26.64 | 6.444 | 8.673 | 94 | 102.7 | 1.804 | 1.8 | 6.342 | 90.27 | none |
| tt_high | 10.01 | 46.92 | 2.476 | -48.05 | 0.3069 | 91.22 | 8.558 | 3.256 | 2.435 | 0.07242 | 23.95 | 1.821 | 1.935 | 11.9 | 24.86 | 19.35 | 24.5 | 7.152 | 9.193 | 98 | 102.6 | 1.806 | 1.8 | 8.558 | 91.22 | none |
| sf_hot | 8.342 | 40.7 | 2.302 | -47.71 | 0.5954* | 90.05 | 9.383 | 2.138 | 2.29 | 0.07131 | 16.65 | 1.641 | 1.756 | 10.37 | 20.97 | 17.62 | 21.41 | 7.008 | 8.604 | 57 | 99.41 | 1.643 | 1.62 | 9.383 | 90.05 | none |
| sf_cold_1v98 | 12.79 | 55.63 | 3.188 | -44.84 | 0.2609 | 86.18 | 5.108 | 75.98* | 3.522 | 0.05953 | 23.1 | 2.011* | 2.15* | 17.3 | 36.66 | 25.02 | 31.67 | 7.415 | 10.08 | 70 | 103.4 | 1.959 | 1.98 | 5.108 | 86.18 | none |
| sf_hot_1v98 | 11.85 | 46.67 | 2.868 | -44.14 | 0.07095 | 85.73 | 5.367 | 83.8* | 2.905 | 0.05819 | 24.54 | 2.013* | 2.138* | 16.59 | 33.49 | 24.85 | 30.39 | 7.894 | 10.4 | 31 | 102.4 | 1.953 | 1.98 | 5.367 | 85.73 | none |
| fs_cold | 8.125 | 46.1 | 2.384 | -47.1 | 0.2361 | 92.15 | 10.09 | 1.569 | 2.362 | 0.07722 | 16.68 | 1.635 | 1.779 | 8.716 | 19.35 | 14.85 | 19.39 | 5.897 | 7.476 | 156 | 102.5 | 1.67 | 1.62 | 10.09 | 92.15 | none |
| fs_hot | 6.773 | 37.6 | 2.166 | -45.73 | 0.4283 | 94.09 | 9.775 | 2.437 | 2.12 | 0.07874 | 18.89 | 1.639 | 1.726 | 7.832 | 16.98 | 14.29 | 18.16 | 6.194 | 7.698 | 117 | 97.33 | 1.655 | 1.62 | 9.775 | 94.09 | none |
| fs_cold_1v98 | 12.5 | 53.05 | 3.059 | -44.88 | 0.2701 | 89.66 | 5.633 | 5.199 | 3.028 | 0.06124 | 23.58 | 2.012* | 2.104* | 16.96 | 35.52 | 23.91 | 30.14 | 6.58 | 9.623 | 137 | 103.8 | 1.963 | 1.98 | 5.633 | 89.66 | none |
| fs_hot_1v98 | 11.16 | 43.73 | 2.72 | -44.39 | 0.06011 | 92.2 | 5.525 | 6.64 | 2.709 | 0.06149 | 25.43 | 2.014* | 2.117* | 15.12 | 30.86 | 22.76 | 27.97 | 7.329 | 9.97 | 91 | 102.2 | 1.945 | 1.98 | 5.525 | 92.2 | none |

16 misses in all.
