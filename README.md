# SelfCoupled PA

SelfCoupled PA is a 2.4 GHz class-E power amplifier, delivered as hard IP in SKY130, for the Bluetooth LE radio of a wearable health monitor. It delivers 10 dBm into 50 Ω from one 1.8 V rail. A self-biased inverter squares the carrier, a driver whose delay sets the switch duty drives a thick-oxide switch with a full 1.8 V gate swing, and the switch drives a class-E load network.

The DC-feed inductor L1 is finite and is inter-wound with the output series inductor L2 as one coupled pair (k = 0.8), with the dots placed so that the fluxes add for current from `vddpa` through the drain to the output. The drain sees L1 alone as its feed inductance, and the pair acts as an autotransformer with turns ratio n = 1 + M/L1 followed by a small leakage inductance. The feed inductance shrinks from an RF choke to 3.6 nH, and the load resistance at the drain is raised by n² toward the output network.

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
| `scpa_driver` | inverter d1, a two-inverter delay, the NAND d2 that sets the switch duty, and a two-inverter taper to the last stage | `in out vdd vss` |
| `scpa_core` | last driver stage, switch `nfet_g5v0d10v5` (780 µm, L 0.5 µm), gate clamp, shunt fill, series Cs, trap Ct and match Cm, decoupling of `vdd` and `vddpa`; drawn (section 5) | `drv gate pd drain ser mid trap vdd vddpa vss` |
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

The figures below come from the whole IP with the drawn core extracted (capacitance only) and the buffer, driver and load network on the schematic, at the five corners of the specification. They come from one `signoff run signoff/scpa.toml` of the design as committed, whose per-corner values (`build/signoff/scpa/spec/values.csv`) give every row-held figure; the other `pa` figures (PAE, supply power, peak drain in volts, H3, slope, gate rise and the loss split) come from `signoff sim signoff/scpa.toml pa --corner CORNER` of the same design, which gave the same output power to the last digit. signoff labels these figures 'schematic' in its table because the leaf cells are read as schematics, but the core's netlist in every run is its extraction. The model does not exist yet, so no figure comes from it.

| Figure (bench) | Specification | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|---|
| Output power, dBm (`pa`) | ≥ 9 at tt, ≥ 6 | 10.31 | 6.17 | 7.74 | 12.85 | 8.77 |
| Drain efficiency, % (`pa`) | ≥ 30 | 44.3 | 28.1 | 35.7 | 59.6 | 41.1 |
| Power-added efficiency, % (`pa`) | stretch ≥ 36 at tt | 21.0 | 11.6 | 16.2 | 29.4 | 18.8 |
| Total supply power, mW (`pa`) | ≤ 60 at tt | 50.7 | 35.2 | 36.3 | 65.2 | 39.7 |
| Peak drain voltage over VDD (`pa`) | ≤ 4.0 | 2.74 | 2.33 | 2.58 | 3.05 | 2.80 |
| Peak drain voltage, V (`pa`) | rating 10.5 | 4.92 | 3.78 | 4.18 | 6.04 | 4.53 |
| Second harmonic, dBc (`pa`) | ≤ −25, stretch ≤ −35 | −32.9 | −34.9 | −36.9 | −26.7 | −36.8 |
| Third harmonic, dBc (`pa`) |  | −32.5 | −24.6 | −23.0 | −37.5 | −25.8 |
| Drain at switch-on over VDD (`pa`) | ≤ 0.10 at tt, ≤ 0.5 | 0.079 | 0.311 | 0.189 | 0.060 | 0.207 |
| Drain slope at switch-on over ω·VDD (`pa`) | ≤ 0.5 at tt | 0.10 | 0.14 | 0.20 | 0.54 | 0.31 |
| Switch gate rise, 10 to 90%, ps (`pa`) |  | 66 | 80 | 79 | 54 | 85 |
| Last stage stress, V (`pa`) | project ≤ 1.98 | 1.960 | 1.773 | 1.829 | 2.110 | 1.865 |
| vdd ripple, mV (`pa`) | project ≤ 30 | 18.1 | 15.1 | 14.6 | 19.6 | 15.5 |
| vdd peak, V (`pa`) | project ≤ 1.98 | 1.837 | 1.653 | 1.650 | 2.020 | 1.654 |
| Supply power enabled, no carrier, mW (`pa_gated`) | project ≤ 10 | 3.36 | 1.56 | 0.85 | 7.26 | 1.11 |
| Peak drain over VDD, carrier gated (`pa_gated`) | project ≤ 4.0 | 2.94 | 2.36 | 2.61 | 3.43 | 3.06 |
| Buffer bias settling, ns (`buffer_start`) | ≤ 20 | 7.5 | 10.4 | 10.5 | 5.2 | 9.5 |
| Buffer loop phase margin, degrees (`buffer_loop`) | ≥ 60 | 90.5 | 88.5 | 93.4 | 91.4 | 89.6 |
| Idle margin over d1's trip point, mV (`buffer_levels`) | project ≥ 30 | 96 | 99 | 128 | 110 | 88 |
| Driver swing at −10 dBm, % of VDD (`buffer_drive`) | project ≥ 90 | 102.4 | 98.9 | 97.1 | 103.6 | 101.4 |
| Largest gate voltage at +3 dBm, enabled, V (`buffer_drive`) | project ≤ 1.98 | 1.804 | 1.670 | 1.686 | 1.947 | 1.662 |
| Largest gate voltage at +3 dBm, powered down, V (`buffer_drive`) | project ≤ 1.98 | 1.8002 | 1.6464 | 1.6203 | 1.9801 | 1.6203 |

