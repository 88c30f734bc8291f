# Corners past tt

A corner is built apart from CI, as tt is: `make build CORNER=...`, the records made apart from the build, the
benches' check points (`make checkpoints CORNER=...`) and `make sample`. CI then checks every committed corner
without building it. It regenerates the keys of `model.json` and of every record, refits the corner from its
committed runs and compares the model, the error report and the Liberty with the committed ones, and simulates a
small fresh sample with no cache. A corner joins `signoff/edgeaccess.toml`, where signoff runs every bench at it,
once every row holds there. Until then it stands in `signoff/corners.toml`, which serves only to record its
check points, and on `signoff/pending`.

## Deck timing by process

The decks of tt serve ff. At ss two of them stop before the read is over, and the period probes and the
capacitance runs need longer phases and slots, so their timing is chosen by process. The sense sweep is chosen by
process too, because at ff the bitlines split faster.

| deck | tt and ff | ss | why ss differs |
|---|---|---|---|
| path deck clock (`read_path.PATH_CLOCKS`) | 5-ns period, 2-ns high phase, 5-ns measured low phase, 2.5 ns after the last edge | 9-ns period, 4-ns high phase, 8-ns measured low phase, 5 ns after the last edge | dout's reset took 3.1 to 3.2 ns after the rising edge |
| sense stage (`sense_stage.STAGE_TIMINGS`) | history read ends at 2.6 ns, measured wordline at 5.1 ns, precharge at 7.4 ns, stop at 9.8 ns | history read as at tt, measured wordline at 7.1 ns, precharge at 11.6 ns, stop at 16.7 ns | dout takes more than 2.5 ns to return to 0 after the history read, the load-law points enable the latch 2.1 ns after the wordline, and dout falls for about 2.5 ns after the precharge |
| period probes' relaxed phases (`period.RELAXED`) | 2-ns high phase while the low pulse moves, 3-ns low phase while the high pulse moves | 4 ns and 5 ns | access (3.3 to 3.5 ns) outlasts a 3-ns low phase, so no high pulse passed (up to 2,059 ps in the period search of 2026-12-21, 17:07) |
| pin capacitance slot (`capacitance.SLOTS`) | 300 ps a move | 600 ps a move | with 300 ps csb1's rise moved +5.2% against the slow ramp, past the record's 5% |

tt at 1.7 V takes ss's path deck clock and sense stage timing, chosen by the corner's name. Its reset took 2.78 ns
on port 0 and 2.73 ns on port 1 after the rising edge (a path-deck probe at 1.25 ps and 6.89 fF on 2026-12-22),
past tt's 2.5-ns window, and with tt's stage timing its load-law point at 1.86 ns and 20.67 fF had not fallen
below 10% when the run stopped (its first build, the same day). Its period probes and capacitance slot would
still be chosen by process, but neither record has been made at 1.7 V.

| sweep | tt and ss | ff | why ff differs |
|---|---|---|---|
| sense sweep (`sense_stage.EARLY_SENSE_DELAYS`, `FINE_STEPS`) | coarse wordline to EN from 0.30 ns in 50-ps steps, fine steps of 10 ps | coarse from 0.10 ns, fine steps of 5 ps | with tt's sweep port 0's first point already resolved at dV 0.279 V, so its law had no floor (b -0.32 V), and 10 ps moved dV by 0.034 to 0.037 V against 0.023 V at tt |

At ss the gap between the two reads of the sense stage and the measured read's precharge scale with the path
deck's clock (9 ns against 5 ns). With tt's gap, dout had not fallen below 10% after a history read of the same
data when the measured read began, so that read had no defined rising edge. A latch that still holds the history
read at the longer gap is still a read failure, but a shorter gap, as at the corner's minimum period, is not
checked. Likewise the path deck's longer high phase at ss means that access there is measured after a precharge
of 4 ns, longer than a part clocked at its minimum period gets.

## The kit's reference at each corner

The kit ships the macro's own Liberty only at TT, 1.8 V, 25 C. At the other PVTs it ships the Liberty of the
earlier layout of the same organisation, `sram_1rw1r_32_256_8_sky130`, whose pins are the same apart from
`wmask1` and the supply names. The kit-median comparison at a corner other than tt uses that library, and the
report, the Liberty's header comment and the pending rows name it. Both libraries state the same grid (1.25 to
40 ps, 1.72 to 27.56 fF), which lies inside ours. Every header value of the written library comes from the
kit's library at the corner's PVT. The units, thresholds and `default_max_transition` are the same in all seven
of the kit's libraries. The operating conditions (process, voltage and temperature) and `nom_process` are read
from it, its voltage and temperature must be the corner's, and its `nom_process` must equal its process. A value
that the kit library does not state stops the build with a line that names the file and the attribute. The kit's
libraries at 1.7 V, 1.9 V, 0 C and 100 C keep `nom_voltage` 1.8, `nom_temperature` 25 and VDD at 1.8 V in their
voltage map whatever their own conditions, so the written `nom_voltage`, `nom_temperature` and voltage map follow
the operating conditions, which is where our tables are measured.

