# No squaring at -10 dBm at ss_cold (open)

At -10 dBm the gate of the buffer swings about 0.33 V peak to peak. At ss_cold (1.62 V, -20 C) the inverter self-biases only just above the sum of its two thresholds and draws about 76 uA, so near its trip point every stage of the chain has a small-signal gain of about one at 2.4 GHz once it drives a fan-out of three. The buffer output then swings 37% of the supply and the driver output only 2%. The chain squares at ss_cold from about -3 dBm.

Three changes were simulated with the real last stage as the load.

1. d1 was widened from 8 um and 12 um to 16 um and 48 um, a third of d2. This fixed ss_hot (driver swing from 40% to 102%) but left ss_cold at 2% to 3%.
2. The buffer was scaled to two and four times its width, and once run without header and footer as a bound. Its own drain capacitance grows with its current, so its output swing stopped at 55% to 63% and the driver output at 14% or less.
3. The idle margin was cut from 65 mV to 28 mV at ss_cold to centre d1 on the buffer output, and the inverter supply was decoupled at head and foot. The driver output reached 3.7%.

The remaining lever is the current density at ss_cold, which the resistive-feedback inverter of nfet_01v8 and pfet_01v8 cannot raise, because its bias point is fixed by the supply and the thresholds. With the last stage at its present size (276 um and 246 um), the driver swing is 1.8% at ss_cold and 97% to 103% at the other three corners (`buffer_levels`, schematic).
