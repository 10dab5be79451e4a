# Drain below ground beside the 1.8 V stage

At ff_cold the drain swings to about -0.7 V against the IP's `vss` in steady state (-0.79 V at power-up) and stays below -0.3 V for 9% of each period (`pa`, second revision, core extracted). The switch's drain junction is then forward biased and injects electrons into the substrate a few micrometres from the last stage's n-well, where they can be collected by the pfet's well or disturb the 1.8 V stage. The switch's own p-tap ring holds the substrate locally but does not collect minority carriers.

An n-well guard ring tied to `vdd` now surrounds the switch's p-tap ring, 1.1 um out to clear the thick-oxide spacing rules, so that it lies between the switch and the last stage. With the ring and the wider gate bar the extraction's gate to `vdd` capacitance rose from 68 fF to 86 fF. The `pa` bench prints the drain's minimum (`vds_min_v`), which the datasheet states at every corner.
