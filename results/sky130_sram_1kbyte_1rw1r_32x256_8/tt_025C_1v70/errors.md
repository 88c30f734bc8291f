# Fit errors, sky130_sram_1kbyte_1rw1r_32x256_8 at tt_025C_1v70

Made by `edgeaccess build --macro sky130_sram_1kbyte_1rw1r_32x256_8 --corner tt_025C_1v70` from the runs in `model.json`, which `edgeaccess refit` reads to write it again.

## Against the shipped Liberty

Median relative error over the shipped grid of each table that both libraries state; an arc with a table past 25% is left out of the written Liberty. The reference is the kit's sram_1rw1r_32_256_8_sky130_TT_1p7V_25C.lib, of the earlier layout sram_1rw1r_32_256_8_sky130 of the same organisation, whose tables the kit computed analytically.

| pin | related pin | timing type | table | median of the absolute errors | signed median | written |
|---|---|---|---|---:|---:|---|
| dout0 | clk0 | falling_edge | cell_rise | 382.9% | +382.9% | no, left out |
| dout0 | clk0 | falling_edge | rise_transition | 28747.5% | +28747.5% | no, left out |
| dout1 | clk1 | falling_edge | cell_rise | 414.8% | +414.8% | no, left out |
| dout1 | clk1 | falling_edge | rise_transition | 26275.0% | +26275.0% | no, left out |

dout0 from clk0 on the rising edge has no table in the shipped library, so it has no kit reference.
dout1 from clk1 on the rising edge has no table in the shipped library, so it has no kit reference.

## Port 0

dout crosses 50% before or after s_en by load on the path deck.

| law | parameters | fitted range | worst fit error | held-out misses |
|---|---|---|---|---|
| sense | a 29.73 ps·V^0.5, b 0.0593 V, c 46.06 ps | 0.104 to 0.471 V | 2.77% | 0 |
| load, access | per interval (ps): 382.4h-370.1, 357.9h-357.9, 366.9h-366.9, 279.6h-192.2, 142.6h+218.8 | 1.72 to 27.56 fF | one line: 4.87% held out | 0 |
| load, rise_transition | per interval (ps): -116.0h+209.1, -302.2h+302.2, 96.0h-96.0, -0.9h+97.7, 9.6h+66.3 | 1.72 to 27.56 fF | one line: 7.86% held out | 0 |
| load, reset | per interval (ps): 244.1h-223.0, 201.9h-201.9, 167.3h-167.3, 147.4h-127.5, 137.2h-96.7 | 1.72 to 27.56 fF | one line: 1.28% held out | 0 |
| load, fall_transition | per interval (ps): 249.7h-246.0, 242.2h-242.2, 225.9h-225.9, 213.7h-201.5, 206.1h-178.8 | 1.72 to 27.56 fF | one line: 1.66% held out | 0 |

Stage load laws against the path deck at the same interval, over the load index at 5 ps:

| law | worst error | at | kept |
|---|---:|---:|---|
| access | -6.28% | 13.78 fF | no, left out |
| rise_transition | +9.31% | 1.72 fF | no, left out |
| reset | -1.25% | 27.56 fF | yes |
| fall_transition | -2.35% | 27.56 fF | yes |

EN to dout over the sweep is greatest at the smallest resolving dV.

Read failures of the sweep, which give no fit point:

- read failure at tt_025C_1v70, port 0, after opposite data, wordline to EN 0.300 ns: dV -0.178 V at EN
- read failure at tt_025C_1v70, port 0, after opposite data, wordline to EN 0.350 ns: dV 0.024 V at EN
- read failure at tt_025C_1v70, port 0, after opposite data, wordline to EN 0.360 ns: dV 0.054 V at EN
- read failure at tt_025C_1v70, port 0, after opposite data, wordline to EN 0.370 ns: dV 0.081 V at EN

