import json
import os
import re
import subprocess
import sys

import pytest

from edgeaccess import benches, budget, build, capacitance, cli, kit, read_path, yardstick

ROOT = budget.Path(__file__).resolve().parents[1]

TABLE = """# Run budget

## CI budget

Yardstick ngspice: 100 CPU s, measured as `speed`, the fresh sample's path read.
Yardstick python: 20 CPU s, measured as `speed python`, the fixed Python workload.

| item | kind | measured as | runs | CPU s each | CPU s |
|---|---|---|---:|---:|---:|
| Python yardstick | python | `step tests` | | | 20 |
| set-up and tests | python | `step tests` | | | 130 |
| fresh sample, path reads | ngspice | `step fresh` | 3 | 100 | 300 |
| fresh sample, overhead | python | `step fresh` | | | 50 |
| `readpath` bench | ngspice | `bench readpath tt_025C_1v80` | 2 | 100 | 200 |
| signoff's own checks | python | `signoff's own checks` | | | 40 |
| total | | | | | 740 |

## Decks
"""

# At both speeds 1: tests 150 with the yardstick's 20, fresh 350, readpath 200, signoff's own 40 (its step 240 less
# the bench's 200)
LOG = {"speed python": 20.0, "step tests": 150.0, "step fresh": 350.0, "speed": 100.0,
       "bench readpath tt_025C_1v80": 200.0, "step signoff": 240.0}
PYTHON_ITEMS = ("speed python", "step tests")


def document(tmp_path, text=TABLE):
    path = tmp_path / "budget.md"
    path.write_text(text)
    return path


def scaled(factor, python=None, **changes):
    """The log at one speed for every kind, or at another for the Python items and the Python yardstick."""
    measured = {name: value * (python if python is not None and name in PYTHON_ITEMS else factor)
                for name, value in LOG.items()}
    if python is not None:
        measured["step fresh"] = 300 * factor + 50 * python
        measured["step signoff"] = 200 * factor + 40 * python
    measured["cores"] = 2.0
    measured.update(changes)
    return measured


@pytest.mark.parametrize("speed", [0.9, 1.0, 2.9])
def test_budget_holds_at_any_speed(tmp_path, speed):
    problems, found = budget.check(document(tmp_path), scaled(speed))
    assert problems == [] and found == pytest.approx({"ngspice": speed, "python": speed})


@pytest.mark.parametrize("speed", [1.0, 2.9])
def test_item_just_past_its_scaled_price_fails(tmp_path, speed):
    inside = scaled(speed, **{"step fresh": 350 * speed * 0.999})
    assert budget.check(document(tmp_path), inside)[0] == []
    outside = scaled(speed, **{"step fresh": 350 * speed * 1.002})
    [problem] = budget.check(document(tmp_path), outside)[0]
    assert problem.startswith("'step fresh' used") and f"scaled by the speeds of its kinds to {350 * speed:.0f}" in problem


@pytest.mark.parametrize("speeds", [(1.0, 2.5), (2.5, 1.0)])
def test_unequal_speeds_in_both_orders(tmp_path, speeds):
    # The items were measured at the first speed; both yardsticks say the second.
    measured, yardstick = speeds
    log = scaled(measured, **{"speed": 100 * yardstick, "speed python": 20 * yardstick})
    problems, found = budget.check(document(tmp_path), log)
    assert found == pytest.approx({"ngspice": yardstick, "python": yardstick})
    assert bool(problems) == (measured > yardstick)


