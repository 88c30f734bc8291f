# Fit errors, sky130_sram_1kbyte_1rw1r_32x256_8 at ss_025C_1v80

Made by `edgeaccess build --macro sky130_sram_1kbyte_1rw1r_32x256_8 --corner ss_025C_1v80` from the runs in `model.json`, which `edgeaccess refit` reads to write it again.

## Against the shipped Liberty

Median relative error over the shipped grid of each table that both libraries state; an arc with a table past 25% is left out of the written Liberty. The reference is the kit's sram_1rw1r_32_256_8_sky130_SS_1p8V_25C.lib, of the earlier layout sram_1rw1r_32_256_8_sky130 of the same organisation, whose tables the kit computed analytically.

| pin | related pin | timing type | table | median of the absolute errors | signed median | written |
|---|---|---|---|---:|---:|---|
| dout0 | clk0 | falling_edge | cell_rise | 453.3% | +453.3% | no, left out |
| dout0 | clk0 | falling_edge | rise_transition | 30568.5% | +30568.5% | no, left out |
| dout1 | clk1 | falling_edge | cell_rise | 519.1% | +519.1% | no, left out |
| dout1 | clk1 | falling_edge | rise_transition | 27265.0% | +27265.0% | no, left out |

dout0 from clk0 on the rising edge has no table in the shipped library, so it has no kit reference.
dout1 from clk1 on the rising edge has no table in the shipped library, so it has no kit reference.

## Port 0

dout crosses 50% before or after s_en by load on the path deck.

| law | parameters | fitted range | worst fit error | held-out misses |
|---|---|---|---|---|
| sense | a 37.01 ps·V^0.5, b 0.0473 V, c 44.11 ps | 0.109 to 0.583 V | 2.67% | 0 |
| load, access | per interval (ps): 619.8h-680.0, 740.3h-740.3, 337.0h-337.0, 28.0h+281.1, 28.3h+280.2 | 1.72 to 27.56 fF | one line: 13.06% held out | 0 |
| load, rise_transition | per interval (ps): -111.7h+92.5, -73.3h+73.3, -38.6h+38.6, -16.4h-5.8, -4.2h-42.2 | 1.72 to 27.56 fF | one line: 1.59% held out | 0 |
| load, reset | per interval (ps): 267.8h-243.7, 219.5h-219.5, 181.4h-181.4, 160.1h-138.8, 149.4h-106.6 | 1.72 to 27.56 fF | one line: 1.17% held out | 0 |
| load, fall_transition | per interval (ps): 279.8h-270.1, 260.4h-260.4, 240.3h-240.3, 227.9h-215.6, 220.9h-194.3 | 1.72 to 27.56 fF | one line: 1.83% held out | 0 |

Stage load laws against the path deck at the same interval, over the load index at 5 ps:

| law | worst error | at | kept |
|---|---:|---:|---|
| access | +9.22% | 13.78 fF | no, left out |
| rise_transition | +0.57% | 1.72 fF | yes |
| reset | -1.20% | 27.56 fF | yes |
| fall_transition | +2.55% | 1.72 fF | yes |

EN to dout over the sweep is greatest at the smallest resolving dV.

Read failures of the sweep, which give no fit point:

- read failure at ss_025C_1v80, port 0, after opposite data, wordline to EN 0.300 ns: dV -0.414 V at EN
- read failure at ss_025C_1v80, port 0, after opposite data, wordline to EN 0.350 ns: dV -0.228 V at EN
- read failure at ss_025C_1v80, port 0, after opposite data, wordline to EN 0.400 ns: dV -0.042 V at EN
- read failure at ss_025C_1v80, port 0, after opposite data, wordline to EN 0.450 ns: dV 0.091 V at EN

