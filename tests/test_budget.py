import json

import pytest

from edgeaccess import benches, budget, build, read_path

ROOT = budget.Path(__file__).resolve().parents[1]

TABLE = """# Run budget

## CI budget

| item | runs | CPU s each | CPU s |
|---|---:|---:|---:|
| tests and set-up | | | 150 |
| fresh sample, path reads | 3 | 250 | 750 |
| total | | | 900 |

## Decks
"""


def document(tmp_path, text=TABLE):
    path = tmp_path / "budget.md"
    path.write_text(text)
    return path


def test_budget_holds(tmp_path):
    assert budget.check(document(tmp_path), 899) == []
    assert budget.check(document(tmp_path), 900) == []


def test_run_over_the_budget_fails(tmp_path):
    [problem] = budget.check(document(tmp_path), 901)
    assert "901 CPU s, over the budget's 900" in problem


@pytest.mark.parametrize("measured", [0, -5])
def test_no_measurement_fails(tmp_path, measured):
    assert "no measurement" in budget.check(document(tmp_path), measured)[0]


def test_total_must_be_the_sum(tmp_path):
    path = document(tmp_path, TABLE.replace("| total | | | 900 |", "| total | | | 1,000 |"))
    assert "add up to 900 CPU s, the total says 1000" in budget.check(path, 100)[0]


def test_row_must_be_runs_times_each(tmp_path):
    path = document(tmp_path, TABLE.replace("| 3 | 250 | 750 |", "| 3 | 250 | 760 |"))
    with pytest.raises(budget.BudgetError, match="3 runs of 250 s are 750"):
        budget.check(path, 100)


def test_total_over_two_core_hours_fails(tmp_path):
    text = TABLE.replace("| 150 |", "| 6,600 |").replace("| total | | | 900 |", "| total | | | 7,350 |")
    [problem] = budget.check(document(tmp_path, text), 100)
    assert "does not fit 60 minutes on 2 cores" in problem
    text = TABLE.replace("| 150 |", "| 6,450 |").replace("| total | | | 900 |", "| total | | | 7,200 |")
    assert budget.check(document(tmp_path, text), 100) == []


@pytest.mark.parametrize("edit, message", [
    (("## CI budget", "## Budget"), "no '## CI budget' section"),
    (("| total | | | 900 |\n", ""), "no total row"),
    (("| 3 | 250 |", "| 3 | |"), "not both"),
    (("| 150 |", "| lots |"), "'lots' is not a number"),
    (("| item | runs |", "| what | runs |"), "must have the columns"),
])
def test_garbled_budget_fails(tmp_path, edit, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.check(document(tmp_path, TABLE.replace(*edit)), 100)


def test_missing_budget_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="No such file"):
        budget.check(tmp_path / "missing.md", 100)


def test_committed_budget_reads_and_adds_up():
    rows, total = budget.read(ROOT / "doc" / "budget.md")
    assert rows and total <= budget.LIMIT_CPU_SECONDS
    assert budget.check(ROOT / "doc" / "budget.md", 1) == []


def test_committed_budget_counts_the_runs_the_code_makes():
    rows = {row.item: row for row in budget.read(ROOT / "doc" / "budget.md")[0]}
    model = json.loads((ROOT / "results" / "sky130_sram_1kbyte_1rw1r_32x256_8" / "tt_025C_1v80" /
                        "model.json").read_text())
    histories = len(read_path.HISTORIES)
    fresh = [run["type"] for run in model["runs"] if build.in_fresh_sample(run["run"].rsplit(" #", 1)[0])]
    laws = sum(len(entry["sense_held"]) + 1 + len({check["cload"] for check in entry["load_checks"]})
               for entry in model["ports"].values())
    stage_paths = (len(benches.EARLY_OFFSETS) + 2) * histories
    assert rows["fresh sample at tt, path reads"].runs == fresh.count("path")
    assert rows["fresh sample at tt, sense points"].runs == fresh.count("sense")
    assert rows["`readpath` bench at tt, path reads"].runs == len(benches.TABLE_CHECKS) * histories
    assert rows["`laws` bench at tt, sense points"].runs == laws * histories
    assert rows["`stage` bench at tt, path reads"].runs == stage_paths
    assert rows["`stage` bench at tt, sense amplifier pairs"].runs == len(model["ports"])
    assert rows["fault sense_tail_length, `stage` bench path reads"].runs == stage_paths
    assert rows["fault sense_tail_length, `stage` bench sense amplifier pairs"].runs == len(model["ports"])
    assert rows["`sense` bench at tt, path reads"].runs == histories
    assert rows["fault dout_rise_fall_swap, `readpath` bench path reads"].runs == len(benches.TABLE_CHECKS) * histories
    assert rows["fault dout_positive_unate, `sense` bench path reads"].runs == histories
    assert rows["`capacitance` bench at tt, port runs"].runs == len([benches.FRESH_CAPACITANCE_PORT])
    assert rows["fault cap_unit_ff, `capacitance` bench port runs"].runs == len([benches.FRESH_CAPACITANCE_PORT])
    # the passing run of clk0's period and the run 1 ps shorter
    assert rows["`period` bench at tt, probe runs"].runs == 2
