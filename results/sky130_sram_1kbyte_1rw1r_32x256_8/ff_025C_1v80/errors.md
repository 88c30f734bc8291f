# Fit errors, sky130_sram_1kbyte_1rw1r_32x256_8 at ff_025C_1v80

Made by `edgeaccess build --macro sky130_sram_1kbyte_1rw1r_32x256_8 --corner ff_025C_1v80` from the runs in `model.json`, which `edgeaccess refit` reads to write it again.

## Against the shipped Liberty

Median relative error over the shipped grid of each table that both libraries state; an arc with a table past 25% is left out of the written Liberty. The reference is the kit's sram_1rw1r_32_256_8_sky130_FF_1p8V_25C.lib, of the earlier layout sram_1rw1r_32_256_8_sky130 of the same organisation, whose tables the kit computed analytically.

| pin | related pin | timing type | table | median of the absolute errors | signed median | written |
|---|---|---|---|---:|---:|---|
| dout0 | clk0 | falling_edge | cell_rise | 269.9% | +269.9% | no, left out |
| dout0 | clk0 | falling_edge | rise_transition | 15474.0% | +15474.0% | no, left out |
| dout1 | clk1 | falling_edge | cell_rise | 318.3% | +318.3% | no, left out |
| dout1 | clk1 | falling_edge | rise_transition | 22285.5% | +22285.5% | no, left out |

dout0 from clk0 on the rising edge has no table in the shipped library, so it has no kit reference.
dout1 from clk1 on the rising edge has no table in the shipped library, so it has no kit reference.

## Port 0

dout crosses 50% before s_en on the path deck.

| law | parameters | fitted range | worst fit error | held-out misses |
|---|---|---|---|---|
| sense | a 75.41 ps·V^0.5, b -0.3204 V, c -12.97 ps | 0.279 to 0.575 V | 0.27% | 0 |
| load, access | per interval (ps): 162.1h-159.1, 156.2h-156.2, 137.2h-137.2, 113.5h-89.8, 106.2h-68.0, 103.2h-57.3 | 1.72 to 27.56 fF | one line: 3.00% held out | 0 |
| load, rise_transition | per interval (ps): 153.7h-170.1, 186.5h-186.5, 191.1h-191.1, 186.1h-181.1, 257.2h-394.4, 43.5h+353.6 | 1.72 to 27.56 fF | one line: 5.16% held out | 0 |
| load, reset | per interval (ps): 107.3h-98.7, 90.1h-90.1, 76.8h-76.8, 69.3h-61.7, 66.1h-52.3, 64.6h-47.1 | 1.72 to 27.56 fF | one line: 1.46% held out | 0 |
| load, fall_transition | per interval (ps): 131.2h-127.9, 124.6h-124.6, 116.3h-116.3, 110.9h-105.6, 108.3h-97.7, 107.0h-92.9 | 1.72 to 27.56 fF | one line: 1.87% held out | 0 |

Stage load laws against the path deck at the same interval, over the load index at 5 ps:

| law | worst error | at | kept |
|---|---:|---:|---|
| access | -0.97% | 27.56 fF | yes |
| rise_transition | -49.94% | 1.72 fF | no, left out |
| reset | +0.42% | 27.56 fF | yes |
| fall_transition | +4.99% | 27.56 fF | yes |

EN to dout over the sweep is greatest at the smallest resolving dV.

Read failures of the sweep, which give no fit point:

- none

