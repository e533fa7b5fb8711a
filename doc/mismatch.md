# Mismatch run of the tester trim

This record is written by trim/mismatch.py (`make mc`) from runs of the trim bench under `signoff sim` with fixed seeds, with the DDCC and the current follower taken from their extracted layouts and the other cells from their schematics. Each sample is trimmed by the tester's search at 27 °C and 1.8 V with the corner's process and passives. The trimmed corner and the output offset current (iout into the 1 kΩ load with no input) are read at the trim condition. The held corner is read with the worst 2 % trim residual on the side the drift runs, at 85 °C with 1.62 V and at 0 °C with 1.98 V, the two ends where the nominal runs put the lowest and highest held corner. The table gives the lowest and highest held reading and how many of the two ends ran. A failed run is listed as failed, and a held run that had not ended when the run was stopped is left out and counted as not run.

## 1. Summary

The table below counts the samples of each corner and those that miss 3.88 MHz to 4.12 MHz trimmed or 3.6 MHz to 4.4 MHz held, failed runs included.

| Corner | Samples | Misses | Held ends not run | Trimmed corner, MHz | Held corner, MHz | Offset, nA |
|--------|---------|--------|--------------|---------------------|------------------|------------|
| tt | 30 | 0 | 9 | 3.9392 to 4.0620 | 3.7594 to 4.1553 | -9804.7 to 10465.5 |
| slow_cold | 10 | 0 | 0 | 3.9295 to 4.0702 | 3.7050 to 4.1911 | -9893.8 to 5298.1 |
| fast_hot | 10 | 0 | 0 | 3.9680 to 4.0485 | 3.8042 to 4.1283 | -9820.6 to 5224.4 |

## 2. Samples

Every sample is listed below.

