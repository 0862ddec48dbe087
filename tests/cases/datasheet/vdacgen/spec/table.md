| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| V_DAC generator alone, extracted, loaded by both DAC sides switched as in a conversion up to Connect and still after it: time from the sampling pulse after which V_DAC stays within V_DAC/2048 of its static value, in a run that lasts at least 100 us after the pulse | at most 50 | 34.5 | us | tt msel=31 | 34.5 | 34.5 | met |
| V_DAC at the time of the first decision over VEX when the samplers open, against 10/11 (generator alone) | at most 0.5 | 0.05 | % | tt msel=31 | 0.05 | 0.05 | met |
