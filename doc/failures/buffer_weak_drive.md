# Buffer too weak to square into d1

The first inverter (2 um nfet, 16 um pfet) drew about 80 uA at idle. At -10 dBm the driver output swung only a third of the supply at typical, and at 0 dBm the driver output was high for 60% of each cycle, because the slow falling edge kept d1's input above its trip point too long. The inverter was scaled to 12 um and 96 um, with the coupling capacitor raised to about 1 pF to keep the pad-to-gate ratio. The carrier power at typical rose to 0.68 mW, well within the 2 mW budget.
