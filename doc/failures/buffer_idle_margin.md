# Buffer idle level too close to d1's trip point

With an inverter pfet three times the nfet, the buffer idled at 0.88 V at typical while d1 of `scpa_driver` trips at 0.84 V, a margin of about 45 mV. The series header takes much of the pfet's strength, and d1's trip point sits only slightly below mid-supply. The inverter pfet was first raised to eight times the nfet and d1 skewed low, which gave 100 mV at typical but only 43 mV at ss_cold, where both trip points crowd towards the thresholds.

Once d1 had to grow for the wider d2, a skewed d1 could no longer charge d2 in half a cycle at ss_hot. The skew was therefore removed from both inverters, and the margin now comes from a 46 kohm offset resistor from the feedback tap to the footer. Its current through the 4 kohm feedback resistor lifts the idle output about 9% above the inverter's trip point. The margin is 65 mV to 92 mV over the four corners, with a mismatch sigma of 2.5 mV at tt and at ss_cold over 20 samples.
