# SelfCoupled PA

SelfCoupled PA is a 2.4 GHz class-E power amplifier, delivered as hard IP in SKY130, for the Bluetooth LE radio of a wearable health monitor. It delivers 10 dBm into 50 Ω from one 1.8 V rail. A self-biased inverter squares the carrier, a driver whose delay sets the switch duty drives a thick-oxide switch with a full 1.8 V gate swing, and the switch drives a class-E load network.

The DC-feed inductor L1 is finite and is inter-wound with the output series inductor L2 as one coupled pair (k = 0.8), with the dots placed so that the fluxes add for current from `vddpa` through the drain to the output. The drain sees L1 alone as its feed inductance, and the pair acts as an autotransformer with turns ratio n = 1 + M/L1 followed by a small leakage inductance. The feed inductance shrinks from an RF choke to 7.25 nH, and the load resistance at the drain is raised by n² toward the output network.

## 1. Block diagram

The signal path and the supply pins are shown below.

```
          vdd                    vdd            vddpa
           |                      |               |
 rfin --||-+-[buffer]--[driver]---+--[core]-------+--[load]--- rfout (50 Ω)
             ^  pd      d1, d2     last stage,     L1/L2 pair k = 0.8,
             |                     switch, clamp,  2f0 tank, trap Lt, match Lm
 pd ---------+---------------------MIM caps
```

Every block is one SPICE subcircuit under `cells/` with kit devices only. The inductors are lumped models (L, K, series R, C) outside the core, because the kit has none of these values.

| Cell | Contents | Ports |
|---|---|---|
| `scpa_buffer` | MIM coupling capacitor, low-threshold resistive-feedback inverter with offset resistor, RC filters in its supply and ground, header and footer cut by pd, feedback switch, power-down hold at VDD/4, output park, pd inverter | `in out pd vdd vss` |
| `scpa_driver` | inverter d1, a two-inverter delay, the NAND d2 that sets the switch duty, and a two-inverter taper to the last stage | `in out vdd vss` |
| `scpa_core` | last driver stage with a header cut by pd, switch `nfet_g5v0d10v5` (600 µm, L 0.5 µm), gate clamp and pull-down, shunt fill, 2f0 tank capacitor Ctk, series Cs, trap Ct and match Cm, decoupling of `vdd` and `vddpa`, part of the latter behind a damping resistor; drawn (section 8) | `drv gate pd drain ser tank mid trap vdd vddpa vss` |
| `scpa_load` | coupled pair L1 (Q 13) and L2 (Q 10), inter-winding capacitance, 2f0 tank inductor Ltk, trap inductor Lt and match inductor Lm (Q 13) | `vddpa drain ser tank mid trap rfout` |
| `scpa_top` | wiring of the four blocks | `rfin rfout pd vdd vddpa vss` |

## 2. Results

The table below gives the main figures of the IP. Transistor figures are from one `signoff run signoff/scpa.toml` of the design as committed, with the drawn core extracted (capacitance only), the buffer, driver and load network as schematics, and `vss` returned to the board through its ground lead, and model figures are from the `model` bench of the same run. signoff labels every figure 'schematic' in its own table, because the leaf cells are read as schematics, but the core's netlist in every run is its extraction.

| Figure | Specification | Value | Source |
|---|---|---|---|
| Output power at 2.4 GHz, tt | ≥ 9 dBm | 10.45 dBm | extracted core |
| Output power, worst corner | ≥ 6 dBm | 7.00 dBm (ss_hot) | extracted core |
| Drain efficiency, worst corner | ≥ 30% | 36.7% (ss_hot) | extracted core |
| Drain efficiency, tt | | 46.3% | extracted core |
| Peak drain voltage, worst corner | ≤ 4.0 VDD | 3.16 VDD (ff_cold) | extracted core |
| Second harmonic at the load, worst corner | ≤ −25 dBc, stretch ≤ −35 dBc | −44.8 dBc (ff_cold) | extracted core |
| Drain at switch-on, tt | ≤ 0.10 VDD | 0.043 VDD | extracted core |
| Drain slope at switch-on, tt | ≤ 0.5 ω·VDD | 0.18 ω·VDD | extracted core |
| Drain at switch-on, worst corner | ≤ 0.5 VDD | 0.453 VDD (ss_hot) | extracted core |
| Largest drain during the switch gate's rise, tt and worst corner | | 0.298 VDD, 0.624 VDD (ss_hot) | extracted core |
| Total supply power, tt | ≤ 60 mW | 49.4 mW | extracted core |
| Power-added efficiency, tt | stretch ≥ 36% | 22.3% | extracted core |
| Model output power against the transistors, worst corner | ≤ 0.5 dB | 0.006 dB (ff_cold) | model and extracted core |
| Model drain at switch-on, tt | project ≤ 0.10 VDD | 0.042 VDD | model |
| Power-down supply current, tt, 0 dBm carrier | project ≤ 1 µA | 0.072 µA | extracted core |
| Switch gate while both supplies ramp from 0 V with `pd` high, worst corner | project ≤ 0.10 VDD | 0.078 VDD (ss_cold) | extracted core |
| Core area | | 77 909 µm² | drawn core |

The earlier revisions gave the figures below in the same kind of run with the core extracted. They are kept for comparison only. The first revision had 78 fingers and no tank. The second (section 11 as it was) had an ideal `vss` and the narrow current exits. The third revision first kept the second's network and driver with the widened exits, the guard ring and the ground lead, and then retuned the network, the fill and the delay for the switch's turn-on (section 5.6). The last stage's header on `pd`, its wider pfet, the wider clamp and the gate's pull-down followed (section 9). The design as committed adds to that the damping of the `vddpa` bank and a third row of the long-channel `vdd` bank (section 9), and the table of section 2 gives its figures.

| Figure | First revision | Second revision | Third, exits and ground lead | Third, turn-on retuned | Third, pd header | Third, damped banks |
|---|---|---|---|---|---|---|
| Output power, tt and ss_hot, dBm | 10.31, 6.17 | 10.47, 7.08 | 10.44, 7.06 | 10.52, 7.16 | 10.48, 7.05 | 10.45, 7.00 |
| Drain efficiency, tt and ss_hot, % | 44.3, 28.1 | 45.9, 36.1 | 46.3, 36.4 | 47.5, 37.7 | 47.3, 37.4 | 46.3, 36.7 |
| Drain at switch-on, tt and worst corner, x VDD | 0.079, 0.311 | 0.051, 0.463 | 0.076, 0.483 | 0.041, 0.449 | 0.050, 0.460 | 0.043, 0.453 |
| Largest drain during the gate's rise, tt and ss_hot, x VDD | | 0.45, 0.78 | 0.440, 0.770 | 0.277, 0.611 | 0.286, 0.618 | 0.298, 0.624 |
| Switch share of the vddpa power, tt and ss_hot, % | 26.2, 39.5 | 26.9, 33.8 | 26.5, 33.4 | 25.8, 32.8 | 26.1, 33.3 | 27.3, 34.2 |
| Switch duty over the corners, % | 40.3 to 43.9 | 45.3 to 48.0 | 45.3 to 48.4 | 44.9 to 48.0 | 44.9 to 47.7 | 44.5 to 48.0 |
| Total supply power and PAE, tt | 50.7 mW, 21.0% | 48.3 mW, 22.9% | 48.2 mW, 22.8% | 48.3 mW, 23.2% | 49.1 mW, 22.6% | 49.4 mW, 22.3% |
| `vdd` power, tt, mW | | 24.0 | 24.3 | 24.5 | 25.5 | 25.5 |
| Second harmonic, worst corner, dBc | −26.7 | −48.9 | −48.8 | −44.5 | −44.7 | −44.8 |
| Third harmonic, worst corner, dBc | | | −30.3 | −24.0 | −24.3 | −24.3 |
| Peak drain voltage, worst corner, x VDD | 3.05 | 3.16 | 3.14 | 3.19 | 3.18 | 3.16 |
| Ground | ideal | ideal | 0.1 nH and 0.05 Ω | 0.1 nH and 0.05 Ω | 0.1 nH and 0.05 Ω | 0.1 nH and 0.05 Ω |

## 3. Pins

The IP has the pins below. Both supplies sit on the same rail, and `vddpa` is brought out separately so that drain efficiency can be measured.

| Pin | Direction | Function |
|---|---|---|
| `rfin` | input | 2.4 GHz carrier from a 50 Ω source, AC-coupled inside, −10 dBm to +3 dBm |
| `rfout` | output | output into a 50 Ω load |
| `pd` | input | power-down, active high, static |
| `vdd` | supply | buffer and driver, 1.62 V to 1.98 V |
| `vddpa` | supply | switch stage through L1, same rail as `vdd` |
| `vss` | ground | |

## 4. Operating conditions

The IP runs from 1.62 V to 1.98 V on both supplies and from −20 °C to 85 °C, with a 2.4 GHz carrier from −10 dBm to +3 dBm available from a 50 Ω source and a 50 Ω load. At ss_cold the switch is fully driven only from −8 dBm upward (section 5.5). It was verified with each supply fed through 1 nH and 0.2 Ω of bond wire and `vss` returned to the board through 0.1 nH and 0.05 Ω, several downbonds to an exposed pad (`benches/package.spice`).

