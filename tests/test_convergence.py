import pytest

from edgeaccess import flow, runs, sense_stage
from edgeaccess.header import Corner


@pytest.mark.ngspice
def test_stage_step_converges(tmp_path):
    """The stage deck's maximum step: crossings move less than 0.1 ps between h and h/2."""
    setup = flow.Setup("sky130_sram_1kbyte_1rw1r_32x256_8", Corner.parse("tt_025C_1v80"), cores=2, root=tmp_path)
    deck = sense_stage.sense_stage(setup, 0, 0.45e-9, "opposite")
    words = sense_stage.DEFAULT_TIMING.tran.split()
    step, stop, start, largest = words[1], words[2], words[3], words[4]
    halved = f"tran {float(step[:-1]) / 2:g}p {stop} {start} {float(largest[:-1]) / 2:g}p"
    jobs = [runs.Job(deck.text, [runs.Point((command,), sense_stage.STAGE_VECTORS)]) for command in (sense_stage.DEFAULT_TIMING.tran, halved)]
    coarse, fine = [result[0] for result in setup.run(jobs)]
    first = sense_stage.read_sense(coarse, deck.windows, 1.8, 0.45e-9, flow.C_REF, "opposite")
    second = sense_stage.read_sense(fine, deck.windows, 1.8, 0.45e-9, flow.C_REF, "opposite")
    assert first.resolved and second.resolved
    for figure in ("en", "sense", "wl_to_dout", "reset"):
        assert abs(getattr(first, figure) - getattr(second, figure)) < 0.1e-12, figure
