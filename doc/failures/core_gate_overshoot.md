# Switch gate outside the 1.8 V device ceiling at ff_cold (open)

In the `pa` run at ff_cold on the schematic the switch gate, which is the output of the last driver stage, swings from -0.13 V to 2.05 V on a 1.98 V supply. In steady state the peak is 2.03 V. The 2.05 V peak falls in the soft start, when `vdd` at the IP itself reaches 2.02 V. The last stage's devices then see up to about 2.1 V across drain and source, over the 1.98 V ceiling that the input chain is held to.

The two excursions have different causes.

1. The gate rises about 50 mV above `vdd` at the start of each turn-off. As drv rises, the last stage's gate-drain overlap and the pfet's channel charge push the gate up before the nfet conducts. The rise is a charge ratio, so it does not shrink with the width of the stage. It was 70 mV with the earlier last stage of 276 um and 246 um.
2. The gate falls below ground just before each turn-on. The drain falls from its peak at up to about 100 V/ns and couples through the switch's gate-drain capacitance while the last stage's nfet holds the gate low.

The following were simulated on the `pa` bench at ff_cold.

1. A low-threshold last-stage nfet, which conducts earlier on drv's rise, lowered the peak from 2.061 V to 2.047 V.
2. A d2 pull-up of 60 um, 70 um and 100 um gave peaks of 2.051 V, 2.050 V and 2.045 V.
3. An inverter driven from drv with a 16 fF to 36 fF MIM capacitor onto the gate, to cancel the kick, changed nothing, because its output moves only after the kick.
4. A wider last-stage nfet (120 um, 200 um and 276 um) reduced the undershoot from -0.132 V to -0.080 V and -0.057 V. It added 0.75 mW and 1.8 mW of driver power at tt, and it shortened the on-time by 3% and 5% of the cycle.

The project row `last_stage_overstress` now holds the largest drain-source voltage of the last stage from release to the end of the `pa` run. With the core extracted and the stage scaled for the wider switch it is 1.960 V at tt and 2.110 V at ff_cold, which stays in `signoff/pending` as the best figure after the four attempts above. What remains is a last stage whose devices tolerate the swing (a cascode, or thick-oxide devices) at the cost of width and driver power, after which the load network must be retuned for the new gate timing.

## Second revision (open)

With the 60-finger switch, a 120 um low-threshold nfet and a 280 um pfet, the figure is 2.097 V at ff_cold and 1.941 V at tt. The pfet takes the larger stress. The gate falls to −0.111 V as the drain falls, while `vdd` is at the top of its ripple, and it rises to 2.038 V at the start of a turn-off. The undershoot deepens once `drv` starts to fall, because the nfet weakens while the drain is still falling. Each figure in this section is from the `pa` run with the core extracted.

Three last stages were simulated at ff_cold, as listed below.

| Change | Stress, V | Lowest gate, V | Highest gate, V | Gate rise, ps |
|---|---|---|---|---|
| None (second revision) | 2.097 | −0.111 | 2.038 | 49 |
| nfet 240 um in 40 fingers | 2.046 | −0.060 | 2.031 | 60 |
| nfet 240 um, and e2's pfet cut to 60 um to slow the rise of `drv` | 2.059 | −0.070 | 2.031 | 54 |
| nfet 240 um, and the pfet cut to 220 um in 44 fingers | 2.041 | −0.057 | 2.024 | 69 |

The wider nfet halves the undershoot, but the gate still rises about 45 mV above `vdd` on every turn-off. A slower `drv` barely changed the overshoot and deepened the undershoot. A narrower pfet trims the overshoot only by slowing the gate rise that ss_hot needs. Sizes alone cannot hold both edges within 1.98 V while `vdd` itself sits at 1.98 V. The attempts were made with the last stage scaled to the 60-finger gate charge. The design then returned to the first revision's stage of 156 um and 360 um for its output power at ss_hot (failure note on zero-voltage switching in the second revision), with which the figure is 2.104 V at ff_cold and 1.933 V at tt in `signoff run signoff/scpa.toml`. The row stays open with that figure.

