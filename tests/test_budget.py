import json
import os
import subprocess
import sys

import pytest

from edgeaccess import benches, budget, build, capacitance, cli, kit, read_path

ROOT = budget.Path(__file__).resolve().parents[1]

TABLE = """# Run budget

## CI budget

Speed yardstick: 100 CPU s, the fresh sample's first path read.

| item | measured as | runs | CPU s each | CPU s |
|---|---|---:|---:|---:|
| set-up and tests | `step tests` | | | 150 |
| fresh sample, path reads | `step fresh` | 3 | 100 | 300 |
| fresh sample, overhead | `step fresh` | | | 50 |
| `readpath` bench | `bench readpath tt_025C_1v80` | 2 | 100 | 200 |
| signoff's own checks | `signoff's own checks` | | | 40 |
| total | | | | 740 |

## Decks
"""

# At speed 1: tests 150, fresh 350, readpath 200, signoff's own 40 (its step 240 less the bench's 200)
LOG = {"step tests": 150.0, "step fresh": 350.0, "speed": 100.0, "bench readpath tt_025C_1v80": 200.0,
       "step signoff": 240.0}


def document(tmp_path, text=TABLE):
    path = tmp_path / "budget.md"
    path.write_text(text)
    return path


def scaled(factor, **changes):
    measured = {name: value * factor for name, value in LOG.items()}
    measured["cores"] = 2.0
    measured.update(changes)
    return measured


@pytest.mark.parametrize("speed", [0.9, 1.0, 2.9])
def test_budget_holds_at_any_speed(tmp_path, speed):
    problems, found = budget.check(document(tmp_path), scaled(speed))
    assert problems == [] and found == pytest.approx(speed)


@pytest.mark.parametrize("speed", [1.0, 2.9])
def test_item_just_past_its_scaled_price_fails(tmp_path, speed):
    inside = scaled(speed, **{"step fresh": 350 * speed * 0.999})
    assert budget.check(document(tmp_path), inside)[0] == []
    outside = scaled(speed, **{"step fresh": 350 * speed * 1.002})
    [problem] = budget.check(document(tmp_path), outside)[0]
    assert problem.startswith("'step fresh' used") and f"scaled by the speed {speed:.3f}" in problem


@pytest.mark.parametrize("speeds", [(1.0, 2.5), (2.5, 1.0)])
def test_unequal_speeds_in_both_orders(tmp_path, speeds):
    # The items were measured at the first speed; the yardstick says the second.
    measured, yardstick = speeds
    log = scaled(measured, speed=100 * yardstick)
    problems, found = budget.check(document(tmp_path), log)
    assert found == pytest.approx(yardstick)
    assert bool(problems) == (measured > yardstick)


def test_signoffs_own_checks_are_its_step_less_the_benches(tmp_path):
    log = scaled(1.0, **{"step signoff": 241.0, "fault bench readpath tt_025C_1v80": 0.5})
    assert budget.attributed(log)["signoff's own checks"] == pytest.approx(40.5)
    problems = budget.check(document(tmp_path), log)[0]
    assert [problem.split(" used")[0] for problem in problems] == ["'signoff's own checks'",
                                                                   "'fault bench readpath tt_025C_1v80'"]


@pytest.mark.parametrize("missing", ["step tests", "bench readpath tt_025C_1v80", "step signoff"])
def test_missing_measurement_fails(tmp_path, missing):
    log = scaled(1.0)
    del log[missing]
    problems = budget.check(document(tmp_path), log)[0]
    assert any("no measurement" in problem for problem in problems)


def test_missing_speed_fails(tmp_path):
    log = scaled(1.0)
    del log["speed"]
    assert "no speed measurement" in budget.check(document(tmp_path), log)[0][0]


@pytest.mark.parametrize("cores", [1.0, 3.0])
def test_a_run_on_other_than_two_cores_fails(tmp_path, cores):
    [problem] = budget.check(document(tmp_path), scaled(1.0, cores=cores))[0]
    assert problem == f"the run had {cores:g} cores; the prices are for 2"


def test_a_log_that_does_not_say_the_cores_fails(tmp_path):
    log = scaled(1.0)
    del log["cores"]
    [problem] = budget.check(document(tmp_path), log)[0]
    assert problem.startswith("the log does not say how many cores")


def test_unpriced_item_fails(tmp_path):
    [problem] = budget.check(document(tmp_path), scaled(1.0, **{"bench laws tt_025C_1v80": 3.0}))[0]
    assert "'bench laws tt_025C_1v80' used 3 CPU s and has no price" in problem


SHARED = TABLE.replace(
    "| `readpath` bench | `bench readpath tt_025C_1v80` | 2 | 100 | 200 |",
    "| `readpath` bench | `bench readpath tt_025C_1v80` + `bench sense tt_025C_1v80` | 2 | 100 | 200 |\n"
    "| `sense` bench | `bench readpath tt_025C_1v80` + `bench sense tt_025C_1v80` | | | 10 |").replace(
    "| total | | | | 740 |", "| total | | | | 750 |")