| held-out point | ngspice (ps) | law (ps) | error |
|---|---:|---:|---:|
| sense, dV 0.125 V | 172.99 | 176.50 | +2.03% |
| sense, dV 0.155 V | 153.03 | 156.85 | +2.50% |
| sense, dV 0.182 V | 142.63 | 145.07 | +1.71% |
| sense, dV 0.206 V | 135.65 | 136.89 | +0.92% |
| sense, dV 0.230 V | 130.37 | 130.70 | +0.25% |
| sense, dV 0.253 V | 126.08 | 125.74 | -0.27% |
| sense, dV 0.275 V | 122.44 | 121.61 | -0.67% |
| sense, dV 0.298 V | 119.26 | 118.09 | -0.98% |
| sense, dV 0.320 V | 116.40 | 115.03 | -1.18% |
| sense, dV 0.342 V | 113.81 | 112.31 | -1.31% |
| sense, dV 0.364 V | 111.41 | 109.89 | -1.36% |
| sense, dV 0.386 V | 109.17 | 107.70 | -1.34% |
| sense, dV 0.408 V | 107.05 | 105.72 | -1.24% |
| sense, dV 0.430 V | 105.04 | 103.90 | -1.08% |
| sense, dV 0.453 V | 103.11 | 102.24 | -0.84% |
| sense, dV 0.475 V | 101.25 | 100.72 | -0.53% |
| sense, dV 0.497 V | 99.45 | 99.31 | -0.14% |
| sense, dV 0.519 V | 97.68 | 98.01 | +0.34% |
| sense, dV 0.541 V | 95.94 | 96.81 | +0.90% |
| sense, dV 0.562 V | 94.23 | 95.69 | +1.55% |
| access, 2.58 fF | 1365.22 | 1366.91 | +0.12% |
| access, 5.17 fF | 1642.56 | 1629.44 | -0.80% |
| access, 10.33 fF | 2044.36 | 1983.01 | -3.00% |
| access, 17.23 fF | 2165.62 | 2165.50 | -0.01% |
| access, 24.11 fF | 2193.49 | 2193.62 | +0.01% |
| rise_transition, 2.58 fF | 1575.01 | 1575.93 | +0.06% |
| rise_transition, 5.17 fF | 1541.20 | 1543.64 | +0.16% |
| rise_transition, 10.33 fF | 1502.19 | 1506.04 | +0.26% |
| rise_transition, 17.23 fF | 1476.65 | 1478.57 | +0.13% |
| rise_transition, 24.11 fF | 1467.11 | 1468.26 | +0.08% |
| reset, 2.58 fF | 1884.93 | 1883.35 | -0.08% |
| reset, 5.17 fF | 1974.42 | 1971.71 | -0.14% |
| reset, 10.33 fF | 2121.27 | 2117.32 | -0.19% |
| reset, 17.23 fF | 2289.82 | 2288.08 | -0.08% |
| reset, 24.11 fF | 2443.85 | 2442.82 | -0.04% |
| fall_transition, 2.58 fF | 446.53 | 446.11 | -0.09% |
| fall_transition, 5.17 fF | 547.53 | 546.19 | -0.24% |
| fall_transition, 10.33 fF | 733.64 | 731.44 | -0.30% |
| fall_transition, 17.23 fF | 966.65 | 965.57 | -0.11% |
| fall_transition, 24.11 fF | 1190.70 | 1189.98 | -0.06% |

## Port 1

dout crosses 50% before or after s_en by load on the path deck.

| law | parameters | fitted range | worst fit error | held-out misses |
|---|---|---|---|---|
| sense | a 36.41 ps·V^0.5, b 0.0501 V, c 45.30 ps | 0.107 to 0.630 V | 3.05% | 0 |
| load, access | per interval (ps): 750.6h-584.1, 417.5h-417.5, 26.5h-26.5, 28.3h-30.1, 29.6h-33.9 | 1.72 to 27.56 fF | one line: 7.49% held out | 0 |
| load, rise_transition | per interval (ps): -100.9h+85.4, -69.9h+69.9, -38.5h+38.5, -17.2h-4.1, -5.5h-39.1 | 1.72 to 27.56 fF | one line: 1.84% held out | 0 |
| load, reset | per interval (ps): 267.9h-243.8, 219.6h-219.6, 181.5h-181.5, 160.2h-138.8, 149.4h-106.6 | 1.72 to 27.56 fF | one line: 1.07% held out | 0 |
| load, fall_transition | per interval (ps): 279.8h-270.2, 260.5h-260.5, 240.4h-240.4, 228.0h-215.6, 220.9h-194.3 | 1.72 to 27.56 fF | one line: 1.84% held out | 0 |

Stage load laws against the path deck at the same interval, over the load index at 5 ps:

| law | worst error | at | kept |
|---|---:|---:|---|
| access | -5.58% | 3.45 fF | no, left out |
| rise_transition | +0.54% | 1.72 fF | yes |
| reset | -0.85% | 27.56 fF | yes |
| fall_transition | +2.66% | 1.72 fF | yes |

