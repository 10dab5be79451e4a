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

## Retune on the extracted core

The whole-IP benches now simulate the extracted core, and the switch stage was retuned on it with `make tune` (scpa/tune.py, a coordinate search over `pa` transients at the five corners) and by hand. Every figure below is from `signoff sim signoff/scpa.toml pa` with the core extracted.

1. Search over L1, L2, Lm and Lt, 25 candidates. L1 went from 4.39 to 4.69 nH, L2 from 0.429 to 0.229 nH, Lm from 7.83 to 8.33 nH and Lt from 5.16 to 4.26 nH. The best gave 5.81 dBm at ss_hot, but the drain at switch-on at tt was 0.153 of VDD against 0.1.
2. Search over the switch width, Cs, Cm, Ct, L1, Lm and Lt from that point, stopped after 19 candidates with no gain. Switches of 54 and 66 fingers, and each MIM 0.5 um to 1 um larger or smaller, all lowered the worst margin.
3. Sweeps by hand of the driver's delay (the pull-up of its second inverter from 14 um to 32 um), Lm (7.0 to 8.33 nH), Cs (11.5 to 15.5 um sides), the shunt fill and the trap inductor, 14 points, then a search over Cs, L2 and L1 from the point with Lm at 7.0 nH, stopped after 3 candidates with no gain. A shorter delay or a smaller Lm raised the output power at ss_hot to as much as 6.54 dBm, but always moved the drain at switch-on at tt above 0.1 and at ss_hot above 0.5 of VDD. A longer delay restored zero-voltage switching and lowered the power at ss_hot.

The design keeps the point that meets zero-voltage switching at tt and the soft-switching row at every corner: a 16 um pull-up in the delay and Lt at 4.5 nH. It gives 9.47 dBm at tt, 0.054 of VDD at switch-on at tt, and 5.22 dBm with 29.3% drain efficiency at ss_hot, where the switch takes 40% of the vddpa power. Closing ss_hot needs a stronger switch drive at 1.62 V and 85 C, which changes the last stage and its layout, so the output power and drain efficiency at ss_hot stay open in `signoff/pending` with these figures.
