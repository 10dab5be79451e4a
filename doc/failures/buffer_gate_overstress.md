# Gate voltage at +3 dBm at ff_cold (open)

With pd high the input was held at ground by a small nfet, so the coupled carrier swung it about 0.8 V below ground and gates tied to the rails saw up to 2.76 V. Enabled at ff_cold, pdb was kicked 50 mV above the rail by the output swing through the feedback switch and the footer gate, and reached 2.03 V.

The input is now switched in power-down onto a 2.6 pF capacitor held at VDD/4. Against the 0.65 pF coupling capacitor this leaves about a third of the carrier at the gate, and the positive level keeps that residue above ground. Head and foot are decoupled, so the residue coupled through the on pfet stays near the rails. The feedback switch nfet is 1 um and the pd inverter pfet 8 um, so pdb stays at the rail when enabled.

At tt, ss_hot and ss_cold every gate now stays below 1.83 V in both states. At ff_cold the supply itself is 1.98 V, so any ripple beyond a rail counts against the ceiling. The enabled figure of 1.994 V is the buffer output overshooting the supply on its edges, seen by d1's nfet gate against ground. The power-down figure of 1.992 V is the residual carrier on the parked output. Best figures at ff_cold: 1.994 V enabled and 1.992 V in power-down (`buffer_levels`, schematic).
