# Output noise of garlowpass by device

## 1. Budget

The table below gives each item of the noise budget against the output noise that its devices give, in nA rms from 1 kHz to 4 MHz. The figures come from `python3 doc/noise_table.py`, which runs the noise bench's .noise on the schematic (the drawn cells as their netlists, not their extractions) at each corner's own supply and temperature, at the code of that corner's trim. A closed trim switch, whose channel noise ngspice returns as NaN, is counted from its conductance and the transfer of its segment or shunt.

| Item | Budget | Goal | tt | slow_cold |
|---|---|---|---|---|
| Ladder strings and switches | 6 | 6 | 5.89 | 5.98 |
| Mid-rail | 2 | 2 | 0.41 | 0.31 |
| Bias | 1 | 1 | 0.36 | 0.37 |
| DDCC1 input | 17 | 10 | 21.29 | 24.88 |
| DDCC1 zn copy | 10 | 7 | 19.82 | 17.56 |
| DDCC2 input | 6 | 4 | 13.26 | 13.15 |
| DDCC2 zn copy | 12 | 8 | 25.60 | 22.40 |
| Current follower input | 6 | 4 | 4.47 | 4.56 |
| Current follower z copy | 12 | 8 | 11.66 | 9.64 |
| Register | 0 | 0 | 0.00 | 0.00 |
| Bench harness | 0 | 0 | 0.01 | 0.01 |
| Total | 30 | 20 | **43.22** | **41.85** |

The trimmed code and the closed switches' share at each corner are listed below.

| Corner | Code | Closed switches counted | Their share (nA) |
|---|---|---|---|
| tt | 17 | 2 | 0.323 |
| slow_cold | 9 | 0 | 0.000 |

## 2. Leading devices at tt

The 25 instances that give the most output noise at tt are listed below, out of 329.

| Instance | Output noise (nA) | Share of the total power |
|---|---|---|
| ddcc2 nmirror_out | 15.78 | 13.3 % |
| ddcc2 nmirror_in | 15.62 | 13.1 % |
| ddcc1 nmirror_out | 12.35 | 8.2 % |
| ddcc1 nmirror_in | 12.22 | 8.0 % |
| ddcc2 out_n | 8.72 | 4.1 % |
| ddcc2 copy_n | 8.70 | 4.1 % |
| ddcc1 mirror_out | 8.33 | 3.7 % |
| ddcc1 mirror_in | 8.25 | 3.6 % |
| cf nmir_out | 7.04 | 2.6 % |
| cf nmir_in | 7.04 | 2.6 % |
| ddcc1 out_n | 6.66 | 2.4 % |
| ddcc1 copy_n | 6.61 | 2.3 % |
| ddcc1 pair1_y2 | 6.14 | 2.0 % |
| ddcc1 pair2_xs | 6.13 | 2.0 % |
| ddcc1 pair2_y3 | 6.13 | 2.0 % |
| ddcc1 pair1_y1 | 6.13 | 2.0 % |
| ddcc1 fold_source_b | 5.76 | 1.8 % |
| ddcc1 fold_source_a | 5.70 | 1.7 % |
| ddcc2 pmirror_out | 5.68 | 1.7 % |
| ddcc2 pmirror_in | 5.68 | 1.7 % |
| ddcc2 out_p | 4.67 | 1.2 % |
| ddcc2 copy_p | 4.66 | 1.2 % |
| cf pmir_out | 4.30 | 1.0 % |
| cf pmir_in | 4.29 | 1.0 % |
| ddcc1 pmirror_out | 4.16 | 0.9 % |

## 3. Leading devices at slow_cold

The 25 instances that give the most output noise at slow_cold are listed below, out of 329.

| Instance | Output noise (nA) | Share of the total power |
|---|---|---|
| ddcc2 nmirror_out | 14.00 | 11.2 % |
| ddcc2 nmirror_in | 13.88 | 11.0 % |
| ddcc1 nmirror_out | 11.10 | 7.0 % |
| ddcc1 nmirror_in | 11.01 | 6.9 % |
| ddcc1 mirror_out | 9.87 | 5.6 % |
| ddcc1 mirror_in | 9.77 | 5.4 % |
| ddcc1 pair2_xs | 7.33 | 3.1 % |
| ddcc1 pair1_y2 | 7.32 | 3.1 % |
| ddcc1 pair1_y1 | 7.32 | 3.1 % |
| ddcc1 pair2_y3 | 7.32 | 3.1 % |
| ddcc1 fold_source_b | 7.32 | 3.1 % |
| ddcc1 fold_source_a | 7.23 | 3.0 % |
| ddcc2 out_n | 6.99 | 2.8 % |
| ddcc2 copy_n | 6.97 | 2.8 % |
| cf nmir_out | 5.77 | 1.9 % |
| cf nmir_in | 5.77 | 1.9 % |
| ddcc1 out_n | 5.34 | 1.6 % |
| ddcc1 copy_n | 5.27 | 1.6 % |
| ddcc2 pmirror_out | 4.79 | 1.3 % |
| ddcc2 pmirror_in | 4.78 | 1.3 % |
| ddcc2 mirror_out | 4.36 | 1.1 % |
| ddcc1 range2_tail_b | 4.34 | 1.1 % |
| ddcc2 out_p | 4.33 | 1.1 % |
| ddcc2 mirror_in | 4.32 | 1.1 % |
| ddcc2 copy_p | 4.31 | 1.1 % |
