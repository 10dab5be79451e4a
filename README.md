# SelfCoupled PA

SelfCoupled PA is a 2.4 GHz class-E power amplifier, delivered as hard IP in SKY130, for the Bluetooth LE radio of a wearable health monitor. It delivers 10 dBm into 50 Ω from one 1.8 V rail. A self-biased inverter squares the carrier, a tapered inverter chain drives a thick-oxide switch with a full 1.8 V gate swing, and the switch drives a class-E load network.

The DC-feed inductor L1 is finite and is inter-wound with the output series inductor L2 as one coupled pair (k = 0.8), with the dots placed so that the fluxes add for current from `vddpa` through the drain to the output. The drain sees L1 alone as its feed inductance, and the pair acts as an autotransformer with turns ratio n = 1 + M/L1 followed by a small leakage inductance. The feed inductance shrinks from an RF choke to 4.4 nH, and the load resistance at the drain is raised by n² toward the output network.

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
| `scpa_driver` | tapered inverters d1 and d2 | `in out vdd vss` |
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

The figures below come from the schematic, with estimated wire loads in the core, at the four corners of the specification. Each comes from one run of `signoff sim signoff/scpa.toml BENCH --corner CORNER`, where BENCH is named in the first column. They predate the drawn core, and the model does not exist yet. The figures with the core extracted are in section 5.

| Figure | Specification | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Output power, dBm (`pa`) | ≥ 9 at tt, ≥ 6 | 10.47 | 7.06 | 8.11 | 12.89 |
| Drain efficiency, % (`pa`) | ≥ 30 | 43.2 | 34.3 | 37.8 | 52.6 |
| Power-added efficiency, % (`pa`) | stretch ≥ 36 at tt | 24.7 | 16.7 | 19.5 | 32.0 |
| Total supply power, mW (`pa`) | ≤ 60 at tt | 44.9 | 30.1 | 32.8 | 60.5 |
| Peak drain voltage over VDD (`pa`) | ≤ 4.0 | 2.66 | 2.25 | 2.41 | 2.75 |
| Peak drain voltage, V (`pa`) | rating 10.5 | 4.79 | 3.65 | 3.90 | 5.44 |
| Second harmonic, dBc (`pa`) | ≤ −25, stretch ≤ −35 | −40.8 | −28.7 | −29.9 | −29.7 |
| Third harmonic, dBc (`pa`) | | −18.4 | −19.8 | −16.9 | −20.5 |
| Drain at switch-on over VDD (`pa`) | ≤ 0.10 at tt, ≤ 0.5 | 0.030 | 0.287 | 0.474 | 0.003 |
| Drain slope at switch-on over ω·VDD (`pa`) | ≤ 0.5 at tt | 0.21 | 0.43 | 1.98 | 0.11 |
| Supply power enabled, no carrier, mW (`pa_gated`) | project ≤ 10 | 3.30 | 1.51 | 0.83 | 7.11 |
| Peak drain over VDD, carrier gated (`pa_gated`) | project ≤ 4.0 | 2.84 | 2.37 | 2.57 | 3.08 |
| Buffer bias settling, ns (`buffer_start`) | ≤ 20 | 7.4 | 10.3 | 10.4 | 5.1 |
| Buffer loop phase margin, degrees (`buffer_loop`) | ≥ 60 | 90.7 | 88.8 | 93.4 | 91.6 |
| Driver swing at −10 dBm, % of VDD (`buffer_levels`) | project ≥ 90 | 102 | 97 | 94 | 103 |
| Idle margin over d1's trip point, mV (`buffer_levels`) | project ≥ 30 | 112 | 108 | 137 | 120 |
| Largest gate voltage at +3 dBm, enabled, V (`buffer_levels`) | project ≤ 1.98 | 1.80 | 1.67 | 1.69 | 1.946 |
| Largest gate voltage at +3 dBm, powered down, V (`buffer_levels`) | project ≤ 1.98 | 1.80 | 1.65 | 1.62 | 1.98012 |

At tt the power-down supply current is 0.088 µA with a 0 dBm carrier and 0.091 µA at +3 dBm (`pa_off`), against the project's 1 µA. With the core's capacitors the load network presents 57.7 + j66.2 Ω to the drain at 2.4 GHz, 49 Ω at 4.8 GHz and 73 Ω at 7.2 GHz (`load_z` at tt).

### 3.1 Figures not met

Every binding row of the specification is met on the schematic at every corner. The items below are not met and stand in `signoff/pending` with these figures.

- At ff_cold the supply and pd equal the 1.98 V gate ceiling, and in power-down the +3 dBm carrier residue lifts the largest gate voltage of the buffer and d1 to 1.98012 V. Enabled, it stays at 1.946 V.
- At ff_cold the switch gate, driven by the last stage's 1.8 V devices, swings from −0.08 V to 2.055 V (`pa` at ff_cold), over the same 1.98 V ceiling. No row holds this figure yet.
- PAE is 24.7% at tt against the 36% stretch goal, because the buffer and driver draw about 19 mW, most of it to switch the 1.2 pF gate.
- The second harmonic misses the −35 dBc stretch goal at the three outer corners, where the trap detunes with the MIM corners.
- With the core extracted (section 5) the network is detuned. The output power at ss_hot is 5.72 dBm against 6, the drain at switch-on is 0.148 of VDD at tt against 0.1 and its slope 1.33 against 0.5, and the soft-switching row fails at ss_hot, ss_cold and sf_cold.