The core carries the decoupling below, and the chip must add nothing at the IP. The supply leads must not exceed the inductance above. The ground lead was recorded from 0.05 nH to 0.3 nH at tt and ss_hot (`make ground-lead` on the design as committed, core extracted, doc/ground_lead.md). Every row that the `pa` bench reads holds at both corners up to 0.3 nH, the largest lead recorded, so the ground lead must not exceed 0.3 nH. At that lead the drain at switch-on reaches 0.049·VDD at tt against 0.10 and 0.455·VDD at ss_hot against 0.5, and the slope at tt 0.20 against 0.5. The other corners were not recorded with other leads.

| Rail | Decoupling in the core |
|---|---|
| `vdd` | 16 pF of short-channel nfet (L 2 µm) beside the last stage, for the gate-charge edges, and 140 pF of long-channel nfet (L 16 µm), whose channel resistance damps the bond wire's ring |
| `vddpa` | 60 pF of MIM at the top of L1, 35 pF of it returning through 7.5 Ω, which damps the bond wire's ring |

## 5. Electrical characteristics

### 5.1 Minimum, typical and maximum

The figures below are the least and greatest over the five corners of the specification, with the typical value at tt. Every figure comes from the benches of the run of section 2, with the core extracted. Voltages on the IP's devices are read against its own `vss`.

| Figure (bench) | Specification | Min | Typical (tt) | Max | Min at | Max at |
|---|---|---|---|---|---|---|
| Output power, dBm (`pa`) | ≥ 9 at tt, ≥ 6 | 7.00 | 10.45 | 12.83 | ss_hot | ff_cold |
| Drain efficiency, % (`pa`) | ≥ 30 | 36.7 | 46.3 | 54.6 | ss_hot | ff_cold |
| Power-added efficiency, % (`pa`) | stretch ≥ 36 at tt | 14.6 | 22.3 | 29.0 | ss_hot | ff_cold |
| Total supply power, mW (`pa`) | ≤ 60 at tt | 33.8 | 49.4 | 66.0 | ss_hot | ff_cold |
| Peak drain voltage over VDD (`pa`) | ≤ 4.0 | 2.17 | 2.65 | 3.16 | ss_hot | ff_cold |
| Peak drain voltage, V (`pa`) | rating 10.5 | 3.51 | 4.77 | 6.27 | ss_hot | ff_cold |
| Lowest drain voltage, V (`pa`) |  | −0.76 | −0.16 | 0.34 | ff_cold | ss_hot |
| Second harmonic, dBc (`pa`) | ≤ −25, stretch ≤ −35 | −48.4 | −48.4 | −44.8 | tt | ff_cold |
| Third harmonic, dBc (`pa`) |  | −36.2 | −28.5 | −24.3 | ss_cold | sf_cold |
| Drain at switch-on over VDD (`pa`) | ≤ 0.10 at tt, ≤ 0.5 | 0.043 | 0.043 | 0.453 | tt | ss_hot |
| Drain slope at switch-on over ω·VDD (`pa`) | ≤ 0.5 at tt | 0.18 | 0.18 | 1.08 | tt | sf_cold |
| Largest drain during the gate's rise over VDD (`pa`) |  | 0.130 | 0.298 | 0.624 | ff_cold | ss_hot |
| Switch duty, gate above VDD/2, % (`pa`) |  | 44.5 | 46.9 | 48.0 | ss_hot | sf_cold |
| Switch gate rise, 10 to 90%, ps (`pa`) |  | 44 | 58 | 79 | ff_cold | sf_cold |
| Last stage stress, V (`pa`) | project ≤ 1.98 | 1.766 | 1.940 | 2.099 | ss_hot | ff_cold |
| vdd ripple, mV (`pa`) | project ≤ 30 | 7.5 | 16.5 | 16.5 | ss_cold | tt |
| vdd peak, V (`pa`) | project ≤ 1.98 | 1.631 | 1.819 | 2.007 | ss_hot | ff_cold |
| vss against the board, peak to peak, mV (`pa`) |  | 48 | 59 | 82 | ss_hot | ff_cold |
| Core drain port current, mean, mA (`pa`) | project ≤ 25.8 | 8.5 | 13.3 | 17.8 | ss_hot | ff_cold |
| Core drain port current, RMS, mA (`pa`) | project ≤ 56.6 | 17.7 | 27.4 | 37.2 | ss_hot | ff_cold |
| Core vss port current, mean, mA (`pa`) | project ≤ 28.4 | 15.1 | 20.4 | 25.0 | ss_hot | ff_cold |
| Core vss port current, RMS, mA (`pa`) | project ≤ 46.0 | 18.2 | 24.8 | 30.8 | ss_hot | ff_cold |
| Core vdd port current, mean, mA (`pa`) | project ≤ 12.9 | 6.31 | 6.81 | 6.98 | ss_cold | sf_cold |
| Core vdd port current, RMS, mA (`pa`) | project ≤ 38.7 | 7.69 | 8.90 | 10.04 | ss_cold | ff_cold |
| Supply power enabled, no carrier, mW (`pa_gated`) | project ≤ 10 | 0.84 | 3.29 | 7.16 | ss_cold | ff_cold |
| Peak drain over VDD, carrier gated (`pa_gated`) | project ≤ 4.0 | 2.12 | 2.59 | 3.16 | ss_hot | ff_cold |
| Switch gate over VDD, supplies ramped with pd high (`pa_powerup`) | project ≤ 0.10 | 0.059 | 0.067 | 0.078 | ff_cold | ss_cold |
| Buffer bias settling, ns (`buffer_start`) | ≤ 20 | 5.0 | 7.4 | 10.4 | ff_cold | ss_cold |
| Buffer loop phase margin, degrees (`buffer_loop`) | ≥ 60 | 89.0 | 90.8 | 93.4 | ss_hot | ss_cold |
| Idle margin over the driver's trip point, mV (`buffer_levels`) | project ≥ 30 | 90 | 96 | 136 | sf_cold | ss_cold |
| Driver swing at −10 dBm, % of VDD (`buffer_drive`) | project ≥ 90 | 96.4 | 102.7 | 103.5 | ss_cold | ff_cold |
| Largest gate voltage at +3 dBm, enabled (steady state; the `pd` release edge is not included), V (`buffer_drive`) | project ≤ 1.98 | 1.658 | 1.806 | 1.948 | sf_cold | ff_cold |
| Largest gate voltage at +3 dBm, powered down, V (`buffer_drive`) | project ≤ 1.98 | 1.6200 | 1.8000 | 1.9800 | ss_hot | ff_cold |

Two rows are judged at tt alone. The mismatch sigma of the idle margin over 20 fixed-seed samples (`buffer_levels`, project row `buffer_idle_margin_spread`, ≤ 5 mV) is 2.89 mV, so the 90 mV of the worst corner holds 31 sigma. The buffer's supply power with a 0 dBm carrier (`buffer_start`, project row `buffer_power`, ≤ 2 mW) is 1.65 mW.

### 5.2 By corner

The same figures are given below at each corner (extracted core). The corners are tt (1.8 V, 27 °C), ss_hot (1.62 V, 85 °C), ss_cold (1.62 V, −20 °C), ff_cold (1.98 V, −20 °C) and sf_cold (1.62 V, −20 °C), with the passives' corner following the process.