Three last stages were then simulated on the design as kept, from its 156 um nfet and 360 um pfet, each drawn in the layout script and extracted (`signoff sim signoff/scpa.toml pa`).

| Change | Stress at ff_cold, V | Gate rise at ff_cold, ps | Pout at ss_hot, dBm | DE at ss_hot, % |
|---|---|---|---|---|
| None | 2.105 | 47 | 7.08 | 36.1 |
| nfet 240 um in 40 fingers | 2.067 | 52 | 6.75 | 36.4 |
| nfet 240 um, pfet 300 um in 60 fingers | 2.064 | 57 | 6.37 | 35.8 |
| nfet 300 um in 50 fingers | 2.053 | 55 | 6.44 | 36.0 |

As with the smaller stage, a wider nfet trims the undershoot but not the overshoot above `vdd`, and every change costs output power at ss_hot, below the plan's 7 dBm aim. The design keeps its stage, and the row stays open with 2.105 V.

## Third revision (open)

With the third revision the figure is 2.101 V, reached at 4.7 ns in the soft start, where the gate is at −0.091 V while `vdd` is at 2.010 V. In steady state it is 2.083 V. The gate then sits between −0.09 V and −0.10 V for about 60 ps while the drain falls from 5.7 V to −0.7 V, and it rises to 2.025 V at the start of each turn-off. The undershoot is the drain's fall current through the gate-drain capacitance times the on resistance of the weakening nfet, and the gate's own time constant is only a few picoseconds, so it lasts as long as the fall. Every figure in this section is from the `pa` bench at ff_cold with the core extracted and the ground lead.

Three changes were simulated, as listed below. The gate capacitors were added in the bench beside the extracted core and were not drawn. The damped bank was added to the buffer's schematic, as in the failure note on `vdd` at ff_cold, to lower the supply ripple at the moment of the undershoot.

| Change | Stress, V | Steady stress, V | Lowest gate, V | Highest gate, V | Gate rise, ps | vdd, mW |
|---|---|---|---|---|---|---|
| None | 2.101 | 2.083 | −0.101 | 2.025 | 46.6 | 29.3 |
| MIM of about 290 fF from the gate to `vss` | 2.099 | 2.086 | −0.102 | 2.019 | 51.9 | 31.9 |
| MIM of about 290 fF from the gate to `vdd` | 2.097 | 2.084 | −0.102 | 2.021 | 51.8 | 32.0 |
| Damped `vdd` bank, 100 pF behind 2 ohm | 2.091 | 2.082 | −0.101 | 2.026 | 46.7 | 29.3 |

A gate capacitor diluted the kick of the last stage by 4 mV to 6 mV but did not touch the undershoot, for the reason above, and the extra gate charge raised the steady stress through the larger ripple. At ss_hot the capacitor to `vss` cost 0.48 dB (6.58 dBm), a drain efficiency of 35.2% and 0.508·VDD at switch-on, over the 0.5 limit of `soft_switching`, with a gate rise of 86 ps against 76 ps. The capacitor to `vdd` was run at ff_cold only.

The damped bank lowered the soft-start figure by 10 mV, because `vdd` rose less there, and the steady figure by 1 mV. Its costs equal the design's own figures (7.06 dBm and 36.4% at ss_hot, 0.483·VDD and 0.074·VDD at switch-on at ss_hot and tt, 24.3 mW from `vdd` at tt, and 7.15 mW of idle power in `pa_gated` at ff_cold).

None of the changes holds the gate within 1.98 V, so the design keeps its last stage. The steady undershoot needs a lower resistance from the gate to `vss` during the whole fall of the drain, which a wider nfet gives at a cost in output power at ss_hot, or a source for the last stage's nfet lifted above `vss` by its own average current.
