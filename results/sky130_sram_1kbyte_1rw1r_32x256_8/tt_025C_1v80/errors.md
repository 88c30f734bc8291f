# Fit errors, sky130_sram_1kbyte_1rw1r_32x256_8 at tt_025C_1v80

Made by `edgeaccess build --macro sky130_sram_1kbyte_1rw1r_32x256_8 --corner tt_025C_1v80` from the runs in `model.json`, which `edgeaccess refit` reads to write it again.

## Against the shipped Liberty

Median relative error over the shipped grid of each table that both libraries state; an arc with a table past 25% is left out of the written Liberty. The reference is the kit's sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib, whose tables the kit computed analytically.

| pin | related pin | timing type | table | median of the absolute errors | signed median | written |
|---|---|---|---|---:|---:|---|
| dout0 | clk0 | falling_edge | cell_rise | 463.5% | +463.5% | no, left out |
| dout0 | clk0 | falling_edge | rise_transition | 25544.8% | +25544.8% | no, left out |
| dout1 | clk1 | falling_edge | cell_rise | 524.4% | +524.4% | no, left out |
| dout1 | clk1 | falling_edge | rise_transition | 23580.6% | +23580.6% | no, left out |

dout0 from clk0 on the rising edge has no table in the shipped library, so it has no kit reference.
dout1 from clk1 on the rising edge has no table in the shipped library, so it has no kit reference.

## Port 0

dout crosses 50% before or after s_en by load on the path deck.

| law | parameters | fitted range | worst fit error | held-out misses |
|---|---|---|---|---|
| sense | a 32.73 ps·V^0.5, b 0.0334 V, c 33.88 ps | 0.132 to 0.568 V | 1.75% | 0 |
| load, access | per interval (ps): 278.6h-276.9, 267.8h-271.5, 268.3h-271.9, 282.6h-282.6, 294.1h-294.1, 258.9h-250.1, 224.1h-197.9, 193.7h-137.2, 175.2h-81.6 | 1.72 to 27.56 fF | one line: 4.06% held out | 0 |
| load, rise_transition | per interval (ps): -84.0h+298.7, -3003.4h+1758.4, 311.5h-313.4, 319.1h-319.1, 857.6h-857.6, 1.8h+212.1, 1.9h+212.0, 100.0h+15.8, 20.3h+254.9 | 1.72 to 27.56 fF | one line: 29.83% held out | 2 |
| load, reset | per interval (ps): 167.8h-153.9, 150.0h-145.0, 142.2h-140.1, 133.7h-133.7, 125.6h-125.6, 119.8h-118.3, 113.6h-109.1, 105.8h-93.5, 99.4h-74.4 | 1.72 to 27.56 fF | one line: 1.35% held out | 0 |
| load, fall_transition | per interval (ps): 194.1h-187.5, 186.8h-183.9, 182.2h-181.0, 177.5h-177.5, 172.6h-172.6, 168.9h-167.9, 164.9h-161.9, 159.3h-150.9, 154.3h-135.9 | 1.72 to 27.56 fF | one line: 1.95% held out | 0 |

Stage load laws against the path deck at the same interval, over the load index at 5 ps:

| law | worst error | at | kept |
|---|---:|---:|---|
| access | -1.77% | 27.56 fF | yes |
| rise_transition | +23.92% | 20.67 fF | no, left out |
| reset | +1.00% | 27.56 fF | yes |
| fall_transition | -9.51% | 1.72 fF | no, left out |

EN to dout over the sweep is greatest at the smallest resolving dV.

Read failures of the sweep, which give no fit point:

- read failure at tt_025C_1v80, port 0, after opposite data, wordline to EN 0.300 ns: dV -0.032 V at EN
- read failure at tt_025C_1v80, port 0, after opposite data, wordline to EN 0.310 ns: dV 0.014 V at EN
- read failure at tt_025C_1v80, port 0, after opposite data, wordline to EN 0.320 ns: dV 0.058 V at EN
- read failure at tt_025C_1v80, port 0, after opposite data, wordline to EN 0.330 ns: dV 0.097 V at EN