EN to dout over the sweep is greatest at the smallest resolving dV.

Read failures of the sweep, which give no fit point:

- read failure at ss_025C_1v80, port 1, after opposite data, wordline to EN 0.300 ns: dV -0.672 V at EN
- read failure at ss_025C_1v80, port 1, after opposite data, wordline to EN 0.350 ns: dV -0.671 V at EN
- read failure at ss_025C_1v80, port 1, after opposite data, wordline to EN 0.400 ns: dV -0.671 V at EN
- read failure at ss_025C_1v80, port 1, after opposite data, wordline to EN 0.450 ns: dV -0.671 V at EN
- read failure at ss_025C_1v80, port 1, after opposite data, wordline to EN 0.500 ns: dV -0.671 V at EN
- read failure at ss_025C_1v80, port 1, after opposite data, wordline to EN 0.550 ns: dV -0.666 V at EN
- read failure at ss_025C_1v80, port 1, after opposite data, wordline to EN 0.600 ns: dV -0.639 V at EN
- read failure at ss_025C_1v80, port 1, after opposite data, wordline to EN 0.650 ns: dV -0.569 V at EN
- read failure at ss_025C_1v80, port 1, after opposite data, wordline to EN 0.700 ns: dV -0.452 V at EN
- read failure at ss_025C_1v80, port 1, after opposite data, wordline to EN 0.750 ns: dV -0.301 V at EN
- read failure at ss_025C_1v80, port 1, after opposite data, wordline to EN 0.800 ns: dV -0.133 V at EN
- read failure at ss_025C_1v80, port 1, after opposite data, wordline to EN 0.850 ns: dV 0.023 V at EN
- read failure at ss_025C_1v80, port 1, after opposite data, wordline to EN 0.860 ns: dV 0.048 V at EN
- read failure at ss_025C_1v80, port 1, after opposite data, wordline to EN 0.870 ns: dV 0.070 V at EN
- read failure at ss_025C_1v80, port 1, after opposite data, wordline to EN 0.880 ns: dV 0.090 V at EN

| held-out point | ngspice (ps) | law (ps) | error |
|---|---:|---:|---:|
| sense, dV 0.123 V | 176.00 | 179.95 | +2.24% |
| sense, dV 0.151 V | 155.27 | 159.85 | +2.95% |
| sense, dV 0.176 V | 144.91 | 148.07 | +2.18% |
| sense, dV 0.198 V | 138.06 | 140.01 | +1.41% |
| sense, dV 0.219 V | 132.97 | 133.96 | +0.74% |
| sense, dV 0.239 V | 128.89 | 129.15 | +0.20% |
| sense, dV 0.258 V | 125.47 | 125.17 | -0.24% |
| sense, dV 0.277 V | 122.49 | 121.77 | -0.59% |
| sense, dV 0.295 V | 119.85 | 118.81 | -0.87% |
| sense, dV 0.314 V | 117.46 | 116.18 | -1.09% |
| sense, dV 0.332 V | 115.27 | 113.83 | -1.25% |
| sense, dV 0.351 V | 113.23 | 111.69 | -1.36% |
| sense, dV 0.369 V | 111.31 | 109.73 | -1.42% |
| sense, dV 0.388 V | 109.51 | 107.93 | -1.45% |
| sense, dV 0.407 V | 107.79 | 106.27 | -1.42% |
| sense, dV 0.426 V | 106.15 | 104.72 | -1.35% |
| sense, dV 0.444 V | 104.58 | 103.28 | -1.24% |
| sense, dV 0.463 V | 103.06 | 101.94 | -1.08% |
| sense, dV 0.482 V | 101.58 | 100.69 | -0.88% |
| sense, dV 0.501 V | 100.15 | 99.52 | -0.63% |
| sense, dV 0.520 V | 98.75 | 98.42 | -0.34% |
| sense, dV 0.539 V | 97.38 | 97.39 | +0.02% |
| sense, dV 0.557 V | 96.02 | 96.43 | +0.42% |
| sense, dV 0.576 V | 94.69 | 95.52 | +0.88% |
| sense, dV 0.594 V | 93.36 | 94.67 | +1.40% |
| sense, dV 0.612 V | 92.04 | 93.87 | +1.99% |
| access, 2.58 fF | 2028.51 | 2037.23 | +0.43% |
| access, 5.17 fF | 2334.07 | 2235.45 | -4.23% |
| access, 10.33 fF | 2352.74 | 2353.07 | +0.01% |
| access, 17.23 fF | 2380.28 | 2380.44 | +0.01% |
| access, 24.11 fF | 2409.23 | 2409.37 | +0.01% |
| rise_transition, 2.58 fF | 1270.47 | 1271.34 | +0.07% |
| rise_transition, 5.17 fF | 1239.24 | 1241.26 | +0.16% |
| rise_transition, 10.33 fF | 1200.91 | 1204.56 | +0.30% |
| rise_transition, 17.23 fF | 1174.90 | 1176.74 | +0.16% |
| rise_transition, 24.11 fF | 1164.24 | 1165.38 | +0.10% |
| reset, 2.58 fF | 2096.80 | 2095.23 | -0.08% |
| reset, 5.17 fF | 2186.33 | 2183.62 | -0.12% |
| reset, 10.33 fF | 2333.24 | 2329.28 | -0.17% |
| reset, 17.23 fF | 2501.85 | 2500.12 | -0.07% |
| reset, 24.11 fF | 2655.95 | 2654.92 | -0.04% |
| fall_transition, 2.58 fF | 446.93 | 446.49 | -0.10% |
| fall_transition, 5.17 fF | 547.94 | 546.60 | -0.24% |
| fall_transition, 10.33 fF | 734.14 | 731.93 | -0.30% |
| fall_transition, 17.23 fF | 967.21 | 966.13 | -0.11% |
| fall_transition, 24.11 fF | 1191.32 | 1190.58 | -0.06% |

