# Output noise of garlowpass by device

## 1. Budget

The table below gives each item of the noise budget against the output noise that its devices give, in nA rms from 1 kHz to 4 MHz. The figures come from `python3 doc/noise_table.py`, which runs the noise bench's .noise on the schematic (the DDCC and the current follower as drawn are their netlists, not their extractions) at each corner's own supply and temperature, at the code of that corner's small-signal trim. A closed trim switch, whose channel noise ngspice returns as NaN, is counted from its conductance and the transfer of its segment or shunt.

| Item | Budget | Goal | tt | slow_cold |
|---|---|---|---|---|
| Ladder strings and switches | 6 | 6 | 5.98 | 6.20 |
| Mid-rail | 2 | 2 | 0.30 | 0.27 |
| Bias | 1 | 1 | 0.68 | 0.77 |
| DDCC1 input | 17 | 10 | 319.51 | 414.57 |
| DDCC1 zn copy | 10 | 7 | 23.23 | 18.20 |
| DDCC2 input | 6 | 4 | 126.62 | 151.21 |
| DDCC2 zn copy | 12 | 8 | 29.17 | 22.73 |
| Current follower input | 6 | 4 | 4.66 | 4.63 |
| Current follower z copy | 12 | 8 | 11.66 | 9.64 |
| Register | 0 | 0 | 0.00 | 0.00 |
| Bench harness | 0 | 0 | 0.01 | 0.01 |
| Total | 30 | 20 | **345.98** | **442.42** |

The trimmed code and the closed switches' share at each corner are listed below.

| Corner | Code | Closed switches counted | Their share (nA) |
|---|---|---|---|
| tt | 11 | 0 | 0.000 |
| slow_cold | 5 | 0 | 0.000 |

## 2. Leading devices at tt

The 25 instances that give the most output noise at tt are listed below, out of 285.

| Instance | Output noise (nA) | Share of the total power |
|---|---|---|
| ddcc1 mirror_out | 199.16 | 33.1 % |
| ddcc1 mirror_in | 198.63 | 33.0 % |
| ddcc2 mirror_out | 80.93 | 5.5 % |
| ddcc2 mirror_in | 80.71 | 5.4 % |
| ddcc1 fold_source_b | 68.27 | 3.9 % |
| ddcc1 fold_source_a | 68.08 | 3.9 % |
| ddcc1 tail2b | 54.44 | 2.5 % |
| ddcc1 tail1b | 54.44 | 2.5 % |
| ddcc1 tail1a | 54.27 | 2.5 % |
| ddcc1 tail2a | 54.27 | 2.5 % |
| ddcc1 degen2 | 26.31 | 0.6 % |
| ddcc1 degen1 | 26.31 | 0.6 % |
| ddcc2 fold_source_b | 23.87 | 0.5 % |
| ddcc2 fold_source_a | 23.81 | 0.5 % |
| ddcc2 tail1b | 19.72 | 0.3 % |
| ddcc2 tail2b | 19.72 | 0.3 % |
| ddcc2 tail2a | 19.66 | 0.3 % |
| ddcc2 tail1a | 19.66 | 0.3 % |
| ddcc2 nmirror_out | 19.46 | 0.3 % |
| ddcc2 nmirror_in | 19.37 | 0.3 % |
| ddcc1 nmirror_out | 15.61 | 0.2 % |
| ddcc1 nmirror_in | 15.54 | 0.2 % |
| ddcc1 pair1_y2 | 9.70 | 0.1 % |
| ddcc1 pair2_xs | 9.69 | 0.1 % |
| ddcc1 pair2_y3 | 9.69 | 0.1 % |

## 3. Leading devices at slow_cold

The 25 instances that give the most output noise at slow_cold are listed below, out of 285.

| Instance | Output noise (nA) | Share of the total power |
|---|---|---|
| ddcc1 mirror_out | 261.46 | 34.9 % |
| ddcc1 mirror_in | 260.59 | 34.7 % |
| ddcc2 mirror_out | 97.72 | 4.9 % |
| ddcc2 mirror_in | 97.40 | 4.8 % |
| ddcc1 fold_source_b | 85.40 | 3.7 % |
| ddcc1 fold_source_a | 85.13 | 3.7 % |
| ddcc1 tail2b | 68.14 | 2.4 % |
| ddcc1 tail1b | 68.14 | 2.4 % |
| ddcc1 tail2a | 67.88 | 2.4 % |
| ddcc1 tail1a | 67.88 | 2.4 % |
| ddcc1 degen2 | 31.23 | 0.5 % |
| ddcc1 degen1 | 31.23 | 0.5 % |
| ddcc2 fold_source_b | 27.31 | 0.4 % |
| ddcc2 fold_source_a | 27.23 | 0.4 % |
| ddcc2 tail1b | 22.66 | 0.3 % |
| ddcc2 tail2b | 22.65 | 0.3 % |
| ddcc2 tail2a | 22.58 | 0.3 % |
| ddcc2 tail1a | 22.57 | 0.3 % |
| ddcc2 nmirror_out | 15.14 | 0.1 % |
| ddcc2 nmirror_in | 15.07 | 0.1 % |
| ddcc1 nmirror_out | 12.22 | 0.1 % |
| ddcc1 nmirror_in | 12.17 | 0.1 % |
| ddcc1 pair1_y2 | 10.81 | 0.1 % |
| ddcc1 pair2_xs | 10.81 | 0.1 % |
| ddcc1 pair1_y1 | 10.80 | 0.1 % |
