Written by `make supply-sweep`, which runs `signoff sim records/scpa_records.toml supply_sweep --corner tt,ss_hot,ss_cold` and then `python3 -m scpa.records_doc supply --corners tt,ss_hot,ss_cold`. Model figures come from the class-E model (scpa/model.py), and transistor figures from the whole PA in ngspice with `scpa_core` extracted and `scpa_buffer`, `scpa_driver` and `scpa_load` as schematics. Corners: tt (tt process, vdd 1.8 V, 27 °C), ss_hot (ss process, vdd 1.62 V, 85 °C, high resistors and capacitors), ss_cold (ss process, vdd 1.62 V, −20 °C, high resistors and capacitors).

# PA supply sweep

The output amplitude of a class-E stage follows its drain supply, so the PA can be amplitude-modulated through `vddpa` while `vdd` holds the buffer and driver. This record gives the output amplitude, output power, drain efficiency and AM-PM of the IP against `vddpa` from 1 V to 1.98 V, with `vdd` at the corner's value, a 2.4 GHz carrier at 0 dBm available from 50 Ω, and a 50 Ω load. The table in doc/supply_sweep.csv, beside this file, holds the same points for polar operation.

## 1. Method

At each corner the drawn switch is characterised once, and the pa bench is run at the corner's own supply (vddpa = vdd) to give the switch gate waveform. The model is then run at every `vddpa` with that nominal gate waveform and with its load network rebuilt from the bench with the PA supply source at `vddpa`. Every rebuilt network must match the simulator's drain impedance at the first three harmonics to within 2% (the largest error was 0.39%). Transistor points come from the pa bench at vddpa = 1, 1.4, 1.8 and 1.98 V and at the corner's vdd.

AM-PM is the phase of the output fundamental against the source carrier, less the phase at vddpa = 1.8 V from the same source, wrapped into (−180°, 180°]. The model is referred to the model and the transistors to the transistors. A positive AM-PM means that the output advances in phase.

## 2. Results

### 2.1 tt

Table 1 gives the model at every supply and the transistors at their own supplies at tt. The model's gate waveform is the one from the transistor run at vddpa = 1.8 V at every row.

| vddpa (V) | Model amplitude (V) | Model Pout (dBm) | Model DE (%) | Model AM-PM (°) | Transistor amplitude (V) | Transistor Pout (dBm) | Transistor DE (%) | Transistor AM-PM (°) |
|---|---|---|---|---|---|---|---|---|
| 1.00 | 0.590 | 5.42 | 51.5 | −15.38 | 0.594 | 5.47 | 52.5 | −14.29 |
| 1.10 | 0.649 | 6.24 | 50.3 | −12.53 |  |  |  |  |
| 1.20 | 0.708 | 7.00 | 49.4 | −10.07 |  |  |  |  |
| 1.30 | 0.767 | 7.69 | 48.7 | −7.92 |  |  |  |  |
| 1.40 | 0.825 | 8.33 | 48.2 | −6.01 | 0.827 | 8.35 | 48.5 | −5.51 |
| 1.50 | 0.884 | 8.93 | 47.6 | −4.29 |  |  |  |  |
| 1.60 | 0.941 | 9.47 | 47.2 | −2.73 |  |  |  |  |
| 1.70 | 0.998 | 9.98 | 46.7 | −1.31 |  |  |  |  |
| 1.80 | 1.054 | 10.45 | 46.3 | 0.00 | 1.053 | 10.45 | 46.3 | 0.00 |
| 1.90 | 1.108 | 10.89 | 45.8 | 1.22 |  |  |  |  |
| 1.98 | 1.151 | 11.22 | 45.5 | 2.13 | 1.150 | 11.21 | 45.4 | 1.92 |

### 2.2 ss_hot

Table 2 gives the model at every supply and the transistors at their own supplies at ss_hot. The model's gate waveform is the one from the transistor run at vddpa = 1.62 V at every row.

| vddpa (V) | Model amplitude (V) | Model Pout (dBm) | Model DE (%) | Model AM-PM (°) | Transistor amplitude (V) | Transistor Pout (dBm) | Transistor DE (%) | Transistor AM-PM (°) |
|---|---|---|---|---|---|---|---|---|
| 1.00 | 0.465 | 3.34 | 41.3 | −14.05 | 0.468 | 3.41 | 42.2 | −12.53 |
| 1.10 | 0.507 | 4.10 | 40.2 | −11.26 |  |  |  |  |
| 1.20 | 0.548 | 4.78 | 39.4 | −8.88 |  |  |  |  |
| 1.30 | 0.589 | 5.40 | 38.7 | −6.84 |  |  |  |  |
| 1.40 | 0.628 | 5.95 | 38.0 | −5.06 | 0.629 | 5.97 | 38.3 | −4.50 |
| 1.50 | 0.665 | 6.46 | 37.4 | −3.51 |  |  |  |  |
| 1.60 | 0.701 | 6.91 | 36.7 | −2.17 |  |  |  |  |
| 1.62 | 0.708 | 7.00 | 36.6 | −1.93 | 0.708 | 7.00 | 36.7 | −1.72 |
| 1.70 | 0.735 | 7.32 | 36.1 | −1.01 |  |  |  |  |
| 1.80 | 0.766 | 7.68 | 35.4 | 0.00 | 0.766 | 7.68 | 35.4 | 0.00 |
| 1.90 | 0.794 | 8.00 | 34.7 | 0.87 |  |  |  |  |
| 1.98 | 0.815 | 8.22 | 34.1 | 1.47 | 0.815 | 8.22 | 34.0 | 1.32 |