At tt the power-down supply current is 0.098 µA with a 0 dBm carrier and 0.102 µA at +3 dBm (`pa_off` in the same `signoff run`), against the project's 1 µA. With the core extracted the load network presents 56.0 + j76.8 Ω to the drain at 2.4 GHz, 58 Ω at 4.8 GHz and 4.6 Ω at 7.2 GHz (`signoff sim signoff/scpa.toml load_z --corner tt`).

At the load the second harmonic is −26.7 dBc to −36.9 dBc and the third −23.0 dBc to −37.5 dBc over the five corners (`pa`, extracted core). In absolute terms the worst are −13.8 dBm at 4.8 GHz (ff_cold) and −15.3 dBm at 7.2 GHz (ss_cold). Only the trap and the L-section filter them, so a Bluetooth LE transmitter must add at least 16 dB of rejection at 4.8 GHz and 15 dB at 7.2 GHz between `rfout` and the antenna to keep its spurious emissions below −30 dBm, and more where the regulations of its market ask for less.

### 3.1 Loss split

The `pa` bench splits the `vddpa` power over the measured window, as shown below (extracted core). The winding losses come from each winding resistor's voltage and current, and the switch is booked with what the load and the windings leave.

| Share of the vddpa power, % | tt | ss_hot | ss_cold | ff_cold | sf_cold |
|---|---|---|---|---|---|
| Load (drain efficiency) | 44.3 | 28.1 | 35.7 | 59.6 | 41.1 |
| Switch | 26.2 | 39.5 | 37.5 | 18.0 | 28.3 |
| Feed winding L1 | 19.2 | 22.0 | 17.5 | 13.9 | 20.0 |
| Series winding L2 | 0.1 | 0.2 | 0.1 | 0.1 | 0.2 |
| Trap inductor | 2.7 | 3.5 | 3.1 | 1.8 | 3.6 |
| Match inductor | 7.5 | 6.7 | 6.0 | 6.6 | 6.9 |

### 3.2 Figures not met

The items below are not met with the core extracted and stand in `signoff/pending` with these figures.

- At ss_hot the drain efficiency is 28.1% against 30%. The switch takes 39.5% and L1's winding 22% of the `vddpa` power there. Every change of the network or of the driver's delay that raises it moves the drain at switch-on at tt above 0.1 of VDD, at about one point of efficiency for 0.05 of VDD (failure note on the extracted output power, with three recorded searches).
- At ff_cold the supply equals the 1.98 V ceiling. The core's `vdd` rings to 2.020 V, the last stage sees 2.110 V, and in power-down the +3 dBm carrier residue lifts the largest buffer gate voltage to 1.9801 V.
- PAE is 21.0% at tt against the 36% stretch goal, and the second harmonic misses the −35 dBc stretch goal at tt and ff_cold.

The drain waveform at tt in steady state is shown below, as plotted by `scpa/plot.py` (`make plot`) from the `pa` run of `make pa` at tt, with the core extracted.

![Drain and gate at tt](doc/drain_gate_tt.png)

## 4. Design values

The switch stage was tuned on transients of the whole IP with the core extracted, because the series branch has a loaded Q below 0.5 and the class-E design equations only give a starting point. `make tune` runs the coordinate search (`scpa/tune.py`) and writes its result to `doc/tune.md`, which is not kept; `python3 -m scpa.tune --grid KNOB=V1,V2,... --corners tt,ss_hot` runs the grids that set the present values of Lm, Cs and the driver's delay. The searches and grids are recorded, with their figures, in the failure note on the extracted output power, and the values below are in the cells.