| Corner | Sample | Code | Trimmed, MHz | Offset, nA | Held lowest, MHz | Held highest, MHz | Held ends |
|--------|--------|------|--------------|------------|------------------|-------------------|-----------|
| tt | 1 | 12 | 3.9672 | -30.2 | 3.7809 | 4.1470 | 2 of 2 |
| tt | 2 | 14 | 4.0374 | 5256.6 | 3.7679 | 4.1508 | 2 of 2 |
| tt | 3 | 12 | 4.0312 | 883.0 | 3.7752 | 4.1497 | 2 of 2 |
| tt | 4 | 13 | 3.9879 | 548.9 | 4.1442 | 4.1442 | 1 of 2 |
| tt | 5 | 13 | 3.9839 | -9804.7 | 4.1525 | 4.1525 | 1 of 2 |
| tt | 6 | 12 | 3.9711 | -9097.2 | 4.1499 | 4.1499 | 1 of 2 |
| tt | 7 | 14 | 4.0154 | 3548.5 | 4.1482 | 4.1482 | 1 of 2 |
| tt | 8 | 13 | 3.9828 | -8804.8 | 3.7725 | 4.1482 | 2 of 2 |
| tt | 9 | 13 | 3.9825 | -7599.6 | 3.7780 | 4.1446 | 2 of 2 |
| tt | 10 | 13 | 3.9506 | 1185.0 | 3.7853 | 4.1448 | 2 of 2 |
| tt | 11 | 12 | 3.9640 | -1570.0 | 3.7729 | 4.1509 | 2 of 2 |
| tt | 12 | 12 | 3.9923 | 7145.7 | 3.7694 | 4.1512 | 2 of 2 |
| tt | 13 | 12 | 4.0469 | -3261.8 | 3.7726 | 4.1518 | 2 of 2 |
| tt | 14 | 13 | 4.0258 | -5707.0 | 3.7657 | 4.1507 | 2 of 2 |
| tt | 15 | 12 | 3.9679 | -5825.2 | 3.7721 | 4.1507 | 2 of 2 |
| tt | 16 | 15 | 4.0080 | 5643.4 | 3.7865 | 4.1425 | 2 of 2 |
| tt | 17 | 11 | 4.0001 | -4801.8 | 3.7742 | 4.1495 | 2 of 2 |
| tt | 18 | 11 | 4.0518 | -4411.6 | 3.7792 | 3.7792 | 1 of 2 |
| tt | 19 | 12 | 3.9743 | 6391.2 | 3.7720 | 3.7720 | 1 of 2 |
| tt | 20 | 14 | 4.0020 | -2240.4 | 3.7753 | 3.7753 | 1 of 2 |
| tt | 21 | 13 | 4.0182 | 1144.9 | 3.7796 | 3.7796 | 1 of 2 |
| tt | 22 | 13 | 3.9717 | -4994.5 | 3.7673 | 3.7673 | 1 of 2 |
| tt | 23 | 13 | 4.0466 | -1323.0 | 3.7731 | 4.1478 | 2 of 2 |
| tt | 24 | 13 | 3.9994 | 2195.5 | 3.7594 | 4.1553 | 2 of 2 |
| tt | 25 | 13 | 3.9986 | -4680.9 | 3.7810 | 4.1456 | 2 of 2 |
| tt | 26 | 13 | 4.0620 | 3775.8 | 3.7831 | 4.1456 | 2 of 2 |
| tt | 27 | 13 | 3.9594 | -4093.8 | 3.7831 | 4.1441 | 2 of 2 |
| tt | 28 | 11 | 4.0190 | -5022.2 | 3.7688 | 4.1544 | 2 of 2 |
| tt | 29 | 14 | 4.0287 | 10465.5 | 3.7830 | 4.1455 | 2 of 2 |
| tt | 30 | 12 | 3.9392 | 54.8 | 3.7762 | 4.1491 | 2 of 2 |
| slow_cold | 1 | 5 | 3.9447 | 446.9 | 3.7461 | 4.1722 | 2 of 2 |
| slow_cold | 2 | 7 | 3.9810 | 5298.1 | 3.7362 | 4.1715 | 2 of 2 |
| slow_cold | 3 | 5 | 4.0388 | 814.2 | 3.7386 | 4.1737 | 2 of 2 |
| slow_cold | 4 | 5 | 4.0525 | -1199.8 | 3.7509 | 4.1764 | 2 of 2 |
| slow_cold | 5 | 5 | 4.0702 | -9893.8 | 3.7050 | 4.1911 | 2 of 2 |
| slow_cold | 6 | 5 | 3.9645 | -8576.1 | 3.7314 | 4.1772 | 2 of 2 |
| slow_cold | 7 | 7 | 3.9579 | 3138.2 | 3.7507 | 4.1688 | 2 of 2 |
| slow_cold | 8 | 6 | 3.9295 | -7968.3 | 3.7213 | 4.1813 | 2 of 2 |
| slow_cold | 9 | 6 | 3.9323 | -6306.3 | 3.7320 | 4.1733 | 2 of 2 |
| slow_cold | 10 | 5 | 4.0511 | 1612.6 | 3.7387 | 4.1746 | 2 of 2 |
| fast_hot | 1 | 22 | 3.9697 | -681.4 | 3.8217 | 4.1219 | 2 of 2 |
| fast_hot | 2 | 24 | 4.0452 | 5224.4 | 3.8042 | 4.1283 | 2 of 2 |
| fast_hot | 3 | 23 | 3.9680 | 922.5 | 3.8186 | 4.1217 | 2 of 2 |
| fast_hot | 4 | 23 | 4.0485 | 2463.2 | 3.8281 | 4.1203 | 2 of 2 |
| fast_hot | 5 | 23 | 4.0042 | -9787.6 | 3.8085 | 4.1264 | 2 of 2 |
| fast_hot | 6 | 22 | 3.9875 | -9690.3 | 3.8134 | 4.1240 | 2 of 2 |
| fast_hot | 7 | 24 | 4.0485 | 4026.1 | 3.8181 | 4.1252 | 2 of 2 |
| fast_hot | 8 | 23 | 4.0335 | -9820.6 | 3.8165 | 4.1245 | 2 of 2 |
| fast_hot | 9 | 23 | 4.0184 | -9049.6 | 3.8183 | 4.1227 | 2 of 2 |
| fast_hot | 10 | 23 | 3.9907 | 738.5 | 3.8221 | 4.1209 | 2 of 2 |
