# Fit errors, sky130_sram_1kbyte_1rw1r_32x256_8 at tt_025C_1v80

Made by `edgeaccess build --macro sky130_sram_1kbyte_1rw1r_32x256_8 --corner tt_025C_1v80` from the runs in `model.json`, which `edgeaccess refit` reads to write it again.

## Port 0

dout crosses 50% before or after s_en by load on the path deck.

| law | parameters | fitted range | worst fit error | held-out misses |
|---|---|---|---|---|
| sense | a 17.96 ps·V^0.5, b 0.0827 V, c 55.06 ps | 0.116 to 0.555 V | 4.54% | 0 |
| load, access | per interval (ps): 278.0h-274.5, 271.0h-271.0, 273.2h-273.2, 224.8h-200.6, 194.2h-139.4, 175.4h-83.0 | 1.72 to 27.56 fF | one line: 3.83% held out | 0 |
| load, rise_transition | per interval (ps): 269.0h-291.4, 313.8h-313.8, 420.9h-420.9, 1.9h+207.6, 8.9h+193.5, 16.4h+171.1 | 1.72 to 27.56 fF | one line: 16.45% held out | 0 |
| load, reset | per interval (ps): 167.8h-153.9, 139.9h-139.9, 122.7h-122.7, 113.6h-109.1, 105.8h-93.5, 99.4h-74.4 | 1.72 to 27.56 fF | one line: 1.34% held out | 0 |
| load, fall_transition | per interval (ps): 194.2h-187.6, 181.0h-181.0, 170.7h-170.7, 164.9h-161.9, 159.4h-150.9, 154.3h-135.9 | 1.72 to 27.56 fF | one line: 1.95% held out | 0 |

| held-out point | ngspice (ps) | law (ps) | error |
|---|---:|---:|---:|
| sense, dV 0.146 V | 126.01 | 126.49 | +0.38% |
| sense, dV 0.201 V | 110.44 | 107.36 | -2.79% |
| sense, dV 0.250 V | 102.46 | 98.91 | -3.46% |
| sense, dV 0.297 V | 97.02 | 93.83 | -3.29% |
| sense, dV 0.342 V | 92.80 | 90.31 | -2.69% |
| sense, dV 0.386 V | 89.26 | 87.66 | -1.80% |
| sense, dV 0.429 V | 86.12 | 85.56 | -0.65% |
| sense, dV 0.472 V | 83.22 | 83.84 | +0.75% |
| sense, dV 0.514 V | 80.43 | 82.41 | +2.46% |
| access, 2.58 fF | 721.96 | 721.27 | -0.10% |
| access, 5.17 fF | 822.44 | 823.78 | +0.16% |
| access, 8.61 fF | 963.56 | 959.85 | -0.38% |
| access, 12.06 fF | 1086.42 | 1084.37 | -0.19% |
| access, 17.23 fF | 1241.06 | 1237.69 | -0.27% |
| access, 24.11 fF | 1424.10 | 1422.50 | -0.11% |
| rise_transition, 2.58 fF | 807.05 | 808.87 | +0.22% |
| rise_transition, 5.17 fF | 919.35 | 920.94 | +0.17% |
| rise_transition, 8.61 fF | 1079.99 | 1104.60 | +2.28% |
| rise_transition, 12.06 fF | 1209.89 | 1210.30 | +0.03% |
| rise_transition, 17.23 fF | 1214.13 | 1215.24 | +0.09% |
| rise_transition, 24.11 fF | 1227.15 | 1227.91 | +0.06% |
| reset, 2.58 fF | 913.33 | 912.40 | -0.10% |
| reset, 5.17 fF | 969.91 | 968.36 | -0.16% |
| reset, 8.61 fF | 1034.74 | 1034.01 | -0.07% |
| reset, 12.06 fF | 1093.51 | 1093.08 | -0.04% |
| reset, 17.23 fF | 1175.41 | 1174.39 | -0.09% |
| reset, 24.11 fF | 1277.65 | 1277.03 | -0.05% |
| fall_transition, 2.58 fF | 263.09 | 262.75 | -0.13% |
| fall_transition, 5.17 fF | 333.13 | 332.27 | -0.26% |
| fall_transition, 8.61 fF | 420.63 | 420.20 | -0.10% |
| fall_transition, 12.06 fF | 504.38 | 504.09 | -0.06% |
| fall_transition, 17.23 fF | 625.76 | 624.99 | -0.12% |
| fall_transition, 24.11 fF | 782.35 | 781.84 | -0.06% |

