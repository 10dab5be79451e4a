# Drain rising during the switch gate's rise

The `pa` bench prints the largest drain voltage over VDD while the switch gate rises from 10% to 90% of VDD (`turn_on_peak_ratio`). On the third revision as first committed it was 0.440 at tt and 0.770 at ss_hot, against the plan's aims of 0.35 at tt and 0.65 at every corner, with the drain at the gate's 10% point at 0.076 and 0.483 of VDD.

## Cause

The waveforms of the committed design at tt show that the rise is not the network's ring. From the 10% point until the channel conducts, the current that the network drives into the core's drain port stays between −3.6 mA and +1.5 mA, while the drain climbs at about 30 mV/ps as the gate climbs at 40 mV/ps. The charge comes from the gate, through the switch's own gate-drain capacitance while its channel forms, and the drain peaks near 0.78 V at tt (gate near 1.25 V) and near 1.22 V at ss_hot (gate near 1.1 V). A flatter valley alone therefore leaves the peak where it is. What lowers it is a network that still draws current out of the drain while the gate rises, so that the drain is still falling at the 10% point, with the valley later and no higher. A larger shunt fill takes the same charge with a smaller step, but it also raises the valley.

## Attempts

Every figure below is from `pa` with the core extracted and the ground lead, at tt and ss_hot, given as tt / ss_hot. The first row is the design as it was.

| Change from the committed network | Pout, dBm | DE, % | von, x VDD | Slope at tt | Turn-on peak, x VDD | H2, dBc |
|---|---|---|---|---|---|---|
| none | 10.44 / 7.06 | 46.3 / 36.4 | 0.076 / 0.483 | 0.32 | 0.440 / 0.770 | −49.8 / −48.8 |
| 1. Lm 5.25 nH | 10.61 / 7.12 | 44.7 / 34.9 | 0.040 / 0.430 | 0.53 | 0.466 / 0.762 | −48.9 / −47.6 |
| 1. Lm 5.55 nH | 10.53 / 7.10 | 45.5 / 35.7 | 0.053 / 0.454 | 0.42 | 0.451 / 0.765 | −49.3 / −48.2 |
| 1. fill 8 um, Lm 5.25 nH | 10.48 / 7.24 | 49.2 / 38.8 | 0.289 / 0.613 | 0.11 | 0.460 / 0.738 | −50.5 / −49.8 |
| 1. fill 8 um | 10.23 / 7.11 | 50.7 / 40.1 | 0.380 / 0.691 | 0.29 | 0.490 / 0.776 | −51.6 / −51.3 |
| 1. fill 10 um, Lm 5.25 nH | 10.27 / 7.22 | 52.6 / 41.7 | 0.582 / 0.809 | 0.47 | 0.586 / 0.809 | −52.3 / −52.2 |
| 2. L1 7.0 nH, Lt 4.0 nH, Lm 5.0 nH | 10.47 / 7.10 | 46.2 / 36.2 | 0.001 / 0.403 | 0.04 | 0.274 / 0.608 | −46.4 / −45.7 |
| 2. L1 7.0 nH, Lt 4.0 nH, Lm 5.5 nH | 10.27 / 7.01 | 47.2 / 37.4 | 0.046 / 0.448 | 0.21 | 0.261 / 0.607 | −47.1 / −46.7 |
| 3. as 2 with Lm 5.25 nH, Lt 4.2 nH, tank 3.6 nH at 4.6 GHz | 10.54 / 7.17 | 47.1 / 37.3 | 0.037 / 0.447 | 0.20 | 0.276 / 0.609 | −45.8 / −44.9 |
| 3. the same, tank at 4.7 GHz | 10.59 / 7.18 | 47.0 / 37.2 | 0.018 / 0.437 | 0.11 | 0.292 / 0.629 | −48.5 / −46.3 |
| 4. L1 7.25 nH, Lt 4.4 nH, Lm 5.25 nH, tank 3.6 nH at 4.7 GHz | 10.52 / 7.16 | 47.5 / 37.7 | 0.041 / 0.449 | 0.21 | 0.277 / 0.611 | −48.2 / −46.1 |
| 5. as 4, fill 6 um, delay pull-up 16 um | 10.45 / 7.06 | 48.3 / 38.5 | 0.082 / 0.465 | 0.22 | 0.300 / 0.624 | −48.5 / −46.1 |
| 5. as 4, fill 6.6 um, delay pull-up 16 um | 10.39 / 7.07 | 49.3 / 39.3 | 0.150 / 0.511 | 0.32 | 0.313 / 0.625 | −48.8 / −46.6 |
| 5. as 4, fill 5.7 um, delay pull-up 14 um | 10.46 / 6.96 | 47.8 / 37.9 | 0.032 / 0.423 | 0.07 | 0.310 / 0.639 | −48.2 / −45.5 |
| 5. as 4, fill 6 um, delay pull-up 12 um | 10.41 / 6.79 | 48.1 / 38.1 | 0.037 / 0.421 | 0.00 | 0.332 / 0.659 | −48.2 / −45.1 |
| 5. as 4, fill 6 um, delay pull-up 14 um | 10.43 / 6.96 | 48.2 / 38.3 | 0.061 / 0.443 | 0.13 | 0.312 / 0.637 | −48.4 / −45.7 |
| 6. as 5, Lm 5.0 nH, delay pull-up 14 um | 10.55 / 7.01 | 47.8 / 37.8 | 0.043 / 0.427 | 0.05 | 0.325 / 0.643 | −48.0 / −45.2 |
| 6. as 5, Lm 5.0 nH, delay pull-up 15 um | 10.56 / 7.07 | 47.9 / 37.9 | 0.053 / 0.437 | 0.10 | 0.317 / 0.636 | −48.1 / −45.4 |
| 6. as 5, Lm 5.1 nH, delay pull-up 14 um | 10.50 / 6.99 | 48.0 / 38.0 | 0.050 / 0.433 | 0.08 | 0.319 / 0.641 | −48.2 / −45.4 |
| 6. as 5, Lm 5.1 nH, delay pull-up 15 um | 10.51 / 7.05 | 48.0 / 38.1 | 0.060 / 0.444 | 0.13 | 0.312 / 0.633 | −48.2 / −45.6 |

