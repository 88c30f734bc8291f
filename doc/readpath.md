# The read path of sky130_sram_1kbyte_1rw1r_32x256_8 at tt

The figures below come from the path deck of `edgeaccess build --macro sky130_sram_1kbyte_1rw1r_32x256_8
--corner tt_025C_1v80` (2026-12-20, tt, 1.8 V, 25 C, clock slew 5 ps, 6.89 fF on each measured `dout` bit).
They are the `path` entries of `results/sky130_sram_1kbyte_1rw1r_32x256_8/tt_025C_1v80/model.json`, in which
each read is the worse of a run after the opposite data and a run after the same data. The timeline and the
access below are those of the run after the opposite data, which sets the access at every point.

The path deck is the whole macro with its array cut to rows 1 and 5, to physical column 0 (bit 0 of column
select 0), and to both replica columns whole. Both ports read address 2 (row 1, storing 0) and then address 10
(row 5, storing 1) on the same clock edges, so each measured read of 1 follows a read of the opposite data in
the same column, and the other port reads the same cell at the same time. The second run stores 1 in row 1 as
well. That second condition makes access
8.4% slower on port 0 and 5.7% on port 1 than a lone read (`tests/cases/both_ports.csv`). The history cycle
has a 3 ns low phase and the measured one 5 ns, with 2 ns high phases.

## Measured timeline

Times are 50% crossings in ps after the clock's falling edge (read) or rising edge (reset).

| event | port 0 | port 1 |
|---|---:|---:|
| `wl_en` rises | 784 | 755 |
| wordline of row 5 rises | 971 | 943 |
| replica bitline `rbl_bl` falls | 1049 | 1135 |
| data bitline `br` falls | 1192 | 1439 |
| latch node `dint_bar` falls | 1635 | 1889 |
| `dout` rises (access) | 2074 | 2344 |
| `s_en` rises | 2673 | 2800 |
| after the rising edge: `p_en_bar` falls | 713 | 660 |
| wordline falls | 926 | 877 |
| `br` rises again | 868 | 923 |
| `s_en` falls | 1036 | 984 |
| `dout` falls (reset) | 1985 | 1961 |

The `dout` rise takes 1127 ps (port 0) and 1025 ps (port 1) from 10% to 90% after the opposite data, and its
fall 350 ps and 359 ps. After the same data the access comes about 255 ps earlier (1819 and 2087 ps), but the
rise is slower on both ports at every load (1282 ps on port 0 and 1184 ps on port 1 at this point), so those runs
set the rise figures of the tables. The cause of the slower rise has not been traced. A rise is timed from 10% to
where `dout` settles above 90%, not to its first 90% crossing, because `dout` can dip back below 90% when the latch
fires.
At `s_en` the latch's own differential `dint - dint_bar` is already 1.06 V on port 0 and 1.05 V on port 1.

## What puts dout through 50%

At the reference load `dout` passes 50% well before `s_en` rises: 599 ps before it on port 0 and 456 ps on
port 1. The data bitline falls about 220 ps (port 0) and 500 ps (port 1) after the wordline, and `dint_bar`
follows it through the isolation PMOS. That PMOS passes a low level poorly, so `dint_bar` falls slowly and the
output inverter turns over while the latch is still off. When `s_en` fires, the latch only finishes the edge,
which is why the rise is slow.

The margin shrinks with load. At 13.78 fF `dout` still leads `s_en` by 343 ps (port 0) and 205 ps (port 1),
but at 27.56 fF it crosses 69 ps and 92 ps after `s_en`, so the latch sets the largest load's access.

| load | port 0 access | `s_en` minus `dout` | port 1 access | `s_en` minus `dout` |
|---|---:|---:|---:|---:|
| 1.72 fF | 1851 | 822 | 2117 | 683 |
| 3.45 fF | 1925 | 748 | 2191 | 609 |
| 6.89 fF | 2074 | 599 | 2344 | 456 |
| 13.78 fF | 2329 | 343 | 2594 | 205 |
| 27.56 fF | 2742 | -69 | 2892 | -92 |