## Port 1

dout crosses 50% before or after s_en by load on the path deck.

| law | parameters | fitted range | worst fit error | held-out misses |
|---|---|---|---|---|
| sense | a 16.92 ps·V^0.5, b 0.0870 V, c 57.20 ps | 0.117 to 0.568 V | 5.25% | 0 |
| load, access | per interval (ps): 304.7h-310.0, 315.2h-315.2, 235.4h-235.4, 189.3h-143.1, 103.3h+114.9 | 1.72 to 27.56 fF | one line: 3.70% held out | 0 |
| load, rise_transition | per interval (ps): 256.7h-185.7, 114.8h-114.8, -10.2h+10.2, 4.9h-20.1, 13.2h-45.0 | 1.72 to 27.56 fF | one line: 6.13% held out | 0 |
| load, reset | per interval (ps): 169.0h-154.9, 140.8h-140.8, 118.7h-118.7, 106.1h-93.4, 99.0h-72.3 | 1.72 to 27.56 fF | one line: 1.15% held out | 0 |
| load, fall_transition | per interval (ps): 194.4h-187.9, 181.3h-181.3, 168.0h-168.0, 159.4h-150.9, 154.3h-135.6 | 1.72 to 27.56 fF | one line: 1.96% held out | 0 |

| held-out point | ngspice (ps) | law (ps) | error |
|---|---:|---:|---:|
| sense, dV 0.145 V | 126.88 | 127.40 | +0.41% |
| sense, dV 0.195 V | 111.91 | 108.75 | -2.82% |
| sense, dV 0.239 V | 104.27 | 100.59 | -3.52% |
| sense, dV 0.280 V | 99.13 | 95.72 | -3.44% |
| sense, dV 0.319 V | 95.21 | 92.35 | -3.00% |
| sense, dV 0.356 V | 91.99 | 89.81 | -2.37% |
| sense, dV 0.393 V | 89.22 | 87.80 | -1.59% |
| sense, dV 0.429 V | 86.71 | 86.14 | -0.65% |
| sense, dV 0.464 V | 84.41 | 84.74 | +0.39% |
| sense, dV 0.499 V | 82.24 | 83.54 | +1.59% |
| sense, dV 0.534 V | 80.13 | 82.50 | +2.95% |
| access, 2.58 fF | 1190.62 | 1190.34 | -0.02% |
| access, 5.17 fF | 1306.06 | 1307.22 | +0.09% |
| access, 10.33 fF | 1514.42 | 1503.73 | -0.71% |
| access, 17.23 fF | 1718.92 | 1716.07 | -0.17% |
| access, 24.11 fF | 1899.31 | 1862.34 | -1.95% |
| rise_transition, 2.58 fF | 938.74 | 940.19 | +0.15% |
| rise_transition, 5.17 fF | 1036.65 | 1000.96 | -3.44% |
| rise_transition, 10.33 fF | 1021.89 | 1024.52 | +0.26% |
| rise_transition, 17.23 fF | 1020.53 | 1021.85 | +0.13% |
| rise_transition, 24.11 fF | 1030.12 | 1030.91 | +0.08% |
| reset, 2.58 fF | 1120.58 | 1119.65 | -0.08% |
| reset, 5.17 fF | 1177.54 | 1175.97 | -0.13% |
| reset, 10.33 fF | 1272.85 | 1270.55 | -0.18% |
| reset, 17.23 fF | 1384.03 | 1382.96 | -0.08% |
| reset, 24.11 fF | 1486.24 | 1485.51 | -0.05% |
| fall_transition, 2.58 fF | 267.51 | 267.22 | -0.11% |
| fall_transition, 5.17 fF | 337.71 | 336.84 | -0.26% |
| fall_transition, 10.33 fF | 467.66 | 466.16 | -0.32% |
| fall_transition, 17.23 fF | 630.64 | 629.85 | -0.12% |
| fall_transition, 24.11 fF | 787.24 | 786.73 | -0.07% |

