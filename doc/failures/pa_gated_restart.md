# Switch kept switching after a burst at 1.98 V (open)

With Lm at 5.1 nH, the delay's pull-up at 15 um and the fill at 6 um, `pa_gated` at the ff_hot crossing (ff, 1.98 V, 85 °C, low passives) drew 77.5 mW after the burst against the 10 mW of `idle_power`. The switch never stopped. Its gate rose every 1.38 ns (about 720 MHz), `vss` moved from −74 mV to +94 mV against the board, and the buffer's output swung from 0.77 V to 1.35 V around its idle level of 1.08 V. Each figure in this note is from `signoff sim crossings/scpa_crossings.toml pa_gated --corner ff_hot` with the core extracted and the ground lead.

## Cause

The loop runs through the leads. Each switch edge rings the ground lead and the supply leads, the buffer amplifies the motion of `vss` at its input, and d1 fires the switch again once the buffer's output crosses its trip point, which at ff_hot lies only 28 mV from the idle level (section 14 of the datasheet). The loop is just closed at ff_hot, so small changes of the network move it across. The runs below locate the change that closed it.

| Design | Idle power after the burst, mW |
|---|---|
| Third revision before the turn-on retune | 9.16 |
| Network retuned, fill 5.35 um, pull-up 20 um, Lm 5.25 nH | 9.16 |
| Fill 6 um, pull-up 14 um, Lm 5.25 nH | 9.11 |
| Fill 6 um, pull-up 15 um, Lm 5.1 nH | 77.5 |
| Fill 6 um, pull-up 20 um, Lm 5.1 nH | 77.1 |
| Fill 5.35 um, pull-up 15 um, Lm 5.1 nH | 80.1 |

## Fix

Lm stays at 5.25 nH. The fill and the pull-up later went back to 5.35 um and 20 um for the small carrier at ss_cold (failure note on the drain rising during the switch gate's rise), which is the second row of the table. `make crossings` now runs `pa_gated` at every crossing, so that the idle power after a burst is recorded wherever the supply and temperature move.

## Still open at the sf crossings

The first crossings run with `pa_gated` found the same loop on the design as kept at sf, 1.98 V, −20 °C and 85 °C (`sf_cold_1v98` and `sf_hot_1v98`), with 74.2 mW and 82.1 mW after the burst, although the buffer's idle margin there is 70 mV and 32 mV. The design before the turn-on retune gives 73.7 mW and 78.7 mW at the same crossings, so the loop is not new with the retune. It was not found before, because `pa_gated` ran only at the five corners and at ff_hot. The miss is listed in `signoff/pending`. The plan's remedies, a ground of their own for the buffer and d1 on a second `vss` bond or a damped `vddpa` bank, have not been tried, and the loop's gain around the leads was not measured.

With the last stage's header on `pd` (failure note on the switch gate at power-up) the same crossings give 76.0 mW and 83.8 mW, and ff_hot 9.18 mW (`make crossings` on that design).