## Output load limits

max_capacitance, the first load at which a dout transition at the largest table slew reaches the limit:

| pin | limit (ps) | rise transition (ps) | fall transition (ps) | written (fF) | shipped (fF) |
|---|---:|---|---|---:|---:|
| dout0 | 500 | 1589, 1567, 1533, 1493, 1473, 1467 | 494, 568, 707, 961, 1200, 1432 | 0.00 | 27.56 |
| dout1 | 500 | 1421, 1402, 1369, 1331, 1315, 1309 | 454, 528, 667, 918, 1152, 1377 | 0.00 | 27.56 |

Loads of the transitions (fF): 1.7225, 3.445, 6.89, 13.78, 20.67, 27.56.

## Setup and hold against the path deck

Each bus's worst bit at the grid's centre (5 ps clock, 5 ps data), from the committed constraint record. A table whose flop slice is more than 4.25 ps from the path deck is left out of the library:

| port | input | constraint | flop slice (ps) | path deck (ps) | difference (ps) | spread on the path deck (ps) | library |
|---:|---|---|---:|---:|---:|---:|---|
| 0 | addr0 | setup rise | -257.97 | -259.72 | +1.75 | 2.00 | written |
| 0 | csb0 | setup rise | -267.81 | -269.81 | +2.00 | 0.00 | written |
| 0 | din0 | setup rise | -257.97 | -259.72 | +1.75 | 0.00 | written |
| 0 | web0 | setup rise | -267.81 | -267.81 | +0.00 | 0.00 | written |
| 0 | wmask0 | setup rise | -257.97 | -259.72 | +1.75 | 0.00 | written |
| 0 | addr0 | setup fall | -214.65 | -217.40 | +2.75 | 0.00 | written |
| 0 | csb0 | setup fall | -214.81 | -217.56 | +2.75 | 0.00 | written |
| 0 | din0 | setup fall | -214.65 | -217.40 | +2.75 | 0.00 | written |
| 0 | web0 | setup fall | -214.81 | -217.56 | +2.75 | 0.00 | written |
| 0 | wmask0 | setup fall | -214.65 | -217.40 | +2.75 | 0.00 | written |
| 0 | addr0 | hold rise | 287.13 | 288.38 | -1.25 | 0.00 | written |
| 0 | csb0 | hold rise | 286.66 | 287.91 | -1.25 | 0.00 | written |
| 0 | din0 | hold rise | 287.13 | 288.38 | -1.25 | 0.00 | written |
| 0 | web0 | hold rise | 286.82 | 288.07 | -1.25 | 0.00 | written |
| 0 | wmask0 | hold rise | 287.13 | 288.38 | -1.25 | 0.00 | written |
| 0 | addr0 | hold fall | 222.23 | 223.48 | -1.25 | 0.50 | written |
| 0 | csb0 | hold fall | 221.75 | 223.00 | -1.25 | 0.00 | written |
| 0 | din0 | hold fall | 222.23 | 223.48 | -1.25 | 0.00 | written |
| 0 | web0 | hold fall | 221.75 | 223.00 | -1.25 | 0.00 | written |
| 0 | wmask0 | hold fall | 222.23 | 223.48 | -1.25 | 0.00 | written |
| 1 | addr1 | setup rise | -195.92 | -198.42 | +2.50 | 2.00 | written |
| 1 | csb1 | setup rise | -204.33 | -205.58 | +1.25 | 0.00 | written |
| 1 | addr1 | setup fall | -194.49 | -196.99 | +2.50 | 0.00 | written |
| 1 | csb1 | setup fall | -195.13 | -197.13 | +2.00 | 0.00 | written |
| 1 | addr1 | hold rise | 236.99 | 236.49 | +0.50 | 0.00 | written |
| 1 | csb1 | hold rise | 236.19 | 235.69 | +0.50 | 0.00 | written |
| 1 | addr1 | hold fall | 202.87 | 201.87 | +1.00 | 0.00 | written |
| 1 | csb1 | hold fall | 202.08 | 201.58 | +0.50 | 0.00 | written |