| Figure (bench) | Specification | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|---|
| Output power, dBm (`pa`) | ≥ 9 at tt, ≥ 6 | 10.45 | 7.00 | 8.35 | 12.83 | 9.51 |
| Drain efficiency, % (`pa`) | ≥ 30 | 46.3 | 36.7 | 45.1 | 54.6 | 49.2 |
| Power-added efficiency, % (`pa`) | stretch ≥ 36 at tt | 22.3 | 14.6 | 19.6 | 29.0 | 22.8 |
| Total supply power, mW (`pa`) | ≤ 60 at tt | 49.4 | 33.8 | 34.6 | 66.0 | 38.8 |
| `vdd` and `vddpa` power, mW (`pa`) | | 25.5, 24.0 | 20.1, 13.7 | 19.4, 15.2 | 30.8, 35.1 | 20.7, 18.1 |
| Peak drain voltage over VDD (`pa`) | ≤ 4.0 | 2.65 | 2.17 | 2.41 | 3.16 | 2.55 |
| Peak drain voltage, V (`pa`) | rating 10.5 | 4.77 | 3.51 | 3.90 | 6.27 | 4.12 |
| Lowest drain voltage, V (`pa`) |  | −0.16 | 0.34 | 0.28 | −0.76 | 0.12 |
| Second harmonic, dBc (`pa`) | ≤ −25, stretch ≤ −35 | −48.4 | −45.9 | −47.2 | −44.8 | −48.3 |
| Third harmonic, dBc (`pa`) |  | −28.5 | −30.1 | −36.2 | −30.0 | −24.3 |
| Drain at switch-on over VDD (`pa`) | ≤ 0.10 at tt, ≤ 0.5 | 0.043 | 0.453 | 0.286 | 0.305 | 0.414 |
| Drain slope at switch-on over ω·VDD (`pa`) | ≤ 0.5 at tt | 0.18 | 0.30 | 0.29 | 0.70 | 1.08 |
| Largest drain during the gate's rise over VDD (`pa`) |  | 0.298 | 0.624 | 0.515 | 0.130 | 0.414 |
| Switch duty, gate above VDD/2, % (`pa`) |  | 46.9 | 44.5 | 44.9 | 46.5 | 48.0 |
| Switch gate rise, 10 to 90%, ps (`pa`) |  | 58 | 76 | 75 | 44 | 79 |
| Last stage stress, V (`pa`) | project ≤ 1.98 | 1.940 | 1.766 | 1.837 | 2.099 | 1.822 |
| vdd ripple, mV (`pa`) | project ≤ 30 | 16.5 | 8.9 | 7.5 | 15.7 | 7.9 |
| vdd peak, V (`pa`) | project ≤ 1.98 | 1.819 | 1.631 | 1.634 | 2.007 | 1.637 |
| vss against the board, peak to peak, mV (`pa`) |  | 59 | 48 | 53 | 82 | 52 |
| Core drain port current, mean and RMS, mA (`pa`) | project ≤ 25.8 and ≤ 56.6 | 13.3, 27.4 | 8.5, 17.7 | 9.4, 20.2 | 17.8, 37.2 | 11.2, 23.4 |
| Core vss port current, mean and RMS, mA (`pa`) | project ≤ 28.4 and ≤ 46.0 | 20.4, 24.8 | 15.1, 18.2 | 15.9, 19.6 | 25.0, 30.8 | 18.4, 22.1 |
| Core vdd port current, mean and RMS, mA (`pa`) | project ≤ 12.9 and ≤ 38.7 | 6.8, 8.9 | 6.4, 7.7 | 6.3, 7.7 | 6.8, 10.0 | 7.0, 8.5 |
| Supply power enabled, no carrier, mW (`pa_gated`) | project ≤ 10 | 3.29 | 1.51 | 0.84 | 7.16 | 1.12 |
| Peak drain over VDD, carrier gated (`pa_gated`) | project ≤ 4.0 | 2.59 | 2.12 | 2.37 | 3.16 | 2.99 |
| Switch gate over VDD, supplies ramped with pd high (`pa_powerup`) | project ≤ 0.10 | 0.067 | 0.076 | 0.078 | 0.059 | 0.077 |
| Buffer bias settling, ns (`buffer_start`) | ≤ 20 | 7.4 | 10.3 | 10.4 | 5.0 | 9.5 |
| Buffer loop phase margin, degrees (`buffer_loop`) | ≥ 60 | 90.8 | 89.0 | 93.4 | 91.6 | 89.9 |
| Idle margin over the driver's trip point, mV (`buffer_levels`) | project ≥ 30 | 96 | 104 | 136 | 99 | 90 |
| Driver swing at −10 dBm, % of VDD (`buffer_drive`) | project ≥ 90 | 102.7 | 97.3 | 96.4 | 103.5 | 101.0 |
| Largest gate voltage at +3 dBm, enabled (steady state; the `pd` release edge is not included), V (`buffer_drive`) | project ≤ 1.98 | 1.806 | 1.670 | 1.686 | 1.948 | 1.658 |
| Largest gate voltage at +3 dBm, powered down, V (`buffer_drive`) | project ≤ 1.98 | 1.8000 | 1.6200 | 1.6200 | 1.9800 | 1.6201 |

The load network seen from the drain is given below at each corner, from `signoff sim signoff/scpa.toml load_z --corner CORNER` with the core extracted, the supplies on the package and `vss` on its ground lead. The branch is the drain reading with the shunt capacitance and L1 taken out. The `drain_open_2f0` row holds the 2f0 reading at tt only, where the tank is tuned. At the high capacitor corners the tank resonates lower and the drain at 2f0 reads 27% to 28% below the shunt capacitance and L1 alone.

| Figure (`load_z`) | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|
| Drain at f0, Ω | 64.9 + j75.7 | 77.5 + j69.3 | 73.0 + j75.3 | 53.9 + j77.5 | 70.3 + j75.2 |
| Drain at 2f0, magnitude, Ω | 99.3 | 80.4 | 81 | 127 | 84.7 |
| Drain at 3f0, magnitude, Ω | 13.8 | 10.6 | 8.98 | 23.4 | 9.03 |
| Branch at f0, Ω | 96.8 + j85.9 | 111.1 + j76.2 | 106.3 + j81.9 | 83.4 + j89.8 | 106.3 + j81.9 |
| Branch at 2f0, Ω | 162.2 − j664.1 | 47.1 − j290.4 | 34.4 − j297.8 | 1337 + j1975 | 35.7 − j301.3 |
| Branch at 3f0, Ω | 8.0 − j15.6 | 10.5 + j1.1 | 8.8 + j1.3 | 5.8 − j36.9 | 8.9 + j1.3 |
| Shunt capacitance, fF | 409 | 423 | 422 | 396 | 405 |
| Drain at 2f0 against C_sh and L1 alone, % (`drain_open_2f0`, within ±20 at tt) | −14.3 | −27.2 | −27.0 | 4.2 | −27.8 |

The branch at f0 is about 97 + j86 Ω at tt, below the 115 to 130 Ω that the sizing equations start from and more inductive, because the trap's larger inductor shrinks the L-section's shunt arm, so that the drain is still falling as the switch gate rises (section 5.6). ω·C_sh·R is 0.60 at tt.

### 5.3 Harmonics and filtering

At the load the second harmonic is −44.8 dBc to −48.4 dBc and the third −24.3 dBc to −36.2 dBc over the five corners at 2.4 GHz (`pa` in the run of section 2, extracted core). The 2f0 tank and the trap together hold the second harmonic below the −35 dBc stretch goal at every corner. The turn-on retune (section 5.6) raised both. With the earlier network the second harmonic was −48.8 dBc to −54.8 dBc and the third −30.3 dBc to −38.9 dBc, because the smaller trap inductor and the longer Lm filtered more. The band record of section 6.4 gives the harmonics across the channels.

The second harmonic of every Bluetooth LE channel (4.804 GHz to 4.960 GHz) falls in the restricted band of 4.5 GHz to 5.15 GHz, and the third of the channels from 2.418 GHz up (32 of the 40) in that of 7.25 GHz to 7.75 GHz (FCC Part 15, section 15.205). There the radiated limit of 500 µV/m at 3 m (section 15.209) is about −41 dBm EIRP. The table below gives each harmonic at `rfout` in dBm and the rejection that the chip must add between `rfout` and an antenna of 0 dBi to meet that limit. The third harmonic needs up to 26 dB and the second up to 9 dB, so the chip must carry a filter toward the antenna, for example a 3f0 trap or a low-pass section with its first zero near 7.2 GHz.

| Harmonic at `rfout`, dBm (`pa`) | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|
| Second, 4.8 GHz | −37.9 | −38.9 | −38.8 | −31.9 | −38.8 |
| Rejection needed for −41 dBm EIRP, dB | 3 | 2 | 2 | 9 | 2 |
| Third, 7.2 GHz | −18.0 | −23.1 | −27.8 | −17.2 | −14.8 |
| Rejection needed for −41 dBm EIRP, dB | 23 | 18 | 13 | 24 | 26 |

With the second harmonic of −40.9 dBc at 2.480 GHz and ss_hot (−34.0 dBm, section 6.4), it needs up to 7 dB of rejection across the band at that corner, and 9 dB at ff_cold at 2.4 GHz.

### 5.4 Loss split

The `pa` bench splits the `vddpa` power over the measured window, as shown below (extracted core). The winding losses come from each winding resistor's voltage and current, and the switch is booked with what the load and the windings leave.

| Share of the vddpa power, % | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|
| Load (drain efficiency) | 46.3 | 36.7 | 45.1 | 54.6 | 49.2 |
| Switch | 27.3 | 34.2 | 31.0 | 24.3 | 24.3 |
| Feed winding L1 | 15.3 | 16.3 | 13.1 | 12.2 | 14.8 |
| Series winding L2 | 0.2 | 0.3 | 0.2 | 0.2 | 0.2 |
| Tank inductor | 4.1 | 4.6 | 3.9 | 3.6 | 4.1 |
| Trap inductor | 1.0 | 1.6 | 1.3 | 0.6 | 1.5 |
| Match inductor | 5.7 | 6.4 | 5.4 | 4.4 | 6.0 |

