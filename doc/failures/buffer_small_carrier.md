# No squaring at -10 dBm at ss_cold and sf_cold

At -10 dBm the gate of the buffer swings about 0.3 V peak to peak. At ss_cold (1.62 V, -20 C) the inverter of nfet_01v8 and pfet_01v8 self-biased only just above the sum of its two thresholds and drew about 76 uA, so near its trip point every stage of the chain had a small-signal gain of about one at 2.4 GHz once it drove a fan-out of three. With the real core and load behind the driver, the driver output swung 2.3% of the supply at ss_cold and 48% at sf_cold (`buffer_levels`, schematic). The chain squared at ss_cold from about -3 dBm.

Three changes with standard devices had been simulated earlier with a hand copy of the last stage as the load.

1. d1 was widened from 8 um and 12 um to 16 um and 48 um, a third of d2. This fixed ss_hot (driver swing from 40% to 102%) but left ss_cold at 2% to 3%.
2. The buffer was scaled to two and four times its width, and once run without header and footer as a bound. Its own drain capacitance grows with its current, so its output swing stopped at 55% to 63% and the driver output at 14% or less.
3. The idle margin was cut from 65 mV to 28 mV at ss_cold to centre d1 on the buffer output, and the inverter supply was decoupled at head and foot. The driver output reached 3.7%.

The lever left was the current density at ss_cold, which the threshold sets. The inverter now uses nfet_01v8_lvt (20 um) and pfet_01v8_lvt (80 um at its 0.35 um minimum length), and draws 514 uA at ss_cold. With the devices at 24 um and 96 um, the buffer drew 2.04 mW at tt against its 2 mW budget, and at 20 um and 80 um the driver swing at ss_cold fell to 82% because the idle output sat 143 mV above d1's trip point. The offset resistor was therefore raised from 46 kohm to 71 kohm, which centres the output better at ss_cold. The driver now swings 94% to 102% of the supply at -10 dBm over the five corners, and the buffer draws 1.67 mW at tt with a 0 dBm carrier (`buffer_levels`, `buffer_start`, schematic).
