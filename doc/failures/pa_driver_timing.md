# ZVS lost when d1 was widened

Widening d1 of `scpa_driver` from 8/12 um to 16/24 um, so that it could square into the wider d2, moved the switch gate's duty from 39% to 44% at tt. With the network unchanged, the drain at the switching instant rose from 0.12 to 0.63 of VDD (35 ns tuning runs of the whole IP at tt, schematic). The gate duty is below 50% because the buffer's trip point is skewed above d1's, which keeps the switch off when there is no carrier. The network was retuned with the new driver. Any change to the buffer or driver skews must be followed by a retune of the load network on the `pa` bench.