The `model` bench splits the switch's own loss by the phase of its gate, as given below from the same run. The channel current is taken from the drawn switch's characterised current against gate and drain voltage, along the gate and drain of the `pa` transient (the model's own waveforms give the same split within 0.02 mW). Turn-on runs while the gate rises from 10% to 90% of VDD, conduction until its last fall through 90%, and turn-off until it is below 10%. The rest of the switch's share is the charge of its drain and its gate-drain capacitance, which the channel discharges and the network and the gate driver supply.

| Switch loss, mW (`model`) | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|
| Channel, turn-on | 0.67 | 1.24 | 0.98 | 0.40 | 0.48 |
| Channel, conduction | 3.10 | 2.16 | 2.19 | 3.86 | 1.79 |
| Channel, turn-off | 0.65 | 0.45 | 0.35 | 0.66 | 0.60 |
| Channel, off | 0.00 | 0.00 | 0.00 | 0.05 | 0.00 |
| Whole switch, from the `pa` split above | 6.53 | 4.67 | 4.70 | 8.54 | 4.41 |
| Switch gate charge, vss to VDD, pC | 2.51 | 2.22 | 2.17 | 2.82 | 2.24 |
| Gate drive at that charge, mW | 10.9 | 8.6 | 8.5 | 13.4 | 8.7 |

The gate charge is taken from the AC capacitance of the gate node of the drawn core, the switch and the last stage's own drains, along the gate from `vss` to VDD with the drain held at zero, as in a switch turned on and off at zero voltage.

### 5.5 Figures not met

The items below are not met. The first four stand in `signoff/pending` with these figures; the last is a stretch row, which signoff prints as a note.

- At ff_cold the supply equals the 1.98 V ceiling. The core's `vdd` rings to 2.007 V against `vss` (`rail_peak`) and the last stage sees 2.099 V (`last_stage_overstress`), in the run of section 2 with the core extracted and the ground lead. Three attempts for each revision, three more on the last stage that the second revision kept, and three on each row in the third revision are recorded in the failure notes on `vdd` at ff_cold and on the gate overshoot. The best were 2.001 V for the rail with a bank of twice the area and a soft stop, 2.011 V in the third revision with a damped bank of 100 pF behind 2 Ω, and 2.041 V for the last stage at an output power at ss_hot that the design could not afford. The kit's models are valid to 1.95 V on the 1.8 V devices, and the specification's 1.98 V supply is itself above that, so the last stage runs beyond the models' range at the 1.98 V end of the supply range. Overshoot on the driver's delay and NAND nodes takes some of the driver's 1.8 V devices beyond 1.95 V at every supply, tt included. The driver's device voltages are not a row.
- At ss_cold a −10 dBm carrier does not drive the switch into class E (section 6.2). The idle offset that holds the switch off shortens d1's high time at a small carrier, and every change that lengthens it takes the idle margin at the ff_hot crossing further below its row (failure note on the small carrier at cold corners, with three recorded attempts for each revision). The project row on the driver's swing at −10 dBm holds `drv`, which still reaches the rails in short pulses.
- `make crossings` finds the misses of section 14 outside the five corners.
- PAE is 22.3% at tt against the 36% stretch goal (run of section 2, extracted core). Section 5.6 shows that this architecture cannot reach it.

The plan's aims for the third revision are not rows of the specification. The output power at every corner (7 dBm), the largest drain during the gate's rise (0.35·VDD at tt, 0.65·VDD at every corner), the drain at switch-on at tt (0.08·VDD), the current at every core exit, the peak drain voltage of 3.8·VDD and the power-down current are met. Those below are missed in the run of section 2, each with the best figure of the recorded attempts. The last stage's header on `pd` (section 9) took the output power at tt and the drain at switch-on at ss_hot past their aims, which the design before it met with 10.52 dBm and 0.449·VDD.

| Aim | Figure | Best in the attempts | Where |
|---|---|---|---|
| Output power ≥ 10.5 dBm at tt | 10.45 dBm | 10.52 dBm before the header | tt |
| Drain at switch-on ≤ 0.45·VDD at every corner | 0.453·VDD | 0.440·VDD with the header and the pfet at 360 µm, at a cost of 0.66 dB more from a −8 dBm carrier at ss_cold (failure note on the switch gate at power-up) | ss_hot |
| Drain efficiency ≥ 48% at tt and ≥ 38% at every corner | 46.3% and 36.7% | 48.2% and 38.3% with a fill of 6 µm and the delay's pull-up at 14 µm, at a cost of 1.1 dB of output power from a −8 dBm carrier at ss_cold (failure note on the drain rising during the gate's rise) | tt and ss_hot |
| Buffer and driver (`vdd`) ≤ 24 mW at tt, no more than before the retune (24.3 mW) | 25.5 mW | 24.1 mW, with the turn-on peak at 0.55·VDD and 6.4 dBm at ss_hot (failure note on the driver side of the turn-on) | tt |
| PAE ≥ 24% at tt | 22.3% | 23.45% with Lm at 5.0 nH, a fill of 6 µm and the delay's pull-up at 15 µm (failure note on the drain rising during the gate's rise) | tt |
| Second harmonic ≤ −45 dBc at every corner | −44.8 dBc | −54.8 dBc with the earlier network, whose turn-on peak was 0.44·VDD at tt | ff_cold |

### 5.6 Turn-on and the PAE bound

A thick-oxide gate at 1.8 V conducts only above about 1 V, so the switch takes over from the network some 20 ps after its gate passes 10% of VDD. Meanwhile the gate's rising charge couples through the switch's own gate-drain capacitance and lifts the drain. With the earlier network the drain reached its valley just before the gate's 10% point and then rose to 0.44·VDD at tt and 0.77·VDD at ss_hot before the channel pulled it down, which cost 0.90 mW in the channel at tt (`model` bench on that design). The `pa` bench prints this rise as `turn_on_peak_ratio`, the largest drain voltage over VDD while the gate rises from 10% to 90% of VDD in steady state.

A faster gate did not help. Width moved from the last stage's nfet to its pfet, a stronger taper and retimed delays shortened the rise to 1 V by 2 to 4 ps, and larger gains came only from an earlier gate, which broke `zvs_voltage` at tt or `soft_switching` at ss_hot (failure note on the driver side of the turn-on, seven attempts). The network was retuned instead, so that it still draws current from the drain while the gate rises. L1 went from 6.07 nH to 7.25 nH with L2 following, the trap from 3.17 nH to 4.4 nH at the same 5.1 GHz, the tank from 4.17 nH at 4.6 GHz to 3.6 nH at 4.7 GHz and Lm from 5.85 nH to 5.25 nH (failure note on the drain rising during the gate's rise, six attempts). A larger fill with a later switch-on met the efficiency aims of the plan, but it cost 1.1 dB of output power from a −8 dBm carrier at ss_cold and was not kept. The drain is now still falling at the gate's 10% point, and its largest value during the rise is 0.298·VDD at tt and 0.624·VDD at ss_hot, with turn-on losses of 0.67 mW and 1.24 mW (section 5.4). The cost is in the harmonics (section 5.3).

PAE has a bound in this architecture, which the run of section 2 gives at tt as follows. The output power is 11.09 mW and the input power 0.08 mW. `vdd` takes 25.5 mW, of which the core's `vdd` port takes 12.3 mW for the last stage, the switch gate's charge of 2.51 pC a cycle takes 10.9 mW of that, the buffer takes 1.65 mW (`buffer_start`), and the rest of the driver takes 11.6 mW. `vddpa` takes 24.0 mW, of which the channel loses 0.67 mW at turn-on and 0.65 mW at turn-off. The table below gives PAE with parts of this power taken away.

| Case at tt | Supply power, mW | PAE, % |
|---|---|---|
| As built | 49.4 | 22.3 |
| No turn-on or turn-off loss in the channel | 48.1 | 22.9 |
| That, with `vdd` for the last stage and the buffer only (no predrivers) | 36.5 | 30.1 |
| That, with `vdd` for the switch gate's charge only | 33.5 | 32.9 |

Even a lossless driver that only charges the switch gate, with a switch that turns on and off without loss, stays below the 36% stretch row, because the gate charge of a switch large enough for 10 dBm at 1.8 V, the channel's conduction and the windings' Q take the rest. The stretch row is therefore out of reach in this architecture, and it stays printed as unmet with the figure of 22.3% (22.6% before the damping of the banks and 23.2% before the last stage's header on `pd`). A switch with less gate charge for its on-resistance, or a gate swing that recovers its charge, would be needed to approach it.

## 6. Curves

### 6.1 Drain and gate waveform

The drain and gate at tt in steady state, each against the IP's `vss`, are shown below, as plotted by `scpa/plot.py` (`make plot`) from the `pa` run of `make pa` at tt on the design as committed, with the core extracted and the ground lead. The drain's peak in steady state is 4.65 V, below the 4.77 V of section 5.2, which is taken from release to the end of the run. After switch-on the drain rises again to 0.54 V (0.30·VDD) before the channel takes over, against about 0.8 V before the turn-on retune.

![Drain and gate at tt](doc/drain_gate_tt.png)

### 6.2 Output power and PAE against input power

The figure below is from transistors with the core extracted and the ground lead (`make pin-sweep` on the design as committed, table in doc/pin_sweep.md). At tt the output power rises from 10.39 dBm at −10 dBm of input to 10.47 dBm at +3 dBm, and the PAE stays between 22.1% and 22.3%. At ss_cold the output power is 8.44 dBm at +3 dBm, 8.35 dBm at 0 dBm, 7.32 dBm at −6 dBm and 6.16 dBm at −8 dBm, and the point at −10 dBm fails its measurement, because the switch gate does not reach 90% of VDD there (section 5.5). The last stage's header on `pd` (section 9) cost 0.66 dB at −8 dBm at ss_cold, where the design before it gave 6.88 dBm, and the damping of the banks 0.06 dB more.

![Pout and PAE against input power](doc/pin_sweep.png)

### 6.3 AM-AM and AM-PM against the PA supply

The output amplitude follows `vddpa` while `vdd` holds the buffer and driver, so the PA can be amplitude-modulated through its own supply. The curves below are from the model (lines) with transistor points at 1.0, 1.4, 1.8 and 1.98 V (circles), at tt, ss_hot and ss_cold (`make supply-sweep` on the design as committed, core extracted, ground lead, table in doc/supply_sweep.md and doc/supply_sweep.csv). At tt the model's output power moves from 5.42 dBm at 1.0 V to 11.22 dBm at 1.98 V (transistors 5.47 dBm and 11.21 dBm), and the phase from −15.4° to +2.1° against its value at 1.8 V. The model uses the gate waveform of the run at the corner's own supply at every point, and it agrees with the transistors to 0.08 dB in output power and 1.65° in phase. With each transistor run's own gate the phase agrees to 0.11°, so the rest is the gate's own small change with `vddpa`. The CSV is the table from which supply-modulated polar operation can be driven.

![AM-AM and AM-PM](doc/supply_sweep.png)

### 6.4 Bluetooth LE band

The output power, drain efficiency and second harmonic over 2.402 GHz to 2.480 GHz are shown below from the model every 8 MHz and from transistors at 2.402, 2.440 and 2.480 GHz, at tt and ss_hot (`make band` on the design as committed, core extracted, ground lead, table in doc/band.md). At tt the output power falls from 10.45 dBm to 10.17 dBm across the band and the drain efficiency rises from 46.4% to 49.3%. At ss_hot the output power stays between 6.90 dBm and 7.01 dBm, the drain efficiency rises from 36.7% to 39.5%, and the second harmonic rises from −46.1 dBc to −40.9 dBc. Model and transistors agree to 0.01 dB at the six transistor points.

![Bluetooth LE band](doc/band.png)

## 7. Class-E model

`scpa/model.py` is a piecewise class-E model of the switch stage. The switch is a channel current i(v_gs, v_ds), which is v_ds / R_on(v_gs) at small drain voltage, beside a drain charge Q_d(v_gs, v_ds), both taken against the IP's `vss`. It is driven by the switch gate against `vss` from the whole-IP transient at the same corner. The load network is written as its state equations from the netlists being simulated. The `pa` bench, the extracted core and the load network are read and flattened, and a 0 V source between two nets (the bench's meters at the core's ports) is read as a short. Every passive reached from the drain and from `vss` enters, including the coupled pair with its dots, the winding resistances, the inter-winding capacitance, the MIM capacitors with the 2f0 tank, the extraction's wiring capacitance, the `vddpa` decoupling bank with its damping resistor, the supply bond wires and the ground lead. A netlist without a coupled pair on the network, or with an element that the model does not know, is refused. The network is integrated by TR-BDF2 over 1024 steps a period and brought to periodic steady state by shooting.

The core's `vss` is a node of the network, returned to the board through the ground lead of `benches/package.spice`. The `vdd` decoupling banks enter as capacitors from `vdd` to `vss` at their corner value, and `vdd` is left behind its own bond wire, because it follows `vss` in the `pa` bench, where at tt the f0 component of vdd − vss is 3 mV against 27 mV of `vss`. The other currents into `vss` and `vdd`, from the last stage, the clamp, the buffer and the driver, are left out.

The `model` bench (`scpa/model_bench.py`, a command bench of `signoff/scpa.toml`) simulates at each corner through signoff's header and netlist: the drain current of the drawn core against gate and drain voltage (DC), dQ_d/dv_d at 27 gate and 16 drain voltages and dQ_d/dv_g at zero drain voltage (AC at 2.4 GHz), each kit resistor, MIM capacitor and decoupling MOS of the network (operating and AC points, the MOS biased at VDD), the drain impedance at 2.4, 4.8 and 7.2 GHz with `vss` on its ground lead, which the model's network must match within 2% before it integrates, the capacitance of the switch gate's node from `vss` to VDD with the drain at zero (AC at 2.4 GHz), whose integral is the gate charge, and the `pa` transient. The gate-dependent drain charge and the decoupled supply are both needed for the model to switch as the transistors do (failure note on the model's drain at switch-on).

