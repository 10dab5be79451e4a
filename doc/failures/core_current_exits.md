# Switch current exits over the kit's current limits

The second revision's core carried the switch's whole current through straps that were sized for the thin-strap argument, which holds only over the fingers. With 0 V sources on the switch's source and drain inside a copy of the extracted core, the `pa` transient at ff_cold gave 18.0 mA average and 29.5 mA RMS in the source strap (1.6 um of metal2 and 16 via2 cuts into the vss rail). That is 4.0 and 3.0 times the metal2 limits of 2.8 mA/um and 6.1 mA/um in the technology LEF of the kit's high-density cells (90 C), and 3.0 times at tt. The drain pad's metal4 was 1.66 times over, its strap 1.22 times, and the last stage's output drops 1.31 times in RMS. One widened exit alone still leaves the metal2 and metal3 straps over the end fingers 1.1 and 1.2 times over, because the whole current then runs along them to one end.

The source strap now leaves at both ends of the fingers, west into a 2.9 um vss rail through 72 via2 cuts and east by a 2.5 um metal3 strap to the vss plane. The metal3 gate links that blocked the source's metal3 at both ends moved to metal4 and metal5. The drain leaves on 3.8 um of metal2, metal3 and metal4 with 54 via2 and 54 via3 cuts at the pad, the upper gate bar is 3.2 um, the last stage's output drops 0.5 um, and its supply straps 2.6 um of metal3 with their own via arrays. The thin straps over the fingers keep their 1.5 um band. The `pa` bench now prints the current at the core's `drain`, `vdd` and `vss` ports through 0 V sources in its own wiring, and a project row on each holds it within what the port's exits carry. The split of a port current over its straps is a hand calculation (datasheet, section 8), because the capacitance-only extraction has no strap resistance.
