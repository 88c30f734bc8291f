# Setup and hold

Every input of the macro is captured by a flop on its port's buffered clock (`clk_buf0` or `clk_buf1`). The
address, data and write-mask bits go through `sky130_fd_bd_sram__openram_dff`, and the chip select and write
enable through the control logic's `dff_buf_array`, whose outputs are `cs_bar` and `we_bar`. So setup and hold
are properties of those flops, seen from the macro's clock pin through the clock buffer.

## The flop slice

The flop slice is the macro cut to the port's control logic and every flop array on that port's `clk_buf`,
so that the clock buffer carries all its loads (first-review finding O5). The bank is cut away, and the replica
bitline that the control logic watches is held at vdd, as it is between reads. Port 0's slice holds 1,178
devices and 46 input bits, port 1's 350 devices and 9 bits.

| port | inputs | flop output watched |
|---|---|---|
| 0 | `addr0[7:0]`, `din0[31:0]`, `wmask0[3:0]` | `a0[*]`, `bank_din0[*]`, `bank_wmask0[*]` |
| 0 | `csb0`, `web0` | `xcontrol0.cs_bar`, `xcontrol0.we_bar` |
| 1 | `addr1[7:0]` | `a1[*]` |
| 1 | `csb1` | `xcontrol1.cs_bar` |

A first rising edge of the clock at 0.3 ns sets every flop to the old data, and the edge at 2.3 ns is
measured. For setup the input moves to the new level `offset` before the measured edge (50% points). For hold
it moves to the captured level 0.7 ns before the edge and back `offset` after it. The edge names follow
Liberty: a setup `rise_constraint` is an input rising into the edge, a hold `rise_constraint` an input rising
just after it.

## Pushout and search

A run passes when the flop output reaches the captured level and stays there, with a clock-to-output delay
at most 10% over the same flop's delay in a relaxed run, where the input moves 0.9 ns away from the edge. An
output that never gets there, turns back, or is still between 10% and 90% of vdd at the end of the run has
captured nothing.

Each input bit has its own bisection, and all bits of a port move in one run, each at its own offset. One round
is then one run for each case (port, setup or hold, rise or fall, clock slew, data slew). The centre of the
grid (5 ps clock slew, 5 ps data slew) starts from a bracket of -0.4 to +0.9 ns. Every other grid point starts
16 ps either side of the centre's figure for the same bit. Both ends of a seeded bracket are run first and an end
that does not hold is moved out, at most three times. A search stops at 0.25 ps. A search that never brackets,
or that takes more than 16 rounds, stops the run with the case and bit named.

The grid's centre is bisected again on the path deck, seeded from the slice, with the bank on the flop outputs.
There the port's inputs move around the rising edge that captures the measured read's address, all in the same
direction, so the captured address is word 0 or 255 (rows that the deck cuts away), and `csb` or `web` may
deselect the port or make the cycle a write. Only the flop outputs are judged in those runs.

The constraint template is the kit's 1.25, 5 and 40 ps with 160 ps added, for both the related (clock) and the
constrained (data) pin transition, because the registers of the wrapper drive the macro's inputs with 46.9 to
77.9 ps. `edgeaccess constraints` keeps the points of an earlier record made with the same method on a smaller grid
and searches only the new ones, each seeded from the nearest kept point.

## Results