| held-out point | ngspice (ps) | law (ps) | error |
|---|---:|---:|---:|
| sense, dV 0.322 V | 80.91 | 81.14 | +0.28% |
| sense, dV 0.401 V | 75.74 | 75.83 | +0.11% |
| sense, dV 0.474 V | 71.80 | 71.64 | -0.22% |
| sense, dV 0.543 V | 68.32 | 68.21 | -0.16% |
| access, 2.58 fF | 482.93 | 482.49 | -0.09% |
| access, 5.17 fF | 541.38 | 541.79 | +0.07% |
| access, 10.33 fF | 654.65 | 649.44 | -0.80% |
| access, 17.23 fF | 776.33 | 774.80 | -0.20% |
| access, 22.39 fF | 858.33 | 858.11 | -0.03% |
| access, 25.84 fF | 910.63 | 910.47 | -0.02% |
| rise_transition, 2.58 fF | 426.20 | 427.67 | +0.34% |
| rise_transition, 5.17 fF | 492.50 | 493.51 | +0.21% |
| rise_transition, 10.33 fF | 636.17 | 635.68 | -0.08% |
| rise_transition, 17.23 fF | 824.93 | 824.26 | -0.08% |
| rise_transition, 22.39 fF | 963.03 | 981.59 | +1.93% |
| rise_transition, 25.84 fF | 1058.76 | 1056.76 | -0.19% |
| reset, 2.58 fF | 504.02 | 503.44 | -0.11% |
| reset, 5.17 fF | 540.34 | 539.39 | -0.18% |
| reset, 10.33 fF | 601.70 | 600.32 | -0.23% |
| reset, 17.23 fF | 673.97 | 673.34 | -0.09% |
| reset, 22.39 fF | 724.61 | 724.51 | -0.01% |
| reset, 25.84 fF | 757.28 | 757.20 | -0.01% |
| fall_transition, 2.58 fF | 170.74 | 170.60 | -0.08% |
| fall_transition, 5.17 fF | 218.64 | 218.14 | -0.23% |
| fall_transition, 10.33 fF | 308.40 | 307.44 | -0.31% |
| fall_transition, 17.23 fF | 421.59 | 421.08 | -0.12% |
| fall_transition, 22.39 fF | 503.71 | 503.63 | -0.01% |
| fall_transition, 25.84 fF | 557.53 | 557.45 | -0.01% |

## Port 1

dout crosses 50% before s_en on the path deck.

| law | parameters | fitted range | worst fit error | held-out misses |
|---|---|---|---|---|
| sense | a 17.82 ps·V^0.5, b 0.0967 V, c 42.37 ps | 0.124 to 0.603 V | 2.33% | 1 |
| load, access | per interval (ps): 194.0h-194.3, 192.9h-194.0, 192.9h-194.0, 195.1h-195.1, 142.7h-142.7, 117.5h-92.3, 107.8h-63.1 | 1.72 to 27.56 fF | one line: 2.69% held out | 0 |
| load, rise_transition | per interval (ps): -86.5h+297.2, -5967.0h+2134.9, 145.6h-157.3, 169.1h-169.1, 222.6h-222.6, 87.2h+48.1, 27.0h+228.8 | 1.72 to 27.56 fF | one line: 29.65% held out | 1 |
| load, reset | per interval (ps): 117.9h-103.4, 112.3h-101.7, 105.7h-99.2, 92.6h-92.6, 78.6h-78.6, 70.6h-62.6, 66.5h-50.1 | 1.72 to 27.56 fF | one line: 1.19% held out | 0 |
| load, fall_transition | per interval (ps): 131.7h-129.1, 133.6h-129.6, 132.4h-129.2, 126.0h-126.0, 117.4h-117.4, 111.4h-105.5, 107.9h-94.8 | 1.72 to 27.56 fF | one line: 1.94% held out | 0 |

Stage load laws against the path deck at the same interval, over the load index at 5 ps:

| law | worst error | at | kept |
|---|---:|---:|---|
| access | -0.42% | 1.72 fF | yes |
| rise_transition | +27.90% | 1.72 fF | no, left out |
| reset | +0.63% | 27.56 fF | yes |
| fall_transition | +4.45% | 27.56 fF | yes |

EN to dout over the sweep is greatest at the smallest resolving dV.

Read failures of the sweep, which give no fit point:

- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.30 ns: dV -0.558 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.35 ns: dV -0.556 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.40 ns: dV -0.534 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.45 ns: dV -0.436 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.50 ns: dV -0.247 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.55 ns: dV -0.017 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.56 ns: dV 0.030 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.57 ns: dV 0.077 V at EN