## Check points and the fresh sample

At tt every bench simulates its check points in each CI. At another corner that would cost far more than the
200 CPU s a corner may add, so each bench records its check points once, through signoff, and CI replays them:

```
make checkpoints CORNER=ff_025C_1v80    # readpath laws sense stage capacitance period
make refit CORNER=ff_025C_1v80
make sample CORNER=ff_025C_1v80
```

The refit comes before the sample because the histograms hold the `readpath` check points, and the sample refits
the corner again and refuses a build folder that differs from its own refit.

A recording bench simulates as at tt, under signoff's own model header and netlist, and writes every run with its
key and reads, and the header itself, to `checkpoints/BENCH.json` beside the model. Under `signoff run` the bench
builds every deck again from signoff's header and takes each run from that file by its key. A run whose key is
not there stops the bench and names the run and the part of its key that changed, and a committed run that is no
longer asked for stops it too. `kitsense` simulates afresh at every corner. Check points are made with signoff's
header, which differs in text from the one the build uses, so they never share a key with the build's runs.
`make keys` and `make refit`, which CI runs at every committed corner before signoff, build the same decks from the
header kept in each file and name every stale, missing or unused run, so a stale check point is caught there too.

Replayed check points catch a changed deck, not a changed reading of the waveform. The fresh sample covers that
at each corner: the readpath check point off the grid in the last interval (100 ps, 24 fF) after the opposite
data, rebuilt from the header kept in its file and simulated with no cache, and the first two points of port 0's
first fine-sweep job, which lie next to the largest differential that failed. Both must equal the committed reads
within 0.5 ps.

The constraint record keeps no reads, so its fresh runs are judged by their verdicts instead. At every corner
with a `constraints.json` the fresh step runs one case on the flop slice, port 0 setup rise at the grid's centre
(5-ps clock and data slews), three times with no cache: the relaxed run that the pushout criterion needs, every
bit at its committed passing offset, and every bit 0.25 ps earlier. The search stops at 0.25 ps, so each bit's
failing end lies at or above that last offset. Every bit must pass in the second run and fail in the third, and a
bit that does not is printed with its offset and its clock-to-output delay against the relaxed one, which fails
the step. This is the only check in which all bits sit at their final offsets together. A corner without the
record is named in the output and passes, but a record that does not load fails.
On 2026-12-22 all 46 bits held at tt, ff and ss. The record's other cases are not run afresh
(`plan:setup-hold:refit` and `plan:setup-hold:confirm`).

## Built corners

Figures at 5 ps and 6.89 fF from the committed model of each corner. Access and reset follow the clock's falling
and rising edge.

| corner | port | access (ps) | rise transition (ps) | reset (ps) | fall transition (ps) | kit median, access `cell_rise` | made by |
|---|---|---:|---:|---:|---:|---:|---|
| tt_025C_1v80 | 0 | 2074 | 1282 | 1985 | 350 | +463.5% | the committed tt sample |
| | 1 | 2344 | 1184 | 1961 | 359 | +524.4% | |
| ff_025C_1v80 | 0 | 1604 | 623 | 1485 | 240 | +269.9% | `edgeaccess build` of 2026-12-21, 07:19 to 07:53, 218 runs, its sense sweep again on 2026-12-22 |
| | 1 | 1829 | 895 | 1462 | 242 | +318.3% | |
| ss_025C_1v80 | 0 | 3337 | 1533 | 3171 | 707 | +453.3% | `edgeaccess build` of 2026-12-21, 12:55 to 13:47, 308 runs and 18 from the cache |
| | 1 | 3505 | 1368 | 3104 | 667 | +519.1% | |
| tt_025C_1v70 | 0 | 2444 | 1442 | 2781 | 682 | +382.9% | `edgeaccess build` of 2026-12-22, 21:21 to 21:35, 252 runs and 18 from the cache |
| | 1 | 2731 | 1319 | 2733 | 637 | +414.8% | |

At every built corner the access arcs are left out of the written Liberty, because their tables miss the kit's by far
more than 25%, and the reset arcs have no kit reference.

The records made apart from the build, at each corner where they are made:

| corner | `addr0` setup / hold rise at the centre (ps) | min_period clk0 / clk1 (ps) | high / low pulse (ps) | largest input capacitance (fF) | whole macro, calculator's worst | made by |
|---|---:|---:|---:|---:|---:|---|
| tt_025C_1v80 | -220.8 / 247.1 | 3813 / 3874 | 944 / 2746 and 2875 | 4.68 (`wmask0`) | +7.7% (port 1 reset) | the committed tt sample |
| ff_025C_1v80 | -201.0 (left out) / 224.0 | 3286 / 3292 | 781 / 2389 and 2511 | 4.83 (`web0`, `wmask0`) | +5.7% (port 1 reset) | `edgeaccess period`, `capacitance`, `fullread` and `constraints` at ff, 2026-12-21 |
| ss_025C_1v80 | -258.0 / 287.1 | 5111 / 5278 | 1759 and 1707 / 3351 and 3519 | 4.60 (`csb0`) | +5.6% (port 1 reset) | `edgeaccess capacitance` at ss with 600-ps slots and `fullread` at ss, 2026-12-21; `edgeaccess period` and `constraints` at ss, 2026-12-22 |