@pytest.mark.parametrize("readpath, sense", [(200.0, 10.0), (10.0, 200.0)])
def test_benches_that_share_runs_are_held_together_whichever_ran_them(tmp_path, readpath, sense):
    log = scaled(1.0, **{"bench readpath tt_025C_1v80": readpath, "bench sense tt_025C_1v80": sense,
                         "step signoff": 40.0 + readpath + sense})
    assert budget.check(document(tmp_path, SHARED), log)[0] == []
    # 1% more on either bench takes the pair past its price of 210
    log["bench readpath tt_025C_1v80"] += 2.1
    [problem] = budget.check(document(tmp_path, SHARED), log)[0]
    assert problem.startswith("'bench readpath tt_025C_1v80 + bench sense tt_025C_1v80' used 212 CPU s")


def test_a_shared_row_with_a_member_unmeasured_fails(tmp_path):
    log = scaled(1.0)
    [problem] = budget.check(document(tmp_path, SHARED), log)[0]
    assert "no measurement of 'bench sense tt_025C_1v80'" in problem


def test_a_log_item_in_two_sums_fails(tmp_path):
    text = SHARED.replace("| `sense` bench | `bench readpath tt_025C_1v80` + `bench sense tt_025C_1v80` |",
                          "| `sense` bench | `bench sense tt_025C_1v80` |")
    log = scaled(1.0, **{"bench readpath tt_025C_1v80": 190.0, "bench sense tt_025C_1v80": 5.0, "step signoff": 235.0})
    [problem] = budget.check(document(tmp_path, text), log)[0]
    assert problem == ("'bench sense tt_025C_1v80' is measured in both "
                       "'bench readpath tt_025C_1v80 + bench sense tt_025C_1v80' and 'bench sense tt_025C_1v80'")


def test_total_must_be_the_sum(tmp_path):
    path = document(tmp_path, TABLE.replace("| total | | | | 740 |", "| total | | | | 1,000 |"))
    assert "add up to 740 CPU s, the total says 1000" in budget.check(path, scaled(1.0))[0][0]


def test_row_must_be_runs_times_each(tmp_path):
    path = document(tmp_path, TABLE.replace("| 3 | 100 | 300 |", "| 3 | 100 | 310 |"))
    with pytest.raises(budget.BudgetError, match="3 runs of 100 s are 300"):
        budget.check(path, scaled(1.0))


def test_total_just_past_the_limit_fails(tmp_path):
    limit = budget.LIMIT_CPU_SECONDS
    text = TABLE.replace("| 150 |", f"| {limit - 590} |").replace("| total | | | | 740 |", f"| total | | | | {limit} |")
    assert budget.check(document(tmp_path, text), scaled(1.0, **{"step tests": 1.0}))[0] == []
    text = TABLE.replace("| 150 |", f"| {limit - 589} |").replace("| total | | | | 740 |",
                                                                 f"| total | | | | {limit + 1} |")
    [problem] = budget.check(document(tmp_path, text), scaled(1.0, **{"step tests": 1.0}))[0]
    assert f"is over the {limit} CPU s" in problem


@pytest.mark.parametrize("edit, message", [
    (("## CI budget", "## Budget"), "no '## CI budget' section"),
    (("| total | | | | 740 |\n", ""), "no total row"),
    (("| 3 | 100 |", "| 3 | |"), "not both"),
    (("| 150 |", "| lots |"), "'lots' is not a number"),
    (("| item | measured as |", "| what | measured as |"), "must have the columns"),
    (("| `step tests` |", "| |"), "does not say what it is measured as"),
    (("Speed yardstick: 100 CPU s", "Speed: 100 CPU s"), "one line 'Speed yardstick"),
    (("Speed yardstick: 100 CPU s", "Speed yardstick: 0 CPU s"), "must be positive"),
    (("| `step tests` |", "| `step tests` + |"), "names an empty or repeated item"),
    (("| `step tests` |", "| `step tests` + `step tests` |"), "names an empty or repeated item"),
])
def test_garbled_budget_fails(tmp_path, edit, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.check(document(tmp_path, TABLE.replace(*edit)), scaled(1.0))


def test_missing_budget_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="No such file"):
        budget.check(tmp_path / "missing.md", scaled(1.0))


def test_log_sums_equal_items(tmp_path):
    path = tmp_path / "cpu.tsv"
    path.write_text("step tests\t100.5\nbench laws tt\t20\nbench laws tt\t2.5\n")
    assert budget.read_log(path) == {"step tests": 100.5, "bench laws tt": 22.5}


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("step tests 100\n", "is not 'item<TAB>CPU seconds'"),
    ("step tests\tlots\n", "'lots' is not a number"),
    ("step tests\t-3\n", "no measurement"),
    ("\t5\n", "is not 'item<TAB>CPU seconds'"),
])
def test_garbled_log_fails(tmp_path, text, message):
    path = tmp_path / "cpu.tsv"
    path.write_text(text)
    with pytest.raises(budget.BudgetError, match=message):
        budget.read_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="No such file"):
        budget.read_log(tmp_path / "cpu.tsv")


