# Model drain at switch-on above the transistors' at tt

The first class-E model took the switch as its channel table and one drain capacitance C_d(v), swept with the gate held at zero, and held `vddpa` ideal at the top of L1. Driven by the gate waveform of the `pa` run at tt (core extracted), it gave 10.34 dBm against 10.31 dBm on the transistors, but its drain at switch-on was 0.111 of VDD against 0.079, so the model's own row at tt (0.1 of VDD) would have failed on a design that meets it on transistors. Adding the off-state gate-drain capacitance as a current driven by the gate's slope moved the figure the wrong way, to 0.140.

Two things were missing, both seen by folding the transistors' drain over one period beside the model's.

1. The drain capacitance grows from 537 fF with the switch off to 888 fF with it on (at zero drain voltage, tt), and dQ_d/dv_g grows from -295 fF to -703 fF, because the channel under the gate adds to the gate-drain capacitance. The switch is now a drain charge Q_d(v_g, v_d), built from dQ_d/dv_d at 27 gate voltages and 16 drain voltages and from dQ_d/dv_g at zero drain voltage, all from AC points of the drawn core. With it the waveforms at turn-off and turn-on fell within 0.1 V of the transistors'.
2. The top of L1 is not held. In the `pa` run it is fed through the package's 1 nH and 0.2 ohm and decoupled by the core's 60 pF, and it moves by 95 mV peak to peak at 2.4 GHz. The network is now read from the `pa` bench itself, with its package and its load, so the decoupling bank and the bond wire enter from the netlists.

With both, the model gives 10.306 dBm, 44.4% and 0.077 of VDD at tt against 10.311 dBm, 44.3% and 0.079 on the transistors (`signoff sim signoff/scpa.toml model --corner tt`), and agrees within 0.011 dB in output power at tt, ss_hot and ff_cold and under the reversed pair dots.
