# Drain rise during the switch's turn-on, driver side (closed by the network)

The third revision aims at a largest drain voltage of 0.35·VDD at tt and 0.65·VDD at every corner while the switch gate rises from 10% to 90% of VDD (`turn_on_peak_ratio`). The design as committed gives 0.440 at tt, 0.770 at ss_hot, 0.667 at ss_cold, 0.214 at ff_cold and 0.485 at sf_cold. Every figure in this note is from the `pa` bench with the core extracted and the ground lead (`signoff sim signoff/scpa.toml pa`), and the drawn core was redrawn for each last stage.

## Cause

At tt the drain reaches its valley (0.067·VDD) about 4 ps before the gate's 10% point. The gate then takes 21 ps to reach 1 V, and the drain peaks 28 ps after the 10% point, when the channel takes the network's current. During the whole rise `drv` is still falling (0.36 V at the 10% point, 0.13 V when the gate reaches 1 V), so the last-stage pfet never has its full gate drive while the threshold is crossed. The gate node also carries the last stage's own junction and overlap capacitance, which grows with the width that is meant to speed it up.

Every change to the last stage or the taper moved both switching instants. A narrower low-threshold nfet turns the switch off later, and the duty grew by 2.3% to 9% of the cycle, which raised the drain's valley at tt and ss_hot. A wider pfet or e2 nfet turns the switch on earlier, and the delay must then be retimed. Where the gate's 10% point was put back near the valley, the rise to 1 V took 18 ps to 19 ps, and the peak was 0.431 to 0.434 against 0.440 for the design. Larger reductions came only from an earlier gate, where the drain is still falling at the 10% point. That spends the margin of `zvs_voltage` at tt and of `soft_switching` at ss_hot, where the valley itself sits at about 0.48·VDD.

## Attempts

Each attempt below was run at tt and ss_hot. Widths are in um, and a blank entry keeps the design's value (last stage nfet 156 and pfet 360, delay pull-down `xc1n` 20 and pull-up `xc2p` 20, `xe1n` 12, `xe2n` 40 and `xe2p` 100). The drain figures are over VDD.

