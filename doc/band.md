Written by `make band`, which runs `signoff sim records/scpa_records.toml band --corner tt,ss_hot` and then `python3 -m scpa.records_doc band --corners tt,ss_hot`. Model figures come from the class-E model (scpa/model.py), and transistor figures from the whole PA in ngspice with `scpa_core` extracted and `scpa_buffer`, `scpa_driver` and `scpa_load` as schematics. Corners: tt (tt process, vdd 1.8 V, 27 °C), ss_hot (ss process, vdd 1.62 V, 85 °C, high resistors and capacitors).

# Bluetooth LE band

The load network is tuned at 2.4 GHz, and a Bluetooth LE transmitter uses carriers from 2.402 GHz to 2.480 GHz. This record gives the output power, drain efficiency and second harmonic over that band with `vddpa` and `vdd` at the corner's value, 0 dBm available from 50 Ω and a 50 Ω load.

## 1. Method

The pa bench is run at 2.402, 2.440 and 2.480 GHz with its carrier moved. The model is run every 8 MHz from 2.402 GHz and at each of those carriers. Because the model needs a switch gate waveform at its own carrier, each model point takes the gate of the transistor run nearest in frequency (the lower one on a tie), stretched onto its own period. The column 'Gate from' names that run. The switch is characterised once for each corner, and the load network's drain impedance must match the simulator's at the first three harmonics of each carrier to within 2% (the largest error was 0.43%).

## 2. Results

### 2.1 tt

Table 1 gives the model at every frequency and the transistors at the band's edges and centre at tt.

| Carrier (GHz) | Gate from (GHz) | Model Pout (dBm) | Model DE (%) | Model H2 (dBc) | Transistor Pout (dBm) | Transistor DE (%) | Transistor H2 (dBc) |
|---|---|---|---|---|---|---|---|
| 2.402 | 2.402 | 10.45 | 46.4 | −48.6 | 10.44 | 46.4 | −48.2 |
| 2.410 | 2.402 | 10.43 | 46.7 | −48.8 |  |  |  |
| 2.418 | 2.402 | 10.40 | 47.0 | −49.1 |  |  |  |
| 2.426 | 2.440 | 10.36 | 47.3 | −49.4 |  |  |  |
| 2.434 | 2.440 | 10.34 | 47.6 | −49.9 |  |  |  |
| 2.440 | 2.440 | 10.32 | 47.8 | −50.2 | 10.31 | 47.9 | −49.9 |
| 2.442 | 2.440 | 10.31 | 47.9 | −50.3 |  |  |  |
| 2.450 | 2.440 | 10.28 | 48.2 | −50.8 |  |  |  |
| 2.458 | 2.440 | 10.26 | 48.5 | −51.4 |  |  |  |
| 2.466 | 2.480 | 10.22 | 48.8 | −51.9 |  |  |  |
| 2.474 | 2.480 | 10.19 | 49.1 | −52.5 |  |  |  |
| 2.480 | 2.480 | 10.17 | 49.3 | −52.9 | 10.16 | 49.4 | −52.3 |

### 2.2 ss_hot

Table 2 gives the model at every frequency and the transistors at the band's edges and centre at ss_hot.

| Carrier (GHz) | Gate from (GHz) | Model Pout (dBm) | Model DE (%) | Model H2 (dBc) | Transistor Pout (dBm) | Transistor DE (%) | Transistor H2 (dBc) |
|---|---|---|---|---|---|---|---|
| 2.402 | 2.402 | 7.00 | 36.7 | −46.1 | 7.00 | 36.8 | −45.8 |
| 2.410 | 2.402 | 7.00 | 37.0 | −45.5 |  |  |  |
| 2.418 | 2.402 | 7.01 | 37.3 | −45.0 |  |  |  |
| 2.426 | 2.440 | 6.95 | 37.5 | −44.3 |  |  |  |
| 2.434 | 2.440 | 6.96 | 37.8 | −43.7 |  |  |  |
| 2.440 | 2.440 | 6.96 | 38.1 | −43.4 | 6.96 | 38.2 | −43.1 |
| 2.442 | 2.440 | 6.96 | 38.1 | −43.2 |  |  |  |
| 2.450 | 2.440 | 6.96 | 38.5 | −42.7 |  |  |  |
| 2.458 | 2.440 | 6.97 | 38.8 | −42.3 |  |  |  |
| 2.466 | 2.480 | 6.90 | 39.0 | −41.6 |  |  |  |
| 2.474 | 2.480 | 6.90 | 39.3 | −41.2 |  |  |  |
| 2.480 | 2.480 | 6.90 | 39.5 | −40.9 | 6.91 | 39.6 | −40.5 |

## 3. Model against transistors

Table 3 gives the model minus the transistors at each transistor point, where the model uses the gate of that same run.

| Corner | Carrier (GHz) | ΔPout (dB) | ΔDE (%) | ΔH2 (dB) |
|---|---|---|---|---|
| tt | 2.402 | 0.00 | 0.0 | −0.3 |
| tt | 2.440 | 0.00 | 0.0 | −0.3 |
| tt | 2.480 | 0.00 | 0.0 | −0.6 |
| ss_hot | 2.402 | 0.00 | −0.1 | −0.3 |
| ss_hot | 2.440 | 0.00 | −0.1 | −0.3 |
| ss_hot | 2.480 | −0.01 | −0.1 | −0.3 |

The model's output power is within 0.5 dB of the transistors' at all 6 points compared.

Where the model's gate changes from one transistor run to the next, its output power jumps by up to 0.07 dB beyond the trend on either side (ss_hot, 2.458 GHz to 2.466 GHz). That jump is the order of the error in borrowing the gate of a run up to 18 MHz away.

## 4. Failed points

No point failed.

## 5. Figure

Figure 1 plots the model as lines and the transistors as circles for each corner.

![Figure 1. Pout, drain efficiency and H2 over the Bluetooth LE band](band.png)

## 6. Run cost

Each of the 24 model runs took 7.0 s to 11.9 s of CPU (mean 8.8 s), after the switch is characterised once for each corner. Each pa transient took 107 s to 119 s of CPU (mean 114 s).
