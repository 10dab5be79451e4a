# SelfCoupled PA

SelfCoupled PA is a 2.4 GHz class-E power amplifier, delivered as hard IP in SKY130, for the Bluetooth LE radio of a wearable health monitor. It delivers 10 dBm into 50 Ω from one 1.8 V rail. A self-biased inverter squares the carrier, a driver whose delay sets the switch duty drives a thick-oxide switch with a full 1.8 V gate swing, and the switch drives a class-E load network.

The DC-feed inductor L1 is finite and is inter-wound with the output series inductor L2 as one coupled pair (k = 0.8), with the dots placed so that the fluxes add for current from `vddpa` through the drain to the output. The drain sees L1 alone as its feed inductance, and the pair acts as an autotransformer with turns ratio n = 1 + M/L1 followed by a small leakage inductance. The feed inductance shrinks from an RF choke to 4.7 nH, and the load resistance at the drain is raised by n² toward the output network.

## 1. Block diagram

The signal path and the supply pins are shown below.

```
          vdd                    vdd            vddpa
           |                      |               |
 rfin --||-+-[buffer]--[driver]---+--[core]-------+--[load]--- rfout (50 Ω)
             ^  pd      d1, d2     last stage,     L1/L2 pair k = 0.8,
             |                     switch, clamp,  trap Lt, match Lm
 pd ---------+---------------------MIM caps
```

Every block is one SPICE subcircuit under `cells/` with kit devices only. The inductors are lumped models (L, K, series R, C) outside the core, because the kit has none of these values.

| Cell | Contents | Ports |
|---|---|---|
| `scpa_buffer` | MIM coupling capacitor, low-threshold resistive-feedback inverter with offset resistor, RC filters in its supply and ground, header and footer cut by pd, feedback switch, power-down hold at VDD/4, output park, pd inverter | `in out pd vdd vss` |
| `scpa_driver` | inverter d1, a two-inverter delay and the NAND d2 that sets the switch duty | `in out vdd vss` |
| `scpa_core` | last driver stage, switch `nfet_g5v0d10v5` (600 µm, L 0.5 µm), gate clamp, shunt fill, series Cs, trap Ct and match Cm, decoupling of `vdd` and `vddpa`; drawn (section 5) | `drv gate pd drain ser mid trap vdd vddpa vss` |
| `scpa_load` | coupled pair L1 (Q 13) and L2 (Q 10), inter-winding capacitance, trap inductor Lt and match inductor Lm (Q 13) | `vddpa drain ser mid trap rfout` |
| `scpa_top` | wiring of the four blocks | `rfin rfout pd vdd vddpa vss` |

## 2. Pins

The IP has the pins below. Both supplies sit on the same rail, and `vddpa` is brought out separately so that drain efficiency can be measured.

| Pin | Direction | Function |
|---|---|---|
| `rfin` | input | 2.4 GHz carrier from a 50 Ω source, AC-coupled inside, −10 dBm to +3 dBm |
| `rfout` | output | output into a 50 Ω load |
| `pd` | input | power-down, active high, static |
| `vdd` | supply | buffer and driver, 1.62 V to 1.98 V |
| `vddpa` | supply | switch stage through L1, same rail as `vdd` |
| `vss` | ground | |

## 3. Results

The figures below come from the whole IP with the drawn core extracted (capacitance only) and the buffer, driver and load network on the schematic, at the five corners of the specification. Each comes from one run of `signoff sim signoff/scpa.toml BENCH --corner CORNER --samples 0`, where BENCH is named in the first column. The model does not exist yet, so no figure comes from it.

