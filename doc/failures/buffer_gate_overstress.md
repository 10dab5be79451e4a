# Gate voltage at +3 dBm at ff_cold

With pd high the input was held at ground by a small nfet, so the coupled carrier swung it about 0.8 V below ground and gates tied to the rails saw up to 2.76 V. The input is now switched in power-down onto a 2.6 pF capacitor held at VDD/4, which leaves about a third of the carrier at the gate and keeps that residue above ground. Head and foot are decoupled, the feedback switch nfet is 1 um and the pd inverter pfet 8 um, so pdb stays at the rail when enabled. At tt, ss_hot, ss_cold and sf_cold every gate stays below 1.81 V in both states.

At ff_cold the supply itself is 1.98 V, the limit for every gate of the buffer and d1, so any ripple beyond a rail counts against it. Once the buffer benches fed `vdd` through the package, the IP rail rang to 2.01 V as the carrier started, and the figures were 2.015 V enabled and 1.9915 V in power-down (`buffer_levels`, schematic).

## Enabled, mended

The enabled figure came from pdb, which followed the ringing rail through the pd inverter, and from d1's pfet, whose gate (the buffer output) reached ground while its source rang above 1.98 V. The pd inverter, the output park and the bodies of the header and feedback switch pfets now sit on the buffer's filtered rail, which stays below 1.94 V. The footer returns to ground through a 43 ohm poly resistor decoupled by 10 pF, so the output's low level rises with the inverter current, and its lowest point is 75 mV at ff_cold. The enabled figure is now 1.946 V at ff_cold. With the standard-threshold inverter, a footer cut from 48 um to 16 um lifted the low level as well (1.966 V), but its drop is a MOS resistance that moves with the corner.

## Power-down, open

The output is parked high in power-down, and the carrier residue couples through the on inverter pfet onto head and out. Parked at the rail, the output rose about 19 mV above the 1.98 V supply at ff_cold, which d1's nfet sees against ground. Three changes were simulated at ff_cold with the low-threshold inverter.

1. The park pfet was widened from 2 um to 8 um. The output still rose to 1.9977 V, because the residue is injected faster than the park can absorb it and head's 2 pF sets the ripple.
2. The hold capacitor was raised from 2.6 pF to 5.2 pF, which halves the residue at the gate. The figure fell to 1.9922 V.
3. The output is now parked through a diode-connected pfet in series with the park switch, so it sits about 0.13 V below the rail at ff_cold, and the pd inverter nfet was widened from 2 um to 8 um. The output then stays below 1.88 V, and the largest gate voltage is pd against pdb and the filtered rail against ground, both within 0.12 mV of the supply (1.98012 V).

The last figure is the floor of this row at ff_cold, because pd itself is at 1.98 V against gates and channels tied to ground, and every node tied to a rail carries some residue of the +3 dBm carrier. Best figure at ff_cold: 1.98012 V in power-down (`buffer_levels`, schematic).

## Power-down, second revision (met)

With the second revision the power-down figure was 1.98011 V at ff_cold. Two nodes set it. The filtered rail, tied to `vdd` through 43 ohm, carried the carrier residue above the supply, and the residue took pdb about 50 uV below ground under pd. Each figure in this section is from the `buffer_drive` run with the core extracted, unless a `pa` run is named.

Three changes were simulated at ff_cold, as listed below.

| Change | Power-down figure, V |
|---|---|
| A 160 um pfet switch opened by pd in series with the supply filter (resistor cut to 32 ohm), a 100 kohm keeper across it, and the VDD/4 divider fed from the rail | 1.980055 |
| As above, with the pd inverter's nfet and the bottom of the divider returned to `vss` through 100 kohm and 2 pF | 1.98000 |
| The switch widened to 320 um and opened slowly through 100 kohm from pd, with keeper and lift raised to 500 kohm | 1.98000 |

In power-down the divider's current now flows through the keeper and the lift, so the rail sits a few millivolts below `vdd` and pdb a few millivolts above `vss`. The second change met the row, but its switch added resistance to the supply filter and cut the idle margin at tt from 96 mV to 90 mV. The 320 um switch restores the margin. Opened at once, it stopped the rail's recharge current on the pd edge and raised the `vdd` peak at ff_cold from 2.0109 V to 2.0138 V (`pa` run). The slow opening brings it back to 2.0109 V. With 100 kohm the drops were too small at the sf_cold_1v98 crossing, where the buffer draws 2.0 nA in power-down (`buffer_levels`), and the figure there was 1.98017 V.

The third change is kept. The remaining 1.98 V is pd itself against `vss`. The figures of the kept design are given below.

| Figure | Value |
|---|---|
| Power-down gate voltage, ff_cold | 1.98000 V |
| Power-down gate voltage, the six 1.98 V crossings | 1.98000 V |
| Power-down gate voltage, tt | 1.80000 V |
| Enabled gate voltage, ff_cold | 1.948 V |
| Driver swing at −10 dBm, tt | 103.7% |
| Idle margin over d1's trip point, tt (`buffer_levels`) | 96 mV |
| Supply current in power-down, tt (`pa_off`) | 0.103 uA, was 0.091 uA |
