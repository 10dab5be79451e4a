# Output Power and Efficiency against Input Power

This file is written by `make pin-sweep` (scpa/pin_sweep.py), which runs `signoff sim records/scpa_records.toml pin_sweep --corner CORNER` at tt and ss_cold. The figures come from transistor-level transients of the whole IP, with scpa_core simulated as the capacitance-only extraction of its layout and scpa_buffer, scpa_driver, scpa_load as schematics. Corner tt is the tt process at 1.8 V and 27 C with typical resistors and capacitors. Corner ss_cold is the ss process at 1.62 V and -20 C with high resistors and capacitors.

## 1. Output Power and Efficiency

The carrier is 2.4 GHz from a 50 ohm source, and the output drives a 50 ohm load. The table below gives the output power at the carrier (Pout), the power-added efficiency over the total supply power (PAE) and the drain efficiency over the vddpa supply power (DE) against the available input power (Pin).

| Pin (dBm) | Pout tt (dBm) | PAE tt (%) | DE tt (%) | Pout ss_cold (dBm) | PAE ss_cold (%) | DE ss_cold (%) |
|---|---|---|---|---|---|---|
| -10 | 10.42 | 22.4 | 47.0 | failed | failed | failed |
| -8 | 10.44 | 22.4 | 47.1 | 6.22 | 14.8 | 38.7 |
| -6 | 10.45 | 22.5 | 47.1 | 7.39 | 17.7 | 43.0 |
| -4 | 10.46 | 22.5 | 47.2 | 7.91 | 18.9 | 44.7 |
| -2 | 10.47 | 22.6 | 47.3 | 8.21 | 19.5 | 45.5 |
| 0 | 10.48 | 22.6 | 47.3 | 8.39 | 19.8 | 46.0 |
| 1 | 10.48 | 22.6 | 47.3 | 8.45 | 19.9 | 46.1 |
| 2 | 10.49 | 22.5 | 47.4 | 8.47 | 19.8 | 46.2 |
| 3 | 10.49 | 22.5 | 47.4 | 8.48 | 19.8 | 46.2 |

The points below could not be measured, so the table marks them as failed.

- ss_cold at -10 dBm (the switch gate never rises through 90% of VDD in the measured window)

Pout and PAE are plotted below.

![Pout and PAE against Pin](pin_sweep.png)
