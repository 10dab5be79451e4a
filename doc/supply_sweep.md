Written by `make supply-sweep`, which runs `signoff sim records/scpa_records.toml supply_sweep --corner tt,ss_hot,ss_cold` and then `python3 -m scpa.records_doc supply --corners tt,ss_hot,ss_cold`. Model figures come from the class-E model (scpa/model.py), and transistor figures from the whole PA in ngspice with `scpa_core` extracted and `scpa_buffer`, `scpa_driver` and `scpa_load` as schematics. Corners: tt (tt process, vdd 1.8 V, 27 °C), ss_hot (ss process, vdd 1.62 V, 85 °C, high resistors and capacitors), ss_cold (ss process, vdd 1.62 V, −20 °C, high resistors and capacitors).

# PA supply sweep

The output amplitude of a class-E stage follows its drain supply, so the PA can be amplitude-modulated through `vddpa` while `vdd` holds the buffer and driver. This record gives the output amplitude, output power, drain efficiency and AM-PM of the IP against `vddpa` from 1 V to 1.98 V, with `vdd` at the corner's value, a 2.4 GHz carrier at 0 dBm available from 50 Ω, and a 50 Ω load. The table in doc/supply_sweep.csv, beside this file, holds the same points for polar operation.

## 1. Method

At each corner the drawn switch is characterised once, and the pa bench is run at the corner's own supply (vddpa = vdd) to give the switch gate waveform. The model is then run at every `vddpa` with that nominal gate waveform and with its load network rebuilt from the bench with the PA supply source at `vddpa`. Every rebuilt network must match the simulator's drain impedance at the first three harmonics to within 2% (the largest error was 0.12%). Transistor points come from the pa bench at vddpa = 1, 1.4, 1.8 and 1.98 V and at the corner's vdd.

AM-PM is the phase of the output fundamental against the source carrier, less the phase at vddpa = 1.8 V from the same source, wrapped into (−180°, 180°]. The model is referred to the model and the transistors to the transistors. A positive AM-PM means that the output advances in phase.

## 2. Results

### 2.1 tt

Table 1 gives the model at every supply and the transistors at their own supplies at tt. The model's gate waveform is the one from the transistor run at vddpa = 1.8 V at every row.

| vddpa (V) | Model amplitude (V) | Model Pout (dBm) | Model DE (%) | Model AM-PM (°) | Transistor amplitude (V) | Transistor Pout (dBm) | Transistor DE (%) | Transistor AM-PM (°) |
|---|---|---|---|---|---|---|---|---|
| 1.00 | 0.565 | 5.05 | 49.4 | −15.63 | 0.574 | 5.18 | 50.9 | −14.50 |
| 1.10 | 0.624 | 5.91 | 48.3 | −12.77 |  |  |  |  |
| 1.20 | 0.684 | 6.70 | 47.4 | −10.30 |  |  |  |  |
| 1.30 | 0.743 | 7.42 | 46.7 | −8.12 |  |  |  |  |
| 1.40 | 0.802 | 8.09 | 46.2 | −6.17 | 0.807 | 8.14 | 46.6 | −5.59 |
| 1.50 | 0.861 | 8.70 | 45.7 | −4.42 |  |  |  |  |
| 1.60 | 0.920 | 9.28 | 45.2 | −2.83 |  |  |  |  |
| 1.70 | 0.978 | 9.81 | 44.8 | −1.36 |  |  |  |  |
| 1.80 | 1.036 | 10.31 | 44.4 | 0.00 | 1.036 | 10.31 | 44.3 | 0.00 |
| 1.90 | 1.092 | 10.77 | 43.9 | 1.28 |  |  |  |  |
| 1.98 | 1.137 | 11.11 | 43.6 | 2.24 | 1.136 | 11.11 | 43.4 | 1.95 |

### 2.2 ss_hot

Table 2 gives the model at every supply and the transistors at their own supplies at ss_hot. The model's gate waveform is the one from the transistor run at vddpa = 1.62 V at every row.

| vddpa (V) | Model amplitude (V) | Model Pout (dBm) | Model DE (%) | Model AM-PM (°) | Transistor amplitude (V) | Transistor Pout (dBm) | Transistor DE (%) | Transistor AM-PM (°) |
|---|---|---|---|---|---|---|---|---|
| 1.00 | 0.424 | 2.54 | 34.5 | −18.38 | 0.424 | 2.56 | 34.6 | −16.38 |
| 1.10 | 0.463 | 3.31 | 33.1 | −14.87 |  |  |  |  |
| 1.20 | 0.501 | 4.00 | 31.9 | −11.82 |  |  |  |  |
| 1.30 | 0.539 | 4.63 | 30.9 | −9.13 |  |  |  |  |
| 1.40 | 0.574 | 5.18 | 30.0 | −6.77 | 0.573 | 5.16 | 29.9 | −6.00 |
| 1.50 | 0.608 | 5.67 | 29.2 | −4.69 |  |  |  |  |
| 1.60 | 0.638 | 6.10 | 28.3 | −2.88 |  |  |  |  |
| 1.62 | 0.644 | 6.17 | 28.2 | −2.55 | 0.644 | 6.17 | 28.1 | −2.29 |
| 1.70 | 0.665 | 6.46 | 27.5 | −1.32 |  |  |  |  |
| 1.80 | 0.689 | 6.77 | 26.6 | 0.00 | 0.692 | 6.80 | 26.6 | 0.00 |
| 1.90 | 0.710 | 7.02 | 25.7 | 1.09 |  |  |  |  |
| 1.98 | 0.724 | 7.19 | 25.1 | 1.80 | 0.730 | 7.27 | 25.1 | 1.69 |