| held-out point | ngspice (ps) | law (ps) | error |
|---|---:|---:|---:|
| sense, dV 0.170 V | 102.42 | 108.42 | +5.86% |
| sense, dV 0.254 V | 87.20 | 87.30 | +0.12% |
| sense, dV 0.329 V | 80.51 | 79.33 | -1.46% |
| sense, dV 0.397 V | 76.15 | 74.87 | -1.68% |
| sense, dV 0.461 V | 72.78 | 71.91 | -1.20% |
| sense, dV 0.520 V | 69.90 | 69.75 | -0.21% |
| sense, dV 0.576 V | 67.21 | 68.11 | +1.34% |
| access, 1.94 fF | 852.64 | 852.64 | -0.00% |
| access, 2.37 fF | 864.74 | 864.73 | -0.00% |
| access, 3.01 fF | 882.78 | 882.81 | +0.00% |
| access, 5.17 fF | 944.48 | 943.64 | -0.09% |
| access, 10.33 fF | 1069.33 | 1063.77 | -0.52% |
| access, 17.23 fF | 1195.57 | 1193.89 | -0.14% |
| access, 24.11 fF | 1307.41 | 1306.54 | -0.07% |
| rise_transition, 1.94 fF | 951.43 | 951.27 | -0.02% |
| rise_transition, 2.37 fF | 571.39 | 762.10 | +33.38% |
| rise_transition, 3.01 fF | 584.49 | 584.73 | +0.04% |
| rise_transition, 5.17 fF | 634.62 | 636.10 | +0.23% |
| rise_transition, 10.33 fF | 768.81 | 789.67 | +2.71% |
| rise_transition, 17.23 fF | 909.17 | 944.58 | +3.90% |
| rise_transition, 24.11 fF | 1001.28 | 1001.70 | +0.04% |
| reset, 1.94 fF | 668.53 | 668.48 | -0.01% |
| reset, 2.37 fF | 675.72 | 675.68 | -0.01% |
| reset, 3.01 fF | 685.91 | 685.79 | -0.02% |
| reset, 5.17 fF | 716.54 | 715.55 | -0.14% |
| reset, 10.33 fF | 779.48 | 778.02 | -0.19% |
| reset, 17.23 fF | 853.29 | 852.62 | -0.08% |
| reset, 24.11 fF | 921.55 | 921.15 | -0.04% |
| fall_transition, 1.94 fF | 170.00 | 170.01 | +0.01% |
| fall_transition, 2.37 fF | 178.29 | 178.30 | +0.00% |
| fall_transition, 3.01 fF | 190.75 | 190.75 | -0.00% |
| fall_transition, 5.17 fF | 231.06 | 230.52 | -0.23% |
| fall_transition, 10.33 fF | 321.74 | 320.73 | -0.31% |
| fall_transition, 17.23 fF | 435.72 | 435.16 | -0.13% |
| fall_transition, 24.11 fF | 545.19 | 544.82 | -0.07% |

## Output load limits

max_capacitance, the first load at which a dout transition at the largest table slew reaches the limit:

| pin | limit (ps) | rise transition (ps) | fall transition (ps) | written (fF) | shipped (fF) |
|---|---:|---|---|---:|---:|
| dout0 | 500 | 982, 967, 624, 953, 1042, 1100 | 149, 180, 240, 349, 446, 547 | 0.00 | 27.56 |
| dout1 | 500 | 915, 908, 895, 899, 1008, 1037 | 151, 183, 242, 354, 455, 554 | 0.00 | 27.56 |

Loads of the transitions (fF): 1.7225, 3.445, 6.89, 13.78, 20.67, 27.56.

## Setup and hold against the path deck

No constraint record: `edgeaccess constraints` writes it, and the library has no setup and hold.

## Clock checks

Each a pass with the run 1 ps shorter failing, against the shipped Liberty (reported, not gated):

