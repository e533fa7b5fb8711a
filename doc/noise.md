# Output noise of garlowpass by device

## 1. Budget

The table below gives each item of the noise budget against the output noise that its devices give, in nA rms from 1 kHz to 4 MHz. The figures come from `python3 doc/noise_table.py`, which runs the noise bench's .noise on the schematic (the DDCC and the current follower as drawn are their netlists, not their extractions) at each corner's own supply and temperature, at the code of that corner's small-signal trim. A closed trim switch, whose channel noise ngspice returns as NaN, is counted from its conductance and the transfer of its segment or shunt.

| Item | Budget | Goal | tt | slow_cold |
|---|---|---|---|---|
| Ladder strings and switches | 6 | 6 | 6.00 | 6.24 |
| Mid-rail | 2 | 2 | 3.73 | 3.98 |
| Bias | 1 | 1 | 0.69 | 0.79 |
| DDCC1 input | 17 | 10 | 320.94 | 417.39 |
| DDCC1 zn copy | 10 | 7 | 23.27 | 18.24 |
| DDCC2 input | 6 | 4 | 126.99 | 151.83 |
| DDCC2 zn copy | 12 | 8 | 29.21 | 22.76 |
| Current follower input | 6 | 4 | 5.11 | 5.11 |
| Current follower z copy | 12 | 8 | 11.67 | 9.65 |
| Register | 0 | 0 | 0.00 | 0.00 |
| Bench harness | 0 | 0 | 0.01 | 0.02 |
| Total | 30 | 20 | **347.47** | **445.30** |

The trimmed code and the closed switches' share at each corner are listed below.

| Corner | Code | Closed switches counted | Their share (nA) |
|---|---|---|---|
| tt | 11 | 0 | 0.000 |
| slow_cold | 5 | 0 | 0.000 |

## 2. Leading devices at tt

The 25 instances that give the most output noise at tt are listed below, out of 266.

| Instance | Output noise (nA) | Share of the total power |
|---|---|---|
| ddcc1 mirror_out | 200.04 | 33.1 % |
| ddcc1 mirror_in | 199.51 | 33.0 % |
| ddcc2 mirror_out | 81.16 | 5.5 % |
| ddcc2 mirror_in | 80.94 | 5.4 % |
| ddcc1 fold_source_b | 68.59 | 3.9 % |
| ddcc1 fold_source_a | 68.40 | 3.9 % |
| ddcc1 tail2b | 54.70 | 2.5 % |
| ddcc1 tail1b | 54.69 | 2.5 % |
| ddcc1 tail1a | 54.52 | 2.5 % |
| ddcc1 tail2a | 54.52 | 2.5 % |
| ddcc1 degen2 | 26.43 | 0.6 % |
| ddcc1 degen1 | 26.43 | 0.6 % |
| ddcc2 fold_source_b | 23.95 | 0.5 % |
| ddcc2 fold_source_a | 23.89 | 0.5 % |
| ddcc2 tail1b | 19.79 | 0.3 % |
| ddcc2 tail2b | 19.78 | 0.3 % |
| ddcc2 tail2a | 19.73 | 0.3 % |
| ddcc2 tail1a | 19.72 | 0.3 % |
| ddcc2 nmirror_out | 19.48 | 0.3 % |
| ddcc2 nmirror_in | 19.39 | 0.3 % |
| ddcc1 nmirror_out | 15.64 | 0.2 % |
| ddcc1 nmirror_in | 15.56 | 0.2 % |
| ddcc1 pair1_y2 | 9.74 | 0.1 % |
| ddcc1 pair2_xs | 9.74 | 0.1 % |
| ddcc1 pair2_y3 | 9.73 | 0.1 % |

## 3. Leading devices at slow_cold

The 25 instances that give the most output noise at slow_cold are listed below, out of 266.

| Instance | Output noise (nA) | Share of the total power |
|---|---|---|
| ddcc1 mirror_out | 263.22 | 34.9 % |
| ddcc1 mirror_in | 262.35 | 34.7 % |
| ddcc2 mirror_out | 98.10 | 4.9 % |
| ddcc2 mirror_in | 97.78 | 4.8 % |
| ddcc1 fold_source_b | 86.01 | 3.7 % |
| ddcc1 fold_source_a | 85.74 | 3.7 % |
| ddcc1 tail2b | 68.62 | 2.4 % |
| ddcc1 tail1b | 68.62 | 2.4 % |
| ddcc1 tail2a | 68.36 | 2.4 % |
| ddcc1 tail1a | 68.36 | 2.4 % |
| ddcc1 degen2 | 31.46 | 0.5 % |
| ddcc1 degen1 | 31.46 | 0.5 % |
| ddcc2 fold_source_b | 27.45 | 0.4 % |
| ddcc2 fold_source_a | 27.36 | 0.4 % |
| ddcc2 tail1b | 22.76 | 0.3 % |
| ddcc2 tail2b | 22.76 | 0.3 % |
| ddcc2 tail2a | 22.68 | 0.3 % |
| ddcc2 tail1a | 22.68 | 0.3 % |
| ddcc2 nmirror_out | 15.16 | 0.1 % |
| ddcc2 nmirror_in | 15.09 | 0.1 % |
| ddcc1 nmirror_out | 12.24 | 0.1 % |
| ddcc1 nmirror_in | 12.19 | 0.1 % |
| ddcc1 pair1_y2 | 10.89 | 0.1 % |
| ddcc1 pair2_xs | 10.88 | 0.1 % |
| ddcc1 pair1_y1 | 10.88 | 0.1 % |