| Element | Value | Note |
|---|---|---|
| Switch | 780 µm, 78 fingers, L 0.5 µm | about 5.4 Ω on |
| Last driver stage | low-threshold nfet 156 µm, pfet 360 µm | balanced, gate rise 66 ps at tt |
| Driver | d1 (14 µm, 48 µm), two-inverter delay, NAND d2, taper e1 and e2 | on-time is d1's high time less one delay |
| L1 | 3.61 nH, Q 13 | class-E feed inductance |
| L2 | 0.176 nH, Q 10, k = 0.8 | n = 1.18 |
| Winding resistance | `sky130_fd_pr__res_generic_m5`, 10 µm wide | Q 13 and 10 at 27 °C, 1.4 times typical at ss_hot |
| Inter-winding capacitance | 2 × 20 fF | estimated |
| Cs | 0.31 pF MIM | |
| Lt, Ct | 3.58 nH (Q 13), 0.27 pF MIM | series trap near 5.1 GHz |
| Lm, Cm | 7.25 nH (Q 13), 3 fF MIM | L-section to 50 Ω with the trap's capacitance at f0 |
| vdd decoupling | 16 pF nfet L 2 µm, 100 pF nfet L 16 µm | in the core |
| vddpa decoupling | 60 pF MIM | in the core |

### 4.1 Operating conditions

The IP runs from 1.62 V to 1.98 V on both supplies and from −20 °C to 85 °C, with a carrier from −10 dBm to +3 dBm available from a 50 Ω source. It was verified with each supply fed through 1 nH and 0.2 Ω of bond wire (`benches/package.spice`). The core carries the decoupling listed above, and the chip must add nothing at the IP, but the package leads must not exceed that inductance, and `vss` must be a low-impedance ground such as an exposed pad.

## 5. Drawn core

The core is drawn by one Magic script, `layout/scpa_core.tcl`, which places the kit's generated devices and draws its own straps. `make layout` runs it headless and writes `build/gds/scpa_core.gds`, which is not kept in the repository. Every device size is set in the table at the top of the script, so a change of sizes in `cells/scpa_core.spice` is a change of numbers there.

The switch is one generated device of 78 fingers in one guard ring. Its gate is strapped at both ends of the fingers, and the two gate bars are joined by metal3 links at both sides of the ring. The last stage sits over the switch, nfet to the west and pfet to the east, and each of its output stripes drops straight onto the upper gate bar. The clamp sits under the switch on the lower bar. The drain strap crosses the middle of the fingers and leaves to the east, where the drain pad and the shunt fill are, and the source strap runs along the top of the fingers to the vss rail on the west. Both straps are 1.5 µm wide, because a strap over the fingers couples the drain to every source stripe under it. The short-channel vdd bank stands beside the last stage and the long-channel bank above everything, each row of fingers in its own ring, under a vss plane in metal3 and a vdd plane in metal4. The 33 units of the vddpa bank are tiled below on one metal3 sheet, which is the bottom plate of every capacitor on vss.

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

`signoff/scpa_core.toml` lists the core alone. It holds zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and the output power at every corner with the core extracted (capacitance only) inside the whole IP. `signoff/scpa.toml` simulates the same extraction in every bench. The extraction gives the figures below, against 8 fF on the drain and 15 fF on the gate in the schematic before the core was drawn. The figures are from the extraction of the present drawing in `signoff run signoff/scpa_core.toml`.

| Figure | Value |
|---|---|
| Area (`scpa_core.area_um2`) | 68 396 µm², set by the vddpa bank |
| Wiring capacitance, all nets | 5885 fF |
| of which `vdd` to `vss` and `vddpa` to `vss`, over the decoupling banks | 2559 fF and 2912 fF |
| Drain to `vss`, drain to gate | 96 fF, 42 fF |
| Gate to `vss`, `vdd` and `drv` | 109 fF, 68 fF, 14 fF |
| `ser` to `mid`, `mid` to `vss`, `trap` to `vss` | 14 fF, 5 fF, 13 fF |

Most of the gate and drain capacitance lies between the interleaved stripes of the fingers at the generator's minimum pitch. The MIM figures include the metal4 over each plate, which the extraction counts beside the capacitor itself. Every figure of section 3 is simulated on this extraction.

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

One `pa` run (62 ns, 1 ps step, at most 2 ps) takes about 5 s of CPU time in ngspice on one thread with the schematic core, and about 55 s with the core extracted, because the extraction holds one transistor for each of its fingers. The decoupling banks were drawn with 25 µm fingers to keep that number down.

The crossings of process, supply, temperature and passives outside the five corners are run by `make crossings` (`scpa/crossings.py`, configuration `crossings/scpa_crossings.toml`), which writes `doc/crossings.md` with signoff's verdict on every row that holds at every corner. The last run (9 minutes on 8 threads) met every row at every crossing but 19: the drain efficiency at fs_hot (28.6%), and at the six 1.98 V crossings the rail peak, the last-stage stress and the power-down gate voltage, as at ff_cold.

`.ci/run` in a fresh clone, with an empty HOME, took 5 min 43 s of wall time and 26 min of CPU time on 8 cores. Its last sign-off gave SIGNOFF PASS for the drawn core (`signoff/scpa_core.toml`) and SIGNOFF OPEN for the whole IP, every open row being in `signoff/pending`.

The design failures met so far, with their causes and fixes, are kept in `doc/failures/`. The review of the plan and of the first circuit is in `doc/design_review.rst`.
