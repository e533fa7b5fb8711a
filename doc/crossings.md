# Block benches at the crossings

This record is written by doc/crossings.py from one run of each block bench under `signoff sim` at tt and at the specification's crossings. The drawn cells are simulated from their extracted layouts where their configuration names one, and the others from their schematics. A figure in bold misses the block budget beside it, and a run that failed is marked failed. The trimmed response at the passive crossings is judged by the rows of signoff/crossings.toml in every sign-off run.

## 1. Conditions

The conditions are listed below.

| Label | Condition |
|-------|-----------|
| tt | tt, 1.8 V, 27 °C, typical passives |
| slow_cold | ss, 1.62 V, 0 °C, high passives |
| ff_85c_1v62 | ff, 1.62 V, 85 °C, low passives |
| ss_low | ss, 1.8 V, 27 °C, low passives |
| ff_high | ff, 1.8 V, 27 °C, high passives |

## 2. Figures

The β1 pole has no budget at a crossing. It must stay at 300 MHz or more at tt and 200 MHz or more at slow_cold, and move by at most 20 % over supply and temperature at a corner.

| Bench | Figure | Budget | tt | slow_cold | ff_85c_1v62 | ss_low | ff_high |
|-------|--------|--------|----|-----------|-------------|--------|---------|
| ddcc | loop_gain_100k | at least 1000 | **591.2** | **337.8** | **565.5** | **712.3** | **494.8** |
| ddcc | rx_ohm | at most 10 | 2.543 | 4.447 | 2.651 | 2.112 | 3.035 |
| ddcc | beta1_pole_mhz | see section 2 | 213.3 | 38.51 | 198.5 | 189.3 | 258 |
| ddcc | gamma_dc | 1 ± 0.005 | 0.997 | **0.9932** | **0.9935** | 0.9975 | 0.9961 |
| ddcc | pm_x_deg | at least 45 | 80.46 | 91.88 | 68.67 | 67.24 | 92.02 |
| ddcc | idd_ua | at most 300 | 279.1 | 245.3 | 298.4 | 268.2 | 292.7 |
| ddcc | copy_thd_dbc | at most −57 | -57.2 | **-50.74** | -57.79 | **-56.92** | -57.3 |
| cf | cf_gain | 1 ± 0.005 | **0.9938** | **0.9878** | **0.9909** | **0.9929** | **0.9945** |
| cf | cf_zin_ohm | at most 50 | **215.7** | **246.3** | **255.1** | **248.6** | **195.1** |
| cf | cf_zout_mohm | at least 1 | **0.7294** | **0.8091** | **0.6359** | **0.7947** | **0.6645** |
| cf | pm_cf_deg | at least 45 | 103.7 | 103.9 | 101.4 | 99.51 | 109.1 |
| cf | copy_thd_dbc | at most −56.5 | -62.96 | -59.18 | -65.1 | -63.07 | -62.97 |
| midrail | vmid_err_mv | within ±10 | -3.898 | -4.569 | -3.624 | -4.561 | -3.426 |
| midrail | zout_20m_ohm | at most 100 | **190.9** | **188.7** | **211** | **203.3** | **179.6** |
| midrail | pm_midrail_deg | at least 45 | 65.12 | 66.2 | 66.19 | 66.09 | 65.11 |
| bias | ib_max_err_pct | none | 1.016 | 0.7196 | 0.7487 | 0.9724 | 1.06 |
| trimarray | step_ratio_min | at least 0.5 | 0.9897 | 0.8987 | 0.9566 | 0.9632 | 0.9751 |
| trimarray | step_ratio_max | at most 1.5 | 1.029 | 1.02 | 1.137 | 1.042 | 1.056 |
| trimarray | wrong_way_steps | 0 | 0 | 0 | 0 | 0 | 0 |