def test_command_fails_on_a_grown_item(tmp_path, capsys):
    log = tmp_path / "cpu.tsv"
    log.write_text("".join(f"{name}\t{value}\n" for name, value in scaled(2.0).items()))
    assert cli.main(["budget", str(document(tmp_path)), "--log", str(log)]) == 0
    assert "speed of 2.000; 0 problems" in capsys.readouterr().out
    log.write_text(log.read_text() + "step tests\t1\n")
    assert cli.main(["budget", str(document(tmp_path)), "--log", str(log)]) == 1


def test_a_bench_logs_its_cpu_under_its_name_and_a_copy_under_fault(tmp_path, monkeypatch):
    log = tmp_path / "cpu.tsv"
    monkeypatch.setenv(budget.LOG, str(log))
    monkeypatch.setenv(budget.CI_ROOT, str(ROOT))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_025C_1v80")
    for folder in (ROOT, tmp_path):
        monkeypatch.chdir(folder)
        # the bench fails at once, with no signoff around it, and still logs what it used
        assert cli.main(["bench", "shipped"]) == 1
        assert cli.main(["figures", str(ROOT / "doc" / "budget.md"), str(ROOT / "doc" / "budget.md")]) == 0
    names = [line.split("\t")[0] for line in log.read_text().splitlines()]
    assert names == ["bench shipped tt_025C_1v80", "fault bench shipped tt_025C_1v80", "fault figures"]


def test_a_child_process_counts_in_the_logged_cpu():
    before = budget.used_cpu()
    subprocess.run([sys.executable, "-c", "sum(range(30_000_000))"], check=True)
    assert budget.used_cpu() - before > 0.2


def test_committed_budget_reads_and_fits_the_limit():
    rows, total, yardstick = budget.read(ROOT / "doc" / "budget.md")
    assert rows and total <= budget.LIMIT_CPU_SECONDS and yardstick == 105
    assert abs(sum(row.cpu for row in rows) - total) <= 0.5


def test_committed_budget_counts_the_runs_the_code_makes():
    rows = {row.item: row for row in budget.read(ROOT / "doc" / "budget.md")[0]}
    model = json.loads((ROOT / "results" / "sky130_sram_1kbyte_1rw1r_32x256_8" / "tt_025C_1v80" /
                        "model.json").read_text())
    histories = len(read_path.HISTORIES)
    fresh = [run["type"] for run in model["runs"] if build.in_fresh_sample(run["run"].rsplit(" #", 1)[0])]
    laws = sum(len(benches.law_checks(entry)[0]) + len(benches.law_checks(entry)[1])
               for entry in model["ports"].values())
    assert rows["fresh sample at tt, path reads"].runs == fresh.count("path")
    assert rows["fresh sample at tt, sense points"].runs == fresh.count("sense")
    assert rows["`readpath` bench, path reads at three points"].runs == len(benches.TABLE_CHECKS) * histories
    assert rows["`laws` bench, two sense points and two loads a port"].runs == laws * histories
    assert rows["`stage` bench, early-enable path reads"].runs == len(kit.MACROS["sky130_sram_1kbyte_1rw1r_32x256_8"].early_offsets["tt"]) * histories
    # the stage bench's reference read and the sense bench's point are the readpath bench's grid point
    reference = (model["ports"]["0"]["load_slew"], benches.flow.C_REF)
    assert any(slew * 1e-9 == pytest.approx(reference[0]) and load * 1e-12 == pytest.approx(reference[1])
               for slew, load in benches.TABLE_CHECKS)
    assert benches.SENSE_POINT == pytest.approx(reference)
    assert rows["`stage` bench, path reads at 24 fF"].runs == histories
    assert rows["`kitsense` bench, sense amplifier pairs"].runs == len(model["ports"])
    assert rows["fault 1, `kitsense` bench, sense amplifier pairs"].runs == len(model["ports"])
    assert rows["`capacitance` bench, port 1's run"].runs == len([capacitance.FRESH_PORT])
    # the passing run of clk0's period and the run 1 ps shorter
    assert rows["`period` bench, probe runs"].runs == 2


# The slow kind of machine takes up to 2.9 times the fast kind's CPU time a run
SLOW_KIND = 2.9


def test_bench_minutes_leave_room_at_the_slow_kinds_prices():
    import tomllib

    config = tomllib.loads((ROOT / "signoff" / "edgeaccess.toml").read_text())
    rows = budget.read(ROOT / "doc" / "budget.md")[0]
    rows_by_item = {row.item: row for row in rows}
    for bench in config["bench"]:
        # the bench's own rows, and the readpath bench's grid point for the benches that may run it first
        price = sum(row.cpu for row in rows if row.item.startswith(f"`{bench['name']}` bench"))
        assert price > 0, bench["name"]
        if bench["name"] in ("sense", "stage"):
            price += rows_by_item["`readpath` bench, path reads at three points"].each * len(read_path.HISTORIES)
        # on two cores the runs take price * SLOW_KIND / 2 seconds, which must be under half of the minutes
        assert price * SLOW_KIND / 2 < bench["minutes"] * 60 / 2, bench["name"]