@pytest.mark.parametrize("ngspice, python", [(1.0, 2.5), (2.5, 1.0)])
def test_each_kind_is_scaled_by_its_own_speed(tmp_path, ngspice, python):
    log = scaled(ngspice, python=python)
    problems, found = budget.check(document(tmp_path), log)
    assert problems == [] and found == pytest.approx({"ngspice": ngspice, "python": python})

    # the tests grown by half fail at either pair of speeds, and so does the readpath bench
    grown = dict(log, **{"step tests": log["step tests"] * 1.5})
    [problem] = budget.check(document(tmp_path), grown)[0]
    assert problem.startswith("'step tests' used") and f"to {150 * python:.0f}" in problem
    grown = dict(log, **{"bench readpath tt_025C_1v80": 200 * ngspice * 1.5,
                         "step signoff": log["step signoff"] + 100 * ngspice})
    [problem] = budget.check(document(tmp_path), grown)[0]
    assert problem.startswith("'bench readpath tt_025C_1v80' used") and f"to {200 * ngspice:.0f}" in problem


def test_an_item_of_both_kinds_is_priced_by_each_part(tmp_path):
    # fresh: 300 of ngspice at 2.5 and 50 of python at 1.0 give 800, not 875 or 350
    log = scaled(2.5, python=1.0)
    assert log["step fresh"] == pytest.approx(800)
    assert budget.check(document(tmp_path), dict(log, **{"step fresh": 799.9}))[0] == []
    [problem] = budget.check(document(tmp_path), dict(log, **{"step fresh": 800.2}))[0]
    assert problem == "'step fresh' used 800 CPU s, over its price of 350 scaled by the speeds of its kinds to 800"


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


@pytest.mark.parametrize("item, kind", [("speed", "ngspice"), ("speed python", "python")])
def test_missing_yardstick_measurement_fails(tmp_path, item, kind):
    log = scaled(1.0)
    del log[item]
    problems, speeds = budget.check(document(tmp_path), log)
    assert problems == [f"the log holds no measurement of the {kind} yardstick ('{item}')"] and speeds is None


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
    "| `readpath` bench | ngspice | `bench readpath tt_025C_1v80` | 2 | 100 | 200 |",
    "| `readpath` bench | ngspice | `bench readpath tt_025C_1v80` + `bench sense tt_025C_1v80` | 2 | 100 | 200 |\n"
    "| `sense` bench | python | `bench readpath tt_025C_1v80` + `bench sense tt_025C_1v80` | | | 10 |").replace(
    "| total | | | | | 740 |", "| total | | | | | 750 |")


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
    text = SHARED.replace("| `sense` bench | python | `bench readpath tt_025C_1v80` + `bench sense tt_025C_1v80` |",
                          "| `sense` bench | python | `bench sense tt_025C_1v80` |")
    log = scaled(1.0, **{"bench readpath tt_025C_1v80": 190.0, "bench sense tt_025C_1v80": 5.0, "step signoff": 235.0})
    [problem] = budget.check(document(tmp_path, text), log)[0]
    assert problem == ("'bench sense tt_025C_1v80' is measured in both "
                       "'bench readpath tt_025C_1v80 + bench sense tt_025C_1v80' and 'bench sense tt_025C_1v80'")


def test_total_must_be_the_sum(tmp_path):
    path = document(tmp_path, TABLE.replace("| total | | | | | 740 |", "| total | | | | | 1,000 |"))
    assert "add up to 740 CPU s, the total says 1000" in budget.check(path, scaled(1.0))[0][0]


def test_row_must_be_runs_times_each(tmp_path):
    path = document(tmp_path, TABLE.replace("| 3 | 100 | 300 |", "| 3 | 100 | 310 |"))
    with pytest.raises(budget.BudgetError, match="3 runs of 100 s are 300"):
        budget.check(path, scaled(1.0))


def test_total_just_past_the_limit_fails(tmp_path):
    limit = budget.LIMIT_CPU_SECONDS
    text = TABLE.replace("| 130 |", f"| {limit - 610} |").replace("| total | | | | | 740 |",
                                                                 f"| total | | | | | {limit} |")
    assert budget.check(document(tmp_path, text), scaled(1.0, **{"step tests": 1.0}))[0] == []
    text = TABLE.replace("| 130 |", f"| {limit - 609} |").replace("| total | | | | | 740 |",
                                                                 f"| total | | | | | {limit + 1} |")
    [problem] = budget.check(document(tmp_path, text), scaled(1.0, **{"step tests": 1.0}))[0]
    assert f"is over the {limit} CPU s" in problem


