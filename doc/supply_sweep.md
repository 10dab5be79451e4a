Written by `make supply-sweep`, which runs `signoff sim records/scpa_records.toml supply_sweep --corner tt,ss_hot,ss_cold` and then `python3 -m scpa.records_doc supply --corners tt,ss_hot,ss_cold`. Model figures come from the class-E model (scpa/model.py), and transistor figures from the whole PA in ngspice with `scpa_core` extracted and `scpa_buffer`, `scpa_driver` and `scpa_load` as schematics. Corners: tt (tt process, vdd 1.8 V, 27 °C), ss_hot (ss process, vdd 1.62 V, 85 °C, high resistors and capacitors), ss_cold (ss process, vdd 1.62 V, −20 °C, high resistors and capacitors).

# PA supply sweep

The output amplitude of a class-E stage follows its drain supply, so the PA can be amplitude-modulated through `vddpa` while `vdd` holds the buffer and driver. This record gives the output amplitude, output power, drain efficiency and AM-PM of the IP against `vddpa` from 1 V to 1.98 V, with `vdd` at the corner's value, a 2.4 GHz carrier at 0 dBm available from 50 Ω, and a 50 Ω load. The table in doc/supply_sweep.csv, beside this file, holds the same points for polar operation.

## 1. Method

At each corner the drawn switch is characterised once, and the pa bench is run at the corner's own supply (vddpa = vdd) to give the switch gate waveform. The model is then run at every `vddpa` with that nominal gate waveform and with its load network rebuilt from the bench with the PA supply source at `vddpa`. Every rebuilt network must match the simulator's drain impedance at the first three harmonics to within 2% (the largest error was 0.16%). Transistor points come from the pa bench at vddpa = 1, 1.4, 1.8 and 1.98 V and at the corner's vdd.

AM-PM is the phase of the output fundamental against the source carrier, less the phase at vddpa = 1.8 V from the same source, wrapped into (−180°, 180°]. The model is referred to the model and the transistors to the transistors. A positive AM-PM means that the output advances in phase.

## 2. Results

### 2.1 tt

Table 1 gives the model at every supply and the transistors at their own supplies at tt. The model's gate waveform is the one from the transistor run at vddpa = 1.8 V at every row.

| vddpa (V) | Model amplitude (V) | Model Pout (dBm) | Model DE (%) | Model AM-PM (°) | Transistor amplitude (V) | Transistor Pout (dBm) | Transistor DE (%) | Transistor AM-PM (°) |
|---|---|---|---|---|---|---|---|---|
| 1.00 | 0.594 | 5.47 | 53.1 | −15.41 | 0.597 | 5.52 | 53.8 | −14.31 |
| 1.10 | 0.653 | 6.30 | 51.8 | −12.57 |  |  |  |  |
| 1.20 | 0.712 | 7.05 | 50.9 | −10.10 |  |  |  |  |
| 1.30 | 0.772 | 7.75 | 50.2 | −7.94 |  |  |  |  |
| 1.40 | 0.831 | 8.39 | 49.5 | −6.03 | 0.832 | 8.41 | 49.8 | −5.54 |
| 1.50 | 0.890 | 8.98 | 49.0 | −4.31 |  |  |  |  |
| 1.60 | 0.948 | 9.53 | 48.5 | −2.75 |  |  |  |  |
| 1.70 | 1.005 | 10.05 | 48.0 | −1.31 |  |  |  |  |
| 1.80 | 1.062 | 10.52 | 47.6 | 0.00 | 1.062 | 10.52 | 47.5 | 0.00 |
| 1.90 | 1.117 | 10.96 | 47.1 | 1.23 |  |  |  |  |
| 1.98 | 1.161 | 11.29 | 46.8 | 2.15 | 1.160 | 11.29 | 46.6 | 1.95 |

### 2.2 ss_hot

Table 2 gives the model at every supply and the transistors at their own supplies at ss_hot. The model's gate waveform is the one from the transistor run at vddpa = 1.62 V at every row.

| vddpa (V) | Model amplitude (V) | Model Pout (dBm) | Model DE (%) | Model AM-PM (°) | Transistor amplitude (V) | Transistor Pout (dBm) | Transistor DE (%) | Transistor AM-PM (°) |
|---|---|---|---|---|---|---|---|---|
| 1.00 | 0.471 | 3.46 | 42.5 | −14.40 | 0.474 | 3.51 | 43.2 | −12.49 |
| 1.10 | 0.514 | 4.21 | 41.4 | −11.59 |  |  |  |  |
| 1.20 | 0.556 | 4.90 | 40.5 | −9.18 |  |  |  |  |
| 1.30 | 0.597 | 5.53 | 39.8 | −7.10 |  |  |  |  |
| 1.40 | 0.638 | 6.09 | 39.1 | −5.28 | 0.638 | 6.10 | 39.2 | −4.53 |
| 1.50 | 0.676 | 6.60 | 38.5 | −3.69 |  |  |  |  |
| 1.60 | 0.714 | 7.07 | 37.8 | −2.29 |  |  |  |  |
| 1.62 | 0.721 | 7.16 | 37.7 | −2.04 | 0.721 | 7.16 | 37.7 | −1.75 |
| 1.70 | 0.749 | 7.49 | 37.2 | −1.07 |  |  |  |  |
| 1.80 | 0.782 | 7.86 | 36.6 | 0.00 | 0.782 | 7.87 | 36.5 | 0.00 |
| 1.90 | 0.812 | 8.19 | 35.9 | 0.93 |  |  |  |  |
| 1.98 | 0.834 | 8.43 | 35.3 | 1.58 | 0.835 | 8.44 | 35.1 | 1.38 |

