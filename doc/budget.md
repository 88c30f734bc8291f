# Run budget

CI must end within CI's hard limit of 120 minutes on two cores of either kind of machine that the project runs
on, and the two kinds differ by 2.5 to 2.9 times in the cost of one run (a path read took 98 to 103 CPU s on one
and 251 to 276 CPU s on the other). CI does not build a corner. Each committed corner's `model.json` carries every
run of its build with its figures and cache key, so CI checks those keys and refits the corner from them with no
simulation, and simulates only a fixed fresh sample and the benches' check points. A full build of tt is a
developer's job (`make build`, then `make sample`).

From the refit on, every command of one CI run shares one run cache, empty at the start (`EDGEACCESS_CACHE`).
Two benches that need the same run take it from whichever ran it first, and a bench that finds another process
running it waits for that process. The `readpath` bench's grid point (5 ps, 6.89 fF) is the `sense` bench's point
and the `stage` bench's reference read, and the copies of the planted faults whose patch leaves the decks alone
(faults 2, 3 and 4) find every run in the cache. The fresh sample never reads a cache. signoff starts the benches
beside each other, so which of the three pays for the shared point differs from run to run: in the CI of 6498f93
on record the `sense` bench ran it (456 CPU s against the 10 priced for a bench whose runs come from the cache)
and CI failed. The three are therefore held against their prices together, as the sum of their three lines.

## CI budget

The prices are CPU seconds at the fast kind's costs under `taskset -c 0,1`. Each row is of one of two kinds, and
each kind has a yardstick measured in the same CI run. An ngspice row is scaled by the fresh sample's three path
reads at tt against 315 s, three times the 105 s of a path run on the fast kind on 2026-12-20. Every other row
(Python, OpenSTA, Yosys, signoff's own work and the tests' small decks) is scaled by a fixed Python workload
(`edgeaccess.yardstick`), which the tests run in twelve samples of 15 rounds, one at the first test boundary a
minute after the last, so that it sees the load that the tests see. Two yardsticks are needed because a path read's CPU time grows
with the load on the other cores far more than the tests' does. In the CI of b10d46e, with other work on four
other cores, one path read gave a speed of 2.156 and the test step's 1,000 CPU s failed a price of 450 scaled to
970, while the same code's own CI had read 2.617.

In the rows a path run costs 110 s, because three path runs of one step spread by 8% (218 to 235 CPU s in the
fresh sample of the CI of 98334d3). A sense point costs 16 s, a run of the sense amplifier pair 5 s, a period probe
(five cycles of about 3.7 ns) 160 s and port 1's capacitance run 60 s, each from a CI's CPU log divided by its
speed. The set-up and tests are priced at 450 s. Every path-deck and sense-stage point runs after either history,
so a point is two runs; the fresh sample repeats only the runs after the opposite data.

The Python yardstick's price is the workload's CPU time beside three path reads, divided by their speed, because no
machine of the fast kind was at hand to run it. On 2026-12-22 (05:47 to 05:56, this machine, with other work on
four other cores), six runs of 160 rounds on core 2 took 12.5 to 19.0 CPU s (15.3 on average) while `edgeaccess
fresh` at tt on cores 0 and 1 made its three path reads in 203.1, 205.6 and 254.6 CPU s, a speed of 2.106. So 160
rounds cost 7.27 s and the 180 rounds of the twelve samples 8.2 s at the fast kind's prices. The price assumes that
the two kinds of machine differ alike in both kinds of work, which was not measured.

CI runs on two cores: on a machine with more, `.ci/run` pins itself to the first two that it may use. `.ci/run`
writes the number of its cores and the CPU seconds of each of its steps into a CPU log, and every bench, and every
command that a planted fault runs in its copy of the project, adds its own line there (`measured as`; a row
measured as several lines joined by `+` is held against their sum, and a line may stand in one such sum only).
signoff's own checks are its step less those lines. `edgeaccess budget` then holds each item against the sum of its
rows, each scaled by the speed of its kind, so that a slow or busy machine passes and an item that grew fails. It
also fails when an item has no measurement or a measurement has no price, when a yardstick was not measured, when
the log does not say that the run had two cores, and when the total is over 4,000 CPU s, the plan's bound for the
whole CI with all seven corners, of which tt may take about 2,800.

