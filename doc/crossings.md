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
| ddcc | loop_gain_100k | at least 1000 | **816.9** | **504** | **816.2** | **930.2** | **725.4** |
| ddcc | rx_ohm | at most 10 | 1.827 | 2.966 | 1.824 | 1.606 | 2.055 |
| ddcc | beta1_pole_mhz | see section 2 | 219.8 | 165.1 | 178.2 | 185.2 | 252.3 |
| ddcc | gamma_dc | 1 ± 0.005 | **0.9929** | **0.9898** | **0.9825** | **0.994** | **0.9913** |
| ddcc | pm_x_deg | at least 45 | 56.88 | 74.59 | 53.97 | 50.04 | 52.11 |
| ddcc | idd_ua | at most 300 | **400.6** | 294.3 | **488.5** | **398.3** | **415.8** |
| ddcc | copy_thd_dbc | at most −57 | -57.89 | **-52.66** | -62.14 | -57.85 | -57.48 |
| cf | cf_gain | 1 ± 0.005 | 1.001 | 1 | 1.002 | 1.001 | 1.002 |
| cf | cf_zin_ohm | at most 50 | 7.089 | 11.93 | 7.116 | 8.315 | 6.2 |
| cf | cf_zout_mohm | at least 1 | 1.932 | 1.923 | 1.755 | 1.941 | 1.878 |
| cf | pm_cf_deg | at least 45 | 72.14 | 79.67 | 70.84 | 62.71 | 71.92 |
| cf | copy_thd_dbc | at most −56.5 | -75.58 | -71.98 | -69.2 | **-31.82** | -73.16 |
| midrail | vmid_err_mv | within ±10 | -3.963 | -5.104 | -2.932 | -5.463 | -2.707 |
| midrail | zout_20m_ohm | at most 100 | 71.85 | 82.62 | 83.82 | 84.96 | 60.25 |
| midrail | pm_midrail_deg | at least 45 | 68.09 | 70.45 | 72.08 | 70.63 | 65.72 |
| bias | ib_max_err_pct | none | 1.016 | 0.7196 | 0.7487 | 0.9724 | 1.06 |
| trimarray | step_ratio_min | at least 0.5 | 0.9897 | 0.8987 | 0.9566 | 0.9632 | 0.9751 |
| trimarray | step_ratio_max | at most 1.5 | 1.029 | 1.02 | 1.137 | 1.042 | 1.056 |
| trimarray | wrong_way_steps | 0 | 0 | 0 | 0 | 0 | 0 |