| clock | check | passes (ps) | fails (ps) | shipped (ps) |
|---|---|---:|---:|---:|
| clk0 | high pulse | 781 | 780 | 53.5 |
| clk1 | high pulse | 781 | 780 | 53.5 |
| clk0 | low pulse | 2389 | 2388 | 53.5 |
| clk1 | low pulse | 2511 | 2510 | 53.5 |
| clk0 | period | 3286 | 3285 | 107.0 |
| clk1 | period | 3286 | 3285 | 107.0 |

## Input capacitance

Charge over swing on the path deck with 50-ps ramps, the largest bit of each bus, against the shipped Liberty (reported, not gated):

| pin | bits | rise (fF) | fall (fF) | written capacitance (fF) | shipped (fF) |
|---|---:|---:|---:|---:|---:|
| addr0 | 8 | 4.825 | 4.765 | 4.825 | 6.890 |
| addr1 | 8 | 4.819 | 4.765 | 4.819 | 6.890 |
| clk0 | 1 | 1.903 | 1.921 | 1.921 | 6.890 |
| clk1 | 1 | 1.903 | 1.921 | 1.921 | 6.890 |
| csb0 | 1 | 4.725 | 4.810 | 4.810 | 6.890 |
| csb1 | 1 | 4.726 | 4.804 | 4.804 | 6.890 |
| din0 | 32 | 4.824 | 4.765 | 4.824 | 6.890 |
| web0 | 1 | 4.826 | 4.765 | 4.826 | 6.890 |
| wmask0 | 4 | 4.826 | 4.765 | 4.826 | 6.890 |

Port 1 again with 200-ps ramps: the worst pin is csb1, +3.06% on its rise and +1.87% on its fall.

## Whole-macro reads

The kit macro uncut against the calculator (bound 10%) and against the path deck (bound 5%), both ports reading bit 21 of words 121 and 201, from the committed record:

| port | slew (ps) | load (fF) | figure | whole macro (ps) | path deck (ps) | path deck | calculator (ps) | calculator |
|---|---:|---:|---|---:|---:|---:|---:|---:|
| 0 | 5 | 6.89 | access | 1593.9 | 1604.0 | +0.6% | 1604.2 | +0.6% |
| 0 | 5 | 6.89 | reset | 1455.8 | 1484.9 | +2.0% | 1485.3 | +2.0% |
| 0 | 5 | 6.89 | rise_transition | 622.6 | 623.0 | +0.1% | not gated |  |
| 0 | 5 | 6.89 | fall_transition | 239.2 | 240.0 | +0.3% | not gated |  |
| 1 | 5 | 6.89 | access | 1833.4 | 1828.3 | -0.3% | 1828.7 | -0.3% |
| 1 | 5 | 6.89 | reset | 1383.2 | 1461.2 | +5.6% | 1461.5 | +5.7% |
| 1 | 5 | 6.89 | rise_transition | 893.1 | 895.4 | +0.3% | not gated |  |
| 1 | 5 | 6.89 | fall_transition | 231.3 | 242.1 | +4.7% | not gated |  |
| 0 | 20 | 18 | access | 1819.5 | 1828.7 | +0.5% | 1827.1 | +0.4% |
| 0 | 20 | 18 | reset | 1573.3 | 1602.3 | +1.8% | 1601.9 | +1.8% |
| 0 | 20 | 18 | rise_transition | 986.4 | 970.0 | -1.7% | not gated |  |
| 0 | 20 | 18 | fall_transition | 415.3 | 408.1 | -1.7% | not gated |  |
| 1 | 20 | 18 | access | 2052.6 | 2045.9 | -0.3% | 2046.7 | -0.3% |
| 1 | 20 | 18 | reset | 1499.2 | 1579.2 | +5.3% | 1578.0 | +5.3% |
| 1 | 20 | 18 | rise_transition | 1005.2 | 992.4 | -1.3% | not gated |  |
| 1 | 20 | 18 | fall_transition | 408.2 | 416.6 | +2.1% | not gated |  |

