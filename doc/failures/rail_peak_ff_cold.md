# vdd above 1.98 V at ff_cold (open)

At ff_cold the bench supply is 1.98 V, the ceiling that the project holds every 1.8 V device to. The core's `vdd` behind the package sits about 3 mV lower in steady state, because the buffer, driver and last stage draw some 12 mA through 0.2 ohm, and any ripple or ring larger than that drop carries it over the ceiling. The ring of the bond wire after the pd edges is the largest excursion. The `rail_peak` row holds the largest `vdd` of the `pa` run from release to the end.

Three decoupling banks were tried in the `pa` run at ff_cold, with the schematic core:

| vdd decoupling | vdd peak, V |
|---|---|
| 16 pF short-channel (L 1 um) and 60 pF long-channel (L 8 um) | 2.023 |
| 32 pF (L 1 um) and 120 pF (L 8 um) | 2.009 |
| 32 pF (L 1 um) and 120 pF (L 16 um), more damping | 2.001 |

The buffer's own rail filter, added later to break a loop through the bond wire, brought the figure to 1.999 V with the last bank. A step of the 12 mA supply current into a bank of C farads rings by about I·sqrt(L/C) above the final level, so holding the excursion below the 3 mV drop would take some 10 nF on the chip. The row stays open with its best figure, and the design keeps a short-channel bank of 16 pF and a long-channel bank of 100 pF, because a larger bank bought only a few millivolts for twice the area and simulation time.

## Second revision (open)

With the 60-finger switch and the smaller last stage the figure is 2.011 V at ff_cold. The largest excursion is still the ring after pd rises. The soft start reaches 2.009 V, and the top of the steady ripple 1.984 V. Each figure in this section is from the `pa` run at ff_cold with the core extracted.

Three changes were simulated, as listed below.

| Change | vdd peak, V |
|---|---|
| Short-channel bank doubled to 32 pF (xdvf, 4 rows) | 2.009 |
| Long-channel bank doubled to 200 pF (xdvs, 4 rows) | 2.003 |
| Long-channel bank of 200 pF and a soft stop in the buffer, a 40 um nfet from vdd opened by pd into a 100 pF MOS capacitor | 2.001 |

The long-channel bank did most, because its channel resistance damps the ring of the bond wire, and it also halved the steady ripple to 6.9 mV, with its top at 1.981 V. The soft stop carries part of the supply current for about a nanosecond after pd rises, which cut the ring on the pd edge to 1.994 V. The peak then moved to the soft start, where the supply current swings between 5 mA and 23 mA while the gate pulses grow, and the bond wire rings with it.

The limit equals the bench supply, so `vdd` must never overshoot its final level after pd rises, and the top of its steady ripple must stay within the 3 mV drop of the bond wire. A bank of a few hundred picofarads reaches neither. The design keeps its 16 pF and 100 pF banks without a soft stop. These attempts were made with the last stage scaled to the 60-finger gate charge. With the first revision's last stage, which the design kept, the figure is 2.015 V in `signoff run signoff/scpa.toml`, and the row stays open with it.

Three changes were then simulated on the design as kept, with the first revision's last stage, each drawn in the layout script and extracted (`signoff sim signoff/scpa.toml pa`, core extracted). The output power at ss_hot is given as their cost.

| Change | vdd peak at ff_cold, V | Pout at ss_hot, dBm |
|---|---|---|
| None | 2.015 | 7.08 |
| Long-channel bank doubled to 200 pF (xdvs, 4 rows) | 2.006 | 7.07 |
| Short-channel bank doubled to 32 pF (xdvf, 4 rows) | 2.013 | 7.08 |
| Both banks doubled | 2.006 (2.0055) | 7.07 |

None holds `vdd` within the 1.98 V supply, for the reason above, and the design keeps its banks.

## Third revision (open)

With the third revision the figure is 2.024 V, reached 0.9 ns after pd rises. The supply current of about 15 mA stops within half a nanosecond, and the bond wire then rings with the banks at about 450 MHz with almost no damping, between 2.024 V and 1.943 V. The soft start gives the second excursion, 2.014 V at 4.8 ns, because the supply current rises from 2 mA to 25 mA within a nanosecond once the gate pulses appear. The top of the steady ripple is 1.983 V. Every figure in this section is from the `pa` bench at ff_cold with the core extracted and the ground lead.

Three changes were simulated, as listed below. The buffer is still a schematic, so the bleeder, the damped bank and the slow pd path were added to cells/scpa_buffer.spice beside the extracted core, and none of them was drawn.

| Change | vdd peak, V | Soft start, V | After pd, V | Stress, V |
|---|---|---|---|---|
| None | 2.024 | 2.014 | 2.024 | 2.101 |
| Bleeder on pd, nfets of 40 um and 24 um in series, the lower one faded by 100 kohm and a 72 fF MIM from pdb | 2.014 | 2.014 | 2.011 | 2.101 |
| The same bleeder with nfets of 20 um and 10 um | 2.015 | 2.014 | 2.015 | 2.101 |
| Damped bank, 100 pF of nfet MOS capacitor (L 2 um) behind 2 ohm of generic poly | 2.011 | 1.999 | 2.011 | 2.091 |
| Soft stop and start, the buffer's header and input hold driven from pd through 20 kohm | 2.018 | 2.010 | 2.018 | 2.110 |

The bleeder took over the supply current on pd, but it drew about 10 mA on top of the load current, which still flows for half a nanosecond after pd, and the ring it started reached 2.011 V. The smaller bleeder left more of the step. Note that the run ends 2 ns after pd, so it does not show the whole fade of either bleeder.

The damped bank did most. It lowered the soft start by 15 mV and the ring on pd by 13 mV, and it trimmed the top of the steady ripple to 1.982 V. A lumped model of the bond wire and 104 pF gives 2.007 V for this bank and 2.001 V for 200 pF behind 1 ohm, so a larger bank approaches the limit without reaching it.

The slow pd path lowered both edges by 5 mV to 6 mV, but the partial pulses of the slow start took the switch gate to −0.132 V and 2.060 V, so it costs the last stage's row.

The costs of the damped bank were run. At ss_hot it gives 7.06 dBm and a drain efficiency of 36.4%, with 0.483·VDD at switch-on. At tt it gives 0.074·VDD at switch-on and 24.3 mW from `vdd`, and the `pa_gated` idle power at ff_cold is 7.15 mW. All of these equal the design's own figures. The bleeder with 40 um and 24 um is off while the PA is enabled. With it the figures at ss_hot are 7.06 dBm, 36.4% and 0.483·VDD, and the idle power is 7.16 mW, but it was not run at tt. The slow pd path was run at ff_cold only, where the output power stayed at 12.65 dBm and the `vdd` power at 29.3 mW.

None of the changes holds `vdd` within 1.98 V, so the design keeps its banks. A damped bank drawn in the core is the change to take up if the row is to be improved further. It must then be combined with a current that fades on pd for many ring periods, because any bank of a few hundred picofarads still rings above the 3 mV drop of the bond wire.
