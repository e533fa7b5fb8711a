# Headroom of the DDCC

## 1. Conditions

The table was taken from operating points of netlist/ddcc.spice at slow_cold (ss, 1.62 V, 0 °C). All three y inputs and x sat at 0.61 V, 0.81 V and 1.01 V, and the x pin carried 0 µA and ±40 µA at each level, with zn held at vmid. Each row gives the case with the smallest margin, which is Vds − Vdsat in magnitude with the model's Vdsat. The target is a margin of at least 50 mV in every row.

## 2. Margins at slow_cold

The worst case of each device at slow_cold is listed below.

| Device | Vds (V) | Vdsat (V) | Margin (mV) | Worst case |
|--------|---------|-----------|-------------|------------|
| bias_ref | 0.677 | 0.126 | 551 | 0.61 V, -40 µA |
| bias_nsource | 0.800 | 0.126 | 674 | 0.61 V, -40 µA |
| bias_ndiode | 0.819 | 0.173 | 646 | 0.61 V, -40 µA |
| ncas_source | 0.567 | 0.137 | 430 | 0.61 V, -40 µA |
| ncas_diode | 1.050 | 0.369 | 682 | 0.61 V, -40 µA |
| pcas_sink | 0.589 | 0.173 | 416 | 0.61 V, -40 µA |
| pcas_diode | 1.028 | 0.400 | 628 | 0.61 V, -40 µA |
| pfold_sink | 0.671 | 0.173 | 498 | 0.61 V, -40 µA |
| pfold_diode | 0.946 | 0.339 | 607 | 0.61 V, -40 µA |
| tail1 | 0.408 | 0.170 | 238 | 0.61 V, -40 µA |
| tail2 | 0.409 | 0.170 | 239 | 0.61 V, 0 |
| pair1_y1 | 0.695 | 0.110 | 584 | 1.01 V, 40 µA |
| pair1_y2 | 0.692 | 0.110 | 582 | 1.01 V, -40 µA |
| pair2_y3 | 0.695 | 0.110 | 584 | 1.01 V, 40 µA |
| pair2_xs | 0.691 | 0.112 | 579 | 1.01 V, -40 µA |
| fold_source_a | 0.182 | 0.126 | 55 | 0.61 V, 0 |
| fold_source_b | 0.174 | 0.126 | 48 | 0.61 V, -40 µA |
| fold_cas_a | 0.735 | 0.134 | 600 | 0.61 V, 40 µA |
| fold_cas_b | 0.384 | 0.140 | 244 | 0.61 V, -40 µA |
| mirror_in | 0.294 | 0.135 | 159 | 0.61 V, 40 µA |
| mirror_in_cas | 0.399 | 0.093 | 306 | 1.01 V, -40 µA |
| mirror_out | 0.293 | 0.135 | 158 | 0.61 V, 40 µA |
| mirror_out_cas | 0.354 | 0.096 | 259 | 0.61 V, 40 µA |
| stackp_top | 0.639 | 0.183 | 456 | 0.61 V, -40 µA |
| stackp_float | 0.687 | 0.127 | 560 | 0.61 V, -40 µA |
| stackp_sink | 0.291 | 0.173 | 118 | 0.61 V, -40 µA |
| stackn_source | 0.128 | 0.137 | -9 | 0.61 V, -40 µA |
| stackn_float | 0.787 | 0.078 | 708 | 0.61 V, -40 µA |
| stackn_bottom | 0.704 | 0.087 | 617 | 0.61 V, -40 µA |
| float_p | 0.123 | 0.043 | 80 | 1.01 V, 40 µA |
| float_n | 0.122 | 0.114 | 8 | 1.01 V, 40 µA |
| out_p | 0.280 | 0.303 | -23 | 1.01 V, 40 µA |
| out_pcas | 0.185 | 0.081 | 104 | 1.01 V, -40 µA |
| out_ncas | 0.263 | 0.061 | 202 | 0.61 V, 40 µA |
| out_n | 0.263 | 0.132 | 131 | 0.61 V, -40 µA |
| copy_p | 0.297 | 0.303 | -6 | 1.01 V, 40 µA |
| copy_pcas | 0.547 | 0.169 | 378 | 1.01 V, 40 µA |
| copy_ncas | 0.562 | 0.101 | 460 | 0.61 V, -40 µA |
| copy_n | 0.274 | 0.132 | 142 | 0.61 V, -40 µA |
| nmirror_in | 0.209 | 0.180 | 28 | 1.01 V, 40 µA |
| nmirror_icas | 0.215 | 0.100 | 115 | 0.61 V, -40 µA |
| nmirror_out | 0.209 | 0.180 | 29 | 1.01 V, 40 µA |
| nmirror_ocas | 0.422 | 0.099 | 323 | 0.61 V, -40 µA |
| pmirror_in | 0.228 | 0.199 | 29 | 0.61 V, -40 µA |
| pmirror_icas | 0.260 | 0.084 | 175 | 0.61 V, 40 µA |
| pmirror_out | 0.229 | 0.199 | 30 | 0.61 V, -40 µA |
| pmirror_ocas | 0.455 | 0.079 | 376 | 0.61 V, 40 µA |

## 3. Rows that miss the target

The target is not met. At slow_cold, nine devices fall below 50 mV. Above 0.61 V the input pairs and their tails hold at least 238 mV, so the native pairs at L = 0.9 µm cover the whole input swing. The misses are elsewhere in the cell. The push device and its replica (out_p, copy_p) reach the edge of saturation at 40 µA of push current. The Z mirror devices (nmirror, pmirror) hold about 30 mV at 40 µA. The floating NMOS of the class-AB control (float_n) holds 8 mV at the top of the swing. The 5 µA source of the NMOS control stack (stackn_source) sits 9 mV inside triode in every case. The folded-cascode sources hold 48 mV to 55 mV.

The same sweep was run at fast_hot (ff, 1.98 V, 85 °C) with inputs from 0.79 V to 1.19 V. The rows below miss the target there.

| Device | Vds (V) | Vdsat (V) | Margin (mV) | Worst case |
|--------|---------|-----------|-------------|------------|
| fold_cas_b | 0.164 | 0.240 | -76 | 0.79 V, -40 µA |
| out_p | 0.429 | 0.443 | -14 | 1.19 V, 40 µA |
| out_pcas | 0.256 | 0.217 | 39 | 1.19 V, -40 µA |
| copy_p | 0.466 | 0.443 | 23 | 1.19 V, 40 µA |
| nmirror_in | 0.202 | 0.268 | -66 | 1.19 V, 40 µA |
| nmirror_out | 0.205 | 0.268 | -63 | 1.19 V, 40 µA |
| pmirror_in | 0.312 | 0.313 | -1 | 0.79 V, -40 µA |
| pmirror_icas | 0.054 | 0.323 | -269 | 0.79 V, 40 µA |
| pmirror_out | 0.356 | 0.313 | 43 | 0.79 V, -40 µA |

At fast_hot the fixed cascode gate voltages do not track the lower thresholds. The PMOS Z-mirror input cascode then sits deep in triode at 40 µA of pull current, and the folded cascode on the output side is 76 mV inside triode. The cascode gates need per-branch replica biasing before this table can pass.
