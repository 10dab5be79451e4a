# Buffer idle level too close to d1's trip point

With an inverter pfet three times the nfet, the buffer idled at 0.88 V at typical while d1 of `scpa_driver` trips at 0.84 V, a margin of about 45 mV. The series header takes much of the pfet's strength, and d1's trip point sits only slightly below mid-supply. The inverter pfet was first raised to eight times the nfet and d1 skewed low, which gave 100 mV at typical but only 43 mV at ss_cold, where both trip points crowd towards the thresholds.

Once d1 had to grow for the wider d2, a skewed d1 could no longer charge d2 in half a cycle at ss_hot. The skew was therefore removed from both inverters, and the margin now comes from a 46 kohm offset resistor from the feedback tap to the footer. Its current through the 4 kohm feedback resistor lifts the idle output about 9% above the inverter's trip point. The margin is 65 mV to 92 mV over the four corners, with a mismatch sigma of 2.5 mV at tt and at ss_cold over 20 samples.

## Hot, fast crossings

`make crossings` gave an idle margin of -12 mV at ff_hot and -14 mV at sf_hot_1v98 (`buffer_levels` on `crossings/scpa_crossings.toml`), after the offset resistor had been raised to 160 kohm for the small carrier at ss_cold. With no carrier the switch gate could then idle high, and L1 and the switch would short `vddpa`.

Once the taper after the NAND had restored the small carrier, the margin was bought back. With the offset resistor at 100 kohm alone the margin at ff_hot was -1 mV. d1's pfet was then narrowed, which lowers d1's trip point at every corner: at 60 um the margin at ff_hot was 23 mV, at 48 um 51 mV, and 41 mV at sf_hot_1v98, while the driver swing at -10 dBm stayed at 96.6% at ss_cold and 92.5% at ss_cold_low. With 48 um and the resistor kept at 160 kohm, sf_hot_1v98 gave 29 mV, below the 30 mV row, so the design takes 48 um and 100 kohm.

## The driver's trip point, not d1's

What failed: the records rerun on the second revision (`make crossings`) gave a phase margin of 24 degrees for the buffer's loop at ff_hot against 60 required, and `pa_gated` at ff_hot drew 12.5 mW enabled with no carrier against the 10 mW row (`signoff sim crossings/scpa_crossings.toml pa_gated --corner ff_hot`, core extracted). The switch stayed off, with the drain at 1.98 V and no `vddpa` current, but `vdd` drew 6.3 mA. The operating point of the loop bench, read node by node, had the buffer output at 1.066 V, d1's output at 0.69 V, late at 1.84 V and the NAND at 1.64 V: d1, the delay and the NAND sat in their linear region, drew current through both devices, and with their gain closed a loop through the supply that showed as a 35 dB peak near 94 MHz in the loop gain.

Cause: the row measured the idle output against d1's own trip point, where d1's output equals its input, 51 mV below the idle level at ff_hot. At 85 C and 1.98 V d1's gain there is only about 6, so 51 mV above its trip point d1's output is still 0.69 V, where the gates after it have not switched. Measured instead to the input at which the switch gate rises through VDD/2, the margin was 15 mV at ff_hot and 18 mV at sf_hot_1v98 with the 100 kohm offset resistor.

Attempts, each from the 100 kohm resistor and the 16 um delay nfet, with the margin at ff_hot and sf_hot_1v98 measured to the switch gate (`buffer_levels` on `crossings/scpa_crossings.toml` through signoff, core extracted) and the cost from `pa` (core extracted) and `buffer_drive`:

| Change | ff_hot | sf_hot_1v98 | Cost |
|---|---|---|---|
| none | 15 mV | 18 mV | |
| c1's nfet in standard threshold | 18 mV | 20 mV | |
| NAND pfet 40 to 80 um | 30 mV | 27 mV | duty 46.9% to 43.8% at tt and 45.3% to 37.9% at ss_hot; 6.17 dBm at ss_hot |
| NAND pfet 80 um and its bottom nfet in standard threshold | 41 mV | 33 mV | as above |
| offset resistor 80 kohm | 23 mV | 26 mV | driver swing at -10 dBm, ss_cold 99.1% |
| offset resistor 70 kohm | 28 mV | 31 mV | swing 98.0% at ss_cold and 94.4% at ss_cold_low; 7.01 dBm and 36.0% at ss_hot |
| offset resistor 60 kohm | 36 mV | 39 mV | swing 95.8% at ss_cold and 89.6% at ss_cold_low; 6.97 dBm and 35.99% at ss_hot |
| offset resistor 45 kohm | 52 mV | 55 mV | swing 83.5% at ss_cold, below the 90% row |

Fix: the offset resistor is 70 kohm, and `buffer_levels` now bisects the input shift at which the switch gate rises through VDD/2. With 70 kohm `pa_gated` at ff_hot draws 8.96 mW enabled with no carrier and the loop's phase margin there is 91.6 degrees. The larger offset turned the switch on later at tt, where `zvs_slope` read 0.515 against its 0.5 row in `signoff run signoff/scpa.toml`; c1's nfet in the driver's delay went from 16 um to 20 um, which gave 0.409 at tt, and 7.11 dBm and 36.1% at ss_hot (`signoff sim signoff/scpa.toml pa`, core extracted; 18 um gave 0.458 and c2p at 24 um 0.454), and leaves the margins as they were (28 mV at ff_hot with 20 um or 28 um). The five corners hold 90 mV (sf_cold) to 136 mV (ss_cold), and `make crossings` gives 28 mV at ff_hot and 32 mV at sf_hot_1v98; ff_hot stays below the 30 mV row and is listed with the crossings in the pending list. A larger offset trades directly against the small carrier at ss_cold, and raising the NAND's trip point against the duty at ss_hot, so a cure needs a first driver stage with more gain at the hot corners.
