# Switch under-driven by a −10 dBm carrier at the cold slow corners (open)

`make pin-sweep` runs the whole IP with the core extracted at input powers from −10 dBm to +3 dBm (doc/pin_sweep.md). At tt the output power stays at 10.31 dBm over the whole range. At ss_cold it is 7.74 dBm at 0 dBm and 6.08 dBm at −6 dBm, and the points at −8 dBm and −10 dBm fail their measurement, because the switch gate never rises through 90% of VDD. Read from the raw file of the −10 dBm point over 49 to 59 ns, the gate reaches 1.15 V, it is above VDD/2 for 22% of the cycle, and the output is −6.3 dBm.

The switch's on-time is d1's high time less the driver's delay. With no carrier the buffer output idles above d1's trip point, which holds the switch off, and that offset shortens d1's high time once the carrier at d1 is small. The buffer output swings 1.3 V peak to peak at −10 dBm at ss_cold, and d1 is high for 41% of the cycle there against 46.5% at tt and 47% at ss_hot (sf_cold 40%). The delay is longest at the slow corners, so the gate pulse at ss_cold is too short for the last stage to complete. The project row on the driver's swing at −10 dBm holds the swing of drv, which still reaches the rails in short pulses (97.1% at ss_cold), so it does not see this.

Three changes were simulated with a −10 dBm carrier at ss_cold (gate peak, share of the cycle above VDD/2, output at the carrier), each also with the `pa` bench at tt and `buffer_levels` at sf_cold and at the ff_hot crossing.

| Change | Gate peak, V | Gate high, % | Pout, dBm | Drain at switch-on at tt, x VDD | Idle margin at sf_cold, mV | Idle margin at ff_hot, mV |
|---|---|---|---|---|---|---|
| none | 1.149 | 22.4 | −6.3 | 0.079 | 88 | 51 |
| delay pull-up 16 µm to 24 µm | 1.275 | 26.6 | −1.2 | 0.100 | 88 | 51 |
| offset resistor 100 µm to 140 µm long | 1.264 | 26.3 | −1.6 | 0.089 | 81 | 42 |
| d1 pfet 48 µm to 64 µm | 1.436 | 30.8 | 3.4 | 0.160 | 80 | 14 |

None brings the switch into class E at −10 dBm, and the one that helps most raises d1's trip point so far that zero-voltage switching is lost at tt and the idle margin at the ff_hot crossing falls to 14 mV. The design keeps its present values. The offset that holds the switch off spreads from 41 mV at the hot fast crossings to 128 mV at ss_cold, and that spread, not its nominal value, sets the duty lost at a small carrier. A cure needs an idle offset that tracks d1's trip point over temperature, or a duty that does not follow d1's high time. Until then the input range at ss_cold starts at −6 dBm, where the output is 6.08 dBm.

## Second revision (open)

`make pin-sweep` on the second revision measures every point at tt (10.35 dBm at −10 dBm to 10.51 dBm at +3 dBm) and at ss_cold every point from −8 dBm up (6.74 dBm at −8 dBm, 7.62 dBm at −6 dBm). The −10 dBm point at ss_cold still fails its gate check. Read from its raw file over the last ten cycles before 59 ns, the switch gate reaches 1.367 V, it is above VDD/2 for 26.8% of the cycle, and the output is 1.68 dBm.

Three changes were simulated on the second revision, each with `pa` at ss_cold and a −10 dBm carrier (the bench's source at 0.1999 V, core extracted, read the same way), `pa` at tt, and the driver's idle margin at the ff_hot crossing (`buffer_levels`, measured to the switch gate).

| Change | Gate peak, V | Gate high, % | Pout, dBm | Drain at switch-on and slope at tt | Idle margin at ff_hot, mV |
|---|---|---|---|---|---|
| none | 1.367 | 26.8 | 1.68 | 0.051, 0.44 | 28 |
| delay pull-down 20 µm to 28 µm | 1.369 | 27.0 | 1.76 | 0.068, 0.28 | 28 |
| offset resistor 70 kohm to 85 kohm | 1.456 | 29.8 | 4.02 | 0.056, 0.39 | 21 |
| d1 pfet 48 µm to 56 µm | 1.497 | 31.0 | 4.90 | 0.076, 0.22 | 5 |

None brings the switch into class E at −10 dBm. The delay is not what limits the pulse here; d1's high time is, and both changes that lengthen it take the idle margin at the hot crossing further below its 30 mV row, which the 70 kohm offset was chosen to approach. The design keeps its values, and the input range at ss_cold starts at −8 dBm, where the output is 6.74 dBm.
