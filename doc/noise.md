# Output noise of garlowpass by device

## 1. Budget

The table below gives each item of the noise budget against the output noise that its devices give, in nA rms from 1 kHz to 4 MHz. The figures come from `python3 doc/noise_table.py`, which runs the noise bench's .noise on the schematic (the DDCC and the current follower as drawn are their netlists, not their extractions) at each corner's own supply and temperature, at the code of that corner's small-signal trim. A closed trim switch, whose channel noise ngspice returns as NaN, is counted from its conductance and the transfer of its segment or shunt.

| Item | Budget | Goal | tt | slow_cold |
|---|---|---|---|---|
| Ladder strings and switches | 6 | 6 | 5.99 | 6.12 |
| Mid-rail | 2 | 2 | 4.62 | 4.79 |
| Bias | 1 | 1 | 0.87 | 0.94 |
| DDCC1 input | 17 | 10 | 318.56 | 409.39 |
| DDCC1 zn copy | 10 | 7 | 22.90 | 17.91 |
| DDCC2 input | 6 | 4 | 123.48 | 149.48 |
| DDCC2 zn copy | 12 | 8 | 28.86 | 22.34 |
| Current follower input | 6 | 4 | 21.46 | 19.70 |
| Current follower z copy | 12 | 8 | 22.62 | 19.47 |
| Register | 0 | 0 | 0.00 | 0.00 |
| Bench harness | 0 | 0 | 0.02 | 0.02 |
| Total | 30 | 20 | **345.13** | **437.71** |

The trimmed code and the closed switches' share at each corner are listed below.

| Corner | Code | Closed switches counted | Their share (nA) |
|---|---|---|---|
| tt | 12 | 2 | 0.365 |
| slow_cold | 5 | 0 | 0.000 |

## 2. Leading devices at tt

The 25 instances that give the most output noise at tt are listed below, out of 262.

| Instance | Output noise (nA) | Share of the total power |
|---|---|---|
| ddcc1 mirror_out | 198.60 | 33.1 % |
| ddcc1 mirror_in | 198.07 | 32.9 % |
| ddcc2 mirror_out | 78.93 | 5.2 % |
| ddcc2 mirror_in | 78.72 | 5.2 % |
| ddcc1 fold_source_b | 68.03 | 3.9 % |
| ddcc1 fold_source_a | 67.84 | 3.9 % |
| ddcc1 tail2b | 54.26 | 2.5 % |
| ddcc1 tail1b | 54.26 | 2.5 % |
| ddcc1 tail1a | 54.08 | 2.5 % |
| ddcc1 tail2a | 54.08 | 2.5 % |
| ddcc1 degen2 | 26.21 | 0.6 % |
| ddcc1 degen1 | 26.21 | 0.6 % |
| ddcc2 fold_source_b | 23.25 | 0.5 % |
| ddcc2 fold_source_a | 23.19 | 0.5 % |
| ddcc2 nmirror_out | 19.24 | 0.3 % |
| ddcc2 tail1b | 19.21 | 0.3 % |
| ddcc2 tail2b | 19.21 | 0.3 % |
| ddcc2 tail2a | 19.16 | 0.3 % |
| ddcc2 tail1a | 19.16 | 0.3 % |
| ddcc2 nmirror_in | 19.15 | 0.3 % |
| cf out_n | 17.76 | 0.3 % |
| cf copy_n | 17.75 | 0.3 % |
| ddcc1 nmirror_out | 15.38 | 0.2 % |
| ddcc1 nmirror_in | 15.31 | 0.2 % |
| ddcc1 pair1_y2 | 9.66 | 0.1 % |

## 3. Leading devices at slow_cold

The 25 instances that give the most output noise at slow_cold are listed below, out of 262.

| Instance | Output noise (nA) | Share of the total power |
|---|---|---|
| ddcc1 mirror_out | 258.13 | 34.8 % |
| ddcc1 mirror_in | 257.28 | 34.5 % |
| ddcc2 mirror_out | 96.61 | 4.9 % |
| ddcc2 mirror_in | 96.29 | 4.8 % |
| ddcc1 fold_source_b | 84.42 | 3.7 % |
| ddcc1 fold_source_a | 84.15 | 3.7 % |
| ddcc1 tail2b | 67.33 | 2.4 % |
| ddcc1 tail1b | 67.33 | 2.4 % |
| ddcc1 tail2a | 67.08 | 2.3 % |
| ddcc1 tail1a | 67.08 | 2.3 % |
| ddcc1 degen2 | 30.88 | 0.5 % |
| ddcc1 degen1 | 30.88 | 0.5 % |
| ddcc2 fold_source_b | 26.99 | 0.4 % |
| ddcc2 fold_source_a | 26.90 | 0.4 % |
| ddcc2 tail1b | 22.39 | 0.3 % |
| ddcc2 tail2b | 22.38 | 0.3 % |
| ddcc2 tail2a | 22.31 | 0.3 % |
| ddcc2 tail1a | 22.31 | 0.3 % |
| cf out_n | 14.87 | 0.1 % |
| ddcc2 nmirror_out | 14.87 | 0.1 % |
| ddcc2 nmirror_in | 14.80 | 0.1 % |
| cf copy_n | 14.80 | 0.1 % |
| ddcc1 nmirror_out | 12.02 | 0.1 % |
| ddcc1 nmirror_in | 11.96 | 0.1 % |
| ddcc1 pair1_y2 | 10.68 | 0.1 % |
