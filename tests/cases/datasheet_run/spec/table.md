| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| midband differential gain | at least 38.5, at most 41.5 | 41.2 | dB | slow_cold | 39.845 | 41.2 | met |
| CMRR at 1 kHz, worst of the mismatch run | at least 50 | 61.25 | dB | tt sample 2 | 61.25 | 88 | met |
| input-referred noise | at most 5 | 4 | uVrms | tt | 3.7 | 4 | met |
| input-referred noise | at most 3.5 | 4 | uVrms | tt | 3.7 | 4 | missed (stretch) |
