# Chain toggling through the vdd bond wire after a burst

Once the whole-IP benches fed `vdd` through the 1 nH package, `pa_gated` at tt drew 2.5 mW enabled before the burst and 33 mW after it (48 mW at ff_cold, where the drain also reached 4.16 times VDD). After the carrier stopped, the buffer output hovered between 0.7 V and 1.2 V and the switch gate kept toggling near 550 MHz, the resonance of the bond wire with the core's vdd decoupling. Above the bias loop's bandwidth the inverter's gate is held by the coupling capacitor, so the inverter amplifies its own supply. Its output moved 3.9 times the vdd ripple at 550 MHz, while d1's trip point moves about 0.6 times. A vdd dip of some 40 mV therefore carried the buffer output below d1's trip point, the last stage drew its gate charge from the ringing rail, and the loop held itself. The quiet state is stable too, so the loop starts only on a large kick, such as the end of a burst. Six forced pulses on the buffer output started it at tt and ff_cold.

The inverter now takes its rail through a filter of about 43 ohm (three 5.73 um by 1 um high-resistance poly resistors in parallel) and 28 pF (an nfet_01v8 bank of 3600 um2), with the bodies of its pfets on the filtered rail. With the final buffer at tt, the buffer output moves 0.44 times the vdd ripple at 550 MHz, and d1's output 1.1 times against 7.2 times before. Ten forced pulses no longer start the loop at any of the five corners. A capacitor alone (20 pF with no resistor) did not help, and a 65 ohm filter with only 5 pF still oscillated after the burst at ff_cold. The drop across the resistor lowered the idle margin over d1's trip point from 87 mV to 69 mV at tt and from 92 mV to 60 mV at ff_cold, until an equal filter was placed in the ground return (see the gate overstress note).

With the loop gone, the power after the burst read 8.2 mW at ff_cold against 5.9 mW before it. The difference was the vddpa rail ringing through its bond wire (about 150 mA at first, decaying over some 10 ns), whose mean over the 5 ns window did not vanish. The window after the burst now runs from 80 ns to 100 ns, and power-down is asserted at 100 ns. With the final buffer the idle power is 0.83 mW to 7.11 mW over the five corners and the drain peak at most 3.08 times VDD (`pa_gated`, schematic).
