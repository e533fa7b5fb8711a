# Mismatch run of the tester trim

This record is written by trim/mismatch.py (`make mc`) from runs of the trim bench under `signoff sim` with fixed seeds, with every drawn leaf cell taken from its extracted layout, the top-level routes as wire-load estimates and the register as XSPICE gates. Each sample is trimmed by the tester's search at 27 °C and 1.8 V with the corner's process and passives. The trimmed corner and the output offset current (iout into the 1 kΩ load with no input) are read at the trim condition. The held corner is read with the worst 2 % trim residual on the side the drift runs, at 85 °C with 1.62 V and at 0 °C with 1.98 V, the two ends where the nominal runs put the lowest and highest held corner. The table gives the lowest and highest held reading and how many of the two ends ran. A failed run is listed as failed, and a held run that had not ended when the run was stopped is left out and counted as not run.

## 1. Summary

The table below counts the samples of each corner and those that miss 3.88 MHz to 4.12 MHz trimmed or 3.6 MHz to 4.4 MHz held, failed runs included.

| Corner | Samples | Misses | Held ends not run | Trimmed corner, MHz | Held corner, MHz | Offset, nA |
|--------|---------|--------|--------------|---------------------|------------------|------------|
| tt | 30 | 0 | 0 | 3.9226 to 4.0851 | 3.7486 to 4.1664 | -7064.1 to 10162.0 |
| slow_cold | 10 | 0 | 0 | 3.9245 to 4.0457 | 3.7280 to 4.1884 | -3963.5 to 7418.4 |
| fast_hot | 10 | 0 | 0 | 3.9468 to 4.0507 | 3.7950 to 4.1401 | -4379.0 to 8473.2 |

## 2. Samples

Every sample is listed below.

