# Rails through the package, decoupling in the core

Once `vdd` and `vddpa` reached the IP through 1 nH and 0.2 ohm each, a first decoupling of 2.5 pF and 20 pF of nfet_01v8 capacitors (L 1 um and L 8 um) on each rail left `vddpa` rippling by 240 mV peak to peak at tt. Drain efficiency fell from 43.2% to 40.6% at tt and to 27.9% at ss_hot, under the 30% row (`pa`, schematic). The finite feed inductor carries a large current at the carrier, so the top of L1 needs a low impedance at 2.4 GHz, and the long-channel bank's channel resistance of a few ohms gave it none.

The top of L1 now sits on 60 pF of MIM (33 units of 30 um by 30 um), which has no channel resistance. A MOS bank is not used there because the top of L1 rings to 2.09 V on pd edges at ff_cold, above the 1.8 V gate oxide's ceiling. `vdd` has a short-channel nfet bank of about 16 pF for the last stage's gate-charge edges and a long-channel bank of about 100 pF (L 16 um) whose channel resistance damps the ring of the bond wire. The `pa` run at tt on the schematic then gave a `vdd` ripple of 5 mV and 42.1% drain efficiency.

The banks were first drawn with 10 um fingers, which gave 581 transistors in the extracted core and a `pa` run of about three minutes of CPU time. With fingers of 25 um (the latch-up rule keeps every diffusion within 15 um of a tap) and L 2 um in the short-channel bank, the same capacitance takes 70 fingers and the run about 50 s.
