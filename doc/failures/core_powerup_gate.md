# Switch gate followed the supply at power-up with pd high

With both supplies ramped from 0 V through the package, `vss` on its lead, `pd` held high from a logic driver on the same rail through 500 Ω and no carrier, the switch gate rose with the supply and the switch drew current from `vddpa` through L1 for tens of microseconds. On the core as then drawn, `pa_powerup` gave the figures below, core extracted. The run at tt took about 30 minutes, against about one minute on the core as mended, because the driver chain and the switch oscillate while d1's input crosses its trip point.

| Corner | Switch gate, 20 ns ramp | Switch gate, 100 µs ramp | Supply current, peak |
|---|---|---|---|
| tt | 1.90 V | 1.55 V | 135 mA |
| ss_cold | 1.69 V | 1.70 V | 121 mA |
| ff_cold | 2.07 V | 1.64 V | 195 mA |

## Cause

In power-down the buffer's rail is fed through its 500 kΩ keeper alone, so the parked output that holds d1's input high follows the supply with a time constant of about 14 µs. Until it arrives, the driver pulls `drv` low and the last stage's 360 µm pfet drives the gate to `vdd`. The clamp, a 2 µm nfet on `pd`, could not hold the gate against it. In power-down the switch was held off by the state of the driver chain, not by `pd`. Every power-down bench started from an operating point with the supplies already up, so none saw it.

## Attempts

Each was run on a copy of the extracted core with the new devices added to its netlist by hand, on `pa_powerup` and `pa`. Figures in the first three are the largest gate voltage over VDD.

1. A pfet header on `pd` in the last stage's source, 1080 µm to 2880 µm, with the 2 µm clamp. The last stage no longer drives the gate, but it still reached 0.179·VDD at tt on the 20 ns ramp (0.32 V with the supply at 0.85 V). While the supply is below a threshold no device conducts, and the rising drain and `vdd` couple about 40% of the supply onto the gate.
2. The header with a wider clamp: a 20 µm nfet, and 20 µm and 60 µm low-threshold nfets gave 0.149, 0.138 and 0.128 at tt and 0.184, 0.170 and 0.160 at ss_cold.
3. The header and a resistor from the gate to `vss`: 3 kΩ with the 2 µm clamp gave 0.103 at tt, and 4 kΩ with the 20 µm low-threshold clamp 0.070 at tt, 0.076 at ss_cold, 0.066 at ff_cold, 0.074 at sf_cold and 0.072 at ss_hot.
4. With the header, clamp and resistor of attempt 3 drawn, the small carrier lost 1.1 dB at ss_cold (5.82 dBm from a −8 dBm carrier, against 6.88 dBm), because the header's drop slows the gate's rise. Fingers added to the last stage's pfet in the extracted netlist gave 6.31, 6.50 and 6.66 dBm there with 400, 420 and 440 µm, and the drain at switch-on at ss_hot went to 0.458·VDD with 400 µm and 0.481·VDD with 440 µm, against the 0.5 of `soft_switching`. Moving the short-channel `vdd` bank behind the header changed nothing (5.84 dBm).

A header between the pfet's drain and the gate was also tried, because it leaves the pfet its full gate drive. Its diffusion loaded the gate, and the gate's rise took 115 ps at tt with 1440 µm. The header's cost in the charging path fell with its width, from 6.71 dBm at ss_hot with 1440 µm to 6.94 dBm with 2880 µm and 7.00 dBm with 5760 µm, against 7.16 dBm without it. The widest one raised `vdd` on the `pd` edge to 1.878 V at tt, because its gate couples the edge onto the rail.

## Fix

The last stage now has a 2880 µm pfet header on `pd` in its source, with the stage's pfet widened to 400 µm and its body on the header's drain (`vls`), a 20 µm low-threshold clamp and a poly resistor of about 4 kΩ from the gate to `vss`, all drawn in the core. With `pd` high the gate is held at `vss` whatever `drv` does. With the core extracted, `pa_powerup` gives at most 0.079·VDD (ss_cold) over both ramps at the five corners, against the 0.10 of the project row `powerup_gate_off`. The cost is given in the datasheet's section 9.

The header's gate put some 4.5 pF on `pd`, which the benches drove from an ideal source to the board. That tied `vdd` to the board at RF, and the model's network missed the drain impedance at 3f0 by 41%. `pa` and `load_z` and the model's impedance deck now drive `pd` through 200 Ω, as a logic driver would (500 Ω left `pa` unsettled at ss_cold by 0.013 dB), and `pa_gated`, whose first time steps collapsed at tt at the ideal source, through 10 Ω. The model's AC sweeps of the drain and gate charge ran the extracted core, with its 120 more fingers, out of memory, and now save only the currents they read.
