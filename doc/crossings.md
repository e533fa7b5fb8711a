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
| ddcc | loop_gain_100k | at least 1000 | 1214 | **721.7** | **730.1** | 1622 | **894.1** |
| ddcc | rx_ohm | at most 10 | 1.233 | 2.075 | 2.048 | 0.9229 | 1.673 |
| ddcc | beta1_pole_mhz | see section 2 | 243.8 | 129.7 | 252.8 | 283.9 | 179 |
| ddcc | gamma_dc | 1 ± 0.005 | 0.9986 | **0.994** | **0.9943** | 0.9991 | 0.9972 |
| ddcc | pm_x_deg | at least 45 | 51.17 | 69.06 | 48.66 | **34.21** | 63.99 |
| ddcc | idd_ua | at most 300 | 271.8 | 241.3 | 281.7 | 269.4 | 276.9 |
| ddcc | copy_thd_dbc | at most −57 | **-55.35** | **-51.1** | -58.29 | **-55.77** | **-55.6** |
| cf | cf_gain | 1 ± 0.005 | **0.9938** | **0.9878** | **0.9909** | **0.9929** | **0.9946** |
| cf | cf_zin_ohm | at most 50 | **215.7** | **246.3** | **255.1** | **246.5** | **196** |
| cf | cf_zout_mohm | at least 1 | **0.7294** | **0.8091** | **0.6359** | **0.8134** | **0.6909** |
| cf | pm_cf_deg | at least 45 | 103.7 | 103.9 | 101.4 | 100.1 | 109.5 |
| cf | copy_thd_dbc | at most −56.5 | -62.96 | -59.18 | -65.1 | -63.62 | -63.16 |
| midrail | vmid_err_mv | within ±10 | -3.898 | -4.569 | -3.624 | -4.561 | -3.426 |
| midrail | zout_20m_ohm | at most 100 | **190.9** | **188.7** | **211** | **203.3** | **179.6** |
| midrail | pm_midrail_deg | at least 45 | 65.12 | 66.2 | 66.19 | 66.09 | 65.11 |
| bias | ib_max_err_pct | none | 1.016 | 0.7196 | 0.7487 | 0.9724 | 1.06 |
| trimarray | step_ratio_min | at least 0.5 | 0.9897 | 0.8987 | 0.9566 | 0.9632 | 0.9751 |
| trimarray | step_ratio_max | at most 1.5 | 1.029 | 1.02 | 1.137 | 1.042 | 1.056 |
| trimarray | wrong_way_steps | 0 | 0 | 0 | 0 | 0 | 0 |