1. A grid over the fill (5.35, 8 and 10 um) and Lm (5.25, 5.55 and 5.85 nH). A shorter Lm deepened the valley but brought it earlier, so the slope at tt passed 0.5 and the peak rose. A larger fill raised drain efficiency by up to 7 points and cut the step, but the drain no longer reached its valley before the gate rose, and `zvs_voltage` failed at every fill above 5.35 um. No point lowered the peak.
2. The class-E model (`scpa/model.py`, with the gate of the committed design) was then run over the fill, Lm, the tank inductor, the trap inductor and L1 at tt and ss_hot. On the seven points that were also run on the bench it agreed to within 0.015 of VDD in the turn-on peak and 0.4 points in drain efficiency. A larger trap inductor at the same 5.1 GHz resonance makes the trap's shunt arm at f0 smaller, so the drain sees less resistance and more reactance and is still falling at the 10% point. A tank inductor of 6 to 7 nH did the same at a cost of 5 to 6 points of drain efficiency. A larger L1 raised drain efficiency and the valley with it. The bench was then run on L1 7.0 nH (L2 following at 0.051 L1), Lt 4.0 nH and two values of Lm.
3. A smaller tank inductor (3.6 nH) gave back output power. With the tank at 4.6 GHz the second harmonic was 1.5 to 2.7 dB higher than at 4.7 GHz.
4. L1 7.25 nH and Lt 4.4 nH, the network kept with the fill at 5.35 um and the pull-up at 20 um. In the model, the same trap tuned to 5.0 GHz gave 48.2% at tt and 38.3% at ss_hot, but took the drain at switch-on at ss_hot back to 0.48 of VDD and the second harmonic there to −44.1 dBc, so it was not run on the bench.
5. With that network, the fill and the delay's pull-up (`xc2p` in the driver, 20 um) were swept together, because the drain now falls through the gate's 10% point and a later switch-on spends that fall. A fill of 6 um raised drain efficiency by 0.7 to 0.8 points at both corners, and a pull-up of 14 um moved the switch-on later, to hold the drain at switch-on within 0.08 of VDD at tt and 0.45 at ss_hot. A larger fill or a pull-up of 16 um and more took the drain at switch-on over those aims, and 12 um cost 0.4 dB at ss_hot. The fill of 6 um with the pull-up of 14 um met both efficiency aims in `signoff run signoff/scpa.toml` (48.2% at tt and 38.3% at ss_hot, with 10.43 dBm and 6.96 dBm), but `make pin-sweep` then gave 5.79 dBm at ss_cold from a −8 dBm carrier against 6.88 dBm with the network of attempt 4, and 7.17 dBm against 7.74 dBm at −6 dBm. The later switch-on shortens the pulses that a small carrier leaves after the delay, so the fill and the pull-up were returned to 5.35 um and 20 um.
6. Before the small carrier was checked, Lm and the pull-up were moved in small steps with the fill of 6 um, to bring back the output power that the fill had cost. Lm 5.1 nH with a pull-up of 15 um held 10.5 dBm at tt and 7 dBm at ss_hot with both efficiency aims, and Lm 5.0 nH gave more output power and less drain efficiency. With Lm 5.1 nH, however, the switch kept switching after a burst at 1.98 V and 85 °C (failure note on the restart after a burst), and Lm stays at 5.25 nH.

