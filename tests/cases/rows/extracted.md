| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain | at least 66 | 69.228 | dB | sf_cold_slow cload=10p | 69.228 | 73.135 | met |
| phase margin, loop-gain probe | at least 55 | 60.894 | deg | fs_hot_1v32 cload=10p | 60.894 | 77.423 | met |
| slew rate, slower edge | at least 5 |  | V/us |  |  |  | not measured (stretch) |
| OTA area (0.02 mm2) | at most 20000 | 25106 | um2 | the bounding box of ota | 25106 | 25106 | missed (stretch) |
