| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain | at least 66 | 69.44 | dB | sf_cold_slow cload=10p | 69.44 | 73.2 | met on the schematic |
| phase margin, loop-gain probe | at least 55 | 65.6 | deg | fs_hot_1v32 cload=10p | 65.6 | 80.1 | met on the schematic |
| slew rate, slower edge | at least 5 |  | V/us |  |  |  | not measured (stretch) |