## Fix

The network now has L1 7.25 nH and L2 0.367 nH (n = 1.18 as before), the tank at 3.6 nH with 0.32 pF (4.7 GHz), the trap at 4.4 nH with 0.22 pF (5.1 GHz) and Lm 5.25 nH. The fill, Cs, Cm and the driver are unchanged. `load_z` at tt reads the drain at 2f0 14.0% below the shunt capacitance and L1 alone (18.4% before). The figures at the five corners are below, from `signoff run signoff/scpa.toml` on this design.

| Corner | Pout, dBm | DE, % | PAE, % | von, x VDD | Slope | Turn-on peak, x VDD | Peak drain, x VDD | H2, dBc | H3, dBc |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.52 | 47.5 | 23.2 | 0.041 | 0.21 | 0.277 | 2.68 | −48.2 | −28.3 |
| ss_hot | 7.16 | 37.7 | 15.3 | 0.449 | 0.32 | 0.611 | 2.19 | −46.1 | −28.9 |
| ss_cold | 8.51 | 46.4 | 20.5 | 0.277 | 0.30 | 0.494 | 2.42 | −47.3 | −33.9 |
| ff_cold | 12.86 | 56.0 | 30.1 | 0.310 | 0.75 | 0.127 | 3.19 | −44.5 | −30.1 |
| sf_cold | 9.57 | 50.4 | 23.6 | 0.418 | 1.09 | 0.418 | 2.59 | −48.2 | −24.0 |

The turn-on peak meets the plan's aims at every corner. Drain efficiency rises by 1.2 points at tt and 1.3 at ss_hot but stays under the aims of 48% and 38%, and PAE at tt rises from 22.8% to 23.2% against the aim of 24%. The cost is in the harmonics. The second harmonic at ff_cold rises from −54.8 to −44.5 dBc, 0.5 dB over the plan's aim of −45 dBc and well inside the −25 dBc row, and the third harmonic, which has no row, rises from −35.6 to −28.3 dBc at tt and from −30.3 to −24.0 dBc at sf_cold. The reversed-dots fault now gives 0.286 of VDD at switch-on at tt on the transistors and on the model, so `zvs_voltage` and `model_zvs` catch it again, and 8.21 dBm against the 9 dBm of `pout_typical` on both.