### 2.3 ss_cold

Table 3 gives the model at every supply and the transistors at their own supplies at ss_cold. The model's gate waveform is the one from the transistor run at vddpa = 1.62 V at every row.

| vddpa (V) | Model amplitude (V) | Model Pout (dBm) | Model DE (%) | Model AM-PM (°) | Transistor amplitude (V) | Transistor Pout (dBm) | Transistor DE (%) | Transistor AM-PM (°) |
|---|---|---|---|---|---|---|---|---|
| 1.00 | 0.493 | 3.85 | 42.5 | −17.74 | 0.494 | 3.87 | 42.7 | −15.48 |
| 1.10 | 0.542 | 4.68 | 41.1 | −14.32 |  |  |  |  |
| 1.20 | 0.591 | 5.43 | 39.9 | −11.37 |  |  |  |  |
| 1.30 | 0.638 | 6.10 | 38.9 | −8.78 |  |  |  |  |
| 1.40 | 0.683 | 6.69 | 38.0 | −6.50 | 0.681 | 6.66 | 37.8 | −5.61 |
| 1.50 | 0.725 | 7.21 | 37.0 | −4.49 |  |  |  |  |
| 1.60 | 0.763 | 7.66 | 36.0 | −2.74 |  |  |  |  |
| 1.62 | 0.771 | 7.74 | 35.8 | −2.42 | 0.771 | 7.74 | 35.7 | −2.13 |
| 1.70 | 0.797 | 8.03 | 35.0 | −1.25 |  |  |  |  |
| 1.80 | 0.825 | 8.33 | 33.9 | 0.00 | 0.831 | 8.39 | 34.0 | 0.00 |
| 1.90 | 0.848 | 8.57 | 32.7 | 1.01 |  |  |  |  |
| 1.98 | 0.864 | 8.73 | 31.8 | 1.65 | 0.877 | 8.86 | 32.1 | 1.55 |

## 3. Model against transistors

Table 4 gives the model minus the transistors at each transistor point. The own-gate columns run the model with the gate waveform of that same transistor run, which separates the nominal-gate assumption from the model's own error.

| Corner | vddpa (V) | ΔPout, nominal gate (dB) | ΔPout, own gate (dB) | ΔDE, nominal gate (%) | ΔAM-PM, nominal gate (°) | ΔAM-PM, own gate (°) |
|---|---|---|---|---|---|---|
| tt | 1.00 | −0.13 | −0.01 | −1.5 | −1.13 | −0.08 |
| tt | 1.40 | −0.05 | −0.01 | −0.5 | −0.59 | −0.04 |
| tt | 1.80 | 0.00 | 0.00 | 0.1 | 0.00 | 0.00 |
| tt | 1.98 | 0.01 | 0.00 | 0.2 | 0.29 | 0.01 |
| ss_hot | 1.00 | −0.02 | 0.00 | −0.2 | −2.00 | −0.19 |
| ss_hot | 1.40 | 0.02 | 0.00 | 0.1 | −0.77 | −0.09 |
| ss_hot | 1.62 | 0.00 | 0.00 | 0.1 | −0.26 | −0.06 |
| ss_hot | 1.80 | −0.03 | 0.01 | 0.0 | 0.00 | 0.00 |
| ss_hot | 1.98 | −0.08 | 0.01 | −0.1 | 0.11 | 0.06 |
| ss_cold | 1.00 | −0.02 | −0.01 | −0.2 | −2.27 | −0.18 |
| ss_cold | 1.40 | 0.03 | 0.00 | 0.2 | −0.90 | −0.08 |
| ss_cold | 1.62 | 0.00 | 0.00 | 0.1 | −0.29 | −0.04 |
| ss_cold | 1.80 | −0.06 | 0.00 | −0.1 | 0.00 | 0.00 |
| ss_cold | 1.98 | −0.13 | 0.01 | −0.4 | 0.10 | 0.07 |

The model's output power is within 0.5 dB of the transistors' at all 14 points compared. With the nominal gate the largest differences are 0.13 dB in output power and 2.27° in AM-PM, and with each run's own gate 0.01 dB and 0.19°.

## 4. Failed points

No point failed.

## 5. Figure

Figure 1 plots the model as lines and the transistors as circles for each corner.

![Figure 1. Output amplitude, Pout, drain efficiency and AM-PM against vddpa](supply_sweep.png)

## 6. Machine-readable copy

doc/supply_sweep.csv has one row for each point, with a comment line first. Its columns are given below.

| Column | Content |
|---|---|
| corner | corner name |
| source | `model` (nominal gate), `model_own_gate` (gate of the transistor run at the same vddpa) or `transistors` |
| gate_vddpa_v | vddpa of the transistor run that gave the gate waveform, V |
| vddpa_v | PA supply, V |
| out_amplitude_v | output fundamental, peak, V |
| pout_dbm | output power into 50 Ω, dBm |
| de_pct | drain efficiency against the vddpa power, % |
| phase_deg | output fundamental against the source carrier, degrees |
| am_pm_deg | phase_deg less that of the same source at 1.8 V, wrapped, degrees |
| status | `ok`, or `failed:` with the reason, in which case the figures are empty |

## 7. Run cost

Each of the 49 model runs took 6.8 s to 9.1 s of CPU (mean 7.5 s), after the switch is characterised once for each corner. Each pa transient took 49 s to 56 s of CPU (mean 51 s).
