| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain at 0.3 and 1.6 V output | at least 75 | 78.5 | dB | ss_hot vout=0.3 | 78.5 | 99.5 | met on the schematic |
| Step settled within 1 mV | at most 1.5 | 0.41 | us | ss | 0.3 | 0.41 | met on the schematic |
| Input offset, 3-sigma of fixed-seed mismatch | at least -6, at most 6 | 2.4 | mV | ss_hot, 3sigma of 30 samples | -2.1 | 2.4 | met on the schematic |
| Input noise at 10 kHz | at most 30 | 31.2 | nV/rtHz | ss | 25 | 31.2 | missed on the schematic (stretch) |
