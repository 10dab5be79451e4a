# Output Power and Efficiency against Input Power

This file is written by `make pin-sweep` (scpa/pin_sweep.py), which runs `signoff sim records/scpa_records.toml pin_sweep --corner CORNER` at tt and ss_cold. The figures come from transistor-level transients of the whole IP, with scpa_core simulated as the capacitance-only extraction of its layout and scpa_buffer, scpa_driver, scpa_load as schematics. Corner tt is the tt process at 1.8 V and 27 C with typical resistors and capacitors. Corner ss_cold is the ss process at 1.62 V and -20 C with high resistors and capacitors.

## 1. Output Power and Efficiency

The carrier is 2.4 GHz from a 50 ohm source, and the output drives a 50 ohm load. The table below gives the output power at the carrier (Pout), the power-added efficiency over the total supply power (PAE) and the drain efficiency over the vddpa supply power (DE) against the available input power (Pin).

| Pin (dBm) | Pout tt (dBm) | PAE tt (%) | DE tt (%) | Pout ss_cold (dBm) | PAE ss_cold (%) | DE ss_cold (%) |
|---|---|---|---|---|---|---|
| -10 | 10.48 | 23.0 | 47.2 | failed | failed | failed |
| -8 | 10.49 | 23.1 | 47.3 | 6.88 | 16.8 | 41.2 |
| -6 | 10.50 | 23.1 | 47.4 | 7.74 | 18.9 | 44.3 |
| -4 | 10.51 | 23.1 | 47.4 | 8.13 | 19.9 | 45.5 |
| -2 | 10.51 | 23.2 | 47.5 | 8.37 | 20.3 | 46.1 |
| 0 | 10.52 | 23.2 | 47.5 | 8.51 | 20.5 | 46.4 |
| 1 | 10.52 | 23.2 | 47.5 | 8.56 | 20.6 | 46.5 |
| 2 | 10.52 | 23.1 | 47.6 | 8.58 | 20.5 | 46.5 |
| 3 | 10.53 | 23.1 | 47.6 | 8.58 | 20.4 | 46.6 |

The points below could not be measured, so the table marks them as failed.

- ss_cold at -10 dBm (the switch gate never rises through 90% of VDD in the measured window)

Pout and PAE are plotted below.

![Pout and PAE against Pin](pin_sweep.png)