Every committed corner other than tt adds its keys and refit and its own fresh sample, one path read and two sense
points. At ff, `edgeaccess fresh` took 275 CPU s on 2026-12-21 under `taskset -c 6,7` beside a build on other
cores, 216 of them for the path read and 53 for the sense points, and 319 CPU s in the CI of 4cfe63c at a speed
of 2.355. In the CI of d57f2fe, at a speed of 2.403, ff took 278 CPU s and ss 430, whose path deck runs 9-ns
cycles, and keys and refit of all three corners 94. That is about 116 and 179 CPU s at the fast kind's prices,
and with keys and refit each further corner stays within the 200 that the plan leaves it.

A corner's records add to its keys and refit, because the key check builds every record's decks again and the
refit replays the whole-macro reads for the report. On this machine on 2026-12-21, beside builds on the other
cores, `keys` and `refit` took 16 and 25 CPU s at tt with every record and 12 and 17 at ff with its clock checks
and capacitances. Since `keys` and `refit` build the decks of the benches' check points again as well, they took
17.7 and 26.1 CPU s at ff where they took 13.5 and 21.1 before, and 12.6 and 19.5 at ss against 10.5 and 17.8,
under `taskset -c 4` beside other work on 2026-12-22, while tt, which has no check points, took 17.3 and 22.0. The
three corners together grew from 102 to 115 CPU s, by 13%.

ss is among signoff's corners, so every bench and the faults' benches run there too. There they replay the
committed check points, and only `kitsense` simulates (two sense amplifier pairs). In a signoff run of a clone with
ss among the corners, beside the ss searches on all eight cores of this machine (2026-12-22, 15:46 to 16:05, cores
0 and 1, an empty cache), each ss bench and each fault's ss bench took 1.0 to 3.1 CPU s. They are priced at 5 s each,
and `kitsense` and fault 1 also at their two sense amplifier runs. Only the kept log of dd5617a has these items. The tests
hold each kept log against the rows of the corners at which it ran benches, so a log kept before ss joined is not
held to the ss rows.

`edgeaccess fresh` also runs port 0's centre setup rise case on the flop slice three times at each corner with a
constraint record (relaxed, every bit at its passing offset, and 0.25 ps earlier). Under `nice -n 5 taskset -c 6,7`
beside the ss searches on 2026-12-22, they took 10.8, 12.5 and 10.5 CPU s at tt and 9.4, 9.9 and 8.6 at ff. The
deck table below gives 7.8 to 19.9 s for a port 0 slice run on the slow kind, 3.4 to 8.7 s at the fast kind's
prices, so a run was first priced at 8 s, and at 12 s at ss, where the three took 9.9, 10.1 and 9.0 CPU s beside the
tests on 2026-12-22. The CIs that followed ran them at higher cost: in the CI of dd5617a (ngspice speed 1.147) the
three at ff took 13.4, 14.1 and 13.9 CPU s, 11.7 to 12.3 at the fast kind's prices, and at tt 9.4 to 9.9; in the CI
of 2621308 (speed 1.035) they took 9.1 to 10.8 at tt and 8.6 to 10.5 at ff, and at ss 8.6 to 12.7 in the two. A slice
run at tt and ff is therefore priced at 13 s, the largest of these at the fast kind's prices rounded up, and at ss
it stays at 12 (11.1 at most). The last submission's CI, of 2621308 on another machine, failed after 2,161 s without
its log saying on which check; whether this row was the cause is not known. The logs kept before the fresh sample
ran the slice case are held without these rows.

tt at 1.7 V was committed on 2026-12-22 with its build and the check points of three benches, and CI checks its
keys, refits it and runs its fresh sample. Under `taskset -c 0,1` on this machine that day, with its other cores
idle, its keys and refit took 8.8 CPU s and its fresh sample 199, of which the path read at 100 ps and 24 fF took
162.8 and the two sense points 33.2. The machine's ngspice speed was 1.035 and 1.044 in that day's two CIs, so the
path read is about 157 s at the fast kind's prices. In the clean-clone CI of 6ac2ff9 (22:42 to 23:24, ngspice speed
1.072) the read took 181.9 CPU s, 169.7 at the fast kind's prices, and the two sense points 40.4, so the read is
priced at 190 and a sense point, which runs ss's longer stage timing, at 22. The corner adds 271 to the budget,
past the 200 that the plan leaves a further corner, and with it the total is 3,964.2, so the three
corners still to come do not fit at these prices (their `plan:corner` rows on `signoff/pending`). The tests hold a kept log only to
the rows of the corners whose fresh step it ran.

