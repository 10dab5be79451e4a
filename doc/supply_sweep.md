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
| 1.00 | 0.591 | 5.43 | 52.7 | −15.54 | 0.595 | 5.49 | 53.8 | −14.54 |
| 1.10 | 0.650 | 6.26 | 51.5 | −12.67 |  |  |  |  |
| 1.20 | 0.709 | 7.01 | 50.6 | −10.18 |  |  |  |  |
| 1.30 | 0.768 | 7.71 | 49.8 | −8.00 |  |  |  |  |
| 1.40 | 0.827 | 8.35 | 49.2 | −6.07 | 0.829 | 8.37 | 49.6 | −5.62 |
| 1.50 | 0.886 | 8.95 | 48.7 | −4.34 |  |  |  |  |
| 1.60 | 0.944 | 9.50 | 48.2 | −2.76 |  |  |  |  |
| 1.70 | 1.001 | 10.01 | 47.7 | −1.32 |  |  |  |  |
| 1.80 | 1.057 | 10.48 | 47.3 | 0.00 | 1.057 | 10.48 | 47.3 | 0.00 |
| 1.90 | 1.112 | 10.92 | 46.8 | 1.23 |  |  |  |  |
| 1.98 | 1.155 | 11.25 | 46.5 | 2.16 | 1.154 | 11.24 | 46.4 | 1.96 |

### 2.2 ss_hot

Table 2 gives the model at every supply and the transistors at their own supplies at ss_hot. The model's gate waveform is the one from the transistor run at vddpa = 1.62 V at every row.

| vddpa (V) | Model amplitude (V) | Model Pout (dBm) | Model DE (%) | Model AM-PM (°) | Transistor amplitude (V) | Transistor Pout (dBm) | Transistor DE (%) | Transistor AM-PM (°) |
|---|---|---|---|---|---|---|---|---|
| 1.00 | 0.466 | 3.37 | 42.1 | −14.29 | 0.470 | 3.44 | 43.1 | −12.66 |
| 1.10 | 0.508 | 4.13 | 41.0 | −11.47 |  |  |  |  |
| 1.20 | 0.550 | 4.81 | 40.2 | −9.06 |  |  |  |  |
| 1.30 | 0.591 | 5.43 | 39.4 | −6.98 |  |  |  |  |
| 1.40 | 0.630 | 5.99 | 38.7 | −5.18 | 0.632 | 6.01 | 39.0 | −4.56 |
| 1.50 | 0.668 | 6.50 | 38.1 | −3.60 |  |  |  |  |
| 1.60 | 0.705 | 6.96 | 37.5 | −2.23 |  |  |  |  |
| 1.62 | 0.712 | 7.05 | 37.3 | −1.98 | 0.712 | 7.05 | 37.4 | −1.75 |
| 1.70 | 0.739 | 7.37 | 36.8 | −1.04 |  |  |  |  |
| 1.80 | 0.771 | 7.74 | 36.2 | 0.00 | 0.771 | 7.74 | 36.1 | 0.00 |
| 1.90 | 0.800 | 8.06 | 35.5 | 0.90 |  |  |  |  |
| 1.98 | 0.821 | 8.29 | 34.9 | 1.52 | 0.821 | 8.29 | 34.8 | 1.35 |

### 2.3 ss_cold

Table 3 gives the model at every supply and the transistors at their own supplies at ss_cold. The model's gate waveform is the one from the transistor run at vddpa = 1.62 V at every row.

| vddpa (V) | Model amplitude (V) | Model Pout (dBm) | Model DE (%) | Model AM-PM (°) | Transistor amplitude (V) | Transistor Pout (dBm) | Transistor DE (%) | Transistor AM-PM (°) |
|---|---|---|---|---|---|---|---|---|
| 1.00 | 0.529 | 4.47 | 50.1 | −13.43 | 0.534 | 4.55 | 51.4 | −11.65 |
| 1.10 | 0.581 | 5.28 | 49.2 | −10.76 |  |  |  |  |
| 1.20 | 0.632 | 6.01 | 48.5 | −8.49 |  |  |  |  |
| 1.30 | 0.682 | 6.67 | 47.8 | −6.54 |  |  |  |  |
| 1.40 | 0.730 | 7.27 | 47.2 | −4.84 | 0.732 | 7.29 | 47.6 | −4.14 |
| 1.50 | 0.777 | 7.81 | 46.6 | −3.37 |  |  |  |  |
| 1.60 | 0.822 | 8.30 | 46.0 | −2.08 |  |  |  |  |
| 1.62 | 0.831 | 8.39 | 45.9 | −1.85 | 0.831 | 8.39 | 46.0 | −1.59 |
| 1.70 | 0.865 | 8.74 | 45.3 | −0.96 |  |  |  |  |
| 1.80 | 0.904 | 9.12 | 44.6 | 0.00 | 0.904 | 9.12 | 44.6 | 0.00 |
| 1.90 | 0.939 | 9.45 | 43.8 | 0.82 |  |  |  |  |
| 1.98 | 0.964 | 9.68 | 43.1 | 1.38 | 0.965 | 9.69 | 43.0 | 1.23 |

## 3. Model against transistors

Table 4 gives the model minus the transistors at each transistor point. The own-gate columns run the model with the gate waveform of that same transistor run, which separates the nominal-gate assumption from the model's own error.

| Corner | vddpa (V) | ΔPout, nominal gate (dB) | ΔPout, own gate (dB) | ΔDE, nominal gate (%) | ΔAM-PM, nominal gate (°) | ΔAM-PM, own gate (°) |
|---|---|---|---|---|---|---|
| tt | 1.00 | −0.06 | 0.01 | −1.1 | −1.00 | −0.04 |
| tt | 1.40 | −0.02 | 0.01 | −0.4 | −0.45 | −0.02 |
| tt | 1.80 | 0.00 | 0.00 | 0.0 | 0.00 | 0.00 |
| tt | 1.98 | 0.01 | 0.00 | 0.1 | 0.20 | 0.00 |
| ss_hot | 1.00 | −0.07 | −0.01 | −0.9 | −1.62 | −0.11 |
| ss_hot | 1.40 | −0.02 | −0.01 | −0.3 | −0.62 | −0.04 |
| ss_hot | 1.62 | 0.00 | 0.00 | −0.1 | −0.23 | −0.01 |
| ss_hot | 1.80 | 0.00 | 0.00 | 0.0 | 0.00 | 0.00 |
| ss_hot | 1.98 | 0.00 | 0.00 | 0.1 | 0.17 | 0.02 |
| ss_cold | 1.00 | −0.08 | −0.01 | −1.3 | −1.78 | −0.09 |
| ss_cold | 1.40 | −0.02 | 0.00 | −0.3 | −0.70 | −0.03 |
| ss_cold | 1.62 | 0.00 | 0.00 | −0.1 | −0.26 | −0.02 |
| ss_cold | 1.80 | 0.00 | 0.00 | 0.0 | 0.00 | 0.00 |
| ss_cold | 1.98 | −0.01 | 0.00 | 0.1 | 0.15 | 0.00 |

The model's output power is within 0.5 dB of the transistors' at all 14 points compared. With the nominal gate the largest differences are 0.08 dB in output power and 1.78° in AM-PM, and with each run's own gate 0.01 dB and 0.11°.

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

Each of the 49 model runs took 7.5 s to 16.4 s of CPU (mean 10.0 s), after the switch is characterised once for each corner. Each pa transient took 107 s to 125 s of CPU (mean 114 s).
