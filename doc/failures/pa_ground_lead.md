# Switching and power-down readings with a real ground lead

Every bench held the IP's `vss` on the simulator's node 0, so the ground of a real package, several downbonds to an exposed pad, was never seen. With 0.1 nH and 0.05 ohm in the ground and the rest of the second revision unchanged, the drain at switch-on read against the IP's own `vss` rose from 0.051 to 0.061 VDD at tt and from 0.463 to 0.473 VDD at ss_hot, and `vss` moved by 74 mV and 49 mV peak to peak (`pa`, core extracted). The drawing with the new current exits and the guard ring took these to 0.076 and 0.483 VDD, within the 0.10 and 0.5 rows, and the sf_hot crossing, already 0.544 VDD, to 0.588 VDD (`make crossings`). No attempt on that crossing has been made in this revision, and it stays listed. `pa_gated` with the lead did not restart the switch after the burst at ff_cold or at 1.98 V and 85 C (7.15 mW and 9.16 mW of idle power against the 10 mW row), so the buffer and d1 keep the common ground.

The lead also broke three readings that were not design faults. The reversed-dots fault no longer moves the drain at switch-on past 0.10 VDD at tt (0.065 on the transistors and 0.060 on the model, below the design's own 0.076), so it is now also planted against the output power at tt, on the transistors and on the model, where it gives 8.48 dBm against 9. At tt `pa_gated` stopped in its first time steps with a timestep too small at `rfin`, and 10 fF from `rfin` to the board, a small part of the pad's capacitance, lets it run. `pa_off` read 0.0006 uA of power-down current at tt, because its mean took one sample beyond 24 whole cycles while the supply current now swings by 1.6 mA at the carrier. The window now holds whole cycles from 30 ns, and the current reads 0.100 uA.

The whole-IP benches now take the lead from `benches/package.spice`, device voltages are read against `vss`, and the model takes `vss` as a node with the lead. `make ground-lead` records the figures with the lead at 0.05 to 0.3 nH at tt and ss_hot.