The tables therefore take their load axis from the path deck itself, one read at each index load (the kit
template's 1.72, 6.89 and 27.56 fF with 3.445, 13.78 and 20.67 fF added), and the clock-slew axis from reads
at 1.25, 5, 40 and 160 ps at 6.89 fF (160 ps added on 2026-12-21 by `edgeaccess build --reuse`, whose two new
runs moved access by +27.5 ps on port 0 and +30.3 ps on port 1 against 40 ps). The 20.67 fF point is there because port 1's access flattens once the latch
takes over: without it the table read 4.6% under the path deck at 20 fF in the `readpath` bench (12 ps inside its 5% bound). The sense stage's rise does not follow the path
deck's closely enough to carry the load axis: at 6.89 fF its 10-90% rise was 999 ps against the path deck's
1209 ps in a one-port build of the same day. The latch law and the stage's load laws are fitted and checked
at points they never saw (`errors.md`, bench `laws`), but no table at tt rests on them.

## The latch law

The sense law t = a/sqrt(dV - b) + c is fitted to the sense-stage sweep by least squares on the relative error,
using every other point that resolves after both histories, and the rest are held out. A read fails when `dout`
holds the wrong value just before the precharge. Early in the sweep the latch still holds the last read: at ss
port 0, 0.40 ns after the wordline, dV at EN is -0.042 V, and at 0.45 ns it is +0.091 V and the latch still
decides the wrong way. The largest failing dV is the floor of the law's range, which runs from the smallest to
the largest fitted point. The law refuses any dV outside that range, and every check compares it only inside.

The plan held b at the floor. A single law of this shape cannot follow both the steep end near the floor and
the slow fall at large dV, and with b held there it bent away from the points inside its range. In refits of the
committed runs (2026-12-21) the worst fit errors were 5.1% and 4.0% at tt and 10.9% and 12.1% at ss, where the
held-out points at the largest dV missed by 5.5% and 5.8%. b is therefore fitted freely below the range, and the
worst fit errors fall to 1.8% and 2.6% at tt and 2.7% and 3.0% at ss. A sweep whose delays do not fall with dV,
or whose fit puts b on a bound (a straight line, or a wall at the first point), is refused. The change was made after the ss misses
had been seen, so at ss the held-out points test the fit but no longer the choice to free b.

The price is paid below the range, where the law is not used. Between the floor and the smallest fitted point
the latch slows steeply, as the runs of `tests/cases/latch_gap.csv` show (ss, after the opposite data):

| port | dV (V) | EN to dout (ps) | free law (ps) | law with b at the floor (ps) |
|---|---:|---:|---:|---:|
| 0 | 0.0955 | fails | | |
| 0 | 0.1000 | 235.5 | 205.3 | 278.8 |
| 0 | 0.1045 | 210.8 | 198.8 | 241.5 |
| 0 | 0.1089 (smallest fitted) | 197.8 | 193.2 | 219.4 |

So the smallest fitted dV is no margin: a read 9 mV below it is 19% slower than the read at its end, and
13 mV below it fails. Port 1 behaves the same way (258 ps at 0.0989 V against 204 ps at 0.1074 V).

## Access against the shipped Liberty

The kit's shipped Liberty states 0.339 to 0.484 ns for access and 2 to 16 ps for its transitions. Over its grid
the median error of our access is +463.5% on port 0 and +524.4% on port 1, and of the rise transition about
+25,000%. Both access arcs are therefore left out of the written Liberty (`errors.md`, "Against the shipped
Liberty"). Their figures are the calculator's, from the path reads above.

## Reset

The reset is not timed by `s_en`. After the rising edge `p_en_bar` falls, the precharge lifts the bitlines
and `dint_bar` through the isolation PMOS, and `dout` falls about 1.3 ns after `p_en_bar`. The reset table is
the path deck's clock-to-`dout` fall.

## Port 1

Port 1 is about 270 ps slower on access. Its data bitline falls 250 ps later than port 0's after a wordline
that rises 30 ps earlier, and its replica bitline 90 ps later, so its `s_en` also comes later.

## Against the whole macro

The path deck cuts the array, so it is compared with reads of the whole kit macro (143,910 devices, compiled,
every bitcell given its state). The full deck is the path deck's text with nothing cut. Both ports read word 121
(row 60) and then word 201 (row 100), bit 21 of column select 1 (physical column 43), which moves the row, the
column select and the bit away from the tables' reads. The path deck was run at the same address and points,
and every read ran after either history, the worse of the two being taken as for the tables. The runs are
recorded in `results/sky130_sram_1kbyte_1rw1r_32x256_8/tt_025C_1v80/fullread.json` (`edgeaccess fullread`,
2026-12-20, 8 workers).

Crossings of the whole macro after the opposite data, in ps after the clock's falling edge (read) or rising edge
(reset), at 5 ps and 6.89 fF:

| event | port 0 | port 1 |
|---|---:|---:|
| `wl_en` rises | 784 | 755 |
| wordline of row 100 rises | 971 | 943 |
| `dout` rises (access) | 2070 | 2353 |
| `s_en` rises | 2688 | 2815 |
| after the rising edge: wordline falls | 926 | 876 |
| `s_en` falls | 1035 | 984 |
| `dout` falls (reset) | 1936 | 1822 |

Each figure, the whole macro against the path deck at the same address and against the calculator (whose
tables come from the path deck at rows 1 and 5, bit 0):

| point | port | figure | whole macro | path deck | calculator |
|---|---:|---|---:|---:|---:|
| 5 ps, 6.89 fF | 0 | access | 2070.2 | 2073.3 (+0.1%) | 2073.7 (+0.2%) |
| | 0 | reset | 1936.1 | 1984.3 (+2.5%) | 1984.8 (+2.5%) |
| | 0 | rise transition | 1312.5 | 1283.9 (-2.2%) | |
| | 0 | fall transition | 365.1 | 349.9 (-4.2%) | |
| | 1 | access | 2353.0 | 2343.1 (-0.4%) | 2343.5 (-0.4%) |
| | 1 | reset | 1821.8 | 1960.7 (+7.6%) | 1961.2 (+7.7%) |
| | 1 | rise transition | 1200.0 | 1185.4 (-1.2%) | |
| | 1 | fall transition | 362.0 | 358.7 (-0.9%) | |
| 20 ps, 18 fF | 0 | access | 2457.3 | 2462.7 (+0.2%) | 2475.6 (+0.7%) |
| | 0 | reset | 2115.8 | 2153.6 (+1.8%) | 2154.0 (+1.8%) |
| | 0 | rise transition | 1314.2 | 1286.8 (-2.1%) | |
| | 0 | fall transition | 621.8 | 612.2 (-1.5%) | |
| | 1 | access | 2861.0 | 2845.9 (-0.5%) | 2760.0 (-3.5%) |
| | 1 | reset | 2003.4 | 2135.5 (+6.6%) | 2135.7 (+6.6%) |
| | 1 | rise transition | 1196.5 | 1182.9 (-1.1%) | |
| | 1 | fall transition | 620.5 | 607.4 (-2.1%) | |

Access and both transitions of the path deck are within 5% of the whole macro. The reset is not. The path
deck's reset is 2.5% (port 0) and 7.6% (port 1) late at 5 ps, 6.89 fF, while every crossing after the rising
edge up to the `dout` fall (`p_en_bar`, wordline, `s_en`, `br`) agrees within 5 ps. Only the `dout` fall moves.

We found the part of the cut that moves it with three more path decks at 5 ps and 6.89 fF after the opposite
data (scratch runs, 2026-12-20, not committed):

| path deck variant | devices | CPU s | port 0 reset | port 1 reset |
|---|---:|---:|---:|---:|
| as cut | 15,390 | 120 | 1984.3 | 1960.7 |
| with every cell of the 31 other bits' columns of column select 1 | 78,630 | 380 | 1936.1 | 1821.2 |
| with every cell of the 32 columns of column select 0 | 78,630 | 386 | 1984.6 | 1961.1 |
| with every other row of those select-1 columns | 46,886 | 226 | 1963.3 | 1893.7 |
| whole macro | 143,910 | 680 | 1936.1 | 1821.8 |

So the reset depends on the cells on the other bits' bitlines that the column mux connects to their sense
amplifiers during the read, and the shift scales with the number of cells kept there. The columns that the mux
leaves unselected do not matter. Keeping those cells would make every path read about 3.2 times as expensive,
which the two-core CI budget cannot take, so the path deck is unchanged. The miss stands on
`signoff/pending` (`plan:fullread:tt_025C_1v80/cut`). The written reset tables are therefore pessimistic by up to
7.7% on port 1. The `fullread` bench prints the calculator's worst difference against the whole macro
(`fullread_worst_pct`, 7.7% here, bound 10%).
