# Drain waveform shorted at the harmonics, 8.3 dBm at the planned point

With the planned operating point (400 um switch, about 200 ohm at the drain, 7 nH feed winding) and the network tuned for zero-voltage switching, the whole IP gave 8.3 dBm and 32% drain efficiency at tt, and the drain peaked at only 2.5 times VDD. The series branch has a loaded Q below 0.5 and the pair's leakage is small, so the drain sees the shunt capacitance at `mid` and the trap at the second and third harmonics. The drain voltage is then close to a shifted sine rather than the class-E pulse, and the fundamental drain current, and with it the switch loss, is larger than the design equations give.

The network was retuned on the transistor transient of the whole IP at tt (a search over 35 ns runs, outside the project) with the switch width and last driver stage free. The result is a wider switch (760 um), a lower load resistance at the drain (about 110 ohm), a 2.85 nH feed winding with the pair ratio held at n = 1.29, and 11.1 dBm with 43.6% drain efficiency at tt (`pa` bench, schematic). The drain still peaks near 2.8 times VDD, which leaves margin on the 10.5 V drain rating.