| Figure (bench) | Specification | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|---|
| Output power, dBm (`pa`) | ≥ 9 at tt, ≥ 6 | 9.47 | 5.22 | 6.36 | 12.66 | 7.75 |
| Drain efficiency, % (`pa`) | ≥ 30 | 41.9 | 29.3 | 35.0 | 58.3 | 38.3 |
| Power-added efficiency, % (`pa`) | stretch ≥ 36 at tt | 20.5 | 11.6 | 14.8 | 31.5 | 17.7 |
| Total supply power, mW (`pa`) | ≤ 60 at tt | 42.9 | 28.1 | 28.8 | 58.3 | 33.4 |
| Peak drain voltage over VDD (`pa`) | ≤ 4.0 | 2.62 | 2.17 | 2.38 | 2.82 | 2.56 |
| Peak drain voltage, V (`pa`) | rating 10.5 | 4.72 | 3.51 | 3.86 | 5.58 | 4.15 |
| Second harmonic, dBc (`pa`) | ≤ −25, stretch ≤ −35 | −33.9 | −35.6 | −37.3 | −26.7 | −39.0 |
| Third harmonic, dBc (`pa`) |  | −20.3 | −21.0 | −16.9 | −24.5 | −16.6 |
| Drain at switch-on over VDD (`pa`) | ≤ 0.10 at tt, ≤ 0.5 | 0.054 | 0.400 | 0.214 | 0.060 | 0.094 |
| Drain slope at switch-on over ω·VDD (`pa`) | ≤ 0.5 at tt | 0.23 | 0.18 | 0.07 | 0.25 | 1.26 |
| Switch gate rise, 10 to 90%, ps (`pa`) |  | 66 | 87 | 87 | 54 | 84 |
| Last stage stress, V (`pa`) | project ≤ 1.98 | 1.983 | 1.798 | 1.905 | 2.118 | 1.899 |
| vdd ripple, mV (`pa`) | project ≤ 30 | 12.5 | 10.5 | 10.3 | 15.2 | 10.8 |
| vdd peak, V (`pa`) | project ≤ 1.98 | 1.829 | 1.645 | 1.645 | 2.011 | 1.649 |
| Supply power enabled, no carrier, mW (`pa_gated`) | project ≤ 10 | 3.74 | 1.74 | 0.86 | 8.04 | 1.27 |
| Peak drain over VDD, carrier gated (`pa_gated`) | project ≤ 4.0 | 2.48 | 2.24 | 2.44 | 2.85 | 2.65 |
| Buffer bias settling, ns (`buffer_start`) | ≤ 20 | 7.3 | 10.2 | 10.2 | 5.1 | 9.3 |
| Buffer loop phase margin, degrees (`buffer_loop`) | ≥ 60 | 88.3 | 86.2 | 93.4 | 90.0 | 87.6 |
| Idle margin over d1's trip point, mV (`buffer_levels`) | project ≥ 30 | 59 | 67 | 106 | 63 | 66 |
| Driver swing at −10 dBm, % of VDD (`buffer_drive`) | project ≥ 90 | 103.5 | 87.7 | 78.4 | 104.9 | 99.6 |
| Largest gate voltage at +3 dBm, enabled, V (`buffer_drive`) | project ≤ 1.98 | 1.793 | 1.654 | 1.674 | 1.945 | 1.649 |
| Largest gate voltage at +3 dBm, powered down, V (`buffer_drive`) | project ≤ 1.98 | 1.8002 | 1.6459 | 1.6203 | 1.9801 | 1.6203 |

At tt the power-down supply current is 0.095 µA with a 0 dBm carrier and 0.098 µA at +3 dBm (`pa_off`), against the project's 1 µA. With the core extracted the load network presents 66.8 + j83.2 Ω to the drain at 2.4 GHz, 54 Ω at 4.8 GHz and 70 Ω at 7.2 GHz (`load_z` at tt).

The third harmonic at the load is −17 dBc to −25 dBc, or about −7 dBm at tt. Only the L-section filters it, because the series branch resonates far above the carrier, so a Bluetooth LE transmitter must add about 25 dB of rejection at 7.2 GHz and 15 dB at 4.8 GHz between `rfout` and the antenna to keep its spurious emissions near −30 dBm.

### 3.1 Loss split

The `pa` bench splits the `vddpa` power over the measured window, as shown below (extracted core). The winding losses come from each winding resistor's voltage and current, and the switch is booked with what the load and the windings leave.

| Share of the vddpa power, % | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|
| Load (drain efficiency) | 41.9 | 29.3 | 35.0 | 58.3 | 38.3 |
| Switch | 31.3 | 39.7 | 39.8 | 21.2 | 33.9 |
| Feed winding L1 | 15.5 | 18.9 | 14.6 | 11.0 | 16.4 |
| Series winding L2 | 0.1 | 0.2 | 0.2 | 0.1 | 0.2 |
| Trap inductor | 2.9 | 3.8 | 3.6 | 1.9 | 3.7 |
| Match inductor | 8.2 | 8.1 | 6.8 | 7.4 | 7.5 |

### 3.2 Figures not met

The items below are not met with the core extracted and stand in `signoff/pending` with these figures.

- At ss_hot the output power is 5.22 dBm against 6 and the drain efficiency 29.3% against 30%. The switch takes 40% of the `vddpa` power there, and every retune that raised the output power at ss_hot lost zero-voltage switching at tt or ss_hot (`doc/failures/core_extracted_pout.md`).
- The driver swing at −10 dBm is 78.4% at ss_cold and 87.7% at ss_hot against 90%, because the extracted gate wiring slows the NAND pulse at the slow corners.
- At ff_cold the supply equals the 1.98 V ceiling. The core's `vdd` rings to 2.011 V, the last stage sees 2.118 V (1.983 V at tt), and in power-down the +3 dBm carrier residue lifts the largest buffer gate voltage to 1.9801 V.
- PAE is 20.5% at tt against the 36% stretch goal, and the second harmonic misses the −35 dBc stretch goal at tt and ff_cold.

