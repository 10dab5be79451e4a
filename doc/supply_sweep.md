Written by `make supply-sweep`, which runs `signoff sim records/scpa_records.toml supply_sweep --corner tt,ss_hot,ss_cold` and then `python3 -m scpa.records_doc supply --corners tt,ss_hot,ss_cold`. Model figures come from the class-E model (scpa/model.py), and transistor figures from the whole PA in ngspice with `scpa_core` extracted and `scpa_buffer`, `scpa_driver` and `scpa_load` as schematics. Corners: tt (tt process, vdd 1.8 V, 27 °C), ss_hot (ss process, vdd 1.62 V, 85 °C, high resistors and capacitors), ss_cold (ss process, vdd 1.62 V, −20 °C, high resistors and capacitors).

# PA supply sweep

The output amplitude of a class-E stage follows its drain supply, so the PA can be amplitude-modulated through `vddpa` while `vdd` holds the buffer and driver. This record gives the output amplitude, output power, drain efficiency and AM-PM of the IP against `vddpa` from 1 V to 1.98 V, with `vdd` at the corner's value, a 2.4 GHz carrier at 0 dBm available from 50 Ω, and a 50 Ω load. The table in doc/supply_sweep.csv, beside this file, holds the same points for polar operation.

## 1. Method

At each corner the drawn switch is characterised once, and the pa bench is run at the corner's own supply (vddpa = vdd) to give the switch gate waveform. The model is then run at every `vddpa` with that nominal gate waveform and with its load network rebuilt from the bench with the PA supply source at `vddpa`. Every rebuilt network must match the simulator's drain impedance at the first three harmonics to within 2% (the largest error was 0.17%). Transistor points come from the pa bench at vddpa = 1, 1.4, 1.8 and 1.98 V and at the corner's vdd.

AM-PM is the phase of the output fundamental against the source carrier, less the phase at vddpa = 1.8 V from the same source, wrapped into (−180°, 180°]. The model is referred to the model and the transistors to the transistors. A positive AM-PM means that the output advances in phase.

## 2. Results

### 2.1 tt

Table 1 gives the model at every supply and the transistors at their own supplies at tt. The model's gate waveform is the one from the transistor run at vddpa = 1.8 V at every row.

| vddpa (V) | Model amplitude (V) | Model Pout (dBm) | Model DE (%) | Model AM-PM (°) | Transistor amplitude (V) | Transistor Pout (dBm) | Transistor DE (%) | Transistor AM-PM (°) |
|---|---|---|---|---|---|---|---|---|
| 1.00 | 0.595 | 5.48 | 51.1 | −15.44 | 0.599 | 5.55 | 51.7 | −13.40 |
| 1.10 | 0.653 | 6.30 | 50.0 | −12.54 |  |  |  |  |
| 1.20 | 0.712 | 7.05 | 49.1 | −10.03 |  |  |  |  |
| 1.30 | 0.771 | 7.74 | 48.4 | −7.85 |  |  |  |  |
| 1.40 | 0.829 | 8.37 | 47.8 | −5.93 | 0.831 | 8.40 | 48.1 | −5.00 |
| 1.50 | 0.887 | 8.95 | 47.3 | −4.21 |  |  |  |  |
| 1.60 | 0.944 | 9.50 | 46.8 | −2.67 |  |  |  |  |
| 1.70 | 1.000 | 10.00 | 46.4 | −1.27 |  |  |  |  |
| 1.80 | 1.055 | 10.47 | 46.0 | 0.00 | 1.056 | 10.47 | 45.9 | 0.00 |
| 1.90 | 1.109 | 10.90 | 45.5 | 1.17 |  |  |  |  |
| 1.98 | 1.151 | 11.22 | 45.2 | 2.03 | 1.152 | 11.23 | 45.1 | 1.65 |

### 2.2 ss_hot

Table 2 gives the model at every supply and the transistors at their own supplies at ss_hot. The model's gate waveform is the one from the transistor run at vddpa = 1.62 V at every row.

| vddpa (V) | Model amplitude (V) | Model Pout (dBm) | Model DE (%) | Model AM-PM (°) | Transistor amplitude (V) | Transistor Pout (dBm) | Transistor DE (%) | Transistor AM-PM (°) |
|---|---|---|---|---|---|---|---|---|
| 1.00 | 0.471 | 3.46 | 40.6 | −13.60 | 0.475 | 3.54 | 41.4 | −12.91 |
| 1.10 | 0.513 | 4.20 | 39.6 | −10.84 |  |  |  |  |
| 1.20 | 0.554 | 4.87 | 38.8 | −8.51 |  |  |  |  |
| 1.30 | 0.594 | 5.48 | 38.1 | −6.51 |  |  |  |  |
| 1.40 | 0.633 | 6.03 | 37.4 | −4.80 | 0.635 | 6.06 | 37.6 | −4.63 |
| 1.50 | 0.671 | 6.54 | 36.8 | −3.31 |  |  |  |  |
| 1.60 | 0.707 | 6.99 | 36.3 | −2.03 |  |  |  |  |
| 1.62 | 0.714 | 7.08 | 36.1 | −1.79 | 0.714 | 7.08 | 36.1 | −1.77 |
| 1.70 | 0.741 | 7.40 | 35.7 | −0.93 |  |  |  |  |
| 1.80 | 0.773 | 7.76 | 35.0 | 0.00 | 0.772 | 7.75 | 34.9 | 0.00 |
| 1.90 | 0.802 | 8.08 | 34.4 | 0.79 |  |  |  |  |
| 1.98 | 0.823 | 8.30 | 33.8 | 1.32 | 0.822 | 8.29 | 33.6 | 1.33 |