@pytest.mark.parametrize("edit, message", [
    (("## CI budget", "## Budget"), "no '## CI budget' section"),
    (("| total | | | | | 740 |\n", ""), "no total row"),
    (("| 3 | 100 |", "| 3 | |"), "not both"),
    (("| 130 |", "| lots |"), "'lots' is not a number"),
    (("| item | kind |", "| what | kind |"), "must have the columns"),
    (("| item | kind | measured as |", "| item | measured as |"), "must have the columns"),
    (("| `step tests` |", "| |"), "does not say what it is measured as"),
    (("Yardstick ngspice: 100 CPU s", "Yardstick ngspice 100 CPU s"), "is not 'Yardstick KIND"),
    (("Yardstick ngspice: 100 CPU s", "Yardstick ngspice: 0 CPU s"), "the ngspice yardstick must be positive"),
    (("Yardstick ngspice: 100 CPU s, measured as `speed`", "Yardstick ngspice: 100 CPU s, measured as speed"),
     "is not 'Yardstick KIND"),
    (("Yardstick python: 20 CPU s", "Yardstick ngspice: 20 CPU s"), "the ngspice yardstick is given twice"),
    (("| set-up and tests | python |", "| set-up and tests | tcl |"), "of the kind 'tcl', which has no yardstick"),
    (("| set-up and tests | python |", "| set-up and tests | |"), "of the kind '', which has no yardstick"),
    (("| python |", "| ngspice |"), "the python yardstick prices no row"),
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
    assert "ngspice speed 2.000, python speed 2.000; 0 problems" in capsys.readouterr().out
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
    rows, total, yardsticks = budget.read(ROOT / "doc" / "budget.md")
    assert rows and total <= budget.LIMIT_CPU_SECONDS
    # three path reads at 105 s each, and the workload at 7.27 s for 160 rounds
    assert yardsticks["ngspice"].cpu == 315 and yardsticks["ngspice"].item == budget.SPEED
    assert yardsticks["python"].cpu == pytest.approx(7.27 * yardstick.SAMPLES * yardstick.ROUNDS / 160, abs=0.05)
    assert yardsticks["python"].item == budget.PYTHON_SPEED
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
    assert budget.read(ROOT / "doc" / "budget.md")[2]["ngspice"].cpu == 105 * fresh.count("path")
    assert rows["fresh sample at tt, sense points"].runs == fresh.count("sense")
    assert rows["`readpath` bench, path reads at three points"].runs == len(benches.TABLE_CHECKS) * histories
    assert rows["`laws` bench, two sense points and two loads a port"].runs == laws * histories
    assert rows["`stage` bench, early-enable path reads"].runs == len(kit.MACROS["sky130_sram_1kbyte_1rw1r_32x256_8"].early_offsets["tt"]) * histories
    # the stage bench's reference read and the sense bench's point are the readpath bench's grid point
    reference = (model["ports"]["0"]["load_slew"], benches.flow.C_REF)
    assert any(slew * 1e-9 == pytest.approx(reference[0], rel=1e-6, abs=0)
               and load * 1e-12 == pytest.approx(reference[1], rel=1e-6, abs=0)
               for slew, load in benches.TABLE_CHECKS)
    assert benches.SENSE_POINT == pytest.approx(reference, rel=1e-6, abs=0)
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


# the Python yardstick

def test_python_workload_is_the_one_that_was_priced():
    # The price in the budget document holds for this count and this work only; a change to either needs a new price.
    assert (yardstick.SAMPLES, yardstick.ROUNDS) == (12, 15)
    assert yardstick.workload(2) == "f53ab830f21feb655471638bdd7e8f547351c2afa9778d3285daf36b7c897c9a"


class Clock:
    def __init__(self):
        self.now = 0.0

    def __call__(self):
        return self.now


def test_samples_are_spaced_and_limited_by_count(tmp_path, monkeypatch):
    monkeypatch.setattr(yardstick, "ROUNDS", 1)
    log, clock = tmp_path / "cpu.tsv", Clock()
    sampler = yardstick.Sampler(log, clock)
    sampler.sample()
    clock.now = yardstick.SPACING_SECONDS * 0.999
    sampler.between_tests()
    assert sampler.taken == 1
    for _ in range(3 * yardstick.SAMPLES):
        clock.now += yardstick.SPACING_SECONDS
        sampler.between_tests()
    assert sampler.taken == yardstick.SAMPLES
    assert budget.read_log(log)[budget.PYTHON_SPEED] > 0
    assert len(log.read_text().splitlines()) == yardstick.SAMPLES


def test_a_short_test_run_still_takes_every_sample(tmp_path, monkeypatch):
    monkeypatch.setattr(yardstick, "ROUNDS", 1)
    sampler = yardstick.Sampler(tmp_path / "cpu.tsv", Clock())
    sampler.sample()
    sampler.finish()
    assert sampler.taken == yardstick.SAMPLES


def test_ci_gives_the_tests_the_cpu_log_for_the_samples():
    lines = [line.strip() for line in (ROOT / ".ci" / "run").read_text().splitlines()]
    [test] = [line for line in lines if line.endswith("make test")]
    assert test == 'EDGEACCESS_YARDSTICK_LOG="$cpu_log" make test'
    assert lines.index("step tests") == lines.index(test) + 1


# the CPU logs of CIs on record

ALL_CI_LOGS = sorted((ROOT / "tests" / "cases" / "ci_logs").glob("*.tsv"))
# Logs that the budget fails today, each with the one item that it fails on. be4d07a ran with the other cores idle:
# its fresh path reads gave an ngspice speed of 2.075, and the three benches' path reads, run later beside each
# other, cost more than that speed allows.
MISSES = {"be4d07a-cores-0-1-alone": "bench readpath tt_025C_1v80 + bench sense tt_025C_1v80 + bench stage tt_025C_1v80"}
CI_LOGS = [path for path in ALL_CI_LOGS if path.stem not in MISSES]
BUDGET = ROOT / "doc" / "budget.md"
# An item this large must fail when it grows by half
LARGE_CPU_SECONDS = 100


def benched_corners(measured: dict[str, float]) -> set[str]:
    return {name.split()[-1] for name in measured if name.startswith(("bench ", "fault bench "))}


# Logs kept before the fresh sample ran its flop-slice case (ac63366), whose fresh steps hold no slice run
BEFORE_SLICE_RUNS = {"6ce7902-cores-0-1-beside-another-ci", "6ce7902-cores-2-3-beside-another-ci",
                     "be4d07a-cores-0-1-alone"}
SLICE_ROW = "flop-slice runs"


def sampled_corners(measured: dict[str, float]) -> set[str]:
    return {name.split()[-1] for name in measured if name.startswith("step fresh ")}


# A corner's full name, as the rows of a corner committed after the first kept logs give it
CORNER_NAME = re.compile(r"\b[a-z]{2}_[n0-9]\d*C_\dv\d{2}\b")


def budget_for(measured: dict[str, float], folder, slice_runs: bool = True) -> budget.Path:
    """The budget document cut to what the log's CI ran. A row measured only by benches or faults at corners where
    the log ran none is left out, and the total with it, because its corner joined signoff after the log was kept;
    so is a row of a corner that the log's CI had not committed (no fresh step, keys and refit named by the full
    corner name), and the fresh sample's flop-slice rows for a log whose CI ran none."""
    corners, sampled = benched_corners(measured), sampled_corners(measured)
    kept, dropped = [], 0.0
    for line in BUDGET.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")] if line.startswith("|") else []
        if len(cells) == len(budget.COLUMNS) and cells[0] not in ("item", "total") and not cells[0].startswith("-"):
            members = [member.strip().strip("`") for member in cells[2].split(budget.JOIN)]
            named = set(CORNER_NAME.findall(cells[0])) | {member.split()[-1] for member in members
                                                          if member.startswith("step fresh ")}
            if (all(member.startswith(("bench ", "fault bench ")) and member.split()[-1] not in corners
                    for member in members) or (not slice_runs and SLICE_ROW in cells[0])
                    or (named and not named <= sampled)):
                dropped += float(cells[5].replace(",", ""))
                continue
        if cells and cells[0] == "total":
            line = f"| total | | | | | {float(cells[5].replace(',', '')) - dropped:,.1f} |"
        kept.append(line)
    path = folder / "budget.md"
    path.write_text("\n".join(kept) + "\n")
    return path


def test_budget_for_a_log_drops_only_the_rows_of_corners_it_never_benched(tmp_path):
    rows, total, _ = budget.read(BUDGET)
    later = [row for row in rows if all(member.startswith(("bench ", "fault bench ")) and member.split()[-1] != "tt_025C_1v80"
                                        for member in row.measured.split(budget.JOIN))]
    fresh = {f"step fresh {corner}": 1.0 for corner in COMMITTED_CORNERS}
    only_tt = {"bench readpath tt_025C_1v80": 1.0, "fault bench kitsense tt_025C_1v80": 1.0} | fresh
    cut_rows, cut_total, _ = budget.read(budget_for(only_tt, tmp_path))
    assert len(cut_rows) == len(rows) - len(later)
    assert cut_total == pytest.approx(total - sum(row.cpu for row in later))
    every = only_tt | {row.measured.split(budget.JOIN)[0]: 1.0 for row in later}
    assert budget.read(budget_for(every, tmp_path))[0] == rows


COMMITTED_CORNERS = sorted(path.parent.name for path in (ROOT / "results").glob("*/*/model.json"))


def test_budget_for_a_log_drops_the_rows_of_a_corner_committed_after_it(tmp_path):
    rows, total, _ = budget.read(BUDGET)
    later = [row for row in rows if "tt_025C_1v70" in row.item]
    assert len(later) == 4
    every = {row.measured.split(budget.JOIN)[0]: 1.0 for row in rows}
    cut_rows, cut_total, _ = budget.read(budget_for(every, tmp_path))
    assert cut_rows == rows and cut_total == pytest.approx(total)
    del every["step fresh tt_025C_1v70"]
    cut_rows, cut_total, _ = budget.read(budget_for(every, tmp_path))
    assert cut_rows == [row for row in rows if row not in later]
    assert cut_total == pytest.approx(total - sum(row.cpu for row in later))


def test_ci_logs_are_kept():
    stems = {path.stem for path in ALL_CI_LOGS}
    assert len(ALL_CI_LOGS) >= 3 and set(MISSES) | set(LOOSE) | BEFORE_SLICE_RUNS <= stems


def test_budget_for_a_log_before_the_slice_runs_drops_only_their_rows(tmp_path):
    rows, total, _ = budget.read(BUDGET)
    slice_rows = [row for row in rows if SLICE_ROW in row.item]
    assert len(slice_rows) == 3
    every = {row.measured.split(budget.JOIN)[0]: 1.0 for row in rows}
    cut_rows, cut_total, _ = budget.read(budget_for(every, tmp_path, slice_runs=False))
    assert cut_rows == [row for row in rows if row not in slice_rows]
    assert cut_total == pytest.approx(total - sum(row.cpu for row in slice_rows))


@pytest.mark.parametrize("stem", sorted(MISSES))
def test_a_kept_log_that_the_budget_fails_is_a_listed_miss(stem, tmp_path):
    # A listed miss: the log fails on exactly its named item, so a change to that shows here.
    measured = budget.read_log(ROOT / "tests" / "cases" / "ci_logs" / f"{stem}.tsv")
    problems = budget.check(budget_for(measured, tmp_path, stem not in BEFORE_SLICE_RUNS), measured)[0]
    assert [problem.split(" used")[0] for problem in problems] == [f"'{MISSES[stem]}'"]


# Items whose price is too loose to fail when they grow by half in a log; listed, not repriced after the miss.
# dd5617a ran alone on a machine whose ngspice speed was 1.147, where the laws bench's sixteen runs took 169 CPU s,
# and 2621308 on the same machine at 1.035, where they took 156.
LOOSE = {"be4d07a-cores-0-1-alone": ("bench laws tt_025C_1v80", "step keys and refit"),
         "dd5617a-cores-0-1-alone": ("bench laws tt_025C_1v80",),
         "2621308-cores-0-1-alone": ("bench laws tt_025C_1v80",)}


@pytest.mark.parametrize("stem", sorted(LOOSE))
def test_a_kept_log_whose_grown_items_still_pass_is_a_listed_miss(stem, tmp_path):
    measured = budget.read_log(ROOT / "tests" / "cases" / "ci_logs" / f"{stem}.tsv")
    document = budget_for(measured, tmp_path, stem not in BEFORE_SLICE_RUNS)
    for item in LOOSE[stem]:
        problems = budget.check(document, grown(measured, item))[0]
        assert not any(problem.startswith(f"'{item}' used") for problem in problems), item


def grown(measured: dict[str, float], item: str, factor: float = 1.5) -> dict[str, float]:
    """The log with one priced item grown; a bench grows signoff's step with it, so signoff's own checks stay."""
    log = dict(measured)
    for member in item.split(budget.JOIN):
        if member == budget.SIGNOFF_OWN:
            log[budget.SIGNOFF_STEP] += budget.attributed(measured)[member] * (factor - 1)
            continue
        log[member] = measured[member] * factor
        if member.startswith(("bench ", "fault ")):
            log[budget.SIGNOFF_STEP] += measured[member] * (factor - 1)
    return log


def test_growing_a_bench_keeps_signoffs_own_checks():
    log = scaled(1.0)
    bigger = grown(log, "bench readpath tt_025C_1v80")
    assert bigger["bench readpath tt_025C_1v80"] == 300
    assert budget.attributed(bigger)[budget.SIGNOFF_OWN] == budget.attributed(log)[budget.SIGNOFF_OWN]


@pytest.mark.parametrize("path", CI_LOGS, ids=lambda path: path.stem)
def test_kept_ci_log_passes(path, tmp_path):
    measured = budget.read_log(path)
    problems, speeds = budget.check(budget_for(measured, tmp_path, path.stem not in BEFORE_SLICE_RUNS), measured)
    assert problems == [] and speeds


@pytest.mark.parametrize("path", CI_LOGS, ids=lambda path: path.stem)
def test_kept_ci_log_fails_with_the_tests_or_a_large_item_grown_by_half(path, tmp_path):
    measured = budget.read_log(path)
    document = budget_for(measured, tmp_path, path.stem not in BEFORE_SLICE_RUNS)
    items = budget.attributed(measured)
    priced = sorted({row.measured for row in budget.read(document)[0]})
    checked = []
    for item in priced:
        used = sum(items[member] for member in item.split(budget.JOIN))
        if item != "step tests" and used <= LARGE_CPU_SECONDS or item in LOOSE.get(path.stem, ()):
            continue
        problems = budget.check(document, grown(measured, item))[0]
        assert [problem.split(" used")[0] for problem in problems] == [f"'{item}'"], item
        checked.append(item)
    assert "step tests" in checked and len(checked) > 5
