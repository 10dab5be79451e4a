# Drain waveform loaded at the harmonics, 8.3 dBm at the planned point

With the planned operating point (400 um switch, about 200 ohm at the drain, 7 nH feed winding) and the network tuned for zero-voltage switching, the whole IP gave 8.3 dBm and 32% drain efficiency at tt, and the drain peaked at only 2.5 times VDD. The series branch has a loaded Q below 0.5 and the pair's leakage is small, so the drain sees the shunt capacitance at `mid` and the trap at the second and third harmonics. The drain voltage is then far from the class-E pulse, and the fundamental drain current, and with it the switch loss, is larger than the design equations give. These figures come from 35 ns transients of the whole IP at tt on the schematic, run by a tuning search that is not part of the project.

The network was retuned on the same transients with the switch width, the last driver stage and every network element free, holding the pair ratio at n = 1.25 or more. The result is a wider switch (600 um), a lower load resistance at the drain and a 4.39 nH feed winding. The `pa` bench now gives 10.47 dBm and 43.2% drain efficiency at tt on the schematic. The drain still peaks twice in each off interval and reaches 2.7 times VDD, which leaves margin on the 10.5 V drain rating.
