# Output Power and Efficiency against Input Power

This file is written by `make pin-sweep` (scpa/pin_sweep.py), which runs `signoff sim records/scpa_records.toml pin_sweep --corner CORNER` at tt and ss_cold. The figures come from transistor-level transients of the whole IP, with scpa_core simulated as the capacitance-only extraction of its layout and scpa_buffer, scpa_driver, scpa_load as schematics. Corner tt is the tt process at 1.8 V and 27 C with typical resistors and capacitors. Corner ss_cold is the ss process at 1.62 V and -20 C with high resistors and capacitors.

## 1. Output Power and Efficiency

The carrier is 2.4 GHz from a 50 ohm source, and the output drives a 50 ohm load. The table below gives the output power at the carrier (Pout), the power-added efficiency over the total supply power (PAE) and the drain efficiency over the vddpa supply power (DE) against the available input power (Pin).

| Pin (dBm) | Pout tt (dBm) | PAE tt (%) | DE tt (%) | Pout ss_cold (dBm) | PAE ss_cold (%) | DE ss_cold (%) |
|---|---|---|---|---|---|---|
| -10 | 10.39 | 22.1 | 46.0 | failed | failed | failed |
| -8 | 10.40 | 22.1 | 46.1 | 6.16 | 14.6 | 37.9 |
| -6 | 10.42 | 22.2 | 46.1 | 7.32 | 17.4 | 42.1 |
| -4 | 10.43 | 22.2 | 46.2 | 7.85 | 18.6 | 43.7 |
| -2 | 10.44 | 22.3 | 46.2 | 8.16 | 19.2 | 44.6 |
| 0 | 10.45 | 22.3 | 46.3 | 8.35 | 19.6 | 45.1 |
| 1 | 10.45 | 22.3 | 46.3 | 8.41 | 19.6 | 45.2 |
| 2 | 10.46 | 22.2 | 46.4 | 8.43 | 19.6 | 45.3 |
| 3 | 10.47 | 22.2 | 46.4 | 8.44 | 19.5 | 45.3 |

The points below could not be measured, so the table marks them as failed.

- ss_cold at -10 dBm (the switch gate never rises through 90% of VDD in the measured window)

Pout and PAE are plotted below.

![Pout and PAE against Pin](pin_sweep.png)
