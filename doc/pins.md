# Clock checks and pin figures

Besides the read arcs and the setup and hold tables, the Liberty carries a `minimum_period` and a
`min_pulse_width` for each clock, a `capacitance` (with `rise_capacitance` and `fall_capacitance`) for every
input and a `max_capacitance` for each `dout` bus. All of them are measured on the path deck, the same netlist
cut that gives the read tables. Each comes from a record that a command writes into the build folder and `make
sample` commits, and the build and the refit read that record.

| figure | command | record | bench and spec row |
|---|---|---|---|
| `minimum_period`, `min_pulse_width` | `edgeaccess period` | `period.json` | `period`, `period_mismatches` |
| `capacitance`, `rise_capacitance`, `fall_capacitance` | `edgeaccess capacitance` | `capacitance.json` | `capacitance`, `cap_misses` |
| `max_capacitance` | the build, from `model.json` | | `capacitance`, `cap_misses` |

## Period and pulse widths

A probe run drives both ports from one clock through five cycles, with `dout` bit 0 of each port at 6.89 fF and a
5-ps clock slew. Word A holds 0 on the measured bit and word B holds 1, so the reads of cycles 1 and 2 return
opposite data back to back.

| cycle | port 0 | port 1 |
|---:|---|---|
| 0 | read A | read A |
| 1 | read B, access timed | read B, access timed |
| 2 | read A, reset of B's 1 timed | read A, reset timed |
| 3 | write the inverse of A (all 32 bits) | read B |
| 4 | read A back | read A back |

A port passes a probe only when every one of these holds:

- `s_en` rises through half supply inside the low phase of every read cycle.
- Every bit of `dout` holds the right word at the rising edge that closes the cycle, judged between 40% and 60%
  of the supply (a level in that band is no value).
- Access in cycle 1 and reset in cycle 2 are within 5% or 2 ps of the calculator's figures at 5 ps and 6.89 fF.
  The reset is written in the Liberty and the table gives the same figure there; the access arc is left out of the
  Liberty, so the calculator's own figure stands in.

The write in cycle 3 and its read-back cover second-review case 2, where a write at a short clock must still land.

Three searches run per clock. The high pulse moves with the low phase held at 3 ns, and the low pulse moves with
the high phase held at 2 ns (5 ns and 4 ns at ss, whose access of 3.3 to 3.5 ns outlasts a 3-ns low phase). The minimum period then moves both phases together, the high phase taking the share
that the two pulse widths give it (the larger of the two ports for each), so that a clock at the written period
has both phases near their own minimum. The pulse-width searches seed their first bracket (200 ps each side)
from the path read at 5 ps and 6.89 fF, the bitline's return to half supply after the rising edge for the high
pulse and the rise of `s_en` after the falling edge for the low pulse, on the slower port. The period search
starts 50 ps each side of the sum of the two pulse widths. Each round probes the open ends and two points
between them for each port, and a search stops at a pass and a fail 1 ps apart. A search widens a bracket that holds no
pass or no fail at most three times, and then fails with its name. Each probe run judges both ports, so the two
clocks' searches share their runs.

A clock whose passing period is shorter than its two pulse widths added gets one more probe, at exactly those
widths. Where the port passes it, its `minimum_period` is written as the two widths added, because no clock
shorter than that meets both `min_pulse_width` values. Where the port fails it, each width held only with the
other phase relaxed, so a fourth search holds the high phase at its width and lengthens the low phase from its
width until the port passes, and the shortest passing clock is written as the `minimum_period`.