Against the shipped Liberty, over its grid (reported, not gated; no constraint is left out):

| input | constraint | median difference (ps) | median error |
|---|---|---:|---:|
| addr0 from clk0 | hold_rising fall_constraint | +274.2 | no relative error: a shipped value is not positive |
| addr0 from clk0 | hold_rising rise_constraint | +339.1 | no relative error: a shipped value is not positive |
| addr0 from clk0 | setup_rising fall_constraint | -379.6 | 230.1% |
| addr0 from clk0 | setup_rising rise_constraint | -423.0 | 256.3% |
| addr1 from clk1 | hold_rising fall_constraint | +254.9 | no relative error: a shipped value is not positive |
| addr1 from clk1 | hold_rising rise_constraint | +289.0 | no relative error: a shipped value is not positive |
| addr1 from clk1 | setup_rising fall_constraint | -359.5 | 217.9% |
| addr1 from clk1 | setup_rising rise_constraint | -360.9 | 218.7% |
| csb0 from clk0 | hold_rising fall_constraint | +273.8 | no relative error: a shipped value is not positive |
| csb0 from clk0 | hold_rising rise_constraint | +338.5 | no relative error: a shipped value is not positive |
| csb0 from clk0 | setup_rising fall_constraint | -379.8 | 230.2% |
| csb0 from clk0 | setup_rising rise_constraint | -432.8 | 262.3% |
| csb1 from clk1 | hold_rising fall_constraint | +254.1 | no relative error: a shipped value is not positive |
| csb1 from clk1 | hold_rising rise_constraint | +288.2 | no relative error: a shipped value is not positive |
| csb1 from clk1 | setup_rising fall_constraint | -360.1 | 218.3% |
| csb1 from clk1 | setup_rising rise_constraint | -369.3 | 223.8% |
| din0 from clk0 | hold_rising fall_constraint | +274.2 | no relative error: a shipped value is not positive |
| din0 from clk0 | hold_rising rise_constraint | +339.1 | no relative error: a shipped value is not positive |
| din0 from clk0 | setup_rising fall_constraint | -379.6 | 230.1% |
| din0 from clk0 | setup_rising rise_constraint | -423.0 | 256.3% |
| web0 from clk0 | hold_rising fall_constraint | +273.8 | no relative error: a shipped value is not positive |
| web0 from clk0 | hold_rising rise_constraint | +338.8 | no relative error: a shipped value is not positive |
| web0 from clk0 | setup_rising fall_constraint | -379.8 | 230.2% |
| web0 from clk0 | setup_rising rise_constraint | -432.8 | 262.3% |
| wmask0 from clk0 | hold_rising fall_constraint | +274.2 | no relative error: a shipped value is not positive |
| wmask0 from clk0 | hold_rising rise_constraint | +339.1 | no relative error: a shipped value is not positive |
| wmask0 from clk0 | setup_rising fall_constraint | -379.6 | 230.1% |
| wmask0 from clk0 | setup_rising rise_constraint | -423.0 | 256.3% |

