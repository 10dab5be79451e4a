# Switch kept switching after a burst at 1.98 V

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

## Found again at the sf crossings

The first crossings run with `pa_gated` found the same loop on the design as kept at sf, 1.98 V, −20 °C and 85 °C (`sf_cold_1v98` and `sf_hot_1v98`), with 74.2 mW and 82.1 mW after the burst, although the buffer's idle margin there is 70 mV and 32 mV. The design before the turn-on retune gave 73.7 mW and 78.7 mW at the same crossings, so the loop was not new with the retune. It had not been found before, because `pa_gated` ran only at the five corners and at ff_hot. With the last stage's header on `pd` (failure note on the switch gate at power-up) the same crossings gave 76.0 mW and 83.8 mW, and ff_hot 9.18 mW (`make crossings` on that design).

## Found again at ff_hot with `pd` from a real driver

`pa_gated` drove `pd` from an ideal source through 10 Ω. Driven from a logic driver on the rail through 500 Ω with 200 ps edges, the switch kept switching after the burst at ff_hot too, at 70.5 mW (`signoff sim` of `pa_gated` at that crossing, core extracted). In that run `vddpa` rang 1.47 V peak to peak near 720 MHz and `vss` moved 0.16 V. The runs below are of the bench's deck in ngspice with the sign-off start-up file, with the supply power averaged from 60 ns to 70 ns.

| `pd` at the buffer | `pd` at the core | Power after the burst, mW |
|---|---|---|
| 500 Ω | 500 Ω | 69.0 |
| ideal | ideal | 9.15 |
| ideal | 500 Ω | 75.2 |
| 500 Ω | ideal | 9.15 |

The core's `pd` decides it. The header's gate puts about 4.5 pF from `vdd` onto `pd`, and from an ideal source that tied `vdd` to the board and damped the leads. From a real driver nothing damps the leads, and the loop described above stays closed.

### Attempts

1. Ideal RC dampers from `vddpa` to `vss` beside the 60 pF bank (60 pF with 4 Ω, 30 pF with 3 Ω, 6 Ω and 12 Ω, 15 pF with 8 Ω), and the bank's 33 MIM units split with 16 behind an ideal 6 Ω. At ff_hot every one left the switch idle (9.15 mW to 9.18 mW).
2. The split with a kit poly resistor, on a copy of the extracted core. 16 units behind 8 Ω gave 9.17 mW at ff_hot and 4.62 mW at `sf_cold_1v98`, but 42.7 mW at `sf_hot_1v98`, where 16 units behind 5 Ω and 12 Ω and 20 units behind 7 Ω gave 53.1 mW, 46.0 mW and 39.2 mW. Drawn with 19 units behind 7.5 Ω, it gave 9.17 mW at ff_hot and 37.5 mW at `sf_hot_1v98`.
3. At `sf_hot_1v98` on that drawn core, one more damper stopped the switch (6.20 mW): an ideal one on `vddpa` (60 pF with 4 Ω) or on `vdd` (100 pF with 3 Ω, or 30 pF with 5 Ω), or a long-channel nfet bank added on `vdd` (200 µm to 850 µm wide, 4 µm to 16 µm long). The long-channel bank of the same area with 10.67 µm channels instead of 16 µm did not (37.6 mW).

### Fix

The `vddpa` bank is drawn in two groups, 14 MIM units tied to `vss` and 19 that return through a 7.5 Ω poly resistor (`res_generic_po`, 16 µm by 2.5 µm), near the best damping of the 1 nH bond wire against the direct part. The long-channel `vdd` bank gained a third row, about 140 pF in all. The core grew from 71 071 µm² to 77 909 µm². With the core extracted, `pa_gated` with `pd` through 500 Ω gives 9.26 mW at ff_hot, 4.64 mW at `sf_cold_1v98` and 6.32 mW at `sf_hot_1v98`. `make crossings` on the design as kept finds no restart at any of the 14 crossings, with at most 9.26 mW (ff_hot), nor does the run of the five corners (at most 7.16 mW, ff_cold). The cost at the five corners is given in the datasheet's section 9.
