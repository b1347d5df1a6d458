# Rows

<!-- rows: written by doc/rows.py from signoff's spec/table.md of both runs; do not edit -->
| row | limit | schematic | where | extracted | where | status |
|---|---|---|---|---|---|---|
| open-loop gain | at least 66 dB | 69.44 dB | sf_cold_slow cload=10p | 69.228 dB | sf_cold_slow cload=10p | met |
| phase margin, loop-gain probe | at least 55 deg | 65.6 deg | fs_hot_1v32 cload=10p | 60.894 deg | fs_hot_1v32 cload=10p | met |
| slew rate, slower edge | at least 5 V/us | not measured |  | not measured |  | not measured (stretch) |
| OTA area (0.02 mm2) | at most 20000 um2 |  |  | 25106 um2 | the bounding box of ota | missed (stretch) |
<!-- end of rows -->

After the table.