| Attempt | Change | Turn-on peak, tt | Drain at switch-on, tt | DE tt, % | vdd tt, mW | Turn-on peak, ss_hot | Drain at switch-on, ss_hot | DE ss_hot, % |
|---|---|---|---|---|---|---|---|---|
| 0 | none (design as committed) | 0.440 | 0.076 | 46.3 | 24.3 | 0.770 | 0.483 | 36.4 |
| 1 | last stage 120 and 395 | 0.419 | 0.192 | 45.8 | 24.7 | 0.787 | 0.592 | 35.6 |
| 1 | last stage 96 and 420 | 0.446 | 0.339 | 45.3 | 25.1 | 0.833 | 0.718 | 34.6 |
| 1 | last stage 72 and 445 | 0.601 | 0.601 | 44.2 | 25.7 | 0.946 | 0.946 | 33.0 |
| 2 | last stage 120 and 395, `xc1n` 16 | 0.431 | 0.169 | 45.7 | 24.5 | 0.790 | 0.563 | 35.5 |
| 2 | last stage 120 and 395, `xc1n` 12 | 0.452 | 0.141 | 45.4 | 24.3 | 0.799 | 0.523 | 35.4 |
| 2 | last stage 96 and 420, `xc1n` 16 | 0.449 | 0.305 | 45.1 | 24.9 | 0.830 | 0.677 | 34.5 |
| 2 | last stage 96 and 420, `xc1n` 12 | 0.458 | 0.261 | 44.8 | 24.6 | 0.829 | 0.621 | 34.4 |
| 3 | `xe2n` 64 | 0.356 | 0.302 | 47.7 | 25.7 | 0.791 | 0.791 | 37.1 |
| 3 | `xe2n` 64, `xc1n` 16 | 0.356 | 0.260 | 47.5 | 25.5 | 0.764 | 0.733 | 37.0 |
| 3 | `xe2n` 64, `xe2p` 80, `xc1n` 16 | 0.628 | 0.628 | 48.3 | 26.0 | 1.181 | 1.181 | 37.1 |
| 3 | `xe2n` 96, `xe2p` 80, `xc1n` 12 | 1.014 | 1.014 | 49.4 | 27.0 | 1.488 | 1.488 | 37.1 |
| 4 | `xe2n` 64, `xc2p` 12 | 0.371 | 0.173 | 47.0 | 25.1 | 0.759 | 0.584 | 36.6 |
| 4 | `xe2n` 64, `xc2p` 8 | 0.434 | 0.079 | 46.3 | 24.5 | 0.800 | 0.446 | 36.2 |
| 4 | last stage 120 and 395, `xe2n` 64, `xc2p` 8 | 0.423 | 0.190 | 45.8 | 24.9 | 0.812 | 0.529 | 35.3 |
| 5 | last stage 96 and 420, `xe2n` 64, `xe1n` 16, `xc2p` 6 | 0.582 | 0.155 | 43.5 | 24.1 | 0.932 | 0.476 | 32.9 |
| 5 | as above, `xe1n` 20 | 0.654 | 0.169 | 43.1 | 24.0 | 1.006 | 0.492 | 30.9 |
| 5 | as above, `xe1n` 20, `xc2p` 4 | 0.892 | 0.281 | 42.3 | 23.4 | no switching | | |
| 5 | last stage 96 and 420, `xe2n` 64, `xe1n` 16, `xc2p` 9 | 0.478 | 0.219 | 44.5 | 24.8 | 0.851 | 0.547 | 34.1 |
| 5 | as above, `xc2p` 10 | 0.467 | 0.248 | 44.7 | 25.0 | 0.847 | 0.582 | 34.2 |
| 5 | as above, `xc2p` 11 | 0.463 | 0.265 | 44.8 | 25.1 | 0.846 | 0.606 | 34.2 |
| 5 | last stage 96 and 420, `xe2n` 64, `xe1n` 20, `xc2p` 7 | 0.590 | 0.155 | 43.4 | 24.2 | 0.917 | 0.474 | 33.3 |
| 5 | as above, `xc2p` 8 | 0.548 | 0.159 | 43.7 | 24.4 | 0.883 | 0.483 | 33.9 |
| 6 | pfet 445, `xe2n` 64, `xc2p` 7 | 0.431 | 0.109 | 46.1 | 25.9 | 0.822 | 0.447 | 35.8 |
| 6 | pfet 445, `xe2n` 64, `xc2p` 8 | 0.402 | 0.154 | 46.5 | 26.2 | 0.797 | 0.498 | 36.0 |
| 6 | pfet 480, `xe2n` 80, `xc2p` 7 | 0.395 | 0.235 | 46.7 | 27.2 | 0.806 | 0.518 | 35.8 |
| 7 | `xe2n` 64, `xe1n` 16, `xc2p` 8 | 0.554 | 0.054 | 45.6 | 24.1 | 0.863 | 0.418 | 35.4 |
| 7 | `xe2n` 64, `xe1n` 14, `xc2p` 12 | 0.412 | 0.098 | 46.5 | 24.8 | 0.775 | 0.495 | 36.4 |
| 7 | `xe2n` 64, `xe1n` 16, `xc2p` 16 | 0.414 | 0.095 | 46.5 | 24.8 | 0.771 | 0.506 | 36.5 |
| 7 | `xe2n` 64, `xe1n` 16, `xc2p` 20 | 0.398 | 0.115 | 46.7 | 25.0 | 0.763 | 0.541 | 36.6 |

The attempts were as follows.

