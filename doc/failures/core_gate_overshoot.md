# Switch gate above the 1.8 V device ceiling at ff_cold (open)

In the `pa` run at ff_cold on the schematic the switch gate, which is the output of the last driver stage, swings from -0.08 V to 2.055 V on a 1.98 V supply. The drain's rising edge couples through the switch's gate-drain capacitance onto the gate while the last stage's nfet holds it low, and the falling drain pulls it below ground. The last stage's nfet_01v8 and pfet_01v8 then see up to about 2.06 V across drain and source, over the 1.98 V ceiling that the input chain is held to. At tt the gate reaches 1.9 V on a 1.8 V supply. The same run shows the drain itself dipping to -0.44 V at ff_cold, where the switch's drain junction conducts for a moment.

No row holds the gate swing yet. A fix must stiffen the gate node at the drain's edges (a wider last-stage nfet, or a thick-oxide last stage), and the load network must then be retuned for the new gate timing.
