# Model records

This record is written by `make model` (`python3 -m model.records`). Every figure in it comes from the real-number model under Verilator, with its parameters taken from block simulations of the schematic cells, and of the drawn cells from their extracted layouts, at the same corner and condition. None is a transistor-level figure of the whole filter.

## 1. Model

The model integrates the ladder equations with each DDCC's gains, X impedance and pin capacitances, the current follower's gain and input impedance, and the strings at every code. At the trim condition (27 °C, 1.8 V) it runs the tester's trim on its own 4 MHz and 200 kHz tones. The corner is the frequency 3.01 dB below the 200 kHz level of its impulse response.

## 2. Trimmed code

The model's trim at each corner is listed below.

| Corner | Process | Passives | Code | Ratio at code (dB) | Corner at code (MHz) |
|--------|---------|----------|------|--------------------|----------------------|
| tt | tt | typ, typ | 13 | -2.974 | 4.008 |
| slow_cold | ss | high, high | 6 | -3.289 | 3.945 |
| fast_hot | ff | low, low | 24 | -3.074 | 3.983 |

## 3. Corner against code

The model's corner at every code at 27 °C and 1.8 V is listed below in MHz, and plotted in model_code.png.

| Code | tt | slow_cold | fast_hot |
|------|------|------|------|
| 0 | 6.111 | 4.902 | 7.803 |
| 1 | 5.890 | 4.718 | 7.533 |
| 2 | 5.678 | 4.542 | 7.280 |
| 3 | 5.481 | 4.381 | 7.039 |
| 4 | 5.294 | 4.227 | 6.809 |
| 5 | 5.118 | 4.083 | 6.594 |
| 6 | 4.950 | 3.945 | 6.387 |
| 7 | 4.794 | 3.818 | 6.196 |
| 8 | 4.643 | 3.696 | 6.006 |
| 9 | 4.503 | 3.582 | 5.831 |
| 10 | 4.369 | 3.473 | 5.664 |
| 11 | 4.242 | 3.370 | 5.507 |
| 12 | 4.121 | 3.273 | 5.352 |
| 13 | 4.008 | 3.182 | 5.209 |
| 14 | 3.899 | 3.094 | 5.071 |
| 15 | 3.796 | 3.010 | 4.941 |
| 16 | 3.696 | 2.937 | 4.801 |
| 17 | 3.603 | 2.862 | 4.683 |
| 18 | 3.513 | 2.790 | 4.569 |
| 19 | 3.428 | 2.721 | 4.461 |
| 20 | 3.347 | 2.656 | 4.356 |
| 21 | 3.270 | 2.594 | 4.258 |
| 22 | 3.195 | 2.534 | 4.162 |
| 23 | 3.124 | 2.477 | 4.072 |
| 24 | 3.056 | 2.423 | 3.983 |
| 25 | 2.991 | 2.371 | 3.900 |
| 26 | 2.928 | 2.321 | 3.819 |
| 27 | 2.868 | 2.273 | 3.743 |
| 28 | 2.810 | 2.227 | 3.667 |
| 29 | 2.755 | 2.182 | 3.596 |
| 30 | 2.702 | 2.139 | 3.527 |
| 31 | 2.650 | 2.099 | 3.462 |

![Model corner against code](model_code.png)

## 4. Held corner

Each corner's code is held at the model's trimmed code while the blocks are characterised again at every temperature and supply of the grid. The tables give the model's corner in MHz, and model_held.png plots it. The specification holds the transistors' held corner within 10 % of 4.0 MHz, which is 3.6 MHz to 4.4 MHz.

### 4.1 tt

At code 13 the held corner runs from 3.859 MHz to 4.076 MHz over the 55 points that ran, and 0 of them lie outside 3.6 MHz to 4.4 MHz.

| Temperature (°C) | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V |
|------------------|--------|--------|--------|--------|--------|
| 0 | 4.053 | 4.060 | 4.065 | 4.071 | 4.076 |
| 8.5 | 4.035 | 4.041 | 4.047 | 4.053 | 4.058 |
| 17 | 4.016 | 4.023 | 4.029 | 4.035 | 4.039 |
| 25.5 | 3.998 | 4.005 | 4.011 | 4.016 | 4.021 |
| 34 | 3.979 | 3.986 | 3.993 | 3.998 | 4.003 |
| 42.5 | 3.959 | 3.967 | 3.973 | 3.979 | 3.984 |
| 51 | 3.940 | 3.947 | 3.953 | 3.959 | 3.964 |
| 59.5 | 3.920 | 3.927 | 3.933 | 3.939 | 3.944 |
| 68 | 3.901 | 3.908 | 3.914 | 3.919 | 3.924 |
| 76.5 | 3.880 | 3.887 | 3.893 | 3.899 | 3.905 |
| 85 | 3.859 | 3.866 | 3.872 | 3.878 | 3.883 |

### 4.2 slow_cold

At code 6 the held corner runs from 3.757 MHz to 4.039 MHz over the 55 points that ran, and 0 of them lie outside 3.6 MHz to 4.4 MHz.

| Temperature (°C) | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V |
|------------------|--------|--------|--------|--------|--------|
| 0 | 3.982 | 4.004 | 4.017 | 4.028 | 4.039 |
| 8.5 | 3.960 | 3.981 | 3.996 | 4.007 | 4.016 |
| 17 | 3.939 | 3.958 | 3.972 | 3.984 | 3.995 |
| 25.5 | 3.918 | 3.936 | 3.949 | 3.960 | 3.971 |
| 34 | 3.896 | 3.913 | 3.926 | 3.937 | 3.947 |
| 42.5 | 3.872 | 3.890 | 3.904 | 3.914 | 3.924 |
| 51 | 3.850 | 3.866 | 3.879 | 3.891 | 3.901 |
| 59.5 | 3.827 | 3.843 | 3.856 | 3.867 | 3.877 |
| 68 | 3.804 | 3.820 | 3.832 | 3.843 | 3.853 |
| 76.5 | 3.780 | 3.796 | 3.809 | 3.820 | 3.829 |
| 85 | 3.757 | 3.772 | 3.784 | 3.795 | 3.806 |

### 4.3 fast_hot

At code 24 the held corner runs from 3.873 MHz to 4.027 MHz over the 55 points that ran, and 0 of them lie outside 3.6 MHz to 4.4 MHz.

| Temperature (°C) | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V |
|------------------|--------|--------|--------|--------|--------|
| 0 | 4.019 | 4.021 | 4.024 | 4.025 | 4.027 |
| 8.5 | 4.006 | 4.009 | 4.011 | 4.013 | 4.015 |
| 17 | 3.994 | 3.997 | 3.999 | 4.001 | 4.002 |
| 25.5 | 3.980 | 3.983 | 3.985 | 3.987 | 3.989 |
| 34 | 3.965 | 3.969 | 3.971 | 3.973 | 3.975 |
| 42.5 | 3.951 | 3.954 | 3.957 | 3.959 | 3.961 |
| 51 | 3.936 | 3.939 | 3.942 | 3.944 | 3.946 |
| 59.5 | 3.921 | 3.925 | 3.927 | 3.929 | 3.931 |
| 68 | 3.906 | 3.909 | 3.912 | 3.914 | 3.916 |
| 76.5 | 3.890 | 3.893 | 3.896 | 3.898 | 3.900 |
| 85 | 3.873 | 3.877 | 3.879 | 3.882 | 3.883 |

![Held corner against temperature](model_held.png)

## 5. Failures

Every run of this record ended with a figure.