| held-out point | ngspice (ps) | law (ps) | error |
|---|---:|---:|---:|
| sense, dV 0.125 V | 157.29 | 162.43 | +3.27% |
| sense, dV 0.161 V | 136.61 | 139.17 | +1.88% |
| sense, dV 0.194 V | 126.51 | 127.09 | +0.46% |
| sense, dV 0.224 V | 119.85 | 119.27 | -0.48% |
| sense, dV 0.253 V | 114.79 | 113.58 | -1.05% |
| sense, dV 0.281 V | 110.65 | 109.16 | -1.35% |
| sense, dV 0.309 V | 107.09 | 105.56 | -1.42% |
| sense, dV 0.336 V | 103.92 | 102.55 | -1.31% |
| sense, dV 0.363 V | 101.00 | 99.97 | -1.02% |
| sense, dV 0.390 V | 98.26 | 97.72 | -0.55% |
| sense, dV 0.417 V | 95.63 | 95.74 | +0.11% |
| sense, dV 0.444 V | 93.06 | 93.98 | +0.98% |
| access, 2.58 fF | 903.40 | 902.49 | -0.10% |
| access, 5.17 fF | 1040.42 | 1039.76 | -0.06% |
| access, 10.33 fF | 1321.55 | 1312.68 | -0.67% |
| access, 17.23 fF | 1642.70 | 1635.95 | -0.41% |
| access, 24.11 fF | 1902.01 | 1847.03 | -2.89% |
| rise_transition, 2.58 fF | 1487.87 | 1487.27 | -0.04% |
| rise_transition, 5.17 fF | 1331.49 | 1397.21 | +4.94% |
| rise_transition, 10.33 fF | 1422.64 | 1369.63 | -3.73% |
| rise_transition, 17.23 fF | 1415.64 | 1417.17 | +0.11% |
| rise_transition, 24.11 fF | 1420.41 | 1421.52 | +0.08% |
| reset, 2.58 fF | 1567.77 | 1566.41 | -0.09% |
| reset, 5.17 fF | 1649.81 | 1647.40 | -0.15% |
| reset, 10.33 fF | 1785.18 | 1781.53 | -0.20% |
| reset, 17.23 fF | 1940.53 | 1938.88 | -0.08% |
| reset, 24.11 fF | 2082.14 | 2081.15 | -0.05% |
| fall_transition, 2.58 fF | 437.07 | 437.15 | +0.02% |
| fall_transition, 5.17 fF | 529.79 | 528.91 | -0.17% |
| fall_transition, 10.33 fF | 704.46 | 702.41 | -0.29% |
| fall_transition, 17.23 fF | 923.37 | 922.23 | -0.12% |
| fall_transition, 24.11 fF | 1132.95 | 1132.15 | -0.07% |

## Port 1

dout crosses 50% before or after s_en by load on the path deck.

| law | parameters | fitted range | worst fit error | held-out misses |
|---|---|---|---|---|
| sense | a 32.06 ps·V^0.5, b 0.0497 V, c 43.32 ps | 0.110 to 0.498 V | 2.20% | 0 |
| load, access | per interval (ps): 388.5h-381.8, 375.0h-375.0, 373.1h-373.1, 28.4h+316.4, 27.0h+320.4 | 1.72 to 27.56 fF | one line: 7.05% held out | 0 |
| load, rise_transition | per interval (ps): -92.9h+74.2, -55.5h+55.5, -25.1h+25.1, -5.6h-13.8, 6.1h-49.0 | 1.72 to 27.56 fF | one line: 1.77% held out | 0 |
| load, reset | per interval (ps): 244.3h-223.2, 202.1h-202.1, 167.5h-167.5, 147.5h-127.6, 137.2h-96.8 | 1.72 to 27.56 fF | one line: 1.13% held out | 0 |
| load, fall_transition | per interval (ps): 249.5h-245.9, 242.3h-242.3, 226.0h-226.0, 213.7h-201.5, 206.2h-178.7 | 1.72 to 27.56 fF | one line: 1.66% held out | 0 |

Stage load laws against the path deck at the same interval, over the load index at 5 ps:

| law | worst error | at | kept |
|---|---:|---:|---|
| access | -1.67% | 13.78 fF | yes |
| rise_transition | +0.94% | 1.72 fF | yes |
| reset | -0.86% | 27.56 fF | yes |
| fall_transition | +2.81% | 1.72 fF | yes |

EN to dout over the sweep is greatest at the smallest resolving dV.

Read failures of the sweep, which give no fit point:

- read failure at tt_025C_1v70, port 1, after opposite data, wordline to EN 0.300 ns: dV -0.613 V at EN
- read failure at tt_025C_1v70, port 1, after opposite data, wordline to EN 0.350 ns: dV -0.613 V at EN
- read failure at tt_025C_1v70, port 1, after opposite data, wordline to EN 0.400 ns: dV -0.613 V at EN
- read failure at tt_025C_1v70, port 1, after opposite data, wordline to EN 0.450 ns: dV -0.613 V at EN
- read failure at tt_025C_1v70, port 1, after opposite data, wordline to EN 0.500 ns: dV -0.605 V at EN
- read failure at tt_025C_1v70, port 1, after opposite data, wordline to EN 0.550 ns: dV -0.565 V at EN
- read failure at tt_025C_1v70, port 1, after opposite data, wordline to EN 0.600 ns: dV -0.468 V at EN
- read failure at tt_025C_1v70, port 1, after opposite data, wordline to EN 0.650 ns: dV -0.316 V at EN
- read failure at tt_025C_1v70, port 1, after opposite data, wordline to EN 0.700 ns: dV -0.134 V at EN
- read failure at tt_025C_1v70, port 1, after opposite data, wordline to EN 0.750 ns: dV 0.038 V at EN
- read failure at tt_025C_1v70, port 1, after opposite data, wordline to EN 0.760 ns: dV 0.065 V at EN
- read failure at tt_025C_1v70, port 1, after opposite data, wordline to EN 0.770 ns: dV 0.089 V at EN

