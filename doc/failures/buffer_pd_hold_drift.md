# Power-down input above the trip point at ff, 1.62 V, 85 C

The VDD/4 divider that holds the input in power-down was first built from four 0.42 um by 0.5 um pfets. Those draw only tens of picoamperes, so at 85 C the leakage through the open feedback switch lifted the hold node, and at +3 dBm the input peaked at 0.92 V against a trip point of 0.85 V. Releasing pd would then not start the switch duty from zero. The divider pfets were changed to 4 um by 0.15 um, which draw about 50 nA at typical. The input now peaks at 0.59 V at that crossing, and the power-down current at 27 C stays near 0.1 uA.