The model and the transistors are compared below at each corner, from the `model` bench of the run of section 2. The switch dissipation of the model is the power into the drain terminal, and that of the transistors is what the load and the five windings leave of the `vddpa` power.

| Figure | Source | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|---|
| Output power, dBm | model | 10.455 | 6.998 | 8.350 | 12.836 | 9.504 |
| | transistors | 10.450 | 7.002 | 8.353 | 12.831 | 9.506 |
| Drain efficiency, % | model | 46.3 | 36.6 | 45.0 | 54.6 | 49.1 |
| | transistors | 46.3 | 36.7 | 45.1 | 54.6 | 49.2 |
| Drain at switch-on, x VDD | model | 0.042 | 0.454 | 0.286 | 0.304 | 0.414 |
| | transistors | 0.043 | 0.453 | 0.286 | 0.305 | 0.414 |
| Largest drain during the gate's rise, x VDD | model | 0.303 | 0.626 | 0.518 | 0.133 | 0.414 |
| | transistors | 0.298 | 0.624 | 0.515 | 0.130 | 0.414 |
| Second harmonic, dBc | model | −48.5 | −46.2 | −47.6 | −44.7 | −48.8 |
| | transistors | −48.4 | −45.9 | −47.2 | −44.8 | −48.3 |
| vss against the board, peak to peak, mV | model | 54 | 37 | 43 | 78 | 44 |
| | transistors | 59 | 48 | 53 | 82 | 52 |
| Switch dissipation, mW | model | 6.21 | 4.58 | 4.57 | 7.78 | 4.21 |
| | transistors | 6.53 | 4.67 | 4.70 | 8.54 | 4.41 |
| Output power difference, dB (`model_pout`, ≤ 0.5) | | 0.004 | 0.003 | 0.002 | 0.006 | 0.002 |
| Drain impedance error at f0, 2f0, 3f0, % | | 0.02, 0.10, 0.32 | 0.02, 0.11, 0.31 | 0.02, 0.11, 0.37 | 0.01, 0.11, 0.25 | 0.01, 0.09, 0.37 |

The largest difference of the table is at ff_cold, where the drain swings below ground before switch-on and the model's switch dissipation is 0.76 mW below the transistors'. Its cause was not traced. The model leaves out the currents that the last stage, the clamp and the gate's pull-down put into `vss`, and its `vss` moves 4 to 11 mV less than the transistors'. The `model` bench also prints the channel loss split and the gate charge of section 5.4.

The model's own tests (`tests/test_model.py`) run it with an ideal switch. With an RF choke and a loaded Q of 300 it gives Raab's output power of 0.5768·VDD²/R and peak drain of 3.562·VDD within 1%, and its drain at switch-on changes sign between 0.99 and 1.01 of Raab's shunt capacitance 0.1836/(ωR) (Raab, Idealized Operation of the Class E Tuned Power Amplifier). With a finite feed at q = 1.412 and no series reactance it gives the output power of Acar, Annema and Nauta within 2% (Analytical Design Equations for Class-E Power Amplifiers with Finite DC-Feed Inductance and Switch On-Resistance). Further tests hold the sign of the mutual inductance to the dots, the switch tables to known charges, the merging of 0 V sources, the drain impedance of a switch that returns through a ground lead beside a decoupling bank, the grounded result under a vanishing lead, and the reading of the kit's poly resistors, which are subcircuits, as resistors. They refuse a netlist without the pair, one with an unknown element on the network or on `vss`, a kit passive or decoupling bank without its corner value, and a garbled number.

## 8. Drawn core

The core is drawn by one Magic script, `layout/scpa_core.tcl`, which places the kit's generated devices and draws its own straps. `make layout` runs it headless and writes `build/gds/scpa_core.gds`, which is not kept in the repository. Every device size is set in the table at the top of the script, so a change of sizes in `cells/scpa_core.spice` is a change of numbers there.

The switch is one generated device of 60 fingers in one guard ring, and an n-well guard ring tied to `vdd` surrounds that ring 1.1 µm out, between the switch and the last stage, because the drain swings below `vss` at ff_cold (section 5.1) and its junction then injects into the substrate. The switch's gate is strapped at both ends of the fingers, and the two gate bars are joined by links at both sides of the ring, in metal4 to the west and metal5 to the east, so that the source's metal3 can leave at both ends. The last stage sits over the switch, nfet to the west and pfet to the east, and each of its output stripes drops straight onto the upper gate bar. Its header (120 fingers of 24 µm) stands over the pfet in a ring of its own on `vdd`, a well spacing clear of the pfet's ring on `vls`, and a metal3 sheet over the `drv` bar joins the header's drain strap to the pfet's supply strap. The clamp sits under the switch on the lower bar, and `pd` runs from its bar to a bar over the header in metal1 under the vss rail. The gate's pull-down resistor stands west of the last stage's nfet, between the upper gate bar and the nfet's supply strap. The drain strap crosses the middle of the fingers and leaves to the east on 3.8 µm of metal2, metal3 and metal4 to the drain pad, where the shunt fill is. The source strap runs along the top of the fingers and leaves at both ends, west into the vss rail and east by a metal3 strap to the vss plane. Over the fingers both straps stay 1.5 µm wide, because a strap over the fingers couples the drain to every source stripe under it. The short-channel vdd bank stands beside the last stage and the long-channel bank's three rows above everything, each row of fingers in its own ring, under a vss plane in metal3 and a vdd plane in metal4. The 33 units of the vddpa bank are tiled below. The upper two rows of seven stand on one metal3 sheet, which is the bottom plate of every capacitor on vss, and the lower 19 units on a sheet of their own 1.5 µm below it. The damping resistor stands east of the bank across the gap between the sheets, its upper head and guard ring on the vss sheet and its lower head on the damped one. The series chain of MIMs stands in one row east of the short-channel bank. The tank capacitor sits on top of the trap capacitor, and its bottom plate is joined to the top plate of the first series unit. The two series units stand side by side with their bottom plates joined in metal3 and their top plates over a metal4 bridge, and their bottom plate reaches the match capacitor's top plate.

![Drawn core](doc/scpa_core_layout.png)

The picture is rendered from the GDS by `layout/scpa_core_png.py` (`make layout-png`). Every port is labelled in the top cell on the metal listed below.

| Port | Metal | Place |
|---|---|---|
| `drv` | 2 | bar over the last stage |
| `gate` | 2 | upper gate bar of the switch |
| `pd` | 2 | bar under the clamp |
| `drain` | 4 | drain pad east of the switch |
| `ser` | 4 | top plate of the tank capacitor Ctk |
| `tank`, `mid`, `trap` | 4 | top plates of Cs (first unit), Cm and Ct |
| `vdd` | 4 | trunk east of the header pfet over the last stage |
| `vddpa` | 4 | bar under the vddpa bank |
| `vss` | 3 | rail west of the switch |