| held-out point | ngspice (ps) | law (ps) | error |
|---|---:|---:|---:|
| sense, dV 0.164 V | 122.23 | 124.53 | +1.88% |
| sense, dV 0.219 V | 108.45 | 109.78 | +1.22% |
| sense, dV 0.269 V | 101.13 | 101.32 | +0.19% |
| sense, dV 0.315 V | 96.06 | 95.54 | -0.54% |
| sense, dV 0.359 V | 92.07 | 91.19 | -0.95% |
| sense, dV 0.403 V | 88.70 | 87.73 | -1.09% |
| sense, dV 0.445 V | 85.68 | 84.88 | -0.94% |
| sense, dV 0.487 V | 82.88 | 82.48 | -0.49% |
| sense, dV 0.528 V | 80.20 | 80.41 | +0.27% |
| access, 2.58 fF | 713.93 | 713.26 | -0.09% |
| access, 3.88 fF | 764.87 | 764.82 | -0.01% |
| access, 4.74 fF | 798.26 | 798.32 | +0.01% |
| access, 6.03 fF | 849.55 | 850.42 | +0.10% |
| access, 7.75 fF | 923.23 | 922.51 | -0.08% |
| access, 9.47 fF | 992.71 | 991.63 | -0.11% |
| access, 12.06 fF | 1082.07 | 1080.02 | -0.19% |
| access, 17.23 fF | 1236.22 | 1232.91 | -0.27% |
| access, 24.11 fF | 1418.96 | 1417.39 | -0.11% |
| rise_transition, 2.58 fF | 1269.03 | 1268.67 | -0.03% |
| rise_transition, 3.88 fF | 1251.57 | 1070.46 | -14.47% |
| rise_transition, 4.74 fF | 902.09 | 902.21 | +0.01% |
| rise_transition, 6.03 fF | 961.39 | 961.57 | +0.02% |
| rise_transition, 7.75 fF | 1041.66 | 1108.66 | +6.43% |
| rise_transition, 9.47 fF | 1216.54 | 1216.08 | -0.04% |
| rise_transition, 12.06 fF | 1216.41 | 1216.77 | +0.03% |
| rise_transition, 17.23 fF | 1308.13 | 1267.25 | -3.13% |
| rise_transition, 24.11 fF | 1326.80 | 1327.39 | +0.04% |
| reset, 2.58 fF | 912.28 | 911.36 | -0.10% |
| reset, 3.88 fF | 941.85 | 941.71 | -0.01% |
| reset, 4.74 fF | 960.08 | 959.98 | -0.01% |
| reset, 6.03 fF | 985.89 | 985.58 | -0.03% |
| reset, 7.75 fF | 1018.21 | 1018.00 | -0.02% |
| reset, 9.47 fF | 1048.82 | 1048.67 | -0.01% |
| reset, 12.06 fF | 1092.47 | 1092.04 | -0.04% |
| reset, 17.23 fF | 1174.37 | 1173.35 | -0.09% |
| reset, 24.11 fF | 1276.61 | 1275.99 | -0.05% |
| fall_transition, 2.58 fF | 263.09 | 262.77 | -0.12% |
| fall_transition, 3.88 fF | 298.77 | 298.70 | -0.02% |
| fall_transition, 4.74 fF | 321.81 | 321.76 | -0.01% |
| fall_transition, 6.03 fF | 355.52 | 355.34 | -0.05% |
| fall_transition, 7.75 fF | 399.24 | 399.10 | -0.03% |
| fall_transition, 9.47 fF | 441.86 | 441.78 | -0.02% |
| fall_transition, 12.06 fF | 504.41 | 504.11 | -0.06% |
| fall_transition, 17.23 fF | 625.75 | 625.00 | -0.12% |
| fall_transition, 24.11 fF | 782.35 | 781.84 | -0.07% |

## Port 1

dout crosses 50% before or after s_en by load on the path deck.

