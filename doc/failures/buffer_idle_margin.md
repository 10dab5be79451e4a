# Buffer idle level too close to d1's trip point

With an inverter pfet three times the nfet, the buffer idled at 0.88 V at typical while d1 of `scpa_driver` trips at 0.84 V, a margin of about 45 mV. The series header takes much of the pfet's strength, and d1's trip point sits only slightly below mid-supply. The inverter pfet was first raised to eight times the nfet and d1 skewed low, which gave 100 mV at typical but only 43 mV at ss_cold, where both trip points crowd towards the thresholds.

Once d1 had to grow for the wider d2, a skewed d1 could no longer charge d2 in half a cycle at ss_hot. The skew was therefore removed from both inverters, and the margin now comes from a 46 kohm offset resistor from the feedback tap to the footer. Its current through the 4 kohm feedback resistor lifts the idle output about 9% above the inverter's trip point. The margin is 65 mV to 92 mV over the four corners, with a mismatch sigma of 2.5 mV at tt and at ss_cold over 20 samples.

## Hot, fast crossings

`make crossings` gave an idle margin of -12 mV at ff_hot and -14 mV at sf_hot_1v98 (`buffer_levels` on `crossings/scpa_crossings.toml`), after the offset resistor had been raised to 160 kohm for the small carrier at ss_cold. With no carrier the switch gate could then idle high, and L1 and the switch would short `vddpa`.

Once the taper after the NAND had restored the small carrier, the margin was bought back. With the offset resistor at 100 kohm alone the margin at ff_hot was -1 mV. d1's pfet was then narrowed, which lowers d1's trip point at every corner: at 60 um the margin at ff_hot was 23 mV, at 48 um 51 mV, and 41 mV at sf_hot_1v98, while the driver swing at -10 dBm stayed at 96.6% at ss_cold and 92.5% at ss_cold_low. With 48 um and the resistor kept at 160 kohm, sf_hot_1v98 gave 29 mV, below the 30 mV row, so the design takes 48 um and 100 kohm.

## The driver's trip point, not d1's

What failed: the records rerun on the second revision (`make crossings`) gave a phase margin of 24 degrees for the buffer's loop at ff_hot against 60 required. The operating point of that bench, read node by node, had the buffer output at 1.058 V, d1's output at 0.76 V, late high, the NAND at 0.82 V and the switch gate at 1.978 V: the switch was half on with no carrier, and `pa_gated` at ff_hot drew 12.5 mW enabled with no carrier against the 10 mW row (`signoff sim crossings/scpa_crossings.toml pa_gated --corner ff_hot`, core extracted).

Cause: the row measured the idle output against d1's own trip point, where d1's output equals its input, 51 mV below the idle level at ff_hot. At 85 C and 1.98 V d1's gain there is only about 5, so 51 mV above its trip point d1's output is still 0.76 V, above the NAND's trip point. With the criterion moved to the switch gate rising through VDD/2, the margin was 2 mV at ff_hot and 10 mV at sf_hot_1v98 with the 100 kohm offset resistor, and the first revision's driver gave the same 2 mV (its records had met the idle power at 9.1 mW and the loop at 90 degrees only by the operating point that each bench happened to find). The second revision's faster delay edge did not move it: c1's nfet in standard threshold gave 4 mV.

Attempts, each with the margin at ff_hot and sf_hot_1v98 measured to the switch gate (`buffer_levels`, schematic):

| Change | ff_hot | sf_hot_1v98 | Cost |
|---|---|---|---|
| NAND pfet 40 to 80 um | 17 mV | 18 mV | duty 46.9% to 43.8% at tt, 45.3% to 37.9% at ss_hot; Pout at ss_hot 6.17 dBm (core extracted) |
| NAND pfet 80 um and its bottom nfet in standard threshold | 31 mV | 26 mV | as above |
| offset resistor 80 kohm | 10 mV | 18 mV | driver swing at -10 dBm, ss_cold 99.1% |
| offset resistor 70 kohm | 15 mV | 23 mV | swing 98.0% at ss_cold, 94.4% at ss_cold_low; Pout 7.01 dBm and DE 36.0% at ss_hot |
| offset resistor 60 kohm | 22 mV | 30 mV | swing 95.8% at ss_cold, 89.6% at ss_cold_low; Pout 6.97 dBm and DE 35.99% at ss_hot |
| offset resistor 45 kohm | 38 mV | 47 mV | swing 83.5% at ss_cold, below the 90% row |

Fix: the offset resistor is 70 kohm, and `buffer_levels` now bisects the input shift at which the switch gate rises through VDD/2. The larger offset turned the switch on later at tt, where `zvs_slope` read 0.515 against its 0.5 row in `signoff run signoff/scpa.toml`; c1's nfet in the driver's delay went from 16 um to 20 um, which gave 0.409 at tt, and 7.11 dBm and 36.1% at ss_hot (`signoff sim signoff/scpa.toml pa`, core extracted; 18 um gave 0.458 and c2p at 24 um 0.454). With 70 kohm `pa_gated` at ff_hot draws 8.96 mW enabled with no carrier and the loop's phase margin there is 91.6 degrees; the five corners hold 90 mV (sf_cold) to 136 mV (ss_cold). With the 20 um delay nfet that the slope then needed, `make crossings` gives 28 mV at ff_hot and 32 mV at sf_hot_1v98; ff_hot stays below the 30 mV row and is listed with the crossings in the pending list. A larger offset trades directly against the small carrier at ss_cold, and raising the NAND's trip point trades against the duty at ss_hot, so a cure needs a driver whose first stage has more gain at the hot corners.
