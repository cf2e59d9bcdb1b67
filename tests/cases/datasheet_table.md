| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator decision time \| clock to completion | at most 1.2 | 1.2301 | ns | ss_cold | 0.392 | 1.2301 | missed |
| mean VOUT minus VREF at 0.5 and 4 mA | from -40 to 40 | 6.33 | mV | ff_hot iload=0.5m | -1.47 | 6.33 | met |
| mean VOUT minus VREF with mismatch | from -40 to 40 | 19.5 | mV | tt iload=0.5m sample 1 | -7.9 | 19.5 | met |
| input current beyond the load at 1 mA | at most 400 | 424.1 | uA | tt iload=1m | 424.1 | 424.1 | missed |
| current of one on pass unit | from 0.19 to 0.31 | 0.251 | mA | tt | 0.251 | 0.251 | met on the schematic |
| agreement of the model | at most 25 |  | mV |  |  |  | not measured |