| law | parameters | fitted range | worst fit error | held-out misses |
|---|---|---|---|---|
| sense | a 26.57 ps·V^0.5, b 0.0636 V, c 42.32 ps | 0.119 to 0.592 V | 2.55% | 0 |
| load, access | per interval (ps): 308.0h-315.7, 323.3h-323.3, 234.3h-234.3, 188.8h-143.3, 95.2h+137.6 | 1.72 to 27.56 fF | one line: 3.86% held out | 0 |
| load, rise_transition | per interval (ps): -86.3h+78.1, -69.8h+69.8, -11.2h+11.2, 5.6h-22.3, 15.0h-50.7 | 1.72 to 27.56 fF | one line: 2.31% held out | 0 |
| load, reset | per interval (ps): 169.0h-154.9, 140.8h-140.8, 118.7h-118.7, 106.1h-93.4, 99.1h-72.4 | 1.72 to 27.56 fF | one line: 1.15% held out | 0 |
| load, fall_transition | per interval (ps): 194.4h-187.9, 181.3h-181.3, 168.0h-168.0, 159.4h-150.8, 154.3h-135.6 | 1.72 to 27.56 fF | one line: 1.96% held out | 0 |

Stage load laws against the path deck at the same interval, over the load index at 5 ps:

| law | worst error | at | kept |
|---|---:|---:|---|
| access | -3.30% | 20.67 fF | yes |
| rise_transition | +1.78% | 1.72 fF | yes |
| reset | +0.96% | 27.56 fF | yes |
| fall_transition | -6.80% | 1.72 fF | no, left out |

EN to dout over the sweep is greatest at the smallest resolving dV.

Read failures of the sweep, which give no fit point:

- read failure at tt_025C_1v80, port 1, after opposite data, wordline to EN 0.300 ns: dV -0.632 V at EN
- read failure at tt_025C_1v80, port 1, after opposite data, wordline to EN 0.350 ns: dV -0.631 V at EN
- read failure at tt_025C_1v80, port 1, after opposite data, wordline to EN 0.400 ns: dV -0.631 V at EN
- read failure at tt_025C_1v80, port 1, after opposite data, wordline to EN 0.450 ns: dV -0.619 V at EN
- read failure at tt_025C_1v80, port 1, after opposite data, wordline to EN 0.500 ns: dV -0.564 V at EN
- read failure at tt_025C_1v80, port 1, after opposite data, wordline to EN 0.550 ns: dV -0.432 V at EN
- read failure at tt_025C_1v80, port 1, after opposite data, wordline to EN 0.600 ns: dV -0.244 V at EN
- read failure at tt_025C_1v80, port 1, after opposite data, wordline to EN 0.650 ns: dV -0.033 V at EN
- read failure at tt_025C_1v80, port 1, after opposite data, wordline to EN 0.660 ns: dV 0.009 V at EN
- read failure at tt_025C_1v80, port 1, after opposite data, wordline to EN 0.670 ns: dV 0.048 V at EN
- read failure at tt_025C_1v80, port 1, after opposite data, wordline to EN 0.680 ns: dV 0.085 V at EN

| held-out point | ngspice (ps) | law (ps) | error |
|---|---:|---:|---:|
| sense, dV 0.149 V | 128.56 | 133.03 | +3.48% |
| sense, dV 0.203 V | 111.87 | 113.59 | +1.53% |
| sense, dV 0.249 V | 103.99 | 104.09 | +0.10% |
| sense, dV 0.290 V | 98.83 | 98.13 | -0.71% |
| sense, dV 0.329 V | 94.94 | 93.87 | -1.12% |
| sense, dV 0.367 V | 91.77 | 90.59 | -1.29% |
| sense, dV 0.403 V | 89.04 | 87.93 | -1.25% |
| sense, dV 0.439 V | 86.59 | 85.70 | -1.03% |
| sense, dV 0.474 V | 84.36 | 83.80 | -0.66% |
| sense, dV 0.508 V | 82.23 | 82.16 | -0.09% |
| sense, dV 0.542 V | 80.19 | 80.72 | +0.66% |
| sense, dV 0.576 V | 78.18 | 79.45 | +1.63% |
| access, 2.58 fF | 1197.10 | 1196.95 | -0.01% |
| access, 5.17 fF | 1315.20 | 1316.27 | +0.08% |
| access, 10.33 fF | 1524.93 | 1514.25 | -0.70% |
| access, 17.23 fF | 1728.60 | 1725.82 | -0.16% |
| access, 24.11 fF | 1901.14 | 1867.82 | -1.75% |
| rise_transition, 2.58 fF | 1191.48 | 1191.45 | -0.00% |
| rise_transition, 5.17 fF | 1159.35 | 1163.21 | +0.33% |
| rise_transition, 10.33 fF | 1136.60 | 1140.13 | +0.31% |
| rise_transition, 17.23 fF | 1135.85 | 1137.29 | +0.13% |
| rise_transition, 24.11 fF | 1146.62 | 1147.58 | +0.08% |
| reset, 2.58 fF | 1114.94 | 1114.01 | -0.08% |
| reset, 5.17 fF | 1171.90 | 1170.33 | -0.13% |
| reset, 10.33 fF | 1267.20 | 1264.90 | -0.18% |
| reset, 17.23 fF | 1378.38 | 1377.31 | -0.08% |
| reset, 24.11 fF | 1480.59 | 1479.88 | -0.05% |
| fall_transition, 2.58 fF | 267.48 | 267.18 | -0.11% |
| fall_transition, 5.17 fF | 337.68 | 336.81 | -0.26% |
| fall_transition, 10.33 fF | 467.63 | 466.13 | -0.32% |
| fall_transition, 17.23 fF | 630.61 | 629.83 | -0.12% |
| fall_transition, 24.11 fF | 787.21 | 786.70 | -0.06% |