A price must hold every kept CI log (below) and fail the same log with the item grown by half, so the price of
every item of more than 100 CPU s lies between its largest use in those logs and 1.5 times its smallest, each at
its kind's speed. When the rule came in, two prices were lowered for it and none was raised; the flop-slice rows were raised later from the CIs' own measurements (above). The keys and refit of the three corners
took 116.4 and 113.6 CPU s in the two CIs of 6ce7902 at Python speeds of 2.297 and 2.315, 49 to 51 s at the fast
kind's prices, against 90 priced. With the check points' 13% that is about 57, so each corner is priced at 22 (66
in all, under 1.5 times 49). The `capacitance` bench took 146.6 and 144.1 CPU s, of which port 1's run was 48 to 49
s at the fast kind's prices once the Python rows are taken off, against 90 priced, so the run is priced at 60.

Yardstick ngspice: 315 CPU s, measured as `speed`, the fresh sample's three path reads at tt.
Yardstick python: 8.2 CPU s, measured as `speed python`, twelve samples of the fixed Python workload.

| item | kind | measured as | runs | CPU s each | CPU s |
|---|---|---|---:|---:|---:|
| Python yardstick, twelve samples between the tests | python | `step tests` | 12 | 0.68 | 8.2 |
| set-up and tests | python | `step tests` |  |  | 450 |
| keys and refit of tt | python | `step keys and refit` |  |  | 22 |
| keys and refit of ff | python | `step keys and refit` |  |  | 22 |
| keys and refit of ss | python | `step keys and refit` |  |  | 22 |
| fresh sample at tt, path reads | ngspice | `step fresh tt_025C_1v80` | 3 | 110 | 330 |
| fresh sample at tt, sense points | ngspice | `step fresh tt_025C_1v80` | 6 | 16 | 96 |
| fresh sample at tt, netlist and decks | python | `step fresh tt_025C_1v80` |  |  | 15 |
| fresh sample at tt, flop-slice runs of the centre setup case | ngspice | `step fresh tt_025C_1v80` | 3 | 13 | 39 |
| fresh sample at ff, the readpath check point | ngspice | `step fresh ff_025C_1v80` | 1 | 110 | 110 |
| fresh sample at ff, sense points | ngspice | `step fresh ff_025C_1v80` | 2 | 16 | 32 |
| fresh sample at ff, netlist and decks | python | `step fresh ff_025C_1v80` |  |  | 15 |
| fresh sample at ff, flop-slice runs of the centre setup case | ngspice | `step fresh ff_025C_1v80` | 3 | 13 | 39 |
| fresh sample at ss, the readpath check point | ngspice | `step fresh ss_025C_1v80` | 1 | 170 | 170 |
| fresh sample at ss, sense points | ngspice | `step fresh ss_025C_1v80` | 2 | 28 | 56 |
| fresh sample at ss, netlist and decks | python | `step fresh ss_025C_1v80` |  |  | 15 |
| fresh sample at ss, flop-slice runs of the centre setup case | ngspice | `step fresh ss_025C_1v80` | 3 | 12 | 36 |
| keys and refit of tt_025C_1v70 | python | `step keys and refit` |  |  | 22 |
| fresh sample at tt_025C_1v70, the readpath check point | ngspice | `step fresh tt_025C_1v70` | 1 | 190 | 190 |
| fresh sample at tt_025C_1v70, sense points | ngspice | `step fresh tt_025C_1v70` | 2 | 22 | 44 |
| fresh sample at tt_025C_1v70, netlist and decks | python | `step fresh tt_025C_1v70` |  |  | 15 |
| `readpath` bench, path reads at three points | ngspice | `bench readpath tt_025C_1v80` + `bench sense tt_025C_1v80` + `bench stage tt_025C_1v80` | 6 | 110 | 660 |
| `readpath` bench, netlist and decks | python | `bench readpath tt_025C_1v80` + `bench sense tt_025C_1v80` + `bench stage tt_025C_1v80` |  |  | 20 |
| `laws` bench, two sense points and two loads a port | ngspice | `bench laws tt_025C_1v80` | 16 | 16 | 256 |
| `laws` bench, netlist and decks | python | `bench laws tt_025C_1v80` |  |  | 20 |
| `stage` bench, early-enable path reads | ngspice | `bench readpath tt_025C_1v80` + `bench sense tt_025C_1v80` + `bench stage tt_025C_1v80` | 2 | 110 | 220 |
| `stage` bench, path reads at 24 fF | ngspice | `bench readpath tt_025C_1v80` + `bench sense tt_025C_1v80` + `bench stage tt_025C_1v80` | 2 | 110 | 220 |
| `stage` bench, netlist and decks | python | `bench readpath tt_025C_1v80` + `bench sense tt_025C_1v80` + `bench stage tt_025C_1v80` |  |  | 20 |
| `kitsense` bench, sense amplifier pairs | ngspice | `bench kitsense tt_025C_1v80` | 2 | 5 | 10 |
| `kitsense` bench, netlist and decks | python | `bench kitsense tt_025C_1v80` |  |  | 10 |
| `sense` bench, netlist and decks (its point is the `readpath` bench's) | python | `bench readpath tt_025C_1v80` + `bench sense tt_025C_1v80` + `bench stage tt_025C_1v80` |  |  | 10 |
| `shipped` bench | python | `bench shipped tt_025C_1v80` |  |  | 10 |
| `fullread` bench, its eight decks built again for their keys | python | `bench fullread tt_025C_1v80` |  |  | 15 |
| `constraints` bench, 80 decks built again for their keys | python | `bench constraints tt_025C_1v80` |  |  | 15 |
| `capacitance` bench, port 1's run | ngspice | `bench capacitance tt_025C_1v80` | 1 | 60 | 60 |
| `capacitance` bench, netlist and decks | python | `bench capacitance tt_025C_1v80` |  |  | 10 |
| `period` bench, probe runs | ngspice | `bench period tt_025C_1v80` | 2 | 160 | 320 |
| `period` bench, netlist and decks | python | `bench period tt_025C_1v80` |  |  | 20 |
| `wrapper` bench, Yosys and two OpenSTA runs | python | `bench wrapper tt_025C_1v80` |  |  | 10 |
| ss, `readpath` bench, check points replayed | python | `bench readpath ss_025C_1v80` |  |  | 5 |
| ss, `laws` bench, check points replayed | python | `bench laws ss_025C_1v80` |  |  | 5 |
| ss, `stage` bench, check points replayed | python | `bench stage ss_025C_1v80` |  |  | 5 |
| ss, `sense` bench, check points replayed | python | `bench sense ss_025C_1v80` |  |  | 5 |
| ss, `shipped` bench, medians against the kit | python | `bench shipped ss_025C_1v80` |  |  | 5 |
| ss, `fullread` bench, whole-macro record replayed | python | `bench fullread ss_025C_1v80` |  |  | 5 |
| ss, `constraints` bench, decks built again for their keys | python | `bench constraints ss_025C_1v80` |  |  | 5 |
| ss, `capacitance` bench, check point replayed | python | `bench capacitance ss_025C_1v80` |  |  | 5 |
| ss, `period` bench, check points replayed | python | `bench period ss_025C_1v80` |  |  | 5 |
| ss, `wrapper` bench, Yosys and two OpenSTA runs | python | `bench wrapper ss_025C_1v80` |  |  | 5 |
| ss, `kitsense` bench, sense amplifier pairs | ngspice | `bench kitsense ss_025C_1v80` | 2 | 5 | 10 |
| ss, `kitsense` bench, netlist and decks | python | `bench kitsense ss_025C_1v80` |  |  | 5 |
| ss, fault 1, `kitsense` bench, sense amplifier pairs | ngspice | `fault bench kitsense ss_025C_1v80` | 2 | 5 | 10 |
| ss, fault 1, `kitsense` bench, netlist and decks | python | `fault bench kitsense ss_025C_1v80` |  |  | 5 |
| ss, fault 2, `readpath` bench, its runs replayed | python | `fault bench readpath ss_025C_1v80` |  |  | 5 |
| ss, fault 3, `capacitance` bench, its runs replayed | python | `fault bench capacitance ss_025C_1v80` |  |  | 5 |
| ss, fault 4, `sense` bench, its runs replayed | python | `fault bench sense ss_025C_1v80` |  |  | 5 |
| signoff's own checks and the faults' copies | python | `signoff's own checks` |  |  | 60 |
| fault 1, `kitsense` bench, sense amplifier pairs | ngspice | `fault bench kitsense tt_025C_1v80` | 2 | 5 | 10 |
| fault 1, `kitsense` bench, netlist and decks | python | `fault bench kitsense tt_025C_1v80` |  |  | 10 |
| faults 2, 3 and 4, refit | python | `fault refit` |  |  | 90 |
| fault 2, `readpath` bench, its runs from the cache | python | `fault bench readpath tt_025C_1v80` |  |  | 15 |
| fault 3, `capacitance` bench, its run from the cache | python | `fault bench capacitance tt_025C_1v80` |  |  | 15 |
| fault 4, `sense` bench, its runs from the cache | python | `fault bench sense tt_025C_1v80` |  |  | 15 |
| total | | | | | 3,964.2 |

signoff runs a planted fault by copying the project and its build, applying the patch, running the fault's
build command and then only the row the fault names. Fault 1 needs no build and costs one more `kitsense` bench,
whose two small decks its patch changes. Faults 2, 3 and 4 change the writers, so their build is `edgeaccess
refit`, which writes the Liberty again from the committed runs without a simulation, and their bench finds its
runs in the cache.

## Measured

The CPU logs of the CIs below are kept in `tests/cases/ci_logs/`, as `.ci/run` printed them, and
`tests/test_budget.py` holds the budget against each. Every kept log must pass, and must fail when the test step or
any item of more than 100 CPU s is grown by half.

| log | commit | cores | beside it | wall | CPU s | ngspice speed | Python speed | result |
|---|---|---|---|---:|---:|---:|---:|---|
| `6ce7902-cores-0-1-beside-another-ci.tsv` | 6ce7902 | 0, 1 | the CI of the next row on cores 2 and 3, and helpers' tests and probes on cores 4 to 7 | 4,318 s | 6,769 | 2.519 | 2.297 | SIGNOFF PASS, budget 0 problems |
| `6ce7902-cores-2-3-beside-another-ci.tsv` | 6ce7902 | 2, 3 | the CI of the row above on cores 0 and 1, and the same helpers | 4,292 s | 6,759 | 2.533 | 2.315 | SIGNOFF PASS, budget 0 problems |

| `be4d07a-cores-0-1-alone.tsv` | be4d07a | 0, 1 | nothing of ours on the other cores | 4,293 s | 6,692 | 2.075 | 2.997 | SIGNOFF FAIL on `lock` alone (a pending row under an unlocked key, since renamed), budget 1 problem |
| `dd5617a-cores-0-1-alone.tsv` | dd5617a | 0, 1 | nothing of ours on the other cores | 2,047 s | 3,168 | 1.147 | 1.222 | SIGNOFF PASS (spec 11 of 11 at tt and ss, faults 4 of 4), budget 0 problems |
| `2621308-cores-0-1-alone.tsv` | 2621308 | 0, 1 | nothing of ours on the other cores | 1,836 s | 2,870 | 1.035 | 1.270 | SIGNOFF PASS (spec 11 of 11 at tt and ss, faults 4 of 4), budget 0 problems |

The first two ran from clean clones, `CI=true taskset -c 0,1 bash .ci/run` (and `2,3`), on 2026-12-22 from 06:00,
the third from 07:29. The third fails the budget on one item, and the tests keep it as a listed miss: the three
benches that share the grid point used 2,485 CPU s against their price of 1,150 scaled to 2,433. Its fresh path
reads took 221.6, 227.1 and 205.0 CPU s, faster against the benches' path reads than in the other two logs, so the
ngspice yardstick does not yet follow the benches closely enough on a quiet machine. On that log two prices are
also too loose to fail when grown by half (the `laws` bench and the keys and refit). Neither was changed after the
miss was seen. The fourth ran from a clean clone on 2026-12-22 from 16:54, the first CI with ss among signoff's
corners, on a machine about twice as fast as the others. It passes, but the `laws` bench grown by half still
passes too, so that item stands as a listed miss on it as well. The fifth ran from a clean clone on 2026-12-22 from 18:16 on the same machine, and the `laws` bench grown by half
passes there as well, a listed miss. Its wall time is to the end of signoff. Under
the single yardstick that they replace, the first would have been judged at the speed of its first path read,
272.8 CPU s or 2.598.

The CI of commit 98334d3, from a clean clone under `taskset -c 0,1` (`CI=true taskset -c 0,1 bash .ci/run`,
2026-12-21 01:41 to 02:35, on an 8-core machine with a search running on its other six cores), ended with SIGNOFF
PASS (spec 11 of 11, faults 4 of 4 in 74 s) after 2,779 s and 4,977 CPU s. Its first fresh path read took 218.1
CPU s, a speed of 2.077 against the yardstick, so the run cost 2,396 CPU s at the fast kind's prices. Its budget
step failed on the fresh sample (873 CPU s against 387 scaled to 804) and the `laws` bench (449 against 212 scaled
to 440), because a sense point was priced at 12 s and costs 14 to 15 s at the fast kind's prices; the prices above
come from this run.

Three later CIs of 2026-12-21 under `taskset -c 0,1`, `2,3` and `4,5` beside each other's runs ended with SIGNOFF
PASS, faults 4 of 4 and no budget problem: the CI of 930b170 (these prices) in 2,657 s and 4,754 CPU s at a speed
of 2.008 (2,368 CPU s at the fast kind's prices), that of 3794450 (the records' checks and the 160-ps slews) in
3,056 s and 5,305 CPU s at 2.487 (2,133), and that of 0cf51c4 (folders below the arcs) in 2,758 s and 4,724 CPU s
at 2.056 (2,298), each to the end of `signoff run`.

The CI of 123fac3 on record, on a machine that gave it more than two cores, failed its budget step: signoff ran
its benches on all of them at once, the `sense` bench ran the shared grid point beside the `readpath` bench, and
a path read in the benches cost about 251 CPU s against 215 for the fresh sample's first read. The three benches
held together used 2,510 CPU s against 1,150 scaled by the speed 2.049 to 2,356, and the `period` bench 712
against 697, while the whole CI took 1,613 s and 5,708 CPU s. Since then `.ci/run` pins itself to the first two
cores that it may use, writes how many it had into the CPU log (`cores`), and `edgeaccess budget` fails a log that
does not say 2.

The CI of 1cc3b85 (the three benches held together), under `taskset -c 0,1` on 2026-12-21 beside other work on
the other six cores, ended with SIGNOFF PASS, faults 4 of 4 in 41 s and no budget problem, in 3,065 s and 5,295
CPU s to the end of `signoff run` at a speed of 2.274 (2,329 CPU s at the fast kind's prices).

| item | CPU s | at the fast kind's prices |
|---|---:|---:|
| `step tests` (803 passed) | 589 | 284 |
| `step keys and refit` | 32 | 15 |
| `step fresh` (3 path runs, 6 sense points) | 873 | 420 |
| `bench readpath` (6 path runs) | 1,311 | 631 |
| `bench stage` (4 path runs, 2 more from the cache) | 812 | 391 |
| `bench period` (2 probes) | 627 | 302 |
| `bench laws` (16 sense points) | 449 | 216 |
| `bench capacitance` (1 run) | 128 | 62 |
| the six other benches | 28 | 13 |
| faults 1 to 4, their refits and benches | 93 | 45 |
| signoff's own checks | 35 | 17 |

## The tt build

A build is a developer's job, made apart from CI. The tt build from an empty cache on 2026-12-20 (three
`edgeaccess build` runs on one cache, 8 workers, 08:48 to 09:51) made 260 runs: 236 sense points in 5,538 CPU s,
16 refinement points in 183 s, and 16 path runs of 117 to 130 s each, which the first run made before it stopped
at a reader error, so no ledger holds them. That is about 7,600 CPU s, or 16 minutes on 8 cores of the faster
kind of machine; the slower kind takes 2.5 to 2.9 times as long, close to an hour on 8 cores. The records made
apart from the build cost about 21,000 CPU s more (below).

## Decks

| deck | devices | front end | one run | peak RSS | measured by |
|---|---:|---:|---:|---:|---|
| path deck, both ports reading | 15,390 | about 4 s | 98 s for 14.6 ns at a 20-ps maximum step, alone | 0.15 GB | `ngspice -b` under `/usr/bin/time -v` on the deck of `flow.path_job` (5-ps clock slew, 6.89 fF), 2026-12-20 |
| the same through libngspice | 15,390 | 6.7 s | 96 s | 0.18 GB | `ngspice.Session` with `runs.run_point`, two runs together, 2026-12-20 |
| the same, operating point with `.ic` instead of `uic` | 13,374 | | no result after 8 min of gmin stepping (stopped) | 0.14 GB | the one-port deck with `tran ... 0 20p`, 2026-12-19 |
| sense stage, one column | 2,094 | about 6 s | 33 s a point at a 5-ps maximum step | 0.1 GB | the build's ledger, 2026-12-19 |
| flop slice, port 0 (control logic, address, data and mask flops) | 1,178 | 2.9 s | 7.8 to 19.9 s for 3.5 ns at a 5-ps maximum step | 0.08 GB | `ngspice -b` under `/usr/bin/time -v` on a trial of the same slice (5 ns, 9.9 s of transient), and the ledger of `edgeaccess constraints`, 2026-12-20 |
| flop slice, port 1 (control logic and address flops) | 350 | | 6.6 to 10.1 s for 3.5 ns | | the ledger of `edgeaccess constraints`, 2026-12-20 |
| path deck with the port's inputs moving, for the constraint check | 15,390 | | 37 to 62 s for 6.3 ns | 0.17 GB | the same ledger, 28 runs, and the workers' RSS |
| full deck, the macro uncut and compiled, both ports reading | 143,910 | 15 s | 680 to 718 s for 14.6 to 15.6 ns, four beside four path runs | 0.72 GB | the ledger of `edgeaccess fullread` (8 workers, 2026-12-20 13:05 to 13:17) and the workers' RSS sampled every 20 s; front end from `ngspice -b` on the same deck stopped at 20 ps under `/usr/bin/time -v` (34 s in all, 18.8 s of it transient, 0.71 GB) |

libngspice 45 loads each further circuit into one session more slowly than the last. The port-1 flop slice
(350 devices) took 5.2, 18.5, 31.1, 59.7, 133.5 and 153.1 s to load, one after another, in one session, while each
transient took 1.4 to 4.8 s (2026-12-20, one core). Dropping `remcirc`, or keeping the old circuits, made no
difference. So since then every job runs in a fresh worker process, which starts in a few seconds, and six
slice runs on one worker took 5.9 to 8.8 CPU s each. The path reads and sense points priced in the CI budget
above were run before that change, with up to four decks a worker.

The full deck's text is built in under a second (143,910 devices of 47 geometries). Its
front end in ngspice is loading 6.1 s, subcircuit expansion 9.0 s and parsing 5.2 s as ngspice's `rusage`
counts them, which overlap, and 15 s of elapsed time in all. One read costs about six path reads. The plan states
1,572 CPU s and 0.67 GB for one whole-macro read in an earlier batch run. These reads took 680 to 718 s, and the
difference was not traced.

The path deck's reference read made 811 timepoints (one rejected) and 3,520 Newton iterations. Of its time,
79% went into device evaluation, 9% into the KLU factorisation and under 4 s into the front end, and 713 of
its 808 steps sat at the 20-ps maximum. Its devices are mostly the cut array (8,240, of which each replica
column holds 2,076) and the two address blocks (1,924 each).

We tried to make that read cheaper without moving any crossing by more than 1 ps, on the same deck
(2026-12-20, runs in parallel at loads of 3 to 8).

| change | iterations | largest crossing shift |
|---|---:|---|
| none | 3,520 | |
| `.option method=gear` | 3,489 | 18.5 ps (`p_en_bar` of port 0) |
| `.option bypass=1` | 3,519 | 3.7 ps (port 1's `br`) |
| `reltol=2e-3 vntol=1e-3`, run stopped 0.25 ns earlier | 3,168 | 0.44 ps |
| first high phase 1 ns shorter | 3,286 | 1.3 ps |
| first high phase 0.5 ns and history low phase 2.5 ns | 3,084 | port 1's history read returned 1 |

The only change that held every crossing saved 2.7% of CPU time beside a baseline run, which is within the
run-to-run spread, so the deck is unchanged. One read takes 98 to 103 s alone here, against the plan's 90 s
(pending row `plan:read-arcs:path-budget`).

The device compiler is what keeps the front end small. With the kit's device subcircuits, each instance
carries its own binned model cards. `control_logic_r` and one bitcell (190 devices) took 19.2 s and
131 MB in kit form and 21.0 s and 80 MB compiled, most of both being the 6 s model library and a 1-ps
transient, and the compiled form gave the same four crossings to the last printed digit. The tests repeat
that comparison on the sense amplifier, an inverter with m=2 devices, a bitcell and a decoder inverter
(`tests/test_devices.py`, within 0.1 ps).

## Time step

The maximum step of each deck comes from a convergence run at h and h/2.

| deck | h | crossing moved between h and h/2 | command |
|---|---|---:|---|
| sense stage | 5 ps | under 0.1 ps on EN, EN to `dout`, wordline to `dout` and reset | `tests/test_convergence.py` |
| path deck, access of port 0 | 20 ps | 6.6 ps (9013.2 to 9006.6 ps) | ngspice batch runs of the port-0 deck at 20, 10 and 5 ps, 2026-12-19 |
| path deck, access of port 0 | 10 ps | 1.8 ps (9006.6 to 9004.8 ps) | the same |

Every crossing of the path deck moves by about the same amount (`wl_en` by 6.7 ps and 1.7 ps), so the error
sits in the clock input stages and not in the array. A 5-ps step took 514 s for one read and `reltol=1e-4`
was slower still, so the builds and benches keep 20 ps. Access then sits about 8 ps (0.4%) late against the
converged value, the same in the build and in the bench. The plan's 0.1 ps is not met on the path deck and is
listed (`plan:read-arcs:path-convergence`).

## Records made apart from CI

The period searches and the pin capacitances run apart from the build, like the constraint searches and the
whole-macro reads, and CI checks their keys and simulates only a sample of them.

| item | runs | CPU s | run |
|---|---:|---:|---|
| `edgeaccess period`, tt | 54 | 10,164 | 2026-12-20 18:11 to 18:56, six workers beside two others, 124 to 260 s a run |
| `edgeaccess capacitance`, tt | 3 | 368 | 2026-12-20, two workers: port 0 199 s, port 1 70 s, port 1 with slow ramps 100 s |
| `edgeaccess constraints`, tt | 366 new, 857 in all | 4,885 | 2026-12-20 14:32 to 14:53 on 6 cores, the rest from the cache of a first attempt |
| `edgeaccess fullread`, tt | 8 | about 5,600 | 2026-12-20 13:05 to 13:17, 8 workers, whole-macro reads 680 to 718 s each |
| `edgeaccess build`, ff | 218 | 10,531 | 2026-12-21 07:19 to 07:53, 18 path reads 235 to 260 s each, 200 sense-stage jobs in 6,036 |
| `edgeaccess build --reuse`, ff | 238 new | 8,658 | 2026-12-21 23:27 to 2026-12-22 00:32 on two cores, the earlier and finer sense sweep, about 115 s a job of three points |
| `edgeaccess period`, ff | 6 new, 44 in all | 2,001 | 2026-12-21, the other 38 from the cache of a stopped first attempt |
| `edgeaccess capacitance`, ff | 3 | 848 | 2026-12-21, finished at 14:33 |
| `edgeaccess fullread`, ff | 8 | 8,686 | 2026-12-21, finished at 19:09 |
| `edgeaccess constraints`, ff | 1,474 new, 1,495 in all | 42,708 | 2026-12-21 17:19 to 21:06, two commands sharing one cache on six cores; slice runs 10.9 to 39.0 s, path runs 94 to 135 s |
| `edgeaccess build`, ss | 308 new, 326 in all | 17,055 | 2026-12-21 12:55 to 13:47 on six cores |
| `edgeaccess capacitance`, ss | 1 new, 3 in all | 592 | 2026-12-21, 600-ps slots; the other two from a trial run with the same slots |
| `edgeaccess fullread`, ss | 8 | 13,043 | 2026-12-21, finished at 19:59; whole-macro reads about 2,850 s, path reads about 400 s |
| `edgeaccess period`, ff, made again | 1 new, 45 in all | 143 | 2026-12-22, the other 44 taken from the committed record under their keys |
| `edgeaccess period`, ss | 82 | not logged whole | 2026-12-22 14:56 to 16:36 on eight cores beside the ss constraint search, in three commands sharing one cache; the last ten probes took 2,108 CPU s |
| `edgeaccess constraints`, ss | 1,521 new, 1,545 in all | 19,113 | 2026-12-22 15:06 to 16:45 on eight cores at `nice 19` beside the period search; path runs 56 to 71 s |

The ff and ss rows of 2026-12-21 ran on the slower kind of machine, beside other work on the remaining cores, and those of 2026-12-22 on a machine where an ff period probe took 143 CPU s against 323 to 400 on the slower kind.

The period searches took six rounds for the pulse widths (33 runs, both ports and both widths sharing each
round) and six for the periods (21 runs).