`edgeaccess period` takes every probe of an earlier record (the build folder's, or else the committed one) whose
run it builds again under the same key, searched with the same method against the same calculator figures, and
simulates only the rest. The record lists the runs it took by name and key, as it lists its own.

## Input capacitance

Every input of one port moves in turn on the path deck, from its rest level and back, with a 50-ps ramp (40 ps
from 10% to 90%, the largest slew of the tables) and 300 ps to itself. The chip select rests high and the other
inputs low. The clock pulses once first with the port deselected, so that every flop holds a known level, and
moves last. The capacitance of a move is the charge that its source delivers from 20 ps before the ramp to 20 ps
before the next move, over the swing. Port 0 takes one run of 47 pins and port 1 one run of 10.

The Liberty takes the largest bit of each bus. `rise_capacitance` and `fall_capacitance` are the two moves, and
`capacitance` is the larger of them.

Port 1 is measured again with 200-ps ramps and longer slots. A pin whose figure moves by more than 5% there has a
charge that does not settle in its window, and the record is refused. At ss that happened with 300-ps slots
(csb1's rise moved +5.2%), so ss gives each move 600 ps, and a run of port 1 with 600-ps slots moved csb1 to 0.9%
of its slow-ramp figure (`capacitance.SLOTS`, 2026-12-21).

The same charge-over-swing method is proved on a three-state pin with its driver off, `Z` of
`sky130_fd_sc_hd__ebufn_1` with `TE_B` high, because the macros have none. `tests/test_three_state.py` compares it
with an AC run of the cell averaged over the swing.

## max_capacitance

Going up from the smallest load, `max_capacitance` is the first load at which any measured `dout` transition
(written or left out) at the largest table slew reaches the pin's `max_transition`, or else the header's
`default_max_transition`, linear between two loads of the grid. The first crossing is taken, and not the largest
passing load, because the rise is not monotone in load. When an edge is over the limit already at the smallest
load, 0 is written, which makes STA flag every load; writing nothing would mean no limit. When no edge reaches the
limit, the largest load of the grid is written, because nothing beyond it was measured.

## Results at tt

| clock | high pulse (ps) | low pulse (ps) | period (ps) | kit's shipped Liberty (ps) |
|---|---:|---:|---:|---|
| `clk0` | 944 | 2746 | 3813 | 895.5 each pulse, 1791 period |
| `clk1` | 944 | 2875 | 3874 | 895.5 each pulse, 1791 period |

Each figure passes and the run 1 ps shorter fails. What fails there differs by search. A high pulse of 943 ps
loses the write of bit 0 on both ports (word A reads back 0 on `dout0[0]` and `dout1[0]`). A low pulse 1 ps short
moves port 0's reset 5% early, because `dout` has not finished its rise when the next edge comes, and leaves
port 1's `s_en` outside the low phase. The period 1 ps short fails port 0 on the write again and port 1 on its
reset. The period searches ran at a high share of 0.2472, so at `clk0`'s 3813 ps the high phase is 943 ps, 1 ps
under the minimum high pulse, and the write still landed. The margins of the write and of `dout`'s rise depend
on both phases, so the written period and pulses hold together only as STA checks them, each on its own.

| input | rise (fF) | fall (fF) | written `capacitance` (fF) | kit's shipped Liberty (fF) |
|---|---:|---:|---:|---:|
| `addr0`, `din0`, `web0`, `wmask0` | 4.677 to 4.679 | 4.590 | 4.677 to 4.679 | 6.89 |
| `addr1` | 4.673 | 4.590 | 4.673 | 6.89 |
| `csb0`, `csb1` | 4.548 | 4.624 to 4.631 | 4.624 to 4.631 | 6.89 |
| `clk0`, `clk1` | 1.826 | 1.843 | 1.843 | 6.89 |

With 200-ps ramps, port 1's figures move by at most +3.9% (the rise of `csb1`) and the clock's by under 0.8%.
On `Z` of `sky130_fd_sc_hd__ebufn_1` with `TE_B` high, the method gives 1.272 and 1.274 fF (rise and fall,
`A` at 0) and 1.600 and 1.498 fF (`A` at 1), within 4.3% of the AC average over the swing (1.312 and 1.566 fF).

At the largest table slew (160 ps) the `dout` rise is 1280 to 1324 ps on port 0 and 1179 to 1219 ps on port 1 at every
load of the grid, against the header's 500 ps, so `max_capacitance` is 0 on both buses and both stand on
`signoff/pending`. The falls (234 to 832 ps) alone would allow 13.2 fF on port 0 and 13.3 fF on port 1.

The tables above come from `period.json` (`edgeaccess period`, 2026-12-20 18:11 to 18:56 on six cores, 54 runs,
10,164 CPU s, 124 to 260 s a run), `capacitance.json` (`edgeaccess capacitance`, the same day, three runs, 368
CPU s) and `errors.md` of the committed tt sample. The ebufn figures come from `tests/test_three_state.py`.

## Period and pulses at ff

At ff the period search of 2026-12-21 ends at 3286 ps for both clocks, and `clk1`'s pulses are 781 and 2511 ps,
so the period search ends 6 ps short of the two added. At the share of 0.2372 the passing period runs a
780-ps high phase and a 2506-ps low phase, and each width search failed its own phase there. Four probes at ff
show why:

| high / low (ps) | as in | port 0 | port 1 |
|---|---|---|---|
| 780 / 3000 | high pulse search | read-back of the write wrong | read-back of the write wrong |
| 2000 / 2506 | low pulse search | passes, reset -3.10% | reset 1387.2 ps, -5.09% |
| 780 / 2506 | period 3286 ps | passes, reset -2.93% | passes, reset 1395.7 ps, -4.51% |
| 781 / 2511 | both `clk1` pulses | passes, reset -2.88% | passes, reset -4.42% |

The resets are against the calculator's 1485.3 ps (port 0) and 1461.5 ps (port 1). After a 780-ps high phase the
write of cycle 3 leaves bit 0's cell part-flipped. With a 3-ns low phase it falls back to 0.01 V before the next
edge, but with 2506 ps the edge comes while it is at 0.72 V and the cell ends at 1. The short high phase also
fires port 1's `s_en` 33 ps earlier, so `dout` has risen further when the next edge comes and its reset is 8 ps
longer, back inside the 5% bound. Each margin moves with the other phase, so the period search passes phases that
the width searches fail. The clock at both of `clk1`'s pulses passes, so `clk1`'s `minimum_period` is written as
3292 ps. The record was made again on 2026-12-22 with `edgeaccess period` at ff, which took the 44 probes of the
earlier record under their keys and simulated the probe at 781 and 2511 ps (142.6 CPU s). Port 0 passes it with
a reset of 1442.6 ps and port 1 with 1396.9 ps (-4.42%). tt needs no such probe, because both of its periods hold
their widths (3813 against 944 + 2746 ps, 3874 against 944 + 2875 ps).

The four probes were built with `period.probe_job` at ff and run two at a time on two cores on 2026-12-22 (05:49
to 06:02, 323 to 400 CPU s a run). They saved a few internal nodes beyond the record's vectors. The two phase
pairs that the record also holds gave its access and reset to 0.1 ps.