1. Width moved from the last stage's nfet to its pfet at 516 um of input width, with the delay unchanged. The rise to 1 V shortened from 21.3 ps to 19.2 ps at most, and the switch turned on earlier and off later.
2. The same stages with a weaker delay pull-down to turn the switch on later. The pull-down moved the edge by only about 3 ps between 16 um and 12 um, and the longer duty kept the drain at switch-on above 0.10·VDD at tt and above 0.5·VDD at ss_hot.
3. A wider e2 nfet for a faster fall of `drv`, in two points with e2's pfet narrowed to keep e2's input width near its own. The turn-on peak fell to 0.356 at tt only because the switch now turned on while the drain was still falling, at 0.26·VDD to 0.30·VDD. The narrower pfet turned the switch off later and lengthened the duty by 7% to 10% of the cycle.
4. The wider e2 nfet with the switch-on instant retimed by the delay pull-up. At the valley (`xc2p` 8) the turn-on peak is 0.434 at tt, against 0.440 for the design.
5. The narrower nfet with a stronger e1 nfet to bring the turn-off back, retimed by the pull-up. At 6 um the gate's 10% point came 10 ps after the valley, and at 9 um the drain was still falling there (0.22·VDD), so the pull-up is steep in this range. At 4 um the delay outlasted the high time of `mid` at ss_hot, so the switch gate never rose there.
6. A wider pfet with the nfet kept, so that the turn-off stays. The gate reached 1 V in 17.1 ps to 18.1 ps at tt, and `vdd` rose by 1.6 mW to 2.9 mW.
7. Both instants retimed at the wider e2 nfet, the turn-off by e1's nfet and the turn-on by the pull-up.

## Best candidate at five corners

The best point that holds every locked row at tt and ss_hot is `xe2n` 64 um, `xe1n` 14 um and `xc2p` 12 um with the last stage unchanged. Its figures at the five corners are given in the table below, with the design's own figures in parentheses.

| Figure | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|
| Pout, dBm | 10.51 (10.44) | 7.20 (7.06) | 8.40 (8.43) | 12.66 (12.65) | 9.63 (9.66) |
| DE, % | 46.54 (46.30) | 36.44 (36.43) | 45.73 (45.82) | 52.51 (52.32) | 49.81 (50.06) |
| PAE, % | 22.80 (22.76) | 15.13 (14.97) | 20.17 (20.24) | 28.32 (28.42) | 23.74 (23.86) |
| vdd, mW | 24.78 (24.34) | 19.76 (19.46) | 18.79 (18.84) | 29.80 (29.34) | 19.95 (19.96) |
| Drain at switch-on, VDD | 0.098 (0.076) | 0.495 (0.483) | 0.301 (0.327) | 0.258 (0.250) | 0.373 (0.433) |
| Slope at switch-on, VDD·ω | 0.28 (0.32) | 0.16 (0.07) | 0.29 (0.09) | 1.08 (1.04) | 0.37 (0.62) |
| Turn-on peak, VDD | 0.412 (0.440) | 0.775 (0.770) | 0.684 (0.667) | 0.182 (0.214) | 0.499 (0.485) |
| Peak drain, VDD | 2.64 (2.66) | 2.15 (2.14) | 2.37 (2.36) | 3.12 (3.14) | 2.55 (2.54) |
| H2, dBc | −49.9 (−49.8) | −49.4 (−48.8) | −50.1 (−50.3) | −54.8 (−54.8) | −51.4 (−51.5) |
| Last stage stress, V | 1.937 (1.934) | 1.771 (1.763) | 1.826 (1.840) | 2.107 (2.101) | 1.828 (1.826) |
| vdd peak, V | 1.837 (1.837) | 1.653 (1.653) | 1.651 (1.653) | 2.023 (2.024) | 1.656 (1.657) |

The gain at tt is a move along the trade between the drain at switch-on and the turn-on peak, not a faster turn-on. It leaves 2% of margin on `zvs_voltage` and 1% on `soft_switching`, raises `vdd` by 0.44 mW at tt, and makes the turn-on peak worse at three of the five corners and the drain efficiency worse at two. The design keeps its last stage and driver.

## Status

The driver and the last stage are kept. The drain rises after its valley through the gate-drain kick while the channel forms, and the driver shortens the time to take-over by only a few picoseconds within the `vdd` budget. The load network was then retuned so that the drain is still falling as the gate rises (failure note on the drain rising during the switch gate's rise), which met the turn-on aims at every corner with this driver.