## Output load limits

max_capacitance, the first load at which a dout transition at the largest table slew reaches the limit:

| pin | limit (ps) | rise transition (ps) | fall transition (ps) | written (fF) | shipped (fF) |
|---|---:|---|---|---:|---:|
| dout0 | 500 | 1324, 1309, 1282, 1280, 1290, 1307 | 234, 274, 351, 513, 674, 831 | 0.00 | 27.56 |
| dout1 | 500 | 1219, 1206, 1184, 1179, 1186, 1202 | 236, 282, 359, 512, 668, 822 | 0.00 | 27.56 |

Loads of the transitions (fF): 1.7225, 3.445, 6.89, 13.78, 20.67, 27.56.

## Setup and hold against the path deck

Each bus's worst bit at the grid's centre (5 ps clock, 5 ps data), from the committed constraint record. A table whose flop slice is more than 4.25 ps from the path deck is left out of the library:

| port | input | constraint | flop slice (ps) | path deck (ps) | difference (ps) | spread on the path deck (ps) | library |
|---:|---|---|---:|---:|---:|---:|---|
| 0 | addr0 | setup rise | -220.84 | -223.34 | +2.50 | 2.25 | written |
| 0 | csb0 | setup rise | -229.72 | -228.72 | -1.00 | 0.00 | written |
| 0 | din0 | setup rise | -220.84 | -223.34 | +2.50 | 0.00 | written |
| 0 | web0 | setup rise | -229.72 | -232.72 | +3.00 | 0.00 | written |
| 0 | wmask0 | setup rise | -220.84 | -223.34 | +2.50 | 0.00 | written |
| 0 | addr0 | setup fall | -184.18 | -186.93 | +2.75 | 0.00 | written |
| 0 | csb0 | setup fall | -184.34 | -187.09 | +2.75 | 0.00 | written |
| 0 | din0 | setup fall | -184.18 | -186.93 | +2.75 | 0.00 | written |
| 0 | web0 | setup fall | -184.34 | -187.09 | +2.75 | 0.00 | written |
| 0 | wmask0 | setup fall | -184.18 | -186.93 | +2.75 | 0.00 | written |
| 0 | addr0 | hold rise | 247.14 | 248.64 | -1.50 | 0.00 | written |
| 0 | csb0 | hold rise | 246.83 | 248.20 | -1.38 | 0.00 | written |
| 0 | din0 | hold rise | 247.14 | 248.64 | -1.50 | 0.00 | written |
| 0 | web0 | hold rise | 246.83 | 248.20 | -1.38 | 0.00 | written |
| 0 | wmask0 | hold rise | 247.14 | 248.64 | -1.50 | 0.00 | written |
| 0 | addr0 | hold fall | 190.33 | 192.58 | -2.25 | 0.00 | written |
| 0 | csb0 | hold fall | 189.86 | 192.36 | -2.50 | 0.00 | written |
| 0 | din0 | hold fall | 190.33 | 192.58 | -2.25 | 0.00 | written |
| 0 | web0 | hold fall | 189.86 | 192.11 | -2.25 | 0.00 | written |
| 0 | wmask0 | hold fall | 190.33 | 192.58 | -2.25 | 0.00 | written |
| 1 | addr1 | setup rise | -167.36 | -171.36 | +4.00 | 2.00 | written |
| 1 | csb1 | setup rise | -174.66 | -176.66 | +2.00 | 0.00 | written |
| 1 | addr1 | setup fall | -165.14 | -169.39 | +4.25 | 0.00 | written |
| 1 | csb1 | setup fall | -165.61 | -169.61 | +4.00 | 0.00 | written |
| 1 | addr1 | hold rise | 202.87 | 205.37 | -2.50 | 0.00 | written |
| 1 | csb1 | hold rise | 202.39 | 204.64 | -2.25 | 0.00 | written |
| 1 | addr1 | hold fall | 171.92 | 171.92 | +0.00 | 0.25 | written |
| 1 | csb1 | hold fall | 171.29 | 171.29 | +0.00 | 0.00 | written |

