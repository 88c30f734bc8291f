# The wrapper design

A Liberty is only useful when a timing tool takes from it what the calculator says. The wrapper
(`wrapper/sram_wrapper.v`) places the macro between registers of `sky130_fd_sc_hd`: every input of both ports
is registered in front of it and every `dout` bit behind it, all on one clock. `wrapper/sram_wrapper.sdc` gives
that clock a 10-ns period and a 20-ps transition, between two points of the table's slew axis, and puts 4 fF of
wire on every `dout` net, so that each bit's load (the wire and the capture flop's D pin) lies inside the load
axis.

Yosys maps the wrapper onto the kit's tt standard cells with the macro as a black box from the written Liberty
(`synth/map.tcl`). OpenSTA then reads the mapped netlist, the standard cells and the Liberty (`sta/wrapper.tcl`)
and reports the path through every output of the macro on either edge. `sdf.py` writes the macro instance's SDF
at the clock slews and loads of that run: an `IOPATH` for every written arc and bit from the calculator, a
`SETUPHOLD` for every written constraint at the clock's slew and the data's own, and `WIDTH` and `PERIOD` from
the clock checks, all in the header's time unit. OpenSTA reads the SDF in a second run, and an arc or check of
the macro that it leaves unannotated fails.

Every build and refit runs both, so every Liberty written is mapped and timed, and its SDF read, with no
warning. The `wrapper` bench compares each reported delay through the macro, in both runs, with the calculator
at that path's own clock slew and load (spec row `wrapper_worst_ps`, at most 1 ps).

## At tt

Only the reset arcs are written at tt, so OpenSTA times 64 paths a run, one through each `dout` bit after the
clock's rise, at 20 ps and 5.681 fF. The reset there is 1963.4 ps on port 0 and 1939.5 ps on port 1. In a run of
`sta.write_wrapper` on the committed tt sample (2026-12-20), both OpenSTA runs agreed with the calculator within
0.005 ps, the rounding of the table's and the SDF's six significant digits.

Because `dout` carries only the reset arc at tt, OpenSTA times read data by the reset alone, from the clock's
rise. At the wrapper's 10-ns clock that is harmless, but the check is not the right one. `tests/cases/wrapper_4ns.sdc`
gives the same wrapper a 4-ns clock, and `tests/cases/wrapper_4ns.tcl` reports the path from `dout0[0]` and
`dout1[0]` into their capture registers. OpenSTA finds the path from `dout0[0]` met by 1.83 ns, while the
calculator's access of port 1, which starts at the clock's fall at 2 ns, arrives 0.29 ns after the capture edge
(`tests/test_wrapper.py::test_read_data_is_timed_by_the_reset_alone`, 2026-12-21). The same run lists all 64
`dout` bits as `max_capacitance` violations, because the written limit is 0: the measured rise at the largest
table slew is over the header's 0.5 ns at every load. Every written Liberty says both in a comment at its top.

The wrapper's `dfxtp_1` registers drive the macro's inputs with 46.9-ps falls and 77.9-ps rises. The constraint
tables reach 160 ps on both axes, so the `SETUPHOLD` values and OpenSTA's own setup and hold checks interpolate
there, and every input carries `max_transition` 0.16 ns, so that a slower input is flagged instead of
extrapolated. No gate compares the constraints through OpenSTA.

Two SDF files in `tests/cases` are wrong on purpose (`tests/cases/make_wrapper_sdf.py` writes them): one with
every delay halved, which misses the calculator by 982 ps on every path, and one with the rise and fall of every
`IOPATH` swapped, which leaves all 64 arcs of the macro unannotated.
