Written by `make band`, which runs `signoff sim records/scpa_records.toml band --corner tt,ss_hot` and then `python3 -m scpa.records_doc band --corners tt,ss_hot`. Model figures come from the class-E model (scpa/model.py), and transistor figures from the whole PA in ngspice with `scpa_core` extracted and `scpa_buffer`, `scpa_driver` and `scpa_load` as schematics. Corners: tt (tt process, vdd 1.8 V, 27 °C), ss_hot (ss process, vdd 1.62 V, 85 °C, high resistors and capacitors).

# Bluetooth LE band

The load network is tuned at 2.4 GHz, and a Bluetooth LE transmitter uses carriers from 2.402 GHz to 2.480 GHz. This record gives the output power, drain efficiency and second harmonic over that band with `vddpa` and `vdd` at the corner's value, 0 dBm available from 50 Ω and a 50 Ω load.

## 1. Method

The pa bench is run at 2.402, 2.440 and 2.480 GHz with its carrier moved. The model is run every 8 MHz from 2.402 GHz and at each of those carriers. Because the model needs a switch gate waveform at its own carrier, each model point takes the gate of the transistor run nearest in frequency (the lower one on a tie), stretched onto its own period. The column 'Gate from' names that run. The switch is characterised once for each corner, and the load network's drain impedance must match the simulator's at the first three harmonics of each carrier to within 2% (the largest error was 0.06%).

## 2. Results

### 2.1 tt

Table 1 gives the model at every frequency and the transistors at the band's edges and centre at tt.

| Carrier (GHz) | Gate from (GHz) | Model Pout (dBm) | Model DE (%) | Model H2 (dBc) | Transistor Pout (dBm) | Transistor DE (%) | Transistor H2 (dBc) |
|---|---|---|---|---|---|---|---|
| 2.402 | 2.402 | 10.30 | 44.4 | −33.0 | 10.30 | 44.3 | −33.1 |
| 2.410 | 2.402 | 10.25 | 44.5 | −33.7 |  |  |  |
| 2.418 | 2.402 | 10.21 | 44.5 | −34.3 |  |  |  |
| 2.426 | 2.440 | 10.16 | 44.6 | −34.9 |  |  |  |
| 2.434 | 2.440 | 10.11 | 44.6 | −35.7 |  |  |  |
| 2.440 | 2.440 | 10.07 | 44.7 | −36.2 | 10.08 | 44.6 | −36.3 |
| 2.442 | 2.440 | 10.06 | 44.7 | −36.4 |  |  |  |
| 2.450 | 2.440 | 10.01 | 44.8 | −37.2 |  |  |  |
| 2.458 | 2.440 | 9.96 | 44.8 | −38.0 |  |  |  |
| 2.466 | 2.480 | 9.90 | 44.8 | −38.7 |  |  |  |
| 2.474 | 2.480 | 9.84 | 44.9 | −39.5 |  |  |  |
| 2.480 | 2.480 | 9.80 | 44.9 | −40.0 | 9.81 | 44.8 | −40.1 |

### 2.2 ss_hot

Table 2 gives the model at every frequency and the transistors at the band's edges and centre at ss_hot.

| Carrier (GHz) | Gate from (GHz) | Model Pout (dBm) | Model DE (%) | Model H2 (dBc) | Transistor Pout (dBm) | Transistor DE (%) | Transistor H2 (dBc) |
|---|---|---|---|---|---|---|---|
| 2.402 | 2.402 | 6.16 | 28.2 | −34.9 | 6.16 | 28.1 | −34.8 |
| 2.410 | 2.402 | 6.14 | 28.3 | −34.5 |  |  |  |
| 2.418 | 2.402 | 6.12 | 28.4 | −34.0 |  |  |  |
| 2.426 | 2.440 | 5.98 | 28.2 | −33.5 |  |  |  |
| 2.434 | 2.440 | 5.95 | 28.3 | −33.0 |  |  |  |
| 2.440 | 2.440 | 5.93 | 28.4 | −32.7 | 5.93 | 28.3 | −32.6 |
| 2.442 | 2.440 | 5.93 | 28.4 | −32.6 |  |  |  |
| 2.450 | 2.440 | 5.90 | 28.6 | −32.1 |  |  |  |
| 2.458 | 2.440 | 5.87 | 28.7 | −31.7 |  |  |  |
| 2.466 | 2.480 | 5.71 | 28.4 | −31.2 |  |  |  |
| 2.474 | 2.480 | 5.68 | 28.5 | −30.8 |  |  |  |
| 2.480 | 2.480 | 5.65 | 28.6 | −30.5 | 5.65 | 28.5 | −30.4 |

## 3. Model against transistors

Table 3 gives the model minus the transistors at each transistor point, where the model uses the gate of that same run.

| Corner | Carrier (GHz) | ΔPout (dB) | ΔDE (%) | ΔH2 (dB) |
|---|---|---|---|---|
| tt | 2.402 | 0.00 | 0.1 | 0.0 |
| tt | 2.440 | 0.00 | 0.1 | 0.1 |
| tt | 2.480 | 0.00 | 0.1 | 0.1 |
| ss_hot | 2.402 | 0.00 | 0.1 | 0.0 |
| ss_hot | 2.440 | 0.00 | 0.1 | −0.1 |
| ss_hot | 2.480 | 0.00 | 0.1 | 0.0 |

The model's output power is within 0.5 dB of the transistors' at all 6 points compared.

Where the model's gate changes from one transistor run to the next, its output power jumps by up to 0.13 dB beyond the trend on either side (ss_hot, 2.458 GHz to 2.466 GHz). That jump is the order of the error in borrowing the gate of a run up to 18 MHz away.

## 4. Failed points

No point failed.

## 5. Figure

Figure 1 plots the model as lines and the transistors as circles for each corner.

![Figure 1. Pout, drain efficiency and H2 over the Bluetooth LE band](band.png)

## 6. Run cost

Each of the 24 model runs took 7.3 s to 9.4 s of CPU (mean 7.9 s), after the switch is characterised once for each corner. Each pa transient took 51 s to 55 s of CPU (mean 52 s).
