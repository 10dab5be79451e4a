# vdd above 1.98 V at ff_cold (open)

At ff_cold the bench supply is 1.98 V, the ceiling that the project holds every 1.8 V device to. The core's `vdd` behind the package sits about 3 mV lower in steady state, because the buffer, driver and last stage draw some 12 mA through 0.2 ohm, and any ripple or ring larger than that drop carries it over the ceiling. The ring of the bond wire after the pd edges is the largest excursion. The `rail_peak` row holds the largest `vdd` of the `pa` run from release to the end.

Three decoupling banks were tried in the `pa` run at ff_cold, with the schematic core:

| vdd decoupling | vdd peak, V |
|---|---|
| 16 pF short-channel (L 1 um) and 60 pF long-channel (L 8 um) | 2.023 |
| 32 pF (L 1 um) and 120 pF (L 8 um) | 2.009 |
| 32 pF (L 1 um) and 120 pF (L 16 um), more damping | 2.001 |

The buffer's own rail filter, added later to break a loop through the bond wire, brought the figure to 1.999 V with the last bank. A step of the 12 mA supply current into a bank of C farads rings by about I·sqrt(L/C) above the final level, so holding the excursion below the 3 mV drop would take some 10 nF on the chip. The row stays open with its best figure, and the design keeps a short-channel bank of 16 pF and a long-channel bank of 100 pF, because a larger bank bought only a few millivolts for twice the area and simulation time.
