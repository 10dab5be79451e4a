# Zero-voltage switching lost when the driver changed

The network is tuned for one switch duty, so every change to the chain ahead of the switch moved the drain voltage at switch-on. Widening d1 from 8/12 um to 16/24 um moved the gate duty at tt from 39% to 44%, and the drain at switch-on from 0.12 to 0.63 of VDD with the network unchanged. The rebuilt buffer, which no longer skews its trip point, then raised the duty to 52%, and the best retune at that duty gave only 34% drain efficiency at tt.

A wider d2 pfet (146 um) brought the duty back to 44% and 46.9% drain efficiency, but d1 could no longer square a -10 dBm carrier at ss_hot (73% driver swing against 97% to 102% before). The duty is now set in the last stage instead, with its pfet no wider than its nfet, and d2 is back at 42/84 um. The switch is on for about 42% of the cycle and the drain at switch-on is 0.03 of VDD at tt.

These figures come from 35 ns transients of the whole IP at tt and from `buffer_levels` at ss_hot, all on the schematic. Any change to the buffer or driver must be followed by a retune of the load network on the `pa` bench.