### 2.3 ss_cold

Table 3 gives the model at every supply and the transistors at their own supplies at ss_cold. The model's gate waveform is the one from the transistor run at vddpa = 1.62 V at every row.

| vddpa (V) | Model amplitude (V) | Model Pout (dBm) | Model DE (%) | Model AM-PM (°) | Transistor amplitude (V) | Transistor Pout (dBm) | Transistor DE (%) | Transistor AM-PM (°) |
|---|---|---|---|---|---|---|---|---|
| 1.00 | 0.537 | 4.59 | 49.5 | −12.83 | 0.542 | 4.69 | 50.6 | −12.27 |
| 1.10 | 0.588 | 5.39 | 48.6 | −10.22 |  |  |  |  |
| 1.20 | 0.639 | 6.11 | 47.9 | −8.00 |  |  |  |  |
| 1.30 | 0.689 | 6.76 | 47.3 | −6.11 |  |  |  |  |
| 1.40 | 0.738 | 7.36 | 46.7 | −4.48 | 0.739 | 7.38 | 47.0 | −4.40 |
| 1.50 | 0.785 | 7.89 | 46.2 | −3.08 |  |  |  |  |
| 1.60 | 0.830 | 8.38 | 45.6 | −1.89 |  |  |  |  |
| 1.62 | 0.838 | 8.47 | 45.5 | −1.67 | 0.839 | 8.47 | 45.4 | −1.68 |
| 1.70 | 0.872 | 8.81 | 45.0 | −0.86 |  |  |  |  |
| 1.80 | 0.912 | 9.20 | 44.3 | 0.00 | 0.911 | 9.19 | 44.1 | 0.00 |
| 1.90 | 0.948 | 9.53 | 43.5 | 0.72 |  |  |  |  |
| 1.98 | 0.974 | 9.77 | 42.9 | 1.20 | 0.972 | 9.75 | 42.6 | 1.29 |

## 3. Model against transistors

Table 4 gives the model minus the transistors at each transistor point. The own-gate columns run the model with the gate waveform of that same transistor run, which separates the nominal-gate assumption from the model's own error.

| Corner | vddpa (V) | ΔPout, nominal gate (dB) | ΔPout, own gate (dB) | ΔDE, nominal gate (%) | ΔAM-PM, nominal gate (°) | ΔAM-PM, own gate (°) |
|---|---|---|---|---|---|---|
| tt | 1.00 | −0.06 | −0.01 | −0.6 | −2.05 | −0.10 |
| tt | 1.40 | −0.03 | −0.01 | −0.3 | −0.93 | −0.04 |
| tt | 1.80 | −0.01 | −0.01 | 0.0 | 0.00 | 0.00 |
| tt | 1.98 | −0.01 | −0.01 | 0.1 | 0.39 | 0.01 |
| ss_hot | 1.00 | −0.08 | 0.00 | −0.8 | −0.69 | −0.13 |
| ss_hot | 1.40 | −0.02 | 0.00 | −0.2 | −0.16 | −0.05 |
| ss_hot | 1.62 | 0.00 | 0.00 | 0.0 | −0.03 | −0.01 |
| ss_hot | 1.80 | 0.01 | 0.00 | 0.2 | 0.00 | 0.00 |
| ss_hot | 1.98 | 0.01 | 0.00 | 0.2 | −0.01 | 0.01 |
| ss_cold | 1.00 | −0.09 | 0.00 | −1.2 | −0.56 | −0.09 |
| ss_cold | 1.40 | −0.02 | 0.00 | −0.3 | −0.09 | −0.04 |
| ss_cold | 1.62 | 0.00 | 0.00 | 0.0 | 0.01 | −0.02 |
| ss_cold | 1.80 | 0.01 | 0.00 | 0.2 | 0.00 | 0.00 |
| ss_cold | 1.98 | 0.01 | 0.00 | 0.3 | −0.09 | 0.01 |

The model's output power is within 0.5 dB of the transistors' at all 14 points compared. With the nominal gate the largest differences are 0.09 dB in output power and 2.05° in AM-PM, and with each run's own gate 0.01 dB and 0.13°.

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

Each of the 49 model runs took 6.9 s to 12.3 s of CPU (mean 8.5 s), after the switch is characterised once for each corner. Each pa transient took 50 s to 70 s of CPU (mean 55 s).
