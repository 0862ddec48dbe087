| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 16-point input ramp, \|code - nominal code\| at MSEL 31 (transistors) | at most 16 | 1.4175 | LSB | tt ramp_step=9 | 0.02589 | 1.4175 | met |
| three-quarter-scale conversion, \|code - nominal code\| at MSEL 31 (transistors) | at most 16 | 1 | LSB | ss_cold msel=31 | 0 | 1 | met |
| comparator_window | at least 0 | 0.0002 | mV | tt msel=12 | 0.0002 | 0.0002 | met |
| energy per conversion from PD falling to a valid code, bridge and controller included (transistors) | at most 2.5 | 1.0547 | nJ | tt msel=31 | 1.0547 | 1.0547 | met |
| SNR for a full-scale sine at OSR 1 (model, noise from .noise estimates) | at least 46 | 46.19 | dB | ss_cold | 46.19 | 48.03 | met |
| SNR for a full-scale sine at OSR 4 (model), stretch goal | at least 54 | 52.47 | dB | ss_cold | 52.47 | 53.83 | missed (stretch) |
| \|model code - transistor code\| on the 16-point ramp | at most 2 | 1 | LSB | tt ramp_step=0 | 0 | 1 | met |
| sampling pulse at the nominal trim code (transistors) | at least 153, at most 187 | 170.25 | ns | tt | 170.25 | 170.25 | met |
| sampling pulse at the trim code for the shortest pulse (transistors) | at most 60 | 55 | ns | ss_cold | 44 | 55 | met |