Against the shipped Liberty, over its grid (reported, not gated; no constraint is left out):

| input | constraint | median difference (ps) | median error |
|---|---|---:|---:|
| addr0 from clk0 | hold_rising fall_constraint | +246.3 | no relative error: a shipped value is not positive |
| addr0 from clk0 | hold_rising rise_constraint | +303.1 | no relative error: a shipped value is not positive |
| addr0 from clk0 | setup_rising fall_constraint | -287.2 | 278.8% |
| addr0 from clk0 | setup_rising rise_constraint | -323.8 | 314.4% |
| addr1 from clk1 | hold_rising fall_constraint | +227.9 | no relative error: a shipped value is not positive |
| addr1 from clk1 | hold_rising rise_constraint | +258.9 | no relative error: a shipped value is not positive |
| addr1 from clk1 | setup_rising fall_constraint | -268.1 | 260.3% |
| addr1 from clk1 | setup_rising rise_constraint | -270.4 | 262.5% |
| csb0 from clk0 | hold_rising fall_constraint | +245.9 | no relative error: a shipped value is not positive |
| csb0 from clk0 | hold_rising rise_constraint | +302.7 | no relative error: a shipped value is not positive |
| csb0 from clk0 | setup_rising fall_constraint | -287.3 | 279.0% |
| csb0 from clk0 | setup_rising rise_constraint | -332.7 | 323.0% |
| csb1 from clk1 | hold_rising fall_constraint | +227.3 | no relative error: a shipped value is not positive |
| csb1 from clk1 | hold_rising rise_constraint | +258.4 | no relative error: a shipped value is not positive |
| csb1 from clk1 | setup_rising fall_constraint | -268.6 | 260.8% |
| csb1 from clk1 | setup_rising rise_constraint | -277.7 | 269.6% |
| din0 from clk0 | hold_rising fall_constraint | +246.3 | no relative error: a shipped value is not positive |
| din0 from clk0 | hold_rising rise_constraint | +303.1 | no relative error: a shipped value is not positive |
| din0 from clk0 | setup_rising fall_constraint | -287.2 | 278.8% |
| din0 from clk0 | setup_rising rise_constraint | -323.8 | 314.4% |
| web0 from clk0 | hold_rising fall_constraint | +245.9 | no relative error: a shipped value is not positive |
| web0 from clk0 | hold_rising rise_constraint | +302.7 | no relative error: a shipped value is not positive |
| web0 from clk0 | setup_rising fall_constraint | -287.3 | 279.0% |
| web0 from clk0 | setup_rising rise_constraint | -332.7 | 323.0% |
| wmask0 from clk0 | hold_rising fall_constraint | +246.3 | no relative error: a shipped value is not positive |
| wmask0 from clk0 | hold_rising rise_constraint | +303.1 | no relative error: a shipped value is not positive |
| wmask0 from clk0 | setup_rising fall_constraint | -287.2 | 278.8% |
| wmask0 from clk0 | setup_rising rise_constraint | -323.8 | 314.4% |