`signoff/scpa_core.toml` lists the core alone. It holds zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and the output power at every corner with the core extracted (capacitance only) inside the whole IP. `signoff/scpa.toml` simulates the same extraction in every bench. The extraction gives the figures below, from `signoff run signoff/scpa_core.toml` on the present drawing (section 14).

| Figure | Value |
|---|---|
| Area (`scpa_core.area_um2`) | 77 909 µm², set by the vddpa bank and the long-channel vdd bank |
| Wiring capacitance, all nets | 8210 fF |
| of which `vdd` to `vss`, `vddpa` to `vss` and `vddpa` to the damped units' sheet, over the decoupling banks | 3744 fF, 1197 fF and 1710 fF |
| `vdd` to `vls`, across the header | 489 fF |
| Drain to `vss`, drain to gate | 80 fF, 33 fF |
| Gate to `vss`, `vls`, `vdd` and `drv` | 101 fF, 77 fF, 17 fF, 16 fF |
| `pd` to `vss`, along its run under the vss rail | 27 fF |
| `tank` to `mid`, `ser` to `tank`, `mid` to `vss`, `trap` to `vss` | 144 fF, 14 fF, 30 fF, 10 fF |

Most of the gate and drain capacitance lies between the interleaved stripes of the fingers at the generator's minimum pitch. Most of the gate's capacitance to the last stage's supply is now to `vls`, because the pfet's ring and well moved there with its source. The MIM figures include the metal4 over each plate, which the extraction counts beside the capacitor itself. The 144 fF from `tank` to `mid` is the metal4 bridge over the two series plates, in parallel with their 3.2 pF. Every transistor figure of sections 2, 5 and 7 is simulated on this extraction.

### 8.1 Current exits

Every exit from the fingers to a port carries its current within the kit's current limits, which the technology LEF of its high-density standard cells gives at a junction temperature of 90 °C (metal2 2.8 mA/µm average and 6.1 mA/µm RMS, metal3 and metal4 6.8 and 14.9, metal5 10.17 and 22.34, and 0.29, 0.48 and 0.48 mA a cut for via1, via2 and via3, which have no RMS figure). The table below gives each exit at ff_cold, the worst corner. The port currents are the `pa` bench's figures at ff_cold in the run of section 2 (section 5.1). The capacitance-only extraction has no strap resistance, so the share of a port current that each strap carries is a hand calculation from the straps' sheet resistance, with the switch's source current taken as the drain port's mean (17.4 mA) and the `vss` port's RMS (30.9 mA). The source's two ends are given 70% and 50% of it, more than their resistances give, so that the split's uncertainty is covered. The gate bar (5.0 mA and 13.5 mA) and the last stage's supply strap and output drops (27.1 mA and 2.1 mA RMS) carry currents that never reach a port, and those are the second revision's, measured with 0 V sources inside a copy of its extracted core at ff_cold.

| Exit | Layer | Drawn | Share | Average, mA | RMS, mA | Average / limit | RMS / limit |
|---|---|---|---|---|---|---|---|
| Source strap over the west end fingers | metal2 | 1.6 um | 21% | 3.7 | 6.6 | 0.83 | 0.67 |
| Source strap over the west end fingers | metal3 | 1.6 um | 51% | 8.9 | 15.8 | 0.83 | 0.67 |
| Source strap over the east end fingers | metal2 | 1.6 um | 14% | 2.4 | 4.3 | 0.54 | 0.44 |
| Source strap over the east end fingers | metal3 | 1.6 um | 36% | 6.2 | 11.1 | 0.58 | 0.47 |
| West source exit to the vss rail | metal2 | 6 um | 70% | 12.2 | 21.5 | 0.72 | 0.60 |
| West source exit to the vss rail | metal3 | 6 um | 70% | 12.2 | 21.5 | 0.31 | 0.24 |
| West exit into the rail | via2 | 72 cuts | 70% | 12.2 |  | 0.36 |  |
| East source exit beside the ring | via2 | 35 cuts | 50% | 8.7 |  | 0.52 |  |
| East source strap to the vss plane | metal3 | 2.5 um | 50% | 8.7 | 15.5 | 0.51 | 0.41 |
| vss rail, sheet to the west exit | metal3 | 2.9 um | 50% | 8.7 | 15.5 | 0.44 | 0.35 |
| Drain strap over the fingers | metal3 | 1.6 um | 42% | 7.3 | 15.5 | 0.67 | 0.65 |
| Drain strap over the fingers | metal4 | 1.6 um | 42% | 7.3 | 15.5 | 0.67 | 0.65 |
| Drain exit, ring to pad | metal4 | 3.8 um | 74% | 12.9 | 27.3 | 0.50 | 0.48 |
| Drain pad | metal4 | 3.8 um | 100% | 17.4 | 37.0 | 0.67 | 0.66 |
| Drain pad | via2 | 54 cuts | 100% | 17.4 |  | 0.67 |  |
| Drain pad | via3 | 54 cuts | 100% | 17.4 |  | 0.67 |  |
| Upper gate bar | metal2 | 3.2 um | 100% | 5.0 | 13.5 | 0.56 | 0.69 |
| Lower gate bar and links | metal2 | 2.05 um | 50% | 2.5 | 6.8 | 0.44 | 0.54 |
| Last stage output drop, each of 13 | metal2 | 0.5 um | 100% | 0.5 | 2.1 | 0.36 | 0.69 |
| Last stage supply strap, each | metal3 | 2.6 um | 100% | 6.4 | 27.1 | 0.37 | 0.70 |
| nfet supply into the vss rail | via2 | 30 cuts | 100% | 6.4 |  | 0.45 |  |
| Header drain strap and sheet to the pfet supply strap (`vls`) | metal3 | 2.6 um | 100% | 6.4 | 27.1 | 0.37 | 0.70 |
| Header source into the vdd island | via2 | 27 cuts | 100% | 6.4 |  | 0.50 |  |
| vdd island | via3 | 36 cuts | 100% | 6.4 |  | 0.38 |  |
| vdd trunk to the short-channel bank | metal4 | 2.6 um | 100% | 6.4 | 27.1 | 0.37 | 0.70 |

The port currents in the table are those of the design before the last stage's header. In the run of section 2 at ff_cold the drain port carries 17.8 mA and 37.2 mA and the `vss` port 25.0 mA and 30.8 mA. The average ratios, taken from the drain port's mean, rise by 2%, to 0.85 at most on the source straps over the west end fingers, and the source rows' RMS ratios fall by 2%. The header's path from the `vdd` trunk to the pfet's supply strap keeps the width and the via arrays of the supply strap that it replaced.

Each port's project row (`drain_exit_*`, `vss_exit_*`, `vdd_exit_*` in `signoff/scpa.toml`) holds its mean and RMS current at every corner within what its narrowest exit carries for its share: 25.8 mA and 56.6 mA at `drain` (the metal4 pad), 28.4 mA and 46.0 mA at `vss` (the straps over the west end fingers, which carry 16% and 38% of the port's mean and 21% and 51% of its RMS) and 12.9 mA and 38.7 mA at `vdd` (the 27 via2 cuts of the pfet supply and the metal4 trunk). The highest ratio in the table is 0.83, on the source straps over the west end fingers. Those straps keep the 1.5 µm band over the fingers.

## 9. Power-down behaviour

With `pd` high the buffer's header and footer are cut, its input is held on a capacitor at VDD/4, and a 2880 µm pfet header on `pd` cuts the last stage's pull-up, so that the clamp, a 20 µm low-threshold nfet on `pd`, holds the switch gate at `vss` whatever `drv` does. While the supplies ramp from 0 V and no transistor conducts yet, a poly resistor of about 4 kΩ from the gate to `vss` holds the gate against the drain and `vdd`, which couple onto it. The switch therefore stays off with any carrier, and through a power-up with `pd` high. The header's gate makes `pd` an input of about 4.5 pF, estimated from the gate area. The figures below are from the run of section 2 with the core extracted.

| Figure (bench) | Specification | Value |
|---|---|---|
| Supply current in power-down, 0 dBm carrier, tt (`pa_off`) | project ≤ 1 µA | 0.072 µA |
| Supply current in power-down, +3 dBm carrier, tt (`pa_off`) | | 0.068 µA |
| Output in power-down, 0 dBm and +3 dBm carrier, tt (`pa_off`) | | −50.2 dBm and −47.3 dBm |
| Buffer current in power-down, tt (`buffer_levels`) | project ≤ 1000 nA | 40.4 nA |
| Switch gate while both supplies ramp from 0 V with `pd` high, worst corner (`pa_powerup`) | project ≤ 0.10 VDD | 0.078 VDD (ss_cold) |
| Supply current during that ramp, largest, worst corner (`pa_powerup`) | | 22.3 mA (ff_cold) |
| Buffer settled after release, worst corner (`buffer_start`) | ≤ 20 ns | 10.4 ns (ss_cold) |
| Supply power enabled with no carrier, worst corner (`pa_gated`) | project ≤ 10 mW | 7.16 mW (ff_cold) |
| Peak drain with the carrier gated, worst corner (`pa_gated`) | project ≤ 4.0 VDD | 3.16 VDD (ff_cold) |
| Largest buffer gate voltage at +3 dBm in power-down, worst corner (`buffer_drive`) | project ≤ 1.98 V | 1.9800 V (ff_cold), the supply itself |

