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
| ss_hot_low | 7.126 | 38.39 | 2.217 | -25.64 | 0.3991 | 84.81 | 7.533 | 9.706 | 1.645 | 1.769 | 65 | 83.51* | 1.649 | 1.643 | 7.533 | 84.81 | none |
| ss_cold_low | 8.297 | 45.96 | 2.41 | -25.14 | 0.3074 | 93.35 | 7.667 | 9.395 | 1.643 | 1.825 | 105 | 66.83* | 1.671 | 1.62 | 7.667 | 93.35 | none |
| ff_cold_high | 10.08 | 43.84 | 2.78 | -39.11 | 0.1119 | 91.54 | 7.192 | 16.74 | 2.013* | 2.149* | 66 | 105.5 | 1.933 | 1.98* | 7.192 | 91.54 | none |
| ff_hot_1v62 | 8.762 | 43.9 | 2.438 | -27.36 | 0.2326 | 357.7 | 6.642 | 11.11 | 1.647 | 1.752 | 24* | 100.7 | 1.611 | 1.635 | 6.642 | 357.7 | none |
| ff_hot | 11.51 | 47.91 | 2.568 | -27.94 | 0.1924 | 93.17 | 5.308 | 16.06 | 2.015* | 2.141* | -12* | 104 | 1.938 | 1.98* | 5.308 | 93.17 | none |
| tt_low | 10.66 | 50.03 | 2.603 | -27.14 | 0.1105 | 87.67 | 6.242 | 12.1 | 1.828 | 1.963 | 58 | 103 | 1.793 | 1.8 | 6.242 | 87.67 | none |
| tt_high | 8.366 | 36.79 | 2.512 | -38.35 | 0.06776 | 88.9 | 8.475 | 13.18 | 1.83 | 1.989* | 61 | 103.9 | 1.793 | 1.8 | 8.475 | 88.9 | none |
| sf_hot | 6.658 | 32.26 | 2.325 | -37.45 | 0.4212 | 87.5 | 9.258 | 11.23 | 1.648 | 1.801 | 25* | 96.95 | 1.627 | 1.62 | 9.258 | 87.5 | none |
| sf_cold_1v98 | 12.71 | 57.93 | 2.746 | -26.87 | 0.05236 | 82.77 | 5.017 | 14.86 | 2.014* | 2.173* | 36 | 104.5 | 1.958 | 1.98* | 5.017 | 82.77 | none |
| sf_hot_1v98 | 11.56 | 47.63 | 2.552 | -27.68 | 0.2273 | 89.5 | 5.317 | 14.86 | 2.014* | 2.165* | -14* | 103.7 | 1.952 | 1.98* | 5.317 | 89.5 | none |
| fs_cold | 6.114 | 34.88 | 2.413 | -37.32 | 0.1949 | 90.54 | 9.933 | 10.65 | 1.645 | 1.796 | 125 | 102.5 | 1.661 | 1.62 | 9.933 | 90.54 | none |
| fs_hot | 5.002* | 29.45* | 2.176 | -35.48 | 0.3927 | 91.36 | 9.983 | 11.1 | 1.647 | 1.754 | 77 | 95.42 | 1.641 | 1.646 | 9.983 | 91.36 | none |
| fs_cold_1v98 | 12.15 | 55.87 | 2.719 | -26.94 | 0.01604 | 86.91 | 5.525 | 13.91 | 2.011* | 2.113* | 94 | 104.6 | 1.954 | 1.98* | 5.525 | 86.91 | none |
| fs_hot_1v98 | 10.84 | 45.83 | 2.492 | -27.62 | 0.1795 | 87.88 | 5.583 | 14.16 | 2.014* | 2.131* | 37 | 102.1 | 1.943 | 1.99* | 5.583 | 87.88 | none |

27 misses in all.
