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
| ss_hot_low | 7.715 | 38.48 | 2.353 | -25.88 | 0.2636 | 87.4 | 7.783 | 14.32 | 1.652 | 1.791 | 97 | 98.89 | 1.665 | 1.644 | 7.783 | 87.4 | none |
| ss_cold_low | 8.818 | 46.52 | 2.546 | -25.63 | 0.1197 | 93.45 | 7.875 | 13.86 | 1.649 | 1.842 | 127 | 93.55 | 1.683 | 1.62 | 7.875 | 93.45 | none |
| ff_cold_high | 10.99 | 46.43 | 3.045 | -36.46 | 0.1133 | 92.64 | 7.217 | 20.95 | 2.021* | 2.107* | 113 | 103.6 | 1.935 | 1.98* | 7.217 | 92.64 | none |
| ff_hot_1v62 | 9.136 | 44.18 | 2.627 | -27.11 | 0.1986 | 92.37 | 6.767 | 16.26 | 1.653 | 1.765 | 64 | 101.4 | 1.623 | 1.635 | 6.767 | 92.37 | none |
| ff_hot | 11.77 | 49.08 | 2.822 | -27.15 | 0.1552 | 90.44 | 5.367 | 21.09 | 2.023* | 2.146* | 51 | 102.7 | 1.94 | 1.98* | 5.367 | 90.44 | none |
| tt_low | 10.98 | 50.85 | 2.8 | -27.03 | 0.09005 | 89.95 | 6.408 | 17.62 | 1.837 | 1.962 | 95 | 102.4 | 1.804 | 1.8 | 6.408 | 89.95 | none |
| tt_high | 9.214 | 38.47 | 2.74 | -36.14 | 0.1993 | 90.92 | 8.625 | 18.78 | 1.838 | 1.958 | 97 | 102.3 | 1.804 | 1.8 | 8.625 | 90.92 | none |
| sf_hot | 7.44 | 31.95 | 2.53 | -35.46 | 0.3294 | 89.53 | 9.5 | 16.33 | 1.654 | 1.804 | 59 | 100.8 | 1.643 | 1.62 | 9.5 | 89.53 | none |
| sf_cold_1v98 | 12.88 | 58.88 | 3.053 | -26.73 | 0.007042 | 86.02 | 5.083 | 19.18 | 2.02* | 2.169* | 73 | 103.2 | 1.961 | 1.98* | 5.083 | 86.02 | none |
| sf_hot_1v98 | 11.83 | 48.3 | 2.799 | -27.01 | 0.1725 | 85.47 | 5.408 | 20.22 | 2.022* | 2.177* | 41 | 102.7 | 1.955 | 1.98* | 5.408 | 85.47 | none |
| fs_cold | 7.647 | 36.39 | 2.565 | -36.95 | 0.1383 | 91.8 | 10.12 | 16.03 | 1.651 | 1.748 | 150 | 102.4 | 1.669 | 1.62 | 10.12 | 91.8 | none |
| fs_hot | 6.067 | 28.58* | 2.316 | -35.07 | 0.2969 | 93.47 | 10.16 | 16.43 | 1.654 | 1.734 | 115 | 98.25 | 1.654 | 1.646 | 10.16 | 93.47 | none |
| fs_cold_1v98 | 12.44 | 57.64 | 2.929 | -26.99 | 0.006955 | 89.45 | 5.633 | 19.64 | 2.02* | 2.107* | 137 | 103.8 | 1.961 | 1.98* | 5.633 | 89.45 | none |
| fs_hot_1v98 | 11.21 | 46.77 | 2.701 | -27.3 | 0.1723 | 91.67 | 5.675 | 20.65 | 2.023* | 2.138* | 97 | 102 | 1.946 | 1.99* | 5.675 | 91.67 | none |

19 misses in all.