The power-down current is given at tt. At 85 °C d1 conducts from its parked input, and the current rises steeply, most at fast corners and at the 1.98 V supply.

Enabled with no carrier, the buffer output idles above the driver's trip point, the input at which the switch gate rises through VDD/2 (90 mV at sf_cold and more elsewhere, `buffer_levels`), so the switch stays off until the carrier arrives. At the hot crossings at 1.98 V the margin is smaller (section 14). In power-down the buffer's rail is cut from `vdd` by a slow pfet switch and held a few millivolts below it at 27 °C by a keeper, and the low level of `pdb` is lifted a few millivolts above `vss` at 27 °C, so that the carrier residue takes no buffer gate beyond the 1.98 V supply.

`pa_powerup` ramps both supplies from 0 V through the package, once in 20 ns and once in 100 µs, with `pd` held high from a logic driver on the same rail through 500 Ω and no carrier, and runs for 200 µs from a start with every node at 0 V. The gate's largest value comes early in the fast ramp, before the clamp conducts, and is 0.12 V to 0.13 V at every corner. On the slow ramp the gate stays below 3 mV. The supply current during the ramp is the charge of the decoupling, 20 mA to 22 mA at its largest.

The header sits in the gate's charging path, and the last stage's pfet is widened to 400 µm to make up for most of its drop. Against the design before the header, in the same kind of run, the output power went from 10.52 dBm to 10.48 dBm at tt and from 7.16 dBm to 7.05 dBm at ss_hot, and from 6.88 dBm to 6.22 dBm at ss_cold from a −8 dBm carrier (section 6.2). The `vdd` power at tt rose from 24.5 mW to 25.5 mW, of which the pull-down takes about 0.4 mW while the switch runs, and PAE at tt fell from 23.2% to 22.6%. The drain at switch-on at ss_hot went from 0.449·VDD to 0.460·VDD against the 0.5 of `soft_switching`.

With an ideal `vss` and the second revision's drawing the output in power-down was −146 dBm. The carrier's return current from `rfin` now leaves through the ground lead, and the −50.2 dBm is taken to come from that bounce of `vss`, which the network's capacitors to `vss` pass to `rfout`. This path was not traced further.

After a burst the leads ring, and the ring moves `vss` under the buffer's input, which the carrier's source holds to the board, so that d1 can fire the switch again. Of the 33 units of the `vddpa` bank, 19 therefore return to `vss` through a poly resistor of about 7.5 Ω, near the best damping of the bond wire against the other 14, and the long-channel `vdd` bank has a third row. `pa_gated` drives `pd` from a logic driver on the same rail through 500 Ω with 200 ps edges, because an ideal source on the header's gate ties `vdd` to the board and damps the leads as no real driver does. With the ground lead it shows no restart of the switch at the five corners (7.16 mW idle at ff_cold) or at any of the 14 crossings of `make crossings`, where the idle power is at most 9.26 mW, at ff, 1.98 V and 85 °C, against the 10 mW row (failure note on the restart after a burst). Against the design before the damping, in the same kind of run, the output power went from 10.48 dBm to 10.45 dBm at tt, from 7.05 dBm to 7.00 dBm at ss_hot and from 6.22 dBm to 6.16 dBm at ss_cold from a −8 dBm carrier, and the drain efficiency at tt from 47.3% to 46.3%. The drain at switch-on at ss_hot went from 0.460·VDD to 0.453·VDD, `vdd` at ff_cold from 2.019 V to 2.007 V, and the core's area from 71 071 µm² to 77 909 µm². While the switch runs at tt the resistor carries about 5.3 mA RMS and takes 0.21 mW, from its voltage in a rerun of the `pa` deck of `make pa` that also saved it, with a nominal 7.5 Ω. The kit on this machine gives no current limit for its poly, so this current is not checked against one.

## 10. Planted faults

The sign-off plants the faults below, each a patch under `tests/faults/` applied to a copy of the project, and each must fail its row.

| Fault | Slip | Must fail |
|---|---|---|
| `buffer_feedback_to_pad` | the buffer's feedback resistor tied to the pad side of the coupling capacitor | `buffer_startup` |
| `pair_dots_reversed` | the series winding L2 connected backwards, so that the pair's fluxes subtract | `zvs_voltage` (transistors, 0.295 VDD at tt) |
| `pair_dots_reversed_model` | the same patch | `model_zvs` (model, 0.296 VDD at tt) |
| `pair_dots_reversed_power` | the same patch | `pout_typical` (transistors, 8.18 dBm at tt) |
| `pair_dots_reversed_model_power` | the same patch | `model_pout_typical` (model, 8.19 dBm at tt) |
| `switch_drain_on_sources` (`signoff/scpa_core.toml`) | the switch's drain strap drawn on the source stripes in the layout script | LVS |

L2 is small against L1 (n = 1.18 becomes 0.82 under the fault), so the reversed dots move the switching less than their size suggests. With the second revision's network they moved the drain at switch-on at tt only to 0.116 VDD, and with the ground lead to 0.065 VDD, below that design's own 0.076, where neither switching row caught them. With the retuned network of section 5.6, which holds the drain falling through switch-on by a narrow balance, they give 0.295 VDD on the transistors and 0.296 VDD on the model, and both switching rows catch them again. The same patch costs about 2.3 dB of output power (8.18 dBm and 8.19 dBm at tt), which `pout_typical` and the project row `model_pout_typical` catch.

## 11. Design values

The switch stage starts from the sizing equations of `scpa/design.py`, which `python3 -m scpa.design --ohms 125 --vdd 1.8` prints. They take the finite-DC-feed design set of Acar, Annema and Nauta at q = 1.412 (C_sh = 0.685/(ωR), L1 = 0.732·R/ω, P_DC = 1.365·VDD²/R), move it to the inductive branch (X = +0.55·R) and the larger shunt capacitance (ω·C_sh·R = 0.88) that zero-voltage switching needed on the extracted core, and size the fill from 5.6 fF a finger and the winding capacitance, L2 from the turns ratio, the tank at 2f0, the L-section to 50 Ω from the impedance at `mid`, and the trap from the L-section's shunt capacitance. Its tests (`tests/test_design.py`) hold it to the published constants of Raab and of Acar, Annema and Nauta and to round trips through the network.

The network was then fitted on transients of the whole IP with the core extracted, because the extraction moves the branch and the series branch has a loaded Q below 0.5. `python3 -m scpa.tune` runs the coordinate search from the equations' values (`make tune`), and `--grid KNOB=V1,V2,... --corners tt,ss_hot` the grids. The tank's resonance is a knob of its own (`tank_ghz`), and the tank MIM follows the tank inductor. The searches and grids are recorded with their figures in the failure note on zero-voltage switching in the second revision. The search alone does not reproduce the values in the cells. Its last run from the equations' values, on the second revision (`python3 -m scpa.tune --jobs 6 --report build/tune_check.md`, without `--apply`; 41 candidates at the five corners, 47 minutes on six threads, core extracted), ended at a worst margin over the aims of −1.31 units against −0.68 for the cells, with ltk 2.97 nH, the tank at 4.9 GHz, Lm 5.55 nH, the fill at 5.60 µm and the delay pull-down at 16 µm. That point misses three rows: the drain at switch-on is 0.122·VDD with a slope of 0.66 at tt, and 0.531·VDD at ss_hot. The second revision's values came from a stopped search and the grids that followed it, and the third revision moved L1, the tank, the trap and Lm by the grids of section 5.6. The values below are those in the cells.

| Element | Value | Note |
|---|---|---|
| Switch | 600 µm, 60 fingers, L 0.5 µm | about 6.6 Ω on, 409 fF of shunt capacitance with the fill and windings (`load_z`) |
| Last driver stage | low-threshold nfet 156 µm, pfet 400 µm | gate rise 58 ps at tt |
| Last-stage header | pfet 2880 µm, 120 fingers, gate on `pd` | cuts the pull-up in power-down |
| Gate clamp and pull-down | low-threshold nfet 20 µm on `pd`, about 4 kΩ of `res_high_po` to `vss` | hold the gate at `vss` in power-down and during a supply ramp |
| Driver | d1 (14 µm, 48 µm), two-inverter delay (pull-down 20 µm, pull-up 20 µm), NAND d2, taper e1 and e2 | on-time is d1's high time less one delay |
| L1 | 7.25 nH, Q 13 | class-E feed inductance, above the 0.732·R/ω of 6.1 nH at 125 Ω for drain efficiency |
| L2 | 0.367 nH, Q 10, k = 0.8 | n = 1.18 |
| Winding resistance | `sky130_fd_pr__res_generic_m5`, 10 µm wide | Q 13 and 10 at 27 °C, 1.4 times typical at ss_hot |
| Inter-winding capacitance | 2 × 28.4 fF | estimated, grown with sqrt(L1) from the first revision's 20 fF |
| Shunt fill | 60 fF MIM (5.35 µm) | a larger fill needs a later switch-on, which costs the small carrier at ss_cold |
| Ltk, Ctk | 3.6 nH (Q 13), 0.32 pF MIM | 2f0 tank resonant at 4.7 GHz |
| Cs | 3.2 pF MIM in two plates | DC block |
| Lt, Ct | 4.4 nH (Q 13), 0.22 pF MIM | series trap at 5.1 GHz, its small capacitance keeping the drain falling at switch-on |
| Lm, Cm | 5.25 nH (Q 13), 3 fF MIM | L-section to 50 Ω with the trap's capacitance at f0 |
| vdd decoupling | 16 pF nfet L 2 µm, 140 pF nfet L 16 µm | in the core, the long-channel bank in three rows |
| vddpa decoupling | 60 pF MIM, 35 pF of it behind 7.5 Ω of `res_generic_po` (16 µm by 2.5 µm) | in the core, damping the ring of the bond wire after a burst |