### 2.3 ss_cold

Table 3 gives the model at every supply and the transistors at their own supplies at ss_cold. The model's gate waveform is the one from the transistor run at vddpa = 1.62 V at every row.

| vddpa (V) | Model amplitude (V) | Model Pout (dBm) | Model DE (%) | Model AM-PM (°) | Transistor amplitude (V) | Transistor Pout (dBm) | Transistor DE (%) | Transistor AM-PM (°) |
|---|---|---|---|---|---|---|---|---|
| 1.00 | 0.528 | 4.45 | 49.2 | −13.15 | 0.533 | 4.53 | 50.4 | −11.50 |
| 1.10 | 0.580 | 5.26 | 48.3 | −10.52 |  |  |  |  |
| 1.20 | 0.630 | 5.99 | 47.6 | −8.28 |  |  |  |  |
| 1.30 | 0.680 | 6.65 | 46.9 | −6.36 |  |  |  |  |
| 1.40 | 0.728 | 7.24 | 46.3 | −4.70 | 0.729 | 7.26 | 46.6 | −4.07 |
| 1.50 | 0.774 | 7.78 | 45.7 | −3.26 |  |  |  |  |
| 1.60 | 0.819 | 8.26 | 45.1 | −2.01 |  |  |  |  |
| 1.62 | 0.827 | 8.35 | 45.0 | −1.78 | 0.827 | 8.35 | 45.1 | −1.55 |
| 1.70 | 0.860 | 8.69 | 44.4 | −0.92 |  |  |  |  |
| 1.80 | 0.898 | 9.07 | 43.7 | 0.00 | 0.898 | 9.07 | 43.6 | 0.00 |
| 1.90 | 0.932 | 9.39 | 42.9 | 0.78 |  |  |  |  |
| 1.98 | 0.957 | 9.61 | 42.1 | 1.32 | 0.958 | 9.62 | 42.0 | 1.19 |

## 3. Model against transistors

Table 4 gives the model minus the transistors at each transistor point. The own-gate columns run the model with the gate waveform of that same transistor run, which separates the nominal-gate assumption from the model's own error.

| Corner | vddpa (V) | ΔPout, nominal gate (dB) | ΔPout, own gate (dB) | ΔDE, nominal gate (%) | ΔAM-PM, nominal gate (°) | ΔAM-PM, own gate (°) |
|---|---|---|---|---|---|---|
| tt | 1.00 | −0.06 | 0.01 | −1.0 | −1.09 | −0.04 |
| tt | 1.40 | −0.02 | 0.01 | −0.4 | −0.50 | −0.02 |
| tt | 1.80 | 0.00 | 0.00 | 0.0 | 0.00 | 0.00 |
| tt | 1.98 | 0.01 | 0.00 | 0.1 | 0.21 | 0.01 |
| ss_hot | 1.00 | −0.07 | −0.01 | −0.9 | −1.52 | −0.11 |
| ss_hot | 1.40 | −0.02 | −0.01 | −0.3 | −0.56 | −0.04 |
| ss_hot | 1.62 | 0.00 | 0.00 | −0.1 | −0.20 | −0.01 |
| ss_hot | 1.80 | 0.00 | 0.00 | 0.0 | 0.00 | 0.00 |
| ss_hot | 1.98 | 0.00 | 0.00 | 0.1 | 0.15 | 0.02 |
| ss_cold | 1.00 | −0.08 | −0.01 | −1.2 | −1.65 | −0.09 |
| ss_cold | 1.40 | −0.02 | 0.00 | −0.3 | −0.63 | −0.03 |
| ss_cold | 1.62 | 0.00 | 0.00 | −0.1 | −0.22 | −0.02 |
| ss_cold | 1.80 | 0.00 | 0.00 | 0.0 | 0.00 | 0.00 |
| ss_cold | 1.98 | −0.01 | 0.00 | 0.1 | 0.12 | 0.00 |

The model's output power is within 0.5 dB of the transistors' at all 14 points compared. With the nominal gate the largest differences are 0.08 dB in output power and 1.65° in AM-PM, and with each run's own gate 0.01 dB and 0.11°.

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

Each of the 49 model runs took 7.0 s to 12.5 s of CPU (mean 8.7 s), after the switch is characterised once for each corner. Each pa transient took 98 s to 124 s of CPU (mean 112 s).
