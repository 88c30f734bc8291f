# edgeaccess

edgeaccess characterises the read path of the sky130 SRAM macros. It slices the read path out of the kit's
macro netlist, runs the slices in ngspice through libngspice, fits a latch-comparator law
t = a/sqrt(dV - b) + c and a load law g·h + p, and writes a Liberty library for each corner together with
the fitted parameters and their errors. Every number in its outputs comes from its own ngspice runs. No
table value of a shipped library enters a model.

The first macro is `sky130_sram_1kbyte_1rw1r_32x256_8` at `tt_025C_1v80`.

## What the written library times

Every figure here, in the written Liberty and in `model.json`, is that of the kit's schematic netlist, which has no
wiring and no diffusion areas, so it leaves out the load that the layout's wiring adds to every net of the placed
macro.

At tt the written Liberty times each `dout` bus by its reset alone, the arc from the clock's rise through which
the precharge pulls `dout` down. The access arc from the clock's fall is left out, because its tables miss the
kit's shipped ones by far more than the 25% bound (see "Against the kit's shipped Liberty" below). A timing tool
therefore checks read data from the rising edge and can call a path met that is not. On the wrapper at a 4-ns
clock, OpenSTA reports the path from `dout0[0]` met by 1.83 ns, while the calculator's access of port 1 arrives
0.29 ns after the capture edge (`tests/cases/wrapper_4ns.tcl`, run by
`tests/test_wrapper.py::test_read_data_is_timed_by_the_reset_alone`, 2026-12-21). Until the access arc is
written, take read timing from the calculator (`model.json`, `errors.md`).

`max_capacitance` is 0 on both `dout` buses. The measured rise at the largest table slew (1.18 to 1.32 ns, committed
tt sample) is over the header's `default_max_transition` of 0.5 ns at every load, so OpenSTA and OpenROAD list every
`dout` bit as a violation (64 on the wrapper, in the same test). A limit of 0 is written because leaving the
attribute out would let any load pass. The same three points stand in a comment at the top of every written
Liberty. The comment also names each record that the corner lacks and what the library therefore does not check.
At ss, which has no `constraints.json` or `period.json` yet, it states no setup or hold, no `max_transition` on the
inputs and no clock checks.

## Set-up and use

Two commands do everything on a fresh machine with the tools below:

```
make build    # writes build/sky130_sram_1kbyte_1rw1r_32x256_8/tt_025C_1v80/*.lib, model.json, errors.md
make test     # the tests
```

`make sample` copies the built Liberty, model and error report under `results/`, where the committed
sample lives, without building again. It replaces the committed folder only when a refit from the build folder's
runs loads every record with its own loader, finds every key current, and writes the same model, report and
Liberty as figures. `MACRO=` and `CORNER=` select another macro or corner. `make build` makes
260 ngspice runs at tt, about 7,600 CPU s on the faster kind of machine (16 minutes on 8 cores) and 2.5 to 2.9
times that on the slower kind, close to an hour on 8 cores; the records made apart from the build take about
21,000 CPU s more (`doc/budget.md`, "The tt build").

`sample` also refuses to lose anything that the committed corner holds: a record whose figures the committed model
carries, and every timing table, clock check, pin capacitance and `max_transition` of the committed Liberty, each
named by a line such as `clk0/minimum_period` or `din0/clk0/setup_rising/rise_constraint`. To leave one out on
purpose, name it (`make sample DROP=period.json`, or `edgeaccess sample --drop NAME` once for each). A dropped
record must first be removed from `results/` and the build folder refit, and it takes its own Liberty groups with
it. The commit of the resulting folder is then the only record of the choice. The new folder is staged beside the
committed one and swapped in by two renames. If `sample` is stopped between them, the next command that reads the
corner moves the committed folder back from `.CORNER.old`, and a staged or retired folder left at any other point
is removed. Either way a line says so.

### Committed runs and CI

`model.json` holds every ngspice run of the build, each with its measured figures beside its cache key
(the sha256 of the deck text with `$PDK_ROOT` expanded, the commands, the kit's spinit lines, the ngspice
version and the digest of the model files, each of which is stored too, the deck by its own sha256). No
waveform is kept. Three commands work from these committed runs:

| command | what it does |
|---|---|
| `make keys` | builds every committed run's deck again from the current code and kit, those of the records and of the benches' check points too, and names each run whose key differs and each record whose figures the committed model holds while the record is gone |
| `make refit` | writes the Liberty, `model.json` and `errors.md` from the committed runs alone, the same figures that `make build` writes from the same runs; a stale key, of a record or a check point too, stops it |
| `edgeaccess build --reuse` | builds again, taking every run whose key the committed sample holds from there, so that a point added to a grid costs only its own runs |
| `edgeaccess refit --model PATH` | refits from the runs of another `model.json`, such as the build folder's after a record made apart from the build changed |
| `make fresh` | simulates the fixed fresh sample again with no cache (at tt the three path reads at the reference load and the first three fine-sweep points of each port, at another corner the readpath bench's check point at 100 ps and 24 fF and the first two fine-sweep points of port 0) and fails when any figure moves by more than 0.5 ps; where the corner has a constraint record it also runs port 0's centre setup rise case on the flop slice with every bit at its passing offset and 0.25 ps earlier, and fails when a bit does not pass and then fail |

CI runs the tests, then `keys` and `refit` on every committed corner, compares the refit model and report
with the committed ones as figures (signoff's `[[rebuilt]]` compares the Liberty), runs `fresh` at every
committed corner and then `signoff run signoff/edgeaccess.toml` whole, whose benches simulate their own fixed
points. The comparison
(`edgeaccess figures COMMITTED BUILT`) wants the same text apart from numbers and every number within 1e-6
relative, because least-squares fits on another machine's BLAS kernels differ in the last digits. From the refit
on, every command of the run shares one run cache that starts empty, so a run that one bench made serves the
later ones and the planted faults whose patch leaves the decks alone. CI ends by holding the CPU seconds of each
step and bench against its price in `doc/budget.md`, with ngspice runs scaled by the fresh sample's path reads and
everything else by a fixed Python workload, both measured in the same run. After a change to a deck, the kit or ngspice, `make build` and `make sample` bring the committed corner up
to date.

### Corners past tt

ss_025C_1v80, ff_025C_1v80 and tt_025C_1v70 are built and committed beside tt, and CI checks their keys, refits
them and simulates a fresh sample at each. signoff judges tt and ss, replaying ss's check points by their keys.
ff and tt_025C_1v70 are not signed off, and each stands on `signoff/pending` with what it misses. A corner's
build, its records and its benches' check points are made apart from CI. The deck timing chosen by process or by
corner, the kit's reference library at each corner and the figures of each built corner are in "Corners past tt"
in the documents.

### Bad input

Every command checks what it reads before it starts any work. A bad input gets one line on standard error
that names the cause, the file or the variable, and the exit code is 1 (130 after SIGINT, 143 after SIGTERM).

| command | checked first |
|---|---|
| `edgeaccess build` | the macro is known (the line lists the known ones), `PDK_ROOT` holds sky130A, the corner is named the kit way and its supply and temperature lie inside the kit's own corners, the shipped Liberty header, the macro structure and the LEF read, the kit's Liberty at the corner's PVT states the process, supply and temperature that the written header takes (and its `nom_process` equals its process), and the model library, spinit and the libngspice that the runs load are present |
| `edgeaccess sample` | the built Liberty reads back, `model.json` holds both ports with their path reads, sense points and load checks, `errors.md` is there, and nothing of the committed corner is lost that `--drop` does not name; only then is `results/<macro>/<corner>/` replaced, as a whole |
| `edgeaccess bench` | every `SIGNOFF_*` variable is set and points at something readable; a bench that compared no point fails |

When `EDGEACCESS_LIBNGSPICE` is set, an empty value, a missing file or a file that does not load as libngspice
stops any command that simulates or checks run keys, with one line that names the variable and the file.

Every field of a committed run and of each read in it, and of the path reads, sense points and load checks of each
port in `model.json`, is checked for its type when the file is loaded: a number, `null` only where the reader
allows one, true or false, a list where a list is due, and no field that no reader takes. A field of the wrong type
stops the command with one line naming the file, the run and the field, for example `model.json: run 'sense p0
coarse points 3-5 after opposite #1' reads[0].sense is "1.2.3e-10", not a number`.

The corner range comes from the names of the kit's `sky130_fd_sc_hd` Liberty files, which today give 1.28 to
1.95 V and -40 to 100 C. Header units must be ones that Liberty lists (`time_unit` "1ps", "10ps", "100ps" or
"1ns", and so on), so "1nS" or `capacitive_load_unit (1, F)` fail. SIGTERM or SIGINT ends every ngspice worker,
and a worker also ends when its parent dies. A script that calls `runs.run_jobs` must do so under
`if __name__ == "__main__":`, because the workers import the script again; without it the error says so.

## Tools

| tool | used for |
|---|---|
| ngspice 45 with libngspice (`/usr/local/lib/libngspice.so`) | every simulation, through a small ctypes binding. Setting `EDGEACCESS_LIBNGSPICE` to another libngspice makes every run load that file instead, and the version in each run's cache key is then read from it |
| OpenSTA (`sta`) | reads every Liberty written, and times the wrapper with it and with its SDF, with no warning allowed |
| Yosys | reads every Liberty written and maps the wrapper with it |
| `signoff` | the project's sign-off (`signoff run signoff/edgeaccess.toml`) |
| Python 3.11 with numpy 2.4.6, scipy 1.17.1, matplotlib 3.11.2 and pytest 9.2.0 | installed into `.venv` by the Makefile, at exactly these versions (`pyproject.toml`) |
| sky130A under `$PDK_ROOT` | the macro netlists, the shipped library headers, the LEF and the device models |

The sign-off's last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every
failing item stands on `signoff/pending` with its reason.

InSpice is not used because version 1.6.3.3, which pip gives on Python 3.11, fails to import.

## How it works

The kit wraps each transistor in a subcircuit that carries all its binned model cards, so ngspice builds a
private model set for every instance. We compile each distinct device geometry once into top-level model
cards and one small subcircuit, keeping the kit's cards and expressions, and the tests show that the
compiled form gives the same waveforms as the kit's subcircuits. The macro's subcircuits are copied by name
from the kit netlist.

- The path deck is the whole macro with its array cut to the rows and the column that the reads address.
  It gives the control timing (`doc/readpath.md`) and every table: the clock-slew axis at the reference load,
  and the load axis at 5 ps, taken per interval of the load index.
- The sense stage is one whole column with its precharge, column mux and sense amplifier, driven by ideal
  wordline, precharge and sense-enable ramps. Its sweep of the wordline to sense-enable interval gives the
  sense law, and its load sweep at the path deck's own interval gives the load laws, refined where a check
  between two loads misses.
- `errors.md` gives each law's parameters and its error at points the fit never saw. The `laws` bench runs a
  few of those points again from the signed-off netlist (on each port the held-out sense points at the smallest
  and largest dV, and the held-out load of the last interval), and the `readpath` bench compares the Liberty
  with fresh path-deck reads at a grid point (5 ps, 6.89 fF), off the grid in both axes in the last interval
  (100 ps, 24 fF), and where port 1's access changes mechanism (25 ps, 20 fF).

The build and the refit write each error at an unseen point into `histograms.csv` beside the model, one row a
point, and draw them by kind into `histograms.png`. At a corner whose `readpath` check points are committed (ff
and ss) the rows include the calculator against those path reads off the grid. At tt the bench simulates them in
each CI and keeps none, so tt's histograms lack them. tt's, from the refit of its committed runs:

![Errors at unseen points at tt](results/sky130_sram_1kbyte_1rw1r_32x256_8/tt_025C_1v80/histograms.png)

The sense law is fitted on its own range of dV, from the smallest to the largest fitted point, and refuses any dV
outside it. The largest dV that failed only bounds that range, because just above it the latch slows more steeply
than one law can follow over the whole sweep ("The latch law" in the read-path notes).

At tt `dout` passes 50% before `s_en` fires, so the latch law sets no table there. The stage's rise does not
follow the path deck's closely enough to carry it over load, which is why the tables take the load axis from
the path deck itself.

Every read runs twice, once after a read of the opposite data in the same column and once after a read of the
same data, because the latch remembers the previous read. The slower access of the two sets the point, and
each transition and the reset are the larger of the two. A wrong value on `dout` after either history is a
read failure, named by corner, port, history and wordline to sense-enable interval, and it gives no fit or
table point. In the path deck both ports read the same cell on the same clock edges, which is slower than a
lone read, and one run gives both ports' figures.

The `stage` and `kitsense` benches tie the stage deck to the path deck and to the kit:

| bench | check | compared with | points |
|---|---|---|---|
| `stage` | sense law | the path deck with `s_en` driven early, before `dout` moves, after either history | one enable a port |
| `stage` | stage load laws that the build kept | the path deck at the same wordline to sense-enable interval, at 24 fF | every kept law |
| `kitsense` | the stage deck's sense amplifier | the kit's own subcircuit as the signed-off netlist writes it, under the same ideal ramps | one enable a port |

The build compares each stage load law with the path deck over the load index and leaves out any law that
misses by more than 5% or 2 ps, so that no table can rest on it; `errors.md` gives the errors, and the
left-out laws stand on `signoff/pending`. The `laws` bench still runs a left-out law's points and prints them,
but counts `law_misses` only among the laws kept. The `stage` bench prints `stage_misses` and the `kitsense` bench
`kit_sense_misses`. The planted fault `tests/faults/sense_tail_length.patch`, which gives every compiled sense
amplifier a tail NMOS of twice its length, must make `kit_sense_misses` fail, because the kit's amplifier is
taken from the netlist as written and never passes through the compiler.

## Against the whole macro

The path deck cuts the array, so `edgeaccess fullread` reads the whole kit macro, uncut and compiled, at two
points (5 ps, 6.89 fF on the table grid and 20 ps, 18 fF off it), with both ports reading another row, column
select and bit than the tables' reads, after either history. It runs the path deck at the same address and
points beside it and writes `fullread.json` into the build folder, and `make sample` commits it with the rest.
One whole-macro read takes about 700 CPU s and 0.72 GB, so CI never simulates it. The `fullread` bench builds
each recorded deck again, compares its key with the record (a stale record fails) and prints
`fullread_worst_pct`, the worst difference between the calculator and the whole macro over both ports, access
and reset (spec row, at most 10%). At tt it is 7.7%, from port 1's reset. The path deck's reset is up to 7.6%
late against the whole macro because the cut drops the cells on the other bits' selected columns; that miss
stands on `signoff/pending`, and `doc/readpath.md` gives every figure.

## Setup and hold

`edgeaccess constraints` searches setup and hold of every input bit of both ports by bisection with a 10%
pushout criterion, on a flop slice that keeps the port's control logic and every flop on its clock buffer, over
a 4 by 4 grid of clock and data slews (the kit's 1.25, 5 and 40 ps and 160 ps), and bisects the grid's centre again
on the path deck. It writes `constraints.json` into the build folder with every run's key, and `make sample` commits
it. A record of the same method on a smaller grid is kept and only the new points are searched, each seeded from
the nearest kept one. At tt setup is -262.7 to -124.6 ps and hold 131.3 to 277.3 ps, and the path deck differs from
the slice by at most 4.25 ps (`doc/constraints.md`). Every input carries `max_transition` 0.16 ns, the largest slew
that its tables measured, so that a slower input is flagged instead of extrapolated. The build writes
`setup_rising` and `hold_rising` of every input from the record, and the `constraints` bench holds the written
tables against the path deck (spec row `constraint_worst_ps`, at most 4.25 ps). A table whose slice misses the path
deck by more than that is left out, and the Liberty's header comment and `signoff/pending` name it. At ff five setup
rise tables are left out this way, so a rising input on those buses gets no setup check there.

## Clock checks and pin figures

`edgeaccess period` searches the minimum high pulse, low pulse and period of both clocks on the path deck, to a
pass and a fail 1 ps apart, and writes `period.json`. A clock passes only where `s_en` fires in every read, every
bit of both ports is right at the closing edge (opposite data back to back, and a port-0 write read back), and
access and reset stay within 5% or 2 ps of the calculator. `edgeaccess capacitance` moves every input in turn on
the path deck and writes each one's charge over swing into `capacitance.json`. The build writes
`min_pulse_width`, `minimum_period`, `capacitance`, `rise_capacitance` and `fall_capacitance` from these
records, and `max_capacitance` of each `dout` bus from the model's transitions. The `period` bench simulates
clk0's passing and failing period runs afresh (spec row `period_mismatches`), and the `capacitance` bench port 1's
inputs (spec row `cap_misses`, written capacitances within 5% of their measurement). `doc/pins.md` describes the
method and gives the tt figures.

## The wrapper, SDF and OpenSTA

`wrapper/` holds a small design that places the macro between registers of `sky130_fd_sc_hd`, with its SDC.
Every build and refit maps it with Yosys (`synth/map.tcl`) onto the kit's tt cells with the Liberty just written,
times it with OpenSTA (`sta/wrapper.tcl`), writes the macro instance's SDF 3.0 (`sram_wrapper.sdf`) beside the
Liberty at the slews and loads that OpenSTA found, and times it again with the SDF read. Any warning, or an arc
of the macro that the SDF leaves unannotated, fails. The `wrapper` bench compares every path through the macro in
both runs with the calculator (spec row `wrapper_worst_ps`, at most 1 ps). `doc/wrapper.md` describes it.

## Against the kit's shipped Liberty

The kit ships a Liberty for each macro at tt. Its tables are analytical estimates, not simulation, as the
OpenRAM maintainers have stated (OpenRAM issue "SRAM Macros for MPW Designs", efabless sky130_sram_macros issue
"Very small max_transition"). We never tune toward it. The build compares each delay and transition table that
both libraries state over the shipped grid, and leaves an arc out of the written Liberty when the median of its
relative errors exceeds 25%. At tt that leaves out the access arc of both ports:

| arc | table | median error against the shipped Liberty |
|---|---|---:|
| `dout0` from `clk0`, falling edge | `cell_rise` | +463.5% |
| | `rise_transition` | +25545% |
| `dout1` from `clk1`, falling edge | `cell_rise` | +524.4% |
| | `rise_transition` | +23581% |

The figures come from `errors.md` of the committed tt sample. The shipped library states an access of 0.339 to
0.484 ns and transitions of 2 to 16 ps, while our path deck reads 1.85 to 2.89 ns and about 1.0 to 1.3 ns. So the
written tt Liberty holds only the reset arcs on the clock's rising edge, which the shipped library does not state
and which therefore have no kit reference. The access figures stay in the calculator: the path reads and tables
of each port are in `model.json`, `edgeaccess` evaluates them (`model.PortModel.value`), and the `readpath` bench
checks them against fresh path reads. Every left-out arc stands on `signoff/pending` with its medians, and the
`shipped` bench prints each compared table's median.

## Adding an arc

An arc whose figures come from a record made apart from the build lives in one module, with its deck template in
`decks/`. Setup and hold (`sequential.py`), the clock checks (`period.py`), the pin capacitances
(`capacitance.py`) and the whole-macro reads (`full_read.py`) each give the same names:

| name | what it is |
|---|---|
| `NAME`, `HELP` | the command and bench (`edgeaccess NAME`, `edgeaccess bench NAME`) and its help line |
| `RECORD` | the record's file, beside `model.json` under `results/` |
| `EVERY_RUN` | whether `record_jobs` builds every run of the record again |
| `run_record(setup)` | runs the searches or measurements and writes the record into the build folder |
| `load_record(path, setup, result)` | reads a record and checks it against the current method and model |
| `record_jobs(setup, record)` | the jobs whose keys `keys`, `refit` and the bench compare with the record's |
| `liberty_part(record, setup, result)` | what the record adds to the written library and its header comment (`records.LibertyPart`) |
| `GROUPS` | the kinds of Liberty group that the record gives (`minimum_period`, `setup_rising`, `capacitance`), which `sample --drop` of the record excuses |
| `UNCHECKED` | what a library lacks without the record, which the header comment of a corner without it states |
| `report_section(result)` | its section of `errors.md` |
| `bench(setup)` | the sign-off bench, the written library against the record and a few fresh runs |

A new arc adds its module and template and one line to `registry.RECORD_ARCS`, which gives it its command, its
bench, the key checks of `keys` and `refit`, its part of the Liberty and the report, and its place in `make
sample`. In `signoff/edgeaccess.toml` it then needs a `[[bench]]` entry, whose command and cell take the macro
from `[vars]`, and a row that judges the bench's figures. The constraint record keeps the keys of its bisection
runs, whose offsets the search chose on the way, so `record_jobs` builds only its relaxed runs again and
`EVERY_RUN` is false there.

A macro is added by its entry in `kit.MACROS`, which gives its organisation and the figures measured on it (the
cells of each port's column, the words and bit of the whole-macro reads, the stage check's early enables and the
path deck's memory). A figure that is not measured yet is None, and a command that needs it stops and names it.
The sign-off configuration takes the macro from `[vars]`, so `signoff run signoff/edgeaccess.toml -D
macro=NAME` judges another one.

## Layout

| folder | contents |
|---|---|
| `src/edgeaccess/` | the package; `decks/` holds the SPICE deck templates |
| `wrapper/`, `synth/`, `sta/` | the wrapper design and its SDC, the Yosys script, the OpenSTA scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests; `cases/` holds inputs written here, `fixtures/` files from elsewhere |
| `doc/` | the measured read path, the budget, the design review table |
| `results/` | committed Liberty samples with their model and error report |
| `sta/` | OpenSTA scripts |