## 12. Set-up and use

The project needs ngspice 45, Magic, the sky130A PDK under `$PDK_ROOT`, GNU make, Python 3 with `venv`, and the sign-off command `signoff`, which is installed on the design machines. The layout picture needs a Python with the `klayout` module: `make layout-png` takes `$PYTHON_EXE` where it has one, or else the first such Python on the path, and says what to set where none has. The Python packages (NumPy, spicelib, Matplotlib and pytest) come from the package index into `.venv`.

The first command draws the core, runs the PA at typical with the core extracted, prints its figures, and writes the drain and gate plot to `doc/drain_gate_tt.png`. It fails when signoff's run fails, before the plot. The second draws the core, runs the tests of the measurement code and of the class-E model, and then the sign-off of the drawn core and of the whole IP.

```
make pa
make test
```

`signoff run signoff/scpa.toml` judges every row of the specification at every corner, and `signoff run signoff/scpa_core.toml` the drawn core. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

CI (`.ci/run`) runs both commands in this order on a fresh clone and prints `signoff/pending`.

The records of sections 4 and 6 are make targets outside CI, because each takes from 10 to 52 minutes (in their last runs, beside one another and beside other simulations: input sweep 19 minutes and supply sweep 30 minutes on two threads each, crossings 52 minutes on three, ground lead 10 minutes and band 11 minutes). Each runs a command bench of `records/scpa_records.toml`, a configuration that adds these benches to `signoff/scpa.toml`, and writes its table and plot under `doc/`.

```
make pin-sweep
make supply-sweep
make band
make ground-lead
```

## 13. Verification

The benches are plain ngspice decks under `benches/`. They feed the carrier through 50 Ω and load each block with its next stage.

| Bench | Run | Figures |
|---|---|---|
| `pa` | whole IP on the package and ground lead, wired as `scpa_top` with a 0 V source at each of the core's `drain`, `vdd` and `vss` ports, pd from a 100 ps edge through 200 Ω, released at 1 ns, steady state, pd asserted at 60 ns | `pout_dbm`, `de_pct`, `pae_pct`, `ptotal_mw`, `vdd_mw`, `vddpa_mw`, `vds_peak_ratio`, `vds_peak_v`, `vds_min_v`, `h2_dbc`, `h3_dbc`, `von_ratio`, `slope_ratio`, `turn_on_peak_ratio`, `gate_rise_ps`, `duty_pct`, `gate_stress_v`, `vdd_ripple_mv`, `vdd_peak_v`, `vss_bounce_mv`, `drain_avg_ma`, `drain_rms_ma`, `vdd_avg_ma`, `vdd_rms_ma`, `vss_avg_ma`, `vss_rms_ma`, `loss_*_pct` |
| `pa_gated` | whole IP on the package and ground lead, pd from a logic driver on the rail through 500 Ω with 200 ps edges, enabled at 2 ns with no carrier for 13 ns, a 30 ns burst, then no carrier for 55 ns, power measured before the burst and from 35 ns after it | `idle_mw`, `vds_peak_ratio` |
| `pa_powerup` | whole IP on the package and ground lead, both supplies ramped from 0 V in 20 ns (one copy) and in 100 µs (another), pd high through 500 Ω from the same rail, no carrier, 200 µs from an all-zero start | `gate_peak_ratio`, `gate_fast_v`, `gate_slow_v`, `supply_peak_ma` |
| `pa_off` | whole IP on the package and ground lead in power-down with 0 dBm and +3 dBm carriers, current over 30 to 40 ns | `current_ua`, `current_3dbm_ua` |
| `load_z` | AC of the load network with the core's capacitors, the supplies on the package, `vss` on the ground lead and pd low through 200 Ω as in `pa`, from the drain, beside a second core alone and a second load with the branch open | `z_f0_re`, `z_f0_im`, `z_2f0_ohm`, `z_3f0_ohm`, `csh_ff`, `l1_nh`, `branch_*_re`, `branch_*_im`, `open_2f0_pct` |
| `buffer_loop` | whole IP on the package and ground lead, loop broken at the feedback resistor | `pm_deg` |
| `buffer_start` | buffer, driver, core and load on the package, pd released with a 100 ps edge | `settle_ns`, `power_mw` |
| `buffer_levels` | two copies of the chain with core and load, each on its own package: idle margin to the input at which the switch gate rises through VDD/2, and power-down current, operating points only | `margin_mv`, `pd_na` |
| `buffer_drive` | three copies of the chain: −10 dBm squaring, gate voltages at +3 dBm enabled and powered down | `swing_pct`, `gate_v`, `gate_pd_v` |
| `model` | command bench (`scpa/model_bench.py`): sweeps of the drawn switch, passives, drain impedance, the whole-IP `pa` transient and the class-E model driven by its gate | `pout_error_db`, `model_*`, `pa_*` (among them `*_turn_on_loss_mw`, `*_conduction_loss_mw`, `*_turn_off_loss_mw`), `ron_ohm`, `drain_cap_ff`, `gate_charge_pc`, `gate_drive_mw`, `z*_error_pct` |

The `pa` figures are computed by `scpa/measure.py` from the raw file. It uses three windows of ten cycles before pd rises and refuses a run whose output moves by more than 0.01 dB between the last two. The switching figures are taken where the gate rises through 10% of VDD, the largest drain during each rise from 10% to 90% of VDD is the worst over the window's rises, and the drain's peak and minimum are taken from release to the end of the run. Device voltages (the drain, the gate, `vdd` and the last stage's stress) are read against the IP's own `vss` behind its ground lead, while the output and input power are read across the load and the source, which return to the board. The port currents are the mean and RMS over the last window, each signed so that its mean is positive, and a reversed meter is refused. Its tests under `tests/` run on synthetic raw files written by `tests/cases/synthetic.py`, among them a known offset and ripple on `vss`, a known bump on the drain during the gate's rise, two unequal bumps in both orders, and bumps just outside the rise.

`load_z` takes the series branch out of the drain reading as Z_branch = 1/(1/Z_drain − Y_sh − Y_feed), where Y_sh is the drain admittance of a second core with its network nodes grounded and Y_feed that of a second load whose series branch is left open. The project row `drain_open_2f0` holds the drain at 2f0 within 20% of the shunt capacitance in parallel with L1 alone, at tt.

The tests under `tests/` cover the measurement code, the model (section 7) and the writers of the records, each on inputs that the tests write themselves under `tests/cases/`.

## 14. Notes

One `pa` run (62 ns, 1 ps step, at most 2 ps) takes about 100 s of CPU time in ngspice on one thread with the core extracted (the `model` bench's `pa_cpu_s`, 102 s to 112 s at the five corners in the run of section 2, beside six other simulations), because the extraction holds one transistor for each finger of the switch, the last stage and its header, and about 5 s with the schematic core. One model run takes 8.0 s to 11.4 s of CPU time in Python (`model_cpu_s` in the same run). Of the whole `model` bench, the `pa` transient and the drain-charge sweep take most. One `pa_powerup` run takes about a minute with the core extracted.

The crossings of process, supply, temperature and passives outside the five corners are run by `make crossings` (`scpa/crossings.py`, configuration `crossings/scpa_crossings.toml`), which writes `doc/crossings.md` with signoff's verdict on every row that holds at every corner, and runs `pa_gated` and `pa_powerup` there too. The last run, on the design as committed with the ground lead (42 minutes with five simulations at once, beside the input sweep and the ground-lead record), met every row at every crossing but 14: at the six 1.98 V crossings the rail peak (up to 2.011 V) and the last-stage stress (up to 2.146 V), as at ff_cold; the driver's idle margin at ff_hot, 28 mV against 30 mV (failure note on the buffer idle level); and the drain at switch-on at sf_hot, 0.576·VDD against 0.5 (0.595·VDD before the damping of the banks). The switch stops after a burst at every crossing, with at most 9.26 mW of idle power (ff_hot), where the design before the damping kept switching at sf_cold_1v98 and sf_hot_1v98 and, with `pd` from a real driver, at ff_hot (section 9). The current at every core port holds its row at every crossing, and the switch gate during a supply ramp with `pd` high stays at 0.078·VDD or less.

`.ci/run` in a fresh clone of the design as committed (6378a1e, with only this paragraph changed since), with an empty HOME and `CI=true`, took 20 min 0 s of wall time on 8 cores and exited 0. It ran `make pa` first, which drew the core, ran the PA at tt and wrote its plot, and then the test command. Its sign-off gave SIGNOFF PASS for the drawn core (`signoff/scpa_core.toml`: DRC, LVS, extraction, the `pout` row at the five corners and the layout fault) and SIGNOFF OPEN for the whole IP, with 35 of 37 spec items met and all 5 faults caught. The two open rows (`rail_peak` and `last_stage_overstress` at ff_cold) are in `signoff/pending`. The 177 tests passed. The figures of sections 2, 5, 7 and 9 are those of a `signoff run signoff/scpa.toml` on the same design just before, and this run reproduced every one of them.

The design failures met so far, with their causes and fixes, are kept in `doc/failures/`. The reviews of the plan, of the first circuit and of the first two revisions are in `doc/design_review.rst`.
