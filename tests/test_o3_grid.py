"""Review finding O3: one load law over latch differential and load, on the committed (dV, C) grid."""

import csv
from pathlib import Path

import numpy as np

from edgeaccess import flow, load

GRID = Path(__file__).parent / "cases" / "o3_grid.csv"
FITTED = (1.7225e-15, 6.89e-15, 27.56e-15)


def rows():
    lines = [line for line in GRID.read_text().splitlines() if not line.startswith("#")]
    return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(lines)]


def law_and_points():
    points = rows()
    base = {row["tdelay_s"]: row["en_to_dout_s"] for row in points if row["cload_f"] == flow.C_REF}
    fitted = [row for row in points if row["cload_f"] in FITTED]
    h = [row["cload_f"] / flow.C_REF for row in fitted]
    g, p = np.polyfit(h, [row["en_to_dout_s"] - base[row["tdelay_s"]] for row in fitted], 1)
    return load.LoadLaw(g, p, flow.C_REF, min(h), max(h), 0.0), base, points


def test_grid_is_whole_and_unmoved():
    points = rows()
    assert len(points) == 20
    assert len({row["tdelay_s"] for row in points}) == 4
    assert not any(row["moved"] for row in points)


def test_held_out_pairs_within_bound():
    law, base, points = law_and_points()
    held = [row for row in points if row["cload_f"] not in FITTED]
    assert len(held) == 8
    for row in held:
        predicted = base[row["tdelay_s"]] + float(law.at_load(row["cload_f"]))
        assert flow.within(predicted, row["en_to_dout_s"]), row


PENDING = Path(__file__).parent.parent / "signoff" / "pending"


def test_cross_term_at_the_four_corners():
    """One (g, p) for every dV: the corners of the grid show how far the slope moves with dV. A corner that
    misses must stand on the pending list by name with its measured error, and one that passes must not."""
    law, base, points = law_and_points()
    dvs = sorted(base)
    misses = []
    for delay in (dvs[0], dvs[-1]):
        for cload in (FITTED[0], FITTED[-1]):
            row = next(row for row in points if row["tdelay_s"] == delay and row["cload_f"] == cload)
            predicted = base[delay] + float(law.at_load(cload))
            if not flow.within(predicted, row["en_to_dout_s"]):
                error = (predicted - row["en_to_dout_s"]) / row["en_to_dout_s"] * 100
                misses.append(f"({row['dv_v']:.3f} V, {cload * 1e15:.2f} fF) by {error:+.1f}%")
    listed = [line for line in PENDING.read_text().splitlines() if line.startswith("plan:load-law:o3-cross-term ")]
    if misses:
        assert len(listed) == 1, "the cross-term miss is not on the pending list"
        for miss in misses:
            assert miss in listed[0], miss
    else:
        assert not listed, "the pending list holds a cross-term miss that no longer misses"