## Clock checks

Each a pass with the run 1 ps shorter failing, against the shipped Liberty (reported, not gated):

| clock | check | passes (ps) | fails (ps) | shipped (ps) |
|---|---|---:|---:|---:|
| clk0 | high pulse | 1759 | 1758 | 65.5 |
| clk1 | high pulse | 1707 | 1706 | 65.5 |
| clk0 | low pulse | 3351 | 3350 | 65.5 |
| clk1 | low pulse | 3519 | 3518 | 65.5 |
| clk0 | period | 5027 | 5026 | 131.0 |
| clk1 | period | 5278 | 5277 | 131.0 |

clk0's period passes at 5027 ps, shorter than its pulses added, and the clock at both widths fails, so its minimum_period is written as 5111 ps, the shortest that passes with the high phase at 1759 ps.

## Input capacitance

Charge over swing on the path deck with 50-ps ramps, the largest bit of each bus, against the shipped Liberty (reported, not gated):

| pin | bits | rise (fF) | fall (fF) | written capacitance (fF) | shipped (fF) |
|---|---:|---:|---:|---:|---:|
| addr0 | 8 | 4.563 | 4.570 | 4.570 | 6.890 |
| addr1 | 8 | 4.563 | 4.570 | 4.570 | 6.890 |
| clk0 | 1 | 1.749 | 1.757 | 1.757 | 6.890 |
| clk1 | 1 | 1.749 | 1.757 | 1.757 | 6.890 |
| csb0 | 1 | 4.540 | 4.601 | 4.601 | 6.890 |
| csb1 | 1 | 4.539 | 4.594 | 4.594 | 6.890 |
| din0 | 32 | 4.562 | 4.570 | 4.570 | 6.890 |
| web0 | 1 | 4.563 | 4.570 | 4.570 | 6.890 |
| wmask0 | 4 | 4.564 | 4.570 | 4.570 | 6.890 |

Port 1 again with 200-ps ramps: the worst pin is csb1, +0.93% on its rise and +0.37% on its fall.

## Whole-macro reads

The kit macro uncut against the calculator (bound 10%) and against the path deck (bound 5%), both ports reading bit 21 of words 121 and 201, from the committed record:

| port | slew (ps) | load (fF) | figure | whole macro (ps) | path deck (ps) | path deck | calculator (ps) | calculator |
|---|---:|---:|---|---:|---:|---:|---:|---:|
| 0 | 5 | 6.89 | access | 3354.4 | 3336.7 | -0.5% | 3337.1 | -0.5% |
| 0 | 5 | 6.89 | reset | 3096.3 | 3170.2 | +2.4% | 3171.1 | +2.4% |
| 0 | 5 | 6.89 | rise_transition | 1564.5 | 1534.5 | -1.9% | not gated |  |
| 0 | 5 | 6.89 | fall_transition | 639.2 | 707.0 | +10.6% | not gated |  |
| 1 | 5 | 6.89 | access | 3522.3 | 3504.9 | -0.5% | 3505.2 | -0.5% |
| 1 | 5 | 6.89 | reset | 2941.6 | 3102.8 | +5.5% | 3103.5 | +5.5% |
| 1 | 5 | 6.89 | rise_transition | 1381.4 | 1369.0 | -0.9% | not gated |  |
| 1 | 5 | 6.89 | fall_transition | 605.5 | 666.5 | +10.1% | not gated |  |
| 0 | 20 | 18 | access | 3401.4 | 3384.2 | -0.5% | 3386.5 | -0.4% |
| 0 | 20 | 18 | reset | 3392.7 | 3482.5 | +2.6% | 3481.8 | +2.6% |
| 0 | 20 | 18 | rise_transition | 1506.3 | 1480.4 | -1.7% | not gated |  |
| 0 | 20 | 18 | fall_transition | 1040.4 | 1108.4 | +6.5% | not gated |  |
| 1 | 20 | 18 | access | 3572.7 | 3555.2 | -0.5% | 3556.0 | -0.5% |
| 1 | 20 | 18 | reset | 3226.6 | 3407.2 | +5.6% | 3407.1 | +5.6% |
| 1 | 20 | 18 | rise_transition | 1327.4 | 1319.3 | -0.6% | not gated |  |
| 1 | 20 | 18 | fall_transition | 990.5 | 1062.3 | +7.3% | not gated |  |

