# Run budget

All figures were measured on this machine (8 cores, 24 GB) on 2026-12-19 with ngspice 45 and sky130A tt,
often with other runs beside them, so they are upper bounds. Each row names the command that made it.

## Decks

| deck | devices | front end | one run | peak RSS | measured by |
|---|---:|---:|---:|---:|---|
| path deck, one port read, compiled devices | 13,374 | 14.2 s | 152 s for 11.7 ns, 20-ps maximum step | 0.14 GB | `/usr/bin/time -f "%e s %M KB" ngspice -b` on the deck that `slicer.path_deck` wrote before both ports read together (port 0, 5-ps clock slew, 6.89 fF) |
| path deck, both ports reading, as built now | 15,390 | | 218 s for 14.6 ns, 20-ps maximum step | 0.15 GB | `/usr/bin/time -f "%e s %M KB" ngspice -b` on the deck of `flow.path_job` (5-ps clock slew, 6.89 fF), 02:37, alone |
| the same, operating point with `.ic` instead of `uic` | 13,374 | | no result after 8 min of gmin stepping (stopped) | 0.14 GB | the same deck with `tran ... 0 20p` |
| sense stage, one column | 2,094 | about 6 s | 33 s a point at a 5-ps maximum step | 0.1 GB | the `sense p0 points` rows of the build's ledger |

The front end of the path deck is well inside the plan's 30 s and 2 GB, so path-deck workers are sized by
their measured 0.15 GB (`flow.PATH_RSS_GB`) and take one core each. One read takes 152 s (one port) and
218 s (both ports) of one core alone, against the plan's 90 s. That miss is listed in `signoff/pending` (`plan:read-arcs:path-budget`).
Since both ports read in every path deck, one run gives the figures of both ports.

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
| path deck, access of port 0 | 20 ps | 6.6 ps (9013.2 to 9006.6 ps) | ngspice batch runs of the port-0 deck at 20, 10 and 5 ps |
| path deck, access of port 0 | 10 ps | 1.8 ps (9006.6 to 9004.8 ps) | the same |

Every crossing of the path deck moves by about the same amount (`wl_en` by 6.7 ps and 1.7 ps), so the error
sits in the clock input stages and not in the array. A 5-ps step took 514 s for one read and `reltol=1e-4`
was slower still, so the builds and benches keep 20 ps. Access then sits about 8 ps (0.4%) late against the
converged value, the same in the build and in the bench. The plan's 0.1 ps is not met on the path deck and is
listed (`plan:read-arcs:path-convergence`).

## Build at tt

The ledger that `edgeaccess build` prints gives runs and CPU seconds per item. The build figures below are
from the clean-clone CI run of 2026-12-19 (01:42 to 02:06) on 8 cores, which started from an empty cache. The
benches keep no ledger, so their rows give run counts only.

| item | runs | CPU each | CPU in all |
|---|---:|---:|---:|
| path reads, both ports, 3 slews at 6.89 fF and 5 more loads at 5 ps | 8 | 249 to 278 s | 2,121 s |
| sense stage points (coarse and fine sweeps, load grid and its refinement, 2 ports) | 116 | about 37 s | 4,297 s |
| `readpath` bench, 4 check points, both ports in each run | 4 | | |
| `laws` bench, 20 held-out sense points and 13 load-law points of 2 ports (counted from the committed model.json) | 33 | | |

A clean clone's `.ci/run` on this machine (2026-12-19, 01:42 to 02:06) took 24 minutes in all: the tests
1.6 minutes, the build from an empty cache about 17 minutes (124 runs, 6,418 CPU seconds in its ledger) and
`signoff run signoff/edgeaccess.toml` 5 minutes. The path reads ran 8 at a time, each about 20% slower
than one alone (218 s above). From the ledger's 6,418 CPU seconds, 2 cores would need about 50 minutes for the build, so a
2-core CI would have to move the load axis of the path deck to `make release`.
