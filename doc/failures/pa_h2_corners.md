# Second harmonic over -25 dBc at the corners

The first network tuned at tt alone gave -35 dBc of second harmonic at tt but -24.1, -24.8 and -23.0 dBc at ss_hot, ss_cold and ff_cold (`pa` bench, schematic). The trap capacitor moves with the MIM corners, and by hand calculation the 3.9 nH, 0.28 pF trap, detuned by 6.5%, had a reactance at 4.8 GHz about three times its series resistance.

A larger trap capacitor alone lowered the trap's impedance but took too much of the match's shunt capacitance at 2.4 GHz, and drain efficiency fell to 26% at ss_hot. The network was then tuned against tt, ss_hot and ff_cold together, with the second harmonic at the corners in the objective. The result has a longer match inductor (7.83 nH), which adds low-pass rejection between `mid` and the load, and gives -40.8 dBc at tt and -28.7 dBc or better at the corners. The -35 dBc stretch goal is still missed at the corners.