At ff five setup rise tables are left out, because their flop slice is 5.00 to 6.25 ps from the path deck against
the 4.25-ps bound (Setup and hold, "In the Liberty and the gate").
At ff `clk1`'s period search ends 6 ps short of its two pulses added, and the clock at both pulses passes, so
its `minimum_period` is written as 3292 ps (Clock checks and pin figures, "Period and pulses at ff").

At ss the records were made on 2026-12-22 on all eight cores of this machine. The period search (82 probe runs,
about 200 CPU s each, 14:56 to 16:36) seeds the high pulse from the bitline's return, 1059 ps, which fails. It
widened once and passed at 1759 ps (port 0) and 1707 ps (port 1). Port 0's period passes at 5027 ps, shorter than
its pulses added (1759 + 3351 ps), and the clock at both pulses fails (`dout0[0]` undecided at the closing edge of
the access cycle). With the high phase held at 1759 ps it passes from a 3352-ps low phase on, so `clk0`'s
`minimum_period` is 5111 ps. The constraint search (1,521 runs, 24 from the cache, 19,113 CPU s, 15:06 to 16:45)
writes every table, because every centre case is within 2.75 ps of the path deck. The `period` check points were
recorded after the record (two probes).
At ss a whole-macro read took about 2,850 CPU s and a path-deck read about 400, and the path deck's
fall transition there is 6.5% to 10.6% later than the whole macro's (`plan:fullread:ss_025C_1v80/cut`).

The check points recorded on 2026-12-21 (readpath, laws, sense and stage, and at both corners capacitance, and at ff
period) hold at ss and show two misses at ff. With its records and period check points made, ss joined signoff's
corners on 2026-12-22, where every bench replays its check points. ff stays out for these misses. At ff the readpath, laws, sense and stage check points were recorded again on
2026-12-22 after the finer sweep, and the laws point below is the new one.

| corner | bench | point | ngspice | calculator | error |
|---|---|---|---:|---:|---:|
| ff_025C_1v80 | `readpath` | port 0 rise transition at 25 ps, 20 fF | 977 ps | 1033 ps | +5.7% |
| ff_025C_1v80 | `laws` | port 1 sense law at dV 0.147 V | 112.3 ps | 119.8 ps | +6.7% |

With b held at the floor the ss sense law missed its held-out points at the largest dV by +5.5% and +5.8%. Fitted
freely below its range ("The latch law" in the read-path notes) it is within 2.2% at the four ss check points.

At ff the first sweep (tt's) had one fitted point of port 1 below 0.21 V, where the delay falls from 151 to 93 ps,
and the laws check point at 0.170 V missed by +5.9%. Port 0's sweep started at dV 0.279 V with no failing point, so
its law had no floor and b came out at -0.32 V. The ff sweep now starts earlier and steps finer (the table above,
`edgeaccess build --reuse` of 2026-12-22, 238 new sense-stage runs in 8,658 CPU s). Port 0 then fails up to
0.108 V and its law (b 0.068 V) holds its eleven held-out points within 2.9%, from 0.134 V up. Port 1's law still
misses near its floor: 119.8 ps against 112.3 at 0.147 V, between fitted points at 0.124 V (150.6 ps) and 0.170
V, because the delay there rises faster than a/sqrt(dV - b) can follow. This was seen after the sweep was
changed, and the miss stays listed.

tt at 1.7 V has its build and the `readpath`, `laws`, `sense` and `stage` check points (`make checkpoints` of
2026-12-22), which hold: no miss at the 24 readpath points (worst 0.09%), the ten laws points or the eight stage
points (worst 2.8%). With tt's early enables its `stage` bench read 0 on port 0 after the opposite data, so it takes
its own, found as at ff and ss (`kit.MACROS`). Its records are not made. Against tt at 1.8 V, access is 18%
and 17% later on ports 0 and 1, and the reset 40% and 39% later.

Port 0's rise transition at ff is not monotonic in load. After the opposite data it is 981 ps at 1.72 fF, 623 ps
at 6.89 fF and 979 ps at 20.67 fF, because dout first rises slowly before the sense enable and the latch then
finishes the edge, so the 90% point falls before or after the enable depending on the load. Linear
interpolation between 13.78 and 20.67 fF cannot follow that. The slew axis, which the calculator takes at 6.89 fF,
is not the cause: at 25 and 40 ps the rise lies within 1 ps of its reads at 5 ps at 6.89, 13.78 and 20.67 fF
(`tests/cases/make_ff_off_reference.py` of 2026-12-22, 10 path reads).