### 2.3 ss_cold

Table 3 gives the model at every supply and the transistors at their own supplies at ss_cold. The model's gate waveform is the one from the transistor run at vddpa = 1.62 V at every row.

| vddpa (V) | Model amplitude (V) | Model Pout (dBm) | Model DE (%) | Model AM-PM (°) | Transistor amplitude (V) | Transistor Pout (dBm) | Transistor DE (%) | Transistor AM-PM (°) |
|---|---|---|---|---|---|---|---|---|
| 1.00 | 0.534 | 4.56 | 50.6 | −13.54 | 0.538 | 4.62 | 51.7 | −11.41 |
| 1.10 | 0.587 | 5.37 | 49.7 | −10.88 |  |  |  |  |
| 1.20 | 0.639 | 6.11 | 49.0 | −8.61 |  |  |  |  |
| 1.30 | 0.690 | 6.77 | 48.3 | −6.66 |  |  |  |  |
| 1.40 | 0.739 | 7.38 | 47.7 | −4.95 | 0.740 | 7.39 | 47.9 | −4.09 |
| 1.50 | 0.787 | 7.92 | 47.1 | −3.46 |  |  |  |  |
| 1.60 | 0.834 | 8.42 | 46.5 | −2.15 |  |  |  |  |
| 1.62 | 0.842 | 8.51 | 46.4 | −1.91 | 0.843 | 8.51 | 46.4 | −1.58 |
| 1.70 | 0.877 | 8.86 | 45.9 | −1.00 |  |  |  |  |
| 1.80 | 0.918 | 9.25 | 45.2 | 0.00 | 0.918 | 9.26 | 45.1 | 0.00 |
| 1.90 | 0.955 | 9.60 | 44.4 | 0.86 |  |  |  |  |
| 1.98 | 0.981 | 9.84 | 43.7 | 1.46 | 0.984 | 9.86 | 43.5 | 1.27 |

## 3. Model against transistors

Table 4 gives the model minus the transistors at each transistor point. The own-gate columns run the model with the gate waveform of that same transistor run, which separates the nominal-gate assumption from the model's own error.

| Corner | vddpa (V) | ΔPout, nominal gate (dB) | ΔPout, own gate (dB) | ΔDE, nominal gate (%) | ΔAM-PM, nominal gate (°) | ΔAM-PM, own gate (°) |
|---|---|---|---|---|---|---|
| tt | 1.00 | −0.05 | 0.01 | −0.8 | −1.10 | −0.04 |
| tt | 1.40 | −0.02 | 0.00 | −0.2 | −0.49 | −0.01 |
| tt | 1.80 | 0.00 | 0.00 | 0.1 | 0.00 | 0.00 |
| tt | 1.98 | 0.01 | 0.00 | 0.2 | 0.20 | 0.00 |
| ss_hot | 1.00 | −0.05 | −0.01 | −0.8 | −1.91 | −0.11 |
| ss_hot | 1.40 | −0.01 | −0.01 | −0.2 | −0.75 | −0.04 |
| ss_hot | 1.62 | 0.00 | 0.00 | 0.0 | −0.29 | −0.01 |
| ss_hot | 1.80 | 0.00 | 0.00 | 0.1 | 0.00 | 0.00 |
| ss_hot | 1.98 | −0.01 | 0.00 | 0.1 | 0.21 | 0.01 |
| ss_cold | 1.00 | −0.07 | −0.01 | −1.0 | −2.13 | −0.08 |
| ss_cold | 1.40 | −0.01 | 0.00 | −0.2 | −0.86 | −0.03 |
| ss_cold | 1.62 | 0.00 | 0.00 | 0.0 | −0.33 | −0.01 |
| ss_cold | 1.80 | −0.01 | 0.00 | 0.1 | 0.00 | 0.00 |
| ss_cold | 1.98 | −0.02 | 0.00 | 0.1 | 0.20 | 0.00 |

The model's output power is within 0.5 dB of the transistors' at all 14 points compared. With the nominal gate the largest differences are 0.07 dB in output power and 2.13° in AM-PM, and with each run's own gate 0.01 dB and 0.11°.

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

Each of the 49 model runs took 7.5 s to 13.5 s of CPU (mean 8.5 s), after the switch is characterised once for each corner. Each pa transient took 56 s to 67 s of CPU (mean 60 s).