The figures come from `edgeaccess constraints --macro sky130_sram_1kbyte_1rw1r_32x256_8 --corner tt_025C_1v80`
(tt, 1.8 V, 25 C; 2026-12-20 for the kit's 3 by 3 grid, 2026-12-21 for the points at 160 ps), recorded in `results/sky130_sram_1kbyte_1rw1r_32x256_8/tt_025C_1v80/constraints.json`
with every run's name and cache key. Each figure is the largest over the bus's bits. Times are in ps from the
clock's 50% point. A negative setup means the input may still move after the clock's edge.

At the centre of the grid (5 ps clock slew, 5 ps data slew), flop slice with the path deck in parentheses:

| port | input | setup rise | setup fall | hold rise | hold fall |
|---:|---|---:|---:|---:|---:|
| 0 | `addr0` | -220.84 (-223.34) | -184.18 (-186.93) | 247.14 (248.64) | 190.33 (192.58) |
| 0 | `csb0` | -229.72 (-228.72) | -184.34 (-187.09) | 246.83 (248.20) | 189.86 (192.36) |
| 0 | `din0` | -220.84 (-223.34) | -184.18 (-186.93) | 247.14 (248.64) | 190.33 (192.58) |
| 0 | `web0` | -229.72 (-232.72) | -184.34 (-187.09) | 246.83 (248.20) | 189.86 (192.11) |
| 0 | `wmask0` | -220.84 (-223.34) | -184.18 (-186.93) | 247.14 (248.64) | 190.33 (192.58) |
| 1 | `addr1` | -167.36 (-171.36) | -165.14 (-169.39) | 202.87 (205.37) | 171.92 (171.92) |
| 1 | `csb1` | -174.66 (-176.66) | -165.61 (-169.61) | 202.39 (204.64) | 171.29 (171.29) |

Setup is negative and hold positive because the clock reaches the flops only through the clock buffer, while
the inputs reach them directly. The window in which an input must hold still (setup plus hold of the same edge)
is 5.4 to 35.8 ps wide. Over the whole grid setup lies between -262.7 and -124.6 ps and hold between 131.3 and
277.3 ps. A 40-ps clock moves both by about 9 ps against a 5-ps one and a 160-ps clock by about 30 ps, a 40-ps input
by 7 to 10 ps and a 160-ps input by 33 to 39 ps, the other way (`addr0` of port 0; the 160-ps points come from
`edgeaccess constraints` of 2026-12-21, which kept the 3 by 3 grid of 2026-12-20).

On the flop slice every bit of a bus gives the same figure, because the schematic netlist has no wire between
the clock buffer and the flops and the slice leaves the flop outputs unloaded. On the path deck, where the bank
loads the flop outputs, the bits of `addr0` spread by up to 2.25 ps. The path deck differs from the slice by at
most 4.25 ps (port 1's `addr1` setup fall), and its hold is up to 2.5 ps larger, so the slice's hold is
optimistic by that much. These two, 2.25 ps of spread and 4.25 ps against the path deck, are what the bound of
the constraint tables will be set from.

A 2.5-ps maximum step in place of 5 ps moved port 1's centre setup rise by 0 ps and its hold rise by 0.16 ps
(a scratch run of the same search, 2026-12-20).

## Cost

The search ran 857 runs, 776 on the flop slices and 81 on the path deck. The command's own ledger holds 366 of
them (338 slice runs in 3,593 CPU s, 6.6 to 19.9 s each, and 28 path runs in 1,293 CPU s, 37 to 62 s each). The
other 491 came from the cache of a first attempt, whose CPU time was not kept because libngspice slowed down
with every deck that a worker loaded (`doc/budget.md`). From those prices, a search from an empty cache costs
about 12,000 CPU s, about 25 minutes on 8 cores.

At ff the search from tt's figures ran 1,474 runs (1,394 on the slices in 33,478 CPU s, 10.9 to 39.0 s each, and 80
on the path deck in 9,229 CPU s, 94 to 135 s each), two `edgeaccess constraints` commands sharing one cache on six
cores of the slower kind between 17:19 and 21:06 on 2026-12-21. The other 21 runs of its record came from the cache
of a stopped first attempt.

The 160-ps points of 2026-12-21 added 639 slice runs (663 jobs, 24 of them found in the cache) in 12,940 CPU s,
9.7 to 34.3 s each, on six cores of an 8-core machine that ran a two-core CI beside them (the slower kind, about 2.1
times the CPU time of the 2026-12-20 machine). The record now holds 1,520 runs.

## Against the shipped Liberty

The kit's shipped Liberty states a flat setup of 103 ps and a hold of -56 ps on every input. Ours are about
-220 ps and +250 ps at the centre on port 0, so the shipped library has the window on the wrong side of the
clock edge. The medians over its grid are listed in `errors.md`: our setup is 268 to 333 ps smaller (260 to
323%) and our hold 227 to 303 ps larger. These are reported and gate nothing. Note that a hold of about 250 ps
after the clock pin must be met by every path that drives an input.

## In the Liberty and the gate

The build reads the record (the build folder's, else the committed one) and writes `setup_rising` and
`hold_rising` on every input bus and pin, with `rise_constraint` and `fall_constraint` over the kit's template.
Each table entry is the worst bit of the bus at that grid point. `errors.md` lists each bus at the centre against
the path deck.

The bound of the spec row `constraint_worst_ps` is 4.25 ps, the larger of the two measured figures above, and it
is shared by setup and hold. The `constraints` bench builds the relaxed run of every case again (72 slice runs and
8 path-deck runs, whose decks no search result moves), fails when a key differs from the record's, and prints the
worst difference between each written table at the centre and the path deck's figure for that bus, kind and
edge (4.2497 ps at tt, because the tables carry six significant digits). A writer that swapped rise and fall, or
setup and hold, would be off by more than 30 ps.

A table whose flop slice is more than 4.25 ps from the path deck at the centre is left out of the library, and the
Liberty's header comment, `errors.md` and a `plan:setup-hold:<corner>/...` row on the pending list name it with
its difference. The SDF then carries the remaining check of that bit and edge alone, as SETUP or HOLD in place
of SETUPHOLD. At ff five setup rise tables are left out this way. Their slices ask for the data 5.00 ps
(`addr0`, `din0`, `wmask0`, `csb1`) and 6.25 ps (`addr1`) sooner than the path deck, so the tables would have been
pessimistic, but no setup check of a rising input is made on those buses until the slice is loaded as the macro
loads it (`plan:setup-hold:slice-load`). At the centre ff's port 0 has a setup rise of -201.0 ps on the slice
(-206.0 ps on the path deck) and a hold rise of 224.0 ps (226.7 ps).
