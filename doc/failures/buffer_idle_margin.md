# Buffer idle level too close to d1's trip point

With an inverter pfet three times the nfet, the buffer idled at 0.88 V at typical while d1 of `scpa_driver` trips at 0.84 V, a margin of about 45 mV. The series header takes much of the pfet's strength, and d1's trip point sits only slightly below mid-supply. The inverter pfet was first raised to eight times the nfet and d1 skewed low, which gave 100 mV at typical but only 43 mV at ss_cold, where both trip points crowd towards the thresholds.

Once d1 had to grow for the wider d2, a skewed d1 could no longer charge d2 in half a cycle at ss_hot. The skew was therefore removed from both inverters, and the margin now comes from a 46 kohm offset resistor from the feedback tap to the footer. Its current through the 4 kohm feedback resistor lifts the idle output about 9% above the inverter's trip point. The margin is 65 mV to 92 mV over the four corners, with a mismatch sigma of 2.5 mV at tt and at ss_cold over 20 samples.

## Hot, fast crossings

`make crossings` gave an idle margin of -12 mV at ff_hot and -14 mV at sf_hot_1v98 (`buffer_levels` on `crossings/scpa_crossings.toml`), after the offset resistor had been raised to 160 kohm for the small carrier at ss_cold. With no carrier the switch gate could then idle high, and L1 and the switch would short `vddpa`.

Once the taper after the NAND had restored the small carrier, the margin was bought back. With the offset resistor at 100 kohm alone the margin at ff_hot was -1 mV. d1's pfet was then narrowed, which lowers d1's trip point at every corner: at 60 um the margin at ff_hot was 23 mV, at 48 um 51 mV, and 41 mV at sf_hot_1v98, while the driver swing at -10 dBm stayed at 96.6% at ss_cold and 92.5% at ss_cold_low. With 48 um and the resistor kept at 160 kohm, sf_hot_1v98 gave 29 mV, below the 30 mV row, so the design takes 48 um and 100 kohm.