The drain waveform at tt in steady state is shown below, as plotted by `scpa/plot.py` (`make plot`) from the `pa` run at tt. The drain reaches zero with zero slope as the gate rises through 10% of VDD. The drain peaks twice in each off interval, because the low-Q series branch and the trap load the drain at the harmonics.

![Drain and gate at tt](doc/drain_gate_tt.png)

## 4. Design values

The load network was tuned on the transient of the whole IP, because the series branch has a loaded Q below 0.5 and the class-E design equations only give a starting point. The values below are in the cells.

| Element | Value | Note |
|---|---|---|
| Switch | 600 µm, 60 fingers, L 0.5 µm | about 7 Ω on, 260 fF output capacitance |
| Last driver stage | nfet 276 µm, pfet 246 µm | gate falls fast and rises late, on for 42% of the cycle |
| L1 | 4.39 nH, Q 13 | class-E feed inductance |
| L2 | 0.429 nH, Q 10, k = 0.8 | n = 1.25 |
| Inter-winding capacitance | 2 × 20 fF | estimated |
| Cs | 0.38 pF MIM | |
| Lt, Ct | 5.16 nH (Q 13), 0.21 pF MIM | series trap at 4.8 GHz |
| Lm, Cm | 7.83 nH (Q 13), 52 fF MIM | L-section to 50 Ω |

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

Most of the gate and drain capacitance lies between the interleaved stripes of the fingers at the generator's minimum pitch. The MIM figures include the metal4 over each plate, which the extraction counts beside the capacitor itself. The `pa` figures with the core extracted are compared with the schematic below. The network is still tuned for the estimated wire loads, so zero-voltage switching is lost at tt and the output power at ss_hot misses its row (`doc/failures/core_extracted_pout.md`).

| Figure (`pa`) | tt, schematic | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|---|
| Output power, dBm | 10.47 | 9.95 | 5.72 | 7.64 | 12.86 | 8.47 |
| Drain efficiency, % | 42.4 | 43.9 | 31.0 | 40.0 | 55.8 | 46.8 |
| Power-added efficiency, % | 24.5 | 21.7 | 12.5 | 18.2 | 30.9 | 21.5 |
| Total supply power, mW | 45.2 | 45.1 | 29.3 | 31.5 | 62.3 | 32.4 |
| Peak drain voltage over VDD | 2.67 | 2.50 | 2.03 | 2.17 | 2.73 | 2.44 |
| Second harmonic, dBc | −40.7 | −37.4 | −26.5 | −28.3 | −37.7 | −28.8 |
| Drain at switch-on over VDD | 0.021 | 0.148 | 0.525 | 1.30 | 0.083 | 2.07 |
| Drain slope at switch-on over ω·VDD | 0.23 | 1.33 | 1.06 | 2.02 | 0.68 | 0.18 |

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
| `pa` | whole IP, pd released at 1 ns with a 100 ps edge, steady state, pd asserted at 60 ns | `pout_dbm`, `de_pct`, `pae_pct`, `ptotal_mw`, `vds_peak_ratio`, `vds_peak_v`, `h2_dbc`, `h3_dbc`, `von_ratio`, `slope_ratio` |
| `pa_gated` | whole IP enabled with no carrier for 14 ns, a 30 ns burst, then no carrier for 55 ns, power measured before the burst and from 35 ns after it | `idle_mw`, `vds_peak_ratio` |
| `pa_off` | whole IP in power-down with 0 dBm and +3 dBm carriers | `current_ua`, `current_3dbm_ua` |
| `load_z` | AC of the load network with the core's capacitors, from the drain | `z_f0_re`, `z_f0_im`, `z_2f0_ohm`, `z_3f0_ohm` |
| `buffer_loop` | whole IP on the package, loop broken at the feedback resistor | `pm_deg` |
| `buffer_start` | buffer, driver, core and load on the package, pd released with a 100 ps edge | `settle_ns`, `power_mw` |
| `buffer_levels` | five copies of the chain with core and load, each on its own package: idle margin over d1, −10 dBm squaring, gate voltages at +3 dBm | `margin_mv`, `swing_pct`, `gate_v`, `gate_pd_v` |

The `pa` figures are computed by `scpa/measure.py` from the raw file. It uses three windows of ten cycles before pd rises and refuses a run whose output moves by more than 0.01 dB between the last two. The switching figures are taken where the gate rises through 10% of VDD, and the drain peak is taken from release to the end of the run. Its tests under `tests/` run on synthetic raw files written by `tests/cases/synthetic.py`.

No row holds the `load_z` figures, so the sign-off does not run that bench. It is run by hand with `signoff sim` while the network is tuned.

Three faults are planted by the sign-off in a copy of the project. The buffer's feedback resistor tied to the pad side must fail `buffer_startup`, and the series winding connected backwards must fail `zvs_voltage`. In the layout script the switch's drain strap put on the source stripes must fail LVS.

## 8. Notes

One `pa` run (62 ns, 1 ps step, at most 2 ps) takes 3.7 s of CPU time in ngspice on one thread on the schematic, and about 5 s with its measurement. With the core extracted it takes about 100 s, because the extraction holds one device for each of the 438 fingers. The 290 fingers of the two vdd banks take two thirds of that time.

The ss_cold corner has the least margin on the soft-switching row on the schematic (0.474 against 0.5) and misses the zero-slope figure, which the specification holds at typical only. The drawn core adds capacitance at the drain and on the switch gate, and the smallest MIM fill (about 3 fF) is the only trim left at the drain, so the network must be retuned on the extracted netlist.

The design failures met so far, with their causes and fixes, are kept in `doc/failures/`. The review of the plan is in `doc/design_review.rst`.