The drain waveform at tt in steady state is shown below, as plotted by `scpa/plot.py` (`make plot`) from the `pa` run at tt.

![Drain and gate at tt](doc/drain_gate_tt.png)

## 4. Design values

The switch stage was tuned on transients of the whole IP with the core extracted, because the series branch has a loaded Q below 0.5 and the class-E design equations only give a starting point. `make tune` runs the search (`scpa/tune.py`) and writes its result to `doc/tune.md`. The searches and sweeps that set the present values are recorded in `doc/failures/core_extracted_pout.md`, and the values below are in the cells.

| Element | Value | Note |
|---|---|---|
| Switch | 600 µm, 60 fingers, L 0.5 µm | about 7 Ω on |
| Last driver stage | low-threshold nfet 120 µm, pfet 280 µm | balanced, gate rise 66 ps at tt |
| Driver | d1, two-inverter delay, NAND d2 | on-time is d1's high time less one delay |
| L1 | 4.69 nH, Q 13 | class-E feed inductance |
| L2 | 0.229 nH, Q 10, k = 0.8 | n = 1.18 |
| Winding resistance | `sky130_fd_pr__res_generic_m5`, 10 µm wide | Q 13 and 10 at 27 °C, 1.4 times typical at ss_hot |
| Inter-winding capacitance | 2 × 20 fF | estimated |
| Cs | 0.38 pF MIM | |
| Lt, Ct | 4.5 nH (Q 13), 0.21 pF MIM | series trap near 5.2 GHz |
| Lm, Cm | 8.33 nH (Q 13), 52 fF MIM | L-section to 50 Ω |
| vdd decoupling | 16 pF nfet L 2 µm, 100 pF nfet L 16 µm | in the core |
| vddpa decoupling | 60 pF MIM | in the core |

### 4.1 Operating conditions

The IP runs from 1.62 V to 1.98 V on both supplies and from −20 °C to 85 °C, with a carrier from −10 dBm to +3 dBm available from a 50 Ω source. It was verified with each supply fed through 1 nH and 0.2 Ω of bond wire (`benches/package.spice`). The core carries the decoupling listed above, and the chip must add nothing at the IP, but the package leads must not exceed that inductance, and `vss` must be a low-impedance ground such as an exposed pad.

## 5. Drawn core

The core is drawn by one Magic script, `layout/scpa_core.tcl`, which places the kit's generated devices and draws its own straps. `make layout` runs it headless and writes `build/gds/scpa_core.gds`, which is not kept in the repository. Every device size is set in the table at the top of the script, so a change of sizes in `cells/scpa_core.spice` is a change of numbers there.

The switch is one generated device of 60 fingers in one guard ring. Its gate is strapped at both ends of the fingers, and the two gate bars are joined by metal3 links at both sides of the ring. The last stage sits over the switch, nfet to the west and pfet to the east, and each of its output stripes drops straight onto the upper gate bar. The clamp sits under the switch on the lower bar. The drain strap crosses the middle of the fingers and leaves to the east, where the drain pad and the shunt fill are, and the source strap runs along the top of the fingers to the vss rail on the west. Both straps are 1.5 µm wide, because a strap over the fingers couples the drain to every source stripe under it. The short-channel vdd bank stands beside the last stage and the long-channel bank above everything, each row of fingers in its own ring, under a vss plane in metal3 and a vdd plane in metal4. The 33 units of the vddpa bank are tiled below on one metal3 sheet, which is the bottom plate of every capacitor on vss.

![Drawn core](doc/scpa_core_layout.png)

The picture is rendered from the GDS by `layout/scpa_core_png.py` (`make layout-png`). Every port is labelled in the top cell on the metal listed below.

| Port | Metal | Place |
|---|---|---|
| `drv` | 2 | bar over the last stage |
| `gate` | 2 | upper gate bar of the switch |
| `pd` | 2 | bar under the clamp |
| `drain` | 4 | drain pad east of the switch |
| `ser`, `mid`, `trap` | 4 | top plates of Cs, Cm and Ct |
| `vdd` | 4 | trunk east of the last stage |
| `vddpa` | 4 | bar under the vddpa bank |
| `vss` | 3 | rail west of the switch |

`signoff/scpa_core.toml` lists the core alone. It holds zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and the output power at every corner with the core extracted (capacitance only) inside the whole IP. `signoff/scpa.toml` simulates the same extraction in every bench. The extraction gives the figures below, against 8 fF on the drain and 15 fF on the gate in the schematic before.