## Clock checks

Each a pass with the run 1 ps shorter failing, against the shipped Liberty (reported, not gated):

| clock | check | passes (ps) | fails (ps) | shipped (ps) |
|---|---|---:|---:|---:|
| clk0 | high pulse | 944 | 943 | 895.5 |
| clk1 | high pulse | 944 | 943 | 895.5 |
| clk0 | low pulse | 2746 | 2745 | 895.5 |
| clk1 | low pulse | 2875 | 2874 | 895.5 |
| clk0 | period | 3813 | 3812 | 1791.0 |
| clk1 | period | 3874 | 3873 | 1791.0 |

## Input capacitance

Charge over swing on the path deck with 50-ps ramps, the largest bit of each bus, against the shipped Liberty (reported, not gated):

| pin | bits | rise (fF) | fall (fF) | written capacitance (fF) | shipped (fF) |
|---|---:|---:|---:|---:|---:|
| addr0 | 8 | 4.678 | 4.590 | 4.678 | 6.890 |
| addr1 | 8 | 4.673 | 4.590 | 4.673 | 6.890 |
| clk0 | 1 | 1.826 | 1.843 | 1.843 | 6.890 |
| clk1 | 1 | 1.826 | 1.843 | 1.843 | 6.890 |
| csb0 | 1 | 4.548 | 4.631 | 4.631 | 6.890 |
| csb1 | 1 | 4.548 | 4.624 | 4.624 | 6.890 |
| din0 | 32 | 4.677 | 4.590 | 4.677 | 6.890 |
| web0 | 1 | 4.678 | 4.590 | 4.678 | 6.890 |
| wmask0 | 4 | 4.679 | 4.590 | 4.679 | 6.890 |

Port 1 again with 200-ps ramps: the worst pin is csb1, +3.87% on its rise and +2.74% on its fall.

## Whole-macro reads

The kit macro uncut against the calculator (bound 10%) and against the path deck (bound 5%), both ports reading bit 21 of words 121 and 201, from the committed record:

| port | slew (ps) | load (fF) | figure | whole macro (ps) | path deck (ps) | path deck | calculator (ps) | calculator |
|---|---:|---:|---|---:|---:|---:|---:|---:|
| 0 | 5 | 6.89 | access | 2070.2 | 2073.3 | +0.1% | 2073.7 | +0.2% |
| 0 | 5 | 6.89 | reset | 1936.1 | 1984.3 | +2.5% | 1984.8 | +2.5% |
| 0 | 5 | 6.89 | rise_transition | 1312.5 | 1283.9 | -2.2% | not gated |  |
| 0 | 5 | 6.89 | fall_transition | 365.1 | 349.9 | -4.2% | not gated |  |
| 1 | 5 | 6.89 | access | 2353.0 | 2343.1 | -0.4% | 2343.5 | -0.4% |
| 1 | 5 | 6.89 | reset | 1821.8 | 1960.7 | +7.6% | 1961.2 | +7.7% |
| 1 | 5 | 6.89 | rise_transition | 1200.0 | 1185.4 | -1.2% | not gated |  |
| 1 | 5 | 6.89 | fall_transition | 362.0 | 358.7 | -0.9% | not gated |  |
| 0 | 20 | 18 | access | 2457.3 | 2462.7 | +0.2% | 2475.6 | +0.7% |
| 0 | 20 | 18 | reset | 2115.8 | 2153.6 | +1.8% | 2154.0 | +1.8% |
| 0 | 20 | 18 | rise_transition | 1314.2 | 1286.8 | -2.1% | not gated |  |
| 0 | 20 | 18 | fall_transition | 621.8 | 612.2 | -1.5% | not gated |  |
| 1 | 20 | 18 | access | 2861.0 | 2845.9 | -0.5% | 2760.0 | -3.5% |
| 1 | 20 | 18 | reset | 2003.4 | 2135.5 | +6.6% | 2135.7 | +6.6% |
| 1 | 20 | 18 | rise_transition | 1196.5 | 1182.9 | -1.1% | not gated |  |
| 1 | 20 | 18 | fall_transition | 620.5 | 607.4 | -2.1% | not gated |  |

