# Zero-voltage switching over corners in the second revision

The second revision started from the last extracted trial of the first revision's review: 60 switch fingers, L1 6.07 nH, L2 0.297 nH, a 2f0 tank of 2.77 nH with a 0.40 pF MIM, Cs 3.2 pF, the trap at 3.58 nH with 0.27 pF, Lm 5.91 nH, a fill of about 100 fF and the first revision's last stage. With the core extracted (`signoff sim signoff/scpa.toml pa`) it met every binding row at every corner but one. The drain at switch-on at ss_hot was 0.517 of VDD against the `soft_switching` limit of 0.5. At tt it was 0.083.

The drain waveforms show the cause. At ss_hot the drain reaches its valley exactly as the gate rises, and the valley is 0.84 V, so the network never brings the drain to zero there. At ff_cold the drain swings to -0.71 V before switch-on. The windings are 1.4 times their typical resistance at 85 C, and the MIMs are at their high corner, so the ring-down after turn-off is weaker and slower at ss_hot. The driver's duty also shortens to 39.8% there, against 44.1% at tt and ff_cold.

## Last stage sized by the gate charge

The last stage and the taper's second inverter were scaled by 0.77 with the switch (nfet 120 um, pfet 280 um, e2 32 um and 80 um), to bring the `vdd` power toward 20 mW at tt. On the same network the drain at switch-on rose from 0.083 to 0.123 of VDD at tt. Across the twelve network points of one grid, run once with each stage at tt and ss_hot, the scaled stage gave 0.25 to 0.35 dB less output power at ss_hot and 0.03 to 0.07 of VDD more at switch-on there. The design keeps the first revision's last stage and taper, so `vdd` stays near 24 mW at tt against the 20 mW aim.

## Search and grids

Every figure below is from `pa` with the core extracted.

1. `make tune` from the values of `scpa/design.py` at 125 ohm (`python3 -m scpa.tune`, a coordinate search at the five corners), with the scaled stage. It began at 0.209 of VDD at tt and 0.615 at ss_hot. It was stopped after 13 candidates, which moved the delay pull-up from 16 um to 12 um, Lm to 5.553 nH, the tank inductor to 2.97 nH and the fill to 5.60 um. The drain at switch-on was then 0.148 at tt and 0.555 at ss_hot.
2. A grid over the tank inductor, Lm and the fill at tt and ss_hot, with the tank MIM held at 0.40 pF, first with the scaled and then with the first revision's last stage. A larger tank inductor lowered the drain at switch-on at both corners. At 3.77 nH, Lm 5.553 nH and a 5.60 um fill it gave 0.052 of VDD at tt and 0.449 at ss_hot, with 10.35 dBm and 6.37 dBm.
3. That tank resonates at 4.1 GHz, below 2f0, and `load_z` read the drain at 2f0 38.8% below the shunt capacitance and L1 alone, against the 20% of the `drain_open_2f0` row. With the tank MIM following the inductor so that the tank stays resonant at 4.8 GHz, inductors of 3.77 to 4.6 nH lost zero-voltage switching at tt (0.107 to 0.200 of VDD, with the slope at 1.2 to 1.3 against 0.5). Some current at 2f0 in the series branch helps the drain down to zero at tt, so the tank's resonance became a knob of its own (`tank_ghz` in `scpa/tune.py`).
4. A grid over the tank resonance (4.4 to 4.8 GHz) at a tank inductor of 3.57 nH. `load_z` put the drain at 2f0 32.6%, 28.3%, 23.7% and 18.6% below the shunt capacitance and L1 alone at 4.3, 4.4, 4.5 and 4.6 GHz, so the row needs 4.6 GHz or more. There the drain at switch-on at tt was low (0.068) but its slope was 0.91 against 0.5. The drain reached its valley about 10 ps before the gate rose through 10% of VDD and was rising again at switch-on.
5. Grids over the delay's pull-up (8 to 28 um), the fill, Lm (5.25 to 6.15 nH) and the tank inductor. A weaker pull-up turned the switch on later and made the slope worse, and above 20 um the pull-up no longer moved the edge. A larger fill or Lm lowered the slope but raised the drain at switch-on at tt above 0.1.
6. A grid over the delay's pull-down (8, 12, 16 and 24 um), which shortens the narrowing of the on-time. At 16 um the switch turns on earlier at every corner, the duty holds between 45.3% and 48.4% over the corners (43.7% to 47.7% at 12 um, 39.8% to 44.9% before), and the slope at tt fell to 0.44. The tank inductor was raised to 4.17 nH, with the tank MIM following it at 4.6 GHz, and the fill lowered to 5.35 um to keep the drain at switch-on down.

The design takes the last point: tank 4.17 nH at 4.6 GHz, Lm 5.85 nH, fill 5.35 um, delay pull-down 16 um and pull-up 20 um, with the first revision's last stage. With the core extracted it gives 0.051 of VDD at switch-on at tt with a slope of 0.44, 0.461 at ss_hot, 10.48 dBm and 45.9% at tt, and 7.07 dBm and 36.1% at ss_hot. The drain at switch-on at ss_hot stays above the plan's aim of 0.4 of VDD, and the drain efficiency at tt below its aim of 48%.

Once the buffer's idle offset was raised for the driver's idle margin at the hot crossings (failure note on the buffer idle level), the switch turned on later at tt and the slope read 0.515. The delay pull-down went from 16 um to 20 um, and `signoff run signoff/scpa.toml` then gave 0.051 of VDD at switch-on at tt with a slope of 0.44, 0.463 at ss_hot, 10.47 dBm and 45.9% at tt, 7.08 dBm and 36.1% at ss_hot, and a duty of 45.3% to 48.0% over the corners.

`make tune` does not reproduce these values. Run again from the equations' values on the design as committed (`python3 -m scpa.tune --jobs 6 --report build/tune_check.md`, without `--apply`), the search took 41 candidates in 47 minutes and ended at a worst margin of -1.31 units over its aims (the cells: -0.68), at ltk 2.97 nH, a 4.9 GHz tank, Lm 5.553 nH, a 5.60 um fill and a 16 um delay pull-down. There the drain at switch-on was 0.122 of VDD with a slope of 0.66 at tt and 0.531 at ss_hot, outside the `zvs_voltage`, `zvs_slope` and `soft_switching` rows. Its score is the worst margin over the plan's aims, so one coordinate step at a time it trades the tt switching against the ss_hot switching and the total power, and it never reached the larger tank inductor at 4.6 GHz that the grids found.

## The sf_hot crossing

What failed: `make crossings` on the second revision gives 0.544 of VDD at switch-on at sf_hot (sf, 1.62 V, 85 C, high passives) against the 0.5 of `soft_switching`; the first revision gave 0.329 there. Cause, as far as read from the figures: at the slow nfet and hot the switch turns on late as at ss_hot (0.463 at ss_hot among the five corners), and the high-capacitance passives lower the tank and trap resonances further. Fix: none yet. No attempt was made on this crossing; it stands with the crossings in the pending list, and the margin at ss_hot is the same trade that the searches above record.
