# Output power at ss_hot with the core extracted (open)

With the drawn core extracted (capacitance only) the `pout` row of `signoff/scpa_core.toml` gives 5.72 dBm at ss_hot against its 6 dBm limit. The schematic gives 6.41 dBm there, so the margin before extraction was only 0.41 dB. The other corners hold: 9.95 dBm at tt, 7.64 at ss_cold, 12.86 at ff_cold and 8.47 at sf_cold.

The loss comes from the capacitance on the switch gate, which the weak last stage at ss_hot must charge. The extraction puts 113 fF from the gate to vss, 46 fF to vdd, 13 fF to `drv` and 32 fF to the drain, against the 15 fF that the schematic assumed. Most of it lies between the interleaved stripes of the switch and last-stage fingers at the generator's minimum pitch, which the layout cannot change. Removing groups of extracted capacitors from the ss_hot netlist gave 6.17 dBm without the gate's capacitance to vss, vdd and `drv`, 5.74 dBm without the drain-to-gate capacitance, and 5.53 dBm without both drain capacitances, so the extra drain capacitance helps at ss_hot and the gate's costs about 0.47 dB.

The layout was changed three times to lower these figures, each checked with `signoff extract` and the `pa` bench:

| Layout | Drain to vss, fF | Drain to gate, fF | Gate to vss, vdd, drv, fF | pout tt, dBm | pout ss_hot, dBm |
|---|---|---|---|---|---|
| Source and drain straps over half of each finger | 95 | 34 | 126, 54, 17 | 9.92 | not run |
| 1.5 um straps, drain strap across the middle of the fingers | 74 | 32 | 118, 46, 14 | 9.94 | 5.70 |
| Gate metal1 kept off the guard ring | 75 | 32 | 113, 46, 13 | 9.95 | 5.72 |

Straps of 1.0 um would remove a further 3 fF from the gate and 4 fF from the drain, worth about 0.01 dB at ss_hot by the sensitivity above, but they add half again to the strap resistance of the switch source and the last stage, so they were not adopted. The row needs the drive of the switch gate or the network retuned at ss_hot on the extracted core, and stays open in `signoff/pending` until then.