| Corner | Sample | Code | Trimmed, MHz | Offset, nA | Held lowest, MHz | Held highest, MHz | Held ends |
|--------|--------|------|--------------|------------|------------------|-------------------|-----------|
| tt | 1 | 12 | 4.0341 | 2224.0 | 3.7848 | 4.1530 | 2 of 2 |
| tt | 2 | 14 | 3.9405 | 1947.1 | 3.7723 | 4.1587 | 2 of 2 |
| tt | 3 | 12 | 3.9844 | -89.6 | 3.7896 | 4.1513 | 2 of 2 |
| tt | 4 | 13 | 3.9858 | -3913.8 | 3.7778 | 4.1528 | 2 of 2 |
| tt | 5 | 11 | 4.0560 | 7926.7 | 3.8032 | 4.1434 | 2 of 2 |
| tt | 6 | 13 | 4.0040 | 3097.4 | 3.7712 | 4.1570 | 2 of 2 |
| tt | 7 | 14 | 3.9482 | -3042.3 | 3.7755 | 4.1550 | 2 of 2 |
| tt | 8 | 15 | 3.9767 | -3250.9 | 3.7630 | 4.1616 | 2 of 2 |
| tt | 9 | 13 | 4.0048 | -4200.6 | 3.7836 | 4.1522 | 2 of 2 |
| tt | 10 | 13 | 4.0176 | 392.9 | 3.7791 | 4.1564 | 2 of 2 |
| tt | 11 | 13 | 3.9955 | -1284.7 | 3.7813 | 4.1515 | 2 of 2 |
| tt | 12 | 13 | 4.0146 | 10162.0 | 3.7571 | 4.1624 | 2 of 2 |
| tt | 13 | 13 | 3.9546 | -213.3 | 3.7888 | 4.1517 | 2 of 2 |
| tt | 14 | 13 | 4.0098 | 6883.2 | 3.7693 | 4.1589 | 2 of 2 |
| tt | 15 | 15 | 3.9898 | -1666.8 | 3.7491 | 4.1664 | 2 of 2 |
| tt | 16 | 13 | 3.9970 | -6198.7 | 3.7838 | 4.1526 | 2 of 2 |
| tt | 17 | 15 | 3.9226 | 3235.0 | 3.7486 | 4.1663 | 2 of 2 |
| tt | 18 | 13 | 4.0323 | 12.0 | 3.7795 | 4.1552 | 2 of 2 |
| tt | 19 | 10 | 4.0738 | 1399.3 | 3.8157 | 4.1410 | 2 of 2 |
| tt | 20 | 14 | 3.9406 | 638.9 | 3.7768 | 4.1552 | 2 of 2 |
| tt | 21 | 13 | 4.0157 | -460.4 | 3.7721 | 4.1566 | 2 of 2 |
| tt | 22 | 14 | 3.9523 | 2197.8 | 3.7734 | 4.1573 | 2 of 2 |
| tt | 23 | 13 | 3.9519 | 3614.3 | 3.7850 | 4.1518 | 2 of 2 |
| tt | 24 | 14 | 3.9711 | -7064.1 | 3.7709 | 4.1574 | 2 of 2 |
| tt | 25 | 14 | 3.9881 | -2377.0 | 3.7642 | 4.1616 | 2 of 2 |
| tt | 26 | 13 | 3.9474 | -108.3 | 3.7890 | 4.1493 | 2 of 2 |
| tt | 27 | 13 | 3.9965 | 1842.0 | 3.7787 | 4.1538 | 2 of 2 |
| tt | 28 | 13 | 4.0321 | -37.6 | 3.7739 | 4.1563 | 2 of 2 |
| tt | 29 | 10 | 4.0851 | -1339.9 | 3.8261 | 4.1364 | 2 of 2 |
| tt | 30 | 13 | 3.9638 | 2560.0 | 3.7823 | 4.1533 | 2 of 2 |
| slow_cold | 1 | 5 | 4.0457 | 2056.4 | 3.7482 | 4.1782 | 2 of 2 |
| slow_cold | 2 | 6 | 4.0241 | 1400.9 | 3.7348 | 4.1850 | 2 of 2 |
| slow_cold | 3 | 5 | 3.9885 | -325.3 | 3.7560 | 4.1754 | 2 of 2 |
| slow_cold | 4 | 6 | 3.9727 | -3649.1 | 3.7389 | 4.1809 | 2 of 2 |
| slow_cold | 5 | 5 | 3.9596 | 7418.4 | 3.7720 | 4.1683 | 2 of 2 |
| slow_cold | 6 | 6 | 3.9793 | 2945.1 | 3.7341 | 4.1843 | 2 of 2 |
| slow_cold | 7 | 7 | 3.9245 | -2808.0 | 3.7444 | 4.1777 | 2 of 2 |
| slow_cold | 8 | 7 | 4.0387 | -2950.2 | 3.7280 | 4.1884 | 2 of 2 |
| slow_cold | 9 | 6 | 3.9816 | -3963.5 | 3.7466 | 4.1802 | 2 of 2 |
| slow_cold | 10 | 6 | 4.0064 | 155.6 | 3.7395 | 4.1839 | 2 of 2 |
| fast_hot | 1 | 22 | 4.0061 | 2407.4 | 3.8208 | 4.1274 | 2 of 2 |
| fast_hot | 2 | 24 | 3.9638 | 2577.3 | 3.8061 | 4.1370 | 2 of 2 |
| fast_hot | 3 | 21 | 4.0490 | 219.0 | 3.8256 | 4.1278 | 2 of 2 |
| fast_hot | 4 | 22 | 4.0357 | -4176.8 | 3.8092 | 4.1339 | 2 of 2 |
| fast_hot | 5 | 21 | 4.0204 | 8473.2 | 3.8341 | 4.1197 | 2 of 2 |
| fast_hot | 6 | 23 | 4.0253 | 3315.1 | 3.8055 | 4.1357 | 2 of 2 |
| fast_hot | 7 | 24 | 3.9468 | -3261.3 | 3.8092 | 4.1333 | 2 of 2 |
| fast_hot | 8 | 25 | 3.9974 | -3536.0 | 3.7950 | 4.1401 | 2 of 2 |
| fast_hot | 9 | 23 | 4.0138 | -4379.0 | 3.8172 | 4.1302 | 2 of 2 |
| fast_hot | 10 | 23 | 4.0507 | 713.7 | 3.8139 | 4.1339 | 2 of 2 |
