# Output noise of garlowpass by device

## 1. Budget

The table below gives each item of the noise budget against the output noise that its devices give, in nA rms from 1 kHz to 4 MHz. The figures come from `python3 doc/noise_table.py`, which runs the noise bench's .noise on the schematic (the DDCC and the current follower as drawn are their netlists, not their extractions) at each corner's own supply and temperature, at the code of that corner's trim. A closed trim switch, whose channel noise ngspice returns as NaN, is counted from its conductance and the transfer of its segment or shunt.

| Item | Budget | Goal | tt | slow_cold |
|---|---|---|---|---|
| Ladder strings and switches | 6 | 6 | 6.11 | 6.19 |
| Mid-rail | 2 | 2 | 0.41 | 0.33 |
| Bias | 1 | 1 | 0.37 | 0.39 |
| DDCC1 input | 17 | 10 | 22.67 | 26.59 |
| DDCC1 zn copy | 10 | 7 | 19.93 | 17.62 |
| DDCC2 input | 6 | 4 | 13.91 | 13.99 |
| DDCC2 zn copy | 12 | 8 | 25.60 | 22.40 |
| Current follower input | 6 | 4 | 4.99 | 5.09 |
| Current follower z copy | 12 | 8 | 11.66 | 9.64 |
| Register | 0 | 0 | 0.00 | 0.00 |
| Bench harness | 0 | 0 | 0.01 | 0.01 |
| Total | 30 | 20 | **44.26** | **43.27** |

The trimmed code and the closed switches' share at each corner are listed below.

| Corner | Code | Closed switches counted | Their share (nA) |
|---|---|---|---|
| tt | 13 | 2 | 0.352 |
| slow_cold | 6 | 0 | 0.000 |

## 2. Leading devices at tt

The 25 instances that give the most output noise at tt are listed below, out of 321.

| Instance | Output noise (nA) | Share of the total power |
|---|---|---|
| ddcc2 nmirror_out | 15.78 | 12.7 % |
| ddcc2 nmirror_in | 15.62 | 12.5 % |
| ddcc1 nmirror_out | 12.43 | 7.9 % |
| ddcc1 nmirror_in | 12.31 | 7.7 % |
| ddcc1 mirror_out | 8.93 | 4.1 % |
| ddcc1 mirror_in | 8.84 | 4.0 % |
| ddcc2 out_n | 8.73 | 3.9 % |
| ddcc2 copy_n | 8.70 | 3.9 % |
| cf nmir_out | 7.04 | 2.5 % |
| cf nmir_in | 7.04 | 2.5 % |
| ddcc1 out_n | 6.68 | 2.3 % |
| ddcc1 copy_n | 6.63 | 2.2 % |
| ddcc1 pair1_y2 | 6.59 | 2.2 % |
| ddcc1 pair2_xs | 6.59 | 2.2 % |
| ddcc1 pair2_y3 | 6.58 | 2.2 % |
| ddcc1 pair1_y1 | 6.58 | 2.2 % |
| ddcc1 fold_source_b | 6.19 | 2.0 % |
| ddcc1 fold_source_a | 6.13 | 1.9 % |
| ddcc2 pmirror_out | 5.69 | 1.7 % |
| ddcc2 pmirror_in | 5.68 | 1.6 % |
| ddcc2 out_p | 4.67 | 1.1 % |
| ddcc2 copy_p | 4.66 | 1.1 % |
| cf pmir_out | 4.30 | 0.9 % |
| cf pmir_in | 4.29 | 0.9 % |
| ddcc2 mirror_out | 4.23 | 0.9 % |

## 3. Leading devices at slow_cold

The 25 instances that give the most output noise at slow_cold are listed below, out of 321.

| Instance | Output noise (nA) | Share of the total power |
|---|---|---|
| ddcc2 nmirror_out | 14.00 | 10.5 % |
| ddcc2 nmirror_in | 13.88 | 10.3 % |
| ddcc1 nmirror_out | 11.15 | 6.6 % |
| ddcc1 nmirror_in | 11.06 | 6.5 % |
| ddcc1 mirror_out | 10.58 | 6.0 % |
| ddcc1 mirror_in | 10.47 | 5.9 % |
| ddcc1 pair2_xs | 7.87 | 3.3 % |
| ddcc1 pair1_y2 | 7.86 | 3.3 % |
| ddcc1 pair1_y1 | 7.86 | 3.3 % |
| ddcc1 pair2_y3 | 7.86 | 3.3 % |
| ddcc1 fold_source_b | 7.86 | 3.3 % |
| ddcc1 fold_source_a | 7.76 | 3.2 % |
| ddcc2 out_n | 7.00 | 2.6 % |
| ddcc2 copy_n | 6.97 | 2.6 % |
| cf nmir_out | 5.77 | 1.8 % |
| cf nmir_in | 5.77 | 1.8 % |
| ddcc1 out_n | 5.34 | 1.5 % |
| ddcc1 copy_n | 5.27 | 1.5 % |
| ddcc2 mirror_out | 4.81 | 1.2 % |
| ddcc2 pmirror_out | 4.79 | 1.2 % |
| ddcc2 pmirror_in | 4.78 | 1.2 % |
| ddcc2 mirror_in | 4.76 | 1.2 % |
| ddcc1 range2_tail_b | 4.65 | 1.2 % |
| ddcc1 range2_tail_a | 4.58 | 1.1 % |
| ddcc2 out_p | 4.33 | 1.0 % |
