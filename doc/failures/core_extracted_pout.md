# Output power and drain efficiency at ss_hot with the core extracted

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

## Wider switch stage, taper and retune

The scoring of `scpa/tune.py` keyed each aim by its figure and corner only, so the corner aim of the drain at switch-on (0.4 of VDD) overwrote the tighter aim at tt (0.08), and the searches above never weighed zero-voltage switching at tt. The key now carries the aim's value too. The searches above were therefore not a test of the network against the rows at tt, which is why their best points lost zero-voltage switching there.

Output power follows VDD squared over the load resistance, and at a fixed switch the efficiency follows the switch's on-resistance against that resistance. The whole switch stage was therefore scaled by 1.3: 78 switch fingers, the last stage 156 um and 360 um, L1, L2 and Lt 1.3 times lower, Cs and Ct 1.3 times larger, and Lm and Cm chosen so that the match presents 1.3 times less resistance. The first `pa` runs (extracted core) gave 10.74 dBm at tt and 6.43 dBm with 30.2% at ss_hot, but the drain at switch-on was 0.23 of VDD at tt and 0.57 at ss_hot. The wider last stage cost the driver swing at -10 dBm, which the taper after the NAND restored (failure note on the driver's small carrier); with the taper, ss_hot gave 7.09 dBm and 31.9% before the retune.

The network and the driver's delay were then searched with `python3 -m scpa.tune` on the extracted core, every figure from `signoff sim signoff/scpa.toml pa`:

1. A coordinate search over the delay pull-up, Cs, L1, Lm, the switch width and L2, 13 candidates at the five corners, with the corrected aims. No step gained: every step that lowered the drain at switch-on at tt lowered the drain efficiency at ss_hot.
2. Grids at tt and ss_hot (`--grid`, 18, 9, 9 and 8 points) over Lm, Cs, the delay, L1, the shunt fill and the switch width. Every knob trades the same way, about 0.05 of VDD at switch-on at tt for one point of drain efficiency at ss_hot. A larger shunt fill or L1 raised the efficiency at ss_hot to as much as 41.7%, but the drain at switch-on at tt then stood at 0.4 to 0.8 of VDD.

| Point | von at tt, x VDD | pout at ss_hot, dBm | DE at ss_hot, % |
|---|---|---|---|
| Lm 7.0 nH, Cs 13.49 um, delay pull-up 16 um | 0.182 | 6.48 | 30.5 |
| Lm 7.0 nH, Cs 12.5 um, delay pull-up 22 um | 0.160 | 6.51 | 30.1 |
| Lm 7.25 nH, Cs 12.5 um, delay pull-up 16 um | 0.093 | 6.21 | 28.4 |
| Lm 7.25 nH, Cs 12.0 um, delay pull-up 16 um | 0.063 | 6.13 | 27.7 |
| Lm 7.5 nH, Cs 12.5 um, delay pull-up 16 um | 0.045 | 6.05 | 27.1 |

The design takes Lm 7.25 nH and Cs 12.25 um, which holds the drain at switch-on at tt to 0.079 of VDD and gives 10.31 dBm at tt and 6.17 dBm at ss_hot, so the output power row and the drawn core's row are met at every corner. The drain efficiency at ss_hot is 28.1%, where L1's winding takes 22% and the switch 39.5% of the vddpa power, and it stays open in `signoff/pending` with this figure. Closing it needs either a switch with a lower on-resistance per output capacitance at 1.62 V and 85 C, which the kit's 5 V devices do not offer, or a switch duty that does not shorten at the slow corners: the switch gate is above VDD/2 for 40.3% of the cycle at ss_hot against 43.9% at tt, because the delay that sets the duty slows with the process.
