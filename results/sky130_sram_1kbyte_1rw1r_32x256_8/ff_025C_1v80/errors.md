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
| sense | a 21.70 ps·V^0.5, b 0.0682 V, c 37.06 ps | 0.134 to 0.591 V | 2.53% | 0 |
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

- read failure at ff_025C_1v80, port 0, after opposite data, wordline to EN 0.100 ns: dV -0.557 V at EN
- read failure at ff_025C_1v80, port 0, after opposite data, wordline to EN 0.150 ns: dV -0.515 V at EN
- read failure at ff_025C_1v80, port 0, after opposite data, wordline to EN 0.200 ns: dV -0.262 V at EN
- read failure at ff_025C_1v80, port 0, after opposite data, wordline to EN 0.250 ns: dV 0.024 V at EN
- read failure at ff_025C_1v80, port 0, after opposite data, wordline to EN 0.255 ns: dV 0.053 V at EN
- read failure at ff_025C_1v80, port 0, after opposite data, wordline to EN 0.260 ns: dV 0.080 V at EN
- read failure at ff_025C_1v80, port 0, after opposite data, wordline to EN 0.265 ns: dV 0.108 V at EN

| held-out point | ngspice (ps) | law (ps) | error |
|---|---:|---:|---:|
| sense, dV 0.160 V | 105.43 | 108.48 | +2.89% |
| sense, dV 0.210 V | 93.04 | 94.64 | +1.72% |
| sense, dV 0.257 V | 86.77 | 87.02 | +0.29% |
| sense, dV 0.301 V | 82.59 | 82.07 | -0.63% |
| sense, dV 0.342 V | 79.43 | 78.52 | -1.15% |
| sense, dV 0.382 V | 76.87 | 75.82 | -1.37% |
| sense, dV 0.420 V | 74.68 | 73.67 | -1.36% |
| sense, dV 0.456 V | 72.72 | 71.90 | -1.12% |
| sense, dV 0.492 V | 70.91 | 70.41 | -0.69% |
| sense, dV 0.526 V | 69.18 | 69.14 | -0.05% |
| sense, dV 0.559 V | 67.46 | 68.04 | +0.86% |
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
| sense | a 16.22 ps·V^0.5, b 0.0998 V, c 45.09 ps | 0.124 to 0.603 V | 4.00% | 1 |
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

- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.100 ns: dV -0.560 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.150 ns: dV -0.559 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.200 ns: dV -0.558 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.250 ns: dV -0.557 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.300 ns: dV -0.558 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.350 ns: dV -0.556 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.400 ns: dV -0.534 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.450 ns: dV -0.436 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.500 ns: dV -0.247 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.550 ns: dV -0.017 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.555 ns: dV 0.007 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.560 ns: dV 0.030 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.565 ns: dV 0.054 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.570 ns: dV 0.077 V at EN
- read failure at ff_025C_1v80, port 1, after opposite data, wordline to EN 0.575 ns: dV 0.101 V at EN

| held-out point | ngspice (ps) | law (ps) | error |
|---|---:|---:|---:|
| sense, dV 0.147 V | 112.25 | 119.75 | +6.68% |
| sense, dV 0.192 V | 96.70 | 98.64 | +2.00% |
| sense, dV 0.234 V | 89.66 | 89.40 | -0.29% |
| sense, dV 0.274 V | 85.16 | 84.00 | -1.37% |
| sense, dV 0.311 V | 81.87 | 80.37 | -1.83% |
| sense, dV 0.347 V | 79.28 | 77.73 | -1.95% |
| sense, dV 0.381 V | 77.11 | 75.69 | -1.85% |
| sense, dV 0.414 V | 75.25 | 74.05 | -1.59% |
| sense, dV 0.445 V | 73.57 | 72.69 | -1.20% |
| sense, dV 0.476 V | 72.03 | 71.54 | -0.68% |
| sense, dV 0.506 V | 70.60 | 70.55 | -0.06% |
| sense, dV 0.535 V | 69.22 | 69.69 | +0.68% |
| sense, dV 0.563 V | 67.87 | 68.94 | +1.57% |
| sense, dV 0.590 V | 66.55 | 68.27 | +2.59% |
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

Each bus's worst bit at the grid's centre (5 ps clock, 5 ps data), from the committed constraint record. A table whose flop slice is more than 4.25 ps from the path deck is left out of the library:

| port | input | constraint | flop slice (ps) | path deck (ps) | difference (ps) | spread on the path deck (ps) | library |
|---:|---|---|---:|---:|---:|---:|---|
| 0 | addr0 | setup rise | -201.00 | -206.00 | +5.00 | 1.00 | left out |
| 0 | csb0 | setup rise | -208.94 | -212.69 | +3.75 | 0.00 | written |
| 0 | din0 | setup rise | -201.00 | -206.00 | +5.00 | 0.00 | left out |
| 0 | web0 | setup rise | -208.94 | -211.69 | +2.75 | 0.00 | written |
| 0 | wmask0 | setup rise | -201.00 | -206.00 | +5.00 | 0.00 | left out |
| 0 | addr0 | setup fall | -166.56 | -169.06 | +2.50 | 0.00 | written |
| 0 | csb0 | setup fall | -166.56 | -169.06 | +2.50 | 0.00 | written |
| 0 | din0 | setup fall | -166.56 | -169.06 | +2.50 | 0.00 | written |
| 0 | web0 | setup fall | -166.56 | -169.06 | +2.50 | 0.00 | written |
| 0 | wmask0 | setup fall | -166.56 | -169.06 | +2.50 | 0.00 | written |
| 0 | addr0 | hold rise | 223.97 | 226.72 | -2.75 | 0.00 | written |
| 0 | csb0 | hold rise | 223.66 | 226.66 | -3.00 | 0.00 | written |
| 0 | din0 | hold rise | 223.97 | 226.72 | -2.75 | 0.00 | written |
| 0 | web0 | hold rise | 223.66 | 226.66 | -3.00 | 0.00 | written |
| 0 | wmask0 | hold rise | 223.97 | 226.72 | -2.75 | 0.00 | written |
| 0 | addr0 | hold fall | 171.92 | 173.92 | -2.00 | 0.00 | written |
| 0 | csb0 | hold fall | 171.45 | 173.95 | -2.50 | 0.00 | written |
| 0 | din0 | hold fall | 171.92 | 173.92 | -2.00 | 0.00 | written |
| 0 | web0 | hold fall | 171.45 | 173.95 | -2.50 | 0.00 | written |
| 0 | wmask0 | hold fall | 171.92 | 173.92 | -2.00 | 0.00 | written |
| 1 | addr1 | setup rise | -152.92 | -159.17 | +6.25 | 1.00 | left out |
| 1 | csb1 | setup rise | -159.11 | -164.11 | +5.00 | 0.00 | left out |
| 1 | addr1 | setup fall | -148.00 | -148.75 | +0.75 | 0.00 | written |
| 1 | csb1 | setup fall | -148.63 | -148.88 | +0.25 | 0.00 | written |
| 1 | addr1 | hold rise | 183.51 | 182.01 | +1.50 | 0.00 | written |
| 1 | csb1 | hold rise | 182.87 | 181.87 | +1.00 | 0.00 | written |
| 1 | addr1 | hold fall | 153.67 | 154.92 | -1.25 | 0.00 | written |
| 1 | csb1 | hold fall | 153.04 | 154.79 | -1.75 | 0.00 | written |

Against the shipped Liberty, over its grid (reported, not gated; no constraint is left out):

| input | constraint | median difference (ps) | median error |
|---|---|---:|---:|
| addr0 from clk0 | hold_rising fall_constraint | +223.9 | no relative error: a shipped value is not positive |
| addr0 from clk0 | hold_rising rise_constraint | +276.0 | no relative error: a shipped value is not positive |
| addr0 from clk0 | setup_rising fall_constraint | -331.6 | 200.9% |
| addr1 from clk1 | hold_rising fall_constraint | +205.7 | no relative error: a shipped value is not positive |
| addr1 from clk1 | hold_rising rise_constraint | +235.5 | no relative error: a shipped value is not positive |
| addr1 from clk1 | setup_rising fall_constraint | -313.0 | 189.7% |
| csb0 from clk0 | hold_rising fall_constraint | +223.4 | no relative error: a shipped value is not positive |
| csb0 from clk0 | hold_rising rise_constraint | +275.7 | no relative error: a shipped value is not positive |
| csb0 from clk0 | setup_rising fall_constraint | -331.6 | 200.9% |
| csb0 from clk0 | setup_rising rise_constraint | -373.9 | 226.6% |
| csb1 from clk1 | hold_rising fall_constraint | +205.0 | no relative error: a shipped value is not positive |
| csb1 from clk1 | hold_rising rise_constraint | +234.9 | no relative error: a shipped value is not positive |
| csb1 from clk1 | setup_rising fall_constraint | -313.6 | 190.1% |
| din0 from clk0 | hold_rising fall_constraint | +223.9 | no relative error: a shipped value is not positive |
| din0 from clk0 | hold_rising rise_constraint | +276.0 | no relative error: a shipped value is not positive |
| din0 from clk0 | setup_rising fall_constraint | -331.6 | 200.9% |
| web0 from clk0 | hold_rising fall_constraint | +223.4 | no relative error: a shipped value is not positive |
| web0 from clk0 | hold_rising rise_constraint | +275.7 | no relative error: a shipped value is not positive |
| web0 from clk0 | setup_rising fall_constraint | -331.6 | 200.9% |
| web0 from clk0 | setup_rising rise_constraint | -373.9 | 226.6% |
| wmask0 from clk0 | hold_rising fall_constraint | +223.9 | no relative error: a shipped value is not positive |
| wmask0 from clk0 | hold_rising rise_constraint | +276.0 | no relative error: a shipped value is not positive |
| wmask0 from clk0 | setup_rising fall_constraint | -331.6 | 200.9% |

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

clk1's period passes at 3286 ps, shorter than its pulses added, so its minimum_period is written as 3292 ps, where a probe at both widths passed.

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