| held-out point | ngspice (ps) | law (ps) | error |
|---|---:|---:|---:|
| sense, dV 0.128 V | 154.50 | 157.59 | +2.00% |
| sense, dV 0.161 V | 136.82 | 139.31 | +1.82% |
| sense, dV 0.190 V | 127.72 | 128.93 | +0.95% |
| sense, dV 0.216 V | 121.65 | 121.91 | +0.22% |
| sense, dV 0.241 V | 117.07 | 116.69 | -0.32% |
| sense, dV 0.264 V | 113.34 | 112.55 | -0.70% |
| sense, dV 0.287 V | 110.17 | 109.13 | -0.94% |
| sense, dV 0.310 V | 107.36 | 106.21 | -1.07% |
| sense, dV 0.332 V | 104.83 | 103.67 | -1.11% |
| sense, dV 0.354 V | 102.49 | 101.43 | -1.03% |
| sense, dV 0.376 V | 100.30 | 99.43 | -0.87% |
| sense, dV 0.398 V | 98.21 | 97.61 | -0.61% |
| sense, dV 0.420 V | 96.20 | 95.97 | -0.24% |
| sense, dV 0.443 V | 94.23 | 94.46 | +0.25% |
| sense, dV 0.465 V | 92.29 | 93.08 | +0.86% |
| sense, dV 0.487 V | 90.36 | 91.81 | +1.61% |
| access, 2.58 fF | 1463.23 | 1462.49 | -0.05% |
| access, 5.17 fF | 1604.17 | 1604.80 | +0.04% |
| access, 10.33 fF | 1896.19 | 1885.08 | -0.59% |
| access, 17.23 fF | 2086.45 | 2085.80 | -0.03% |
| access, 24.11 fF | 2113.40 | 2113.48 | +0.00% |
| rise_transition, 2.58 fF | 1246.02 | 1246.77 | +0.06% |
| rise_transition, 5.17 fF | 1218.94 | 1221.27 | +0.19% |
| rise_transition, 10.33 fF | 1191.60 | 1194.83 | +0.27% |
| rise_transition, 17.23 fF | 1177.62 | 1179.44 | +0.15% |
| rise_transition, 24.11 fF | 1178.51 | 1179.66 | +0.10% |
| reset, 2.58 fF | 1800.74 | 1799.39 | -0.07% |
| reset, 5.17 fF | 1882.88 | 1880.46 | -0.13% |
| reset, 10.33 fF | 2018.38 | 2014.72 | -0.18% |
| reset, 17.23 fF | 2173.87 | 2172.22 | -0.08% |
| reset, 24.11 fF | 2315.58 | 2314.60 | -0.04% |
| fall_transition, 2.58 fF | 438.41 | 438.48 | +0.02% |
| fall_transition, 5.17 fF | 531.15 | 530.24 | -0.17% |
| fall_transition, 10.33 fF | 705.88 | 703.82 | -0.29% |
| fall_transition, 17.23 fF | 924.84 | 923.70 | -0.12% |
| fall_transition, 24.11 fF | 1134.43 | 1133.65 | -0.07% |

## Output load limits

max_capacitance, the first load at which a dout transition at the largest table slew reaches the limit:

| pin | limit (ps) | rise transition (ps) | fall transition (ps) | written (fF) | shipped (fF) |
|---|---:|---|---|---:|---:|
| dout0 | 500 | 1485, 1467, 1443, 1423, 1418, 1426 | 490, 554, 682, 920, 1144, 1360 | 0.00 | 27.56 |
| dout1 | 500 | 1357, 1342, 1318, 1295, 1290, 1298 | 441, 508, 637, 874, 1095, 1306 | 0.00 | 27.56 |

Loads of the transitions (fF): 1.7225, 3.445, 6.89, 13.78, 20.67, 27.56.

## Setup and hold against the path deck

No constraint record: `edgeaccess constraints` writes it, and the library has no setup and hold.

## Clock checks

No period record: `edgeaccess period` writes it.

## Input capacitance

No capacitance record: `edgeaccess capacitance` writes it.

## Whole-macro reads

No whole-macro record: `edgeaccess fullread` writes it.