| Figure | Value |
|---|---|
| Area (`scpa_core.area_um2`) | 63 076 µm² |
| Wiring capacitance, all nets (`scpa_core.wiring_fF`) | 5811 fF |
| of which `vdd` to `vss` and `vddpa` to `vss`, over the decoupling banks | 2535 fF and 2912 fF |
| Drain to `vss`, drain to gate | 75 fF, 32 fF |
| Gate to `vss`, `vdd` and `drv` | 113 fF, 46 fF, 13 fF |
| `ser` to `mid`, `mid` to `vss`, `trap` to `vss` | 17 fF, 9 fF, 10 fF |

Most of the gate and drain capacitance lies between the interleaved stripes of the fingers at the generator's minimum pitch. The MIM figures include the metal4 over each plate, which the extraction counts beside the capacitor itself. The wiring figures above are from the first drawing with 10 µm decoupling fingers. The decoupling banks are now drawn with 25 µm fingers, and the core's area is 68 396 µm² (`signoff run signoff/scpa_core.toml --only drc,lvs`). Every figure of section 3 is simulated on this extraction.

## 6. Set-up and use

The project needs ngspice 45, Magic, the sky130A PDK under `$PDK_ROOT`, GNU make, Python 3 with `venv`, and the sign-off command `signoff`, which is installed on the design machines. The layout picture needs the `klayout` module of `$PYTHON_EXE`. The Python packages (NumPy, spicelib, Matplotlib and pytest) come from the package index into `.venv`.

The first command runs the PA at typical, prints its figures, and writes the drain and gate plot to `doc/drain_gate_tt.png`. The second draws the core, runs the measurement tests and then the sign-off of the drawn core and of the whole IP.

```
make pa
make test
```

`signoff run signoff/scpa.toml` judges every row of the specification at every corner, and `signoff run signoff/scpa_core.toml` the drawn core. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## 7. Verification

The benches are plain ngspice decks under `benches/`. They feed the carrier through 50 Ω and load each block with its next stage.

| Bench | Run | Figures |
|---|---|---|
| `pa` | whole IP on the package, pd released at 1 ns with a 100 ps edge, steady state, pd asserted at 60 ns | `pout_dbm`, `de_pct`, `pae_pct`, `ptotal_mw`, `vds_peak_ratio`, `vds_peak_v`, `h2_dbc`, `h3_dbc`, `von_ratio`, `slope_ratio`, `gate_rise_ps`, `gate_stress_v`, `vdd_ripple_mv`, `vdd_peak_v`, `loss_*_pct` |
| `pa_gated` | whole IP enabled with no carrier for 14 ns, a 30 ns burst, then no carrier for 55 ns, power measured before the burst and from 35 ns after it | `idle_mw`, `vds_peak_ratio` |
| `pa_off` | whole IP in power-down with 0 dBm and +3 dBm carriers | `current_ua`, `current_3dbm_ua` |
| `load_z` | AC of the load network with the core's capacitors, from the drain | `z_f0_re`, `z_f0_im`, `z_2f0_ohm`, `z_3f0_ohm` |
| `buffer_loop` | whole IP on the package, loop broken at the feedback resistor | `pm_deg` |
| `buffer_start` | buffer, driver, core and load on the package, pd released with a 100 ps edge | `settle_ns`, `power_mw` |
| `buffer_levels` | two copies of the chain with core and load, each on its own package: idle margin over d1 and power-down current, operating points only | `margin_mv`, `pd_na` |
| `buffer_drive` | three copies of the chain: −10 dBm squaring, gate voltages at +3 dBm enabled and powered down | `swing_pct`, `gate_v`, `gate_pd_v` |

The `pa` figures are computed by `scpa/measure.py` from the raw file. It uses three windows of ten cycles before pd rises and refuses a run whose output moves by more than 0.01 dB between the last two. The switching figures are taken where the gate rises through 10% of VDD, and the drain peak is taken from release to the end of the run. Its tests under `tests/` run on synthetic raw files written by `tests/cases/synthetic.py`.

No row holds the `load_z` figures, so the sign-off does not run that bench. It is run by hand with `signoff sim` while the network is tuned.

Three faults are planted by the sign-off in a copy of the project. The buffer's feedback resistor tied to the pad side must fail `buffer_startup`, and the series winding connected backwards must fail `zvs_voltage`. In the layout script the switch's drain strap put on the source stripes must fail LVS.

## 8. Notes

One `pa` run (62 ns, 1 ps step, at most 2 ps) takes about 5 s of CPU time in ngspice on one thread with the schematic core, and about 50 s with the core extracted, because the extraction holds one transistor for each of its 207 fingers. The decoupling banks were drawn with 25 µm fingers to keep that number down.

The crossings of process, supply, temperature and passives outside the five corners are run by `make crossings` (`scpa/crossings.py`, configuration `crossings/scpa_crossings.toml`), which writes `doc/crossings.md` with signoff's verdict on every row that holds at every corner.

The design failures met so far, with their causes and fixes, are kept in `doc/failures/`. The review of the plan and of the first circuit is in `doc/design_review.rst`.
