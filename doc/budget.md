# Run budget

CI must end within 60 minutes on two cores, which is 7,200 CPU seconds at best. It does not build a corner.
Each committed corner's `model.json` carries every run of its build with its figures and cache key, so CI
checks those keys and refits the corner from them with no simulation, and simulates only a fixed fresh sample
and the benches' check points. A full build of tt is a developer's job (`make build`, then `make sample`).

Run costs differ by machine. The build on this machine (8 cores) on 2026-12-20 took about half the CPU time per
run of the one on 2026-12-19, with the same decks and the same figures. So the CI budget below is priced at the
slower machine's costs, and the figures measured here stand beside it.

## CI budget

This table is read by `edgeaccess budget`, which `.ci/run` calls at its end with the CPU seconds that every
command of the run used (from bash's `times`). It fails when the rows do not add up, when the total does not
fit 7,200 CPU seconds, or when the run used more than the total. `tests/test_budget.py` also checks that the
run counts are the ones the code makes. Every path-deck and sense-stage point runs after either history, so
the benches count two runs a point; the fresh sample repeats only the runs after the opposite data. The
prices are upper bounds from this machine's runs under `taskset -c 0,1`: 105 s a path run, 12 s a sense point,
10 s a run of the sense amplifier pair, 240 s a run of the period search (five cycles of about 3.7 ns) and 90 s
port 1's capacitance run.

| item | runs | CPU s each | CPU s |
|---|---:|---:|---:|
| set-up and tests | | | 300 |
| keys and refit of tt | | | 30 |
| fresh sample at tt, path reads | 3 | 105 | 315 |
| fresh sample at tt, sense points | 6 | 12 | 72 |
| `readpath` bench at tt, path reads | 8 | 105 | 840 |
| `laws` bench at tt, sense points | 74 | 12 | 888 |
| `stage` bench at tt, path reads | 10 | 105 | 1,050 |
| `stage` bench at tt, sense amplifier pairs | 2 | 10 | 20 |
| `sense` bench at tt, path reads | 2 | 105 | 210 |
| `shipped` bench at tt | | | 10 |
| `fullread` bench at tt, its eight decks built again for their keys, no simulation | | | 30 |
| `constraints` bench at tt, 80 decks built again for their keys, no simulation | | | 15 |
| `capacitance` bench at tt, three decks built again for their keys | | | 15 |
| `capacitance` bench at tt, port runs | 1 | 90 | 90 |
| `period` bench at tt, 12 decks built again for their keys | | | 20 |
| `period` bench at tt, probe runs | 2 | 240 | 480 |
| `wrapper` bench at tt, Yosys and two OpenSTA runs | | | 10 |
| signoff's own checks | | | 60 |
| fault sense_tail_length, `stage` bench path reads | 10 | 105 | 1,050 |
| fault sense_tail_length, `stage` bench sense amplifier pairs | 2 | 10 | 20 |
| fault dout_rise_fall_swap, refit | | | 30 |
| fault dout_rise_fall_swap, `readpath` bench path reads | 8 | 105 | 840 |
| fault dout_positive_unate, refit | | | 30 |
| fault dout_positive_unate, `sense` bench path reads | 2 | 105 | 210 |
| fault cap_unit_ff, refit | | | 30 |
| fault cap_unit_ff, `capacitance` bench, decks for their keys | | | 15 |
| fault cap_unit_ff, `capacitance` bench port runs | 1 | 90 | 90 |
| total | | | 6,770 |

signoff runs a planted fault by copying the project and its build, applying the patch, running the fault's
build command and then only the row the fault names. Fault 1 needs no build, so it costs one more `stage` bench.
Faults 2 and 4 change the writer, so their build is `edgeaccess refit`, which writes the Liberty again from the
committed runs without a simulation, and then one more `readpath` or `sense` bench.

That leaves about 430 CPU seconds for the six further corners, under 75 each, which is less than one path
run. So the further corners cannot each have benches like tt's in a 2-core hour at these prices. Their benches
will have to share points between the table, sense and stage rows, and a path run must get cheaper (pending row
`plan:read-arcs:path-budget`). On the 2026-12-19 machine, which took about twice the CPU time a run, tt's CI
alone would not fit.

## Measured at tt

The whole CI of commit 226bf64, from a clean clone under `taskset -c 0,1` (`CI=true taskset -c 0,1 bash
.ci/run`, 2026-12-20 09:55 to 10:26), took 1,836 s and 3,502 CPU s, and ended with SIGNOFF PASS.

| step | wall, from the start | CPU s of the step |
|---|---:|---:|
| set-up and tests (487 passed) | 132 s | 165 |
| keys and refit of tt | 146 s | 14 |
| fresh sample (3 path runs, 6 sense points) | 367 s | 398 |
| `signoff run`: benches `readpath`, `laws` and `stage`, then fault 1 (378 s) | 1,836 s | 2,925 |

With the `sense` and `shipped` benches and faults 2 and 4, the CI of commit 70986c7 under `taskset -c 0,1`
(2026-12-20 11:10 to 11:58) took 2,847 s and 5,440 CPU s to the end of `signoff run`, which passed; its
budget step failed because this table's total was mistyped as 6,695, which the step caught.

With the whole-macro and constraint benches, the CI of commit 9513c71 under `taskset -c 0,1` (2026-12-20 13:42 to
14:34) took 3,124 s and 6,016 CPU s and ended with SIGNOFF PASS. After every job got a fresh worker, the CI of
commit e2164cb (setup and hold written, 2026-12-20 15:05 to 15:38) took 1,970 s and 3,761 CPU s under
`taskset -c 0,1`: tests after 123 s, keys and refit after 129 s, the fresh sample after 309 s, and `signoff run`
(spec 7 of 7, faults 3 of 3) after 1,970 s, with SIGNOFF PASS. The prices in the table above were set before
that change and have not been measured again, so the table is an upper bound.

With the clock checks, pin capacitance and wrapper benches and fault 3, the CI of commit d0b74c8 under
`taskset -c 0,1` (2026-12-20 19:25 to 20:21) took 3,323 s and 6,289 CPU s to the end of `signoff run`, with
SIGNOFF PASS (spec 10 of 10, faults 4 of 4) and the budget step passing with 7% to spare. Its steps ran slower
than those of e2164cb: tests (750 passed) after 313 s, the fresh sample after 628 s (535 CPU s for the same
three path runs and six sense points), the spec row benches in 1,861 s (the `period` bench 273 s, `capacitance`
146 s, `wrapper` 5 s) and the four faults in 834 s. That leaves under five minutes of the hour, so a further
corner cannot join the two-core CI at these costs.

The same CI of commit 98d5906 on all 8 cores (`CI=true bash .ci/run`, 2026-12-20 10:33 to 10:47) took 813 s
and 3,952 CPU s (tests done after 147 s, fresh sample after 264 s), and ended with SIGNOFF PASS.

| item | runs | CPU s | run |
|---|---:|---:|---|
| full build from an empty cache, 8 workers | 260 | 5,721 in ledgers, and 16 path runs outside them | three `edgeaccess build` runs on one cache, 2026-12-20 08:48 to 09:51: 236 sense points in 5,538 CPU s and 16 refinement points in 183 s; the first run stopped at a reader error after its 16 path runs, so no ledger holds them (path runs took 117 to 130 s each in the 08:12 build) |
| `signoff run` on 8 cores, with fault 1 | | 4,678 | 2026-12-20 09:28, 805 s; the fault's copy ran the `stage` bench alone in 331 s |
| tests on 8 cores | | | 487 passed in 152 s, 2026-12-20 |

The same day's first build, before each read ran after both histories, took 2,502 CPU s for 124 runs. The
2026-12-19 build on the other machine took 6,418 CPU seconds for those 124 runs (path reads 249 to 278 s each
with seven beside them, sense points about 37 s).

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

The period searches took six rounds for the pulse widths (33 runs, both ports and both widths sharing each
round) and six for the periods (21 runs).
