# Zero-voltage switching lost at sf_cold through the slow gate rise

In the `pa` run at sf_cold (sf, 1.62 V, -20 C, high passives) on the schematic the drain stood at 1.25 of VDD when the switch gate rose through 10% of VDD, against 0.5 allowed by `soft_switching`, and at 0.50 at ss_cold. The switch on-time at VDD/2 had hardly moved (47.8% of the cycle against 47.1% at tt). What moved was the foot of the gate's rise, which took 96 ps from 10% to 90% of VDD at sf_cold.

The last stage set the duty with a pfet no wider than its nfet, so the gate rose late and slowly. At sf the slow d2 nfet pulled drv down slowly while the fast last-stage pfet turned on early, and the gate left ground about 55 ps before it reached VDD/2. The 10% crossing then came while the drain was still falling from its peak.

The duty is now set by a delay. d2 is a NAND of d1's output and a copy of it delayed through two inverters, and the last stage is balanced (low-threshold nfet 120 um, pfet 280 um), so the gate rises in 60 ps at tt and 74 ps at sf_cold. The drain at the 10% crossing is 0.11 of VDD at sf_cold and at most 0.39 at every corner and crossing. The on-time at VDD/2 stays within -4.9% and +2.4% of the cycle of its tt value (47.2%).

With d1 at its old 16 um and 48 um the on-time at tt was 42.4% and fell by 8% of the cycle at ss_hot, because d1's high time follows where its trip point sits on the buffer's output. d1's pfet was raised to 72 um. This moves the trip point up by about 30 mV, and the idle margin is now 52 mV to 65 mV over the five corners (`buffer_levels`).

Drain efficiency at ss_hot is 29.4% against the 30% row (30.0% before), and output power at fs_hot is 5.96 dBm (6.03 dBm before). Both follow the shorter on-time at the hot corners and are left to the retune of the load network around the new gate timing.
