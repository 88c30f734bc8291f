import json
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from edgeaccess import flow, measure, model, period
from edgeaccess.header import Corner
from edgeaccess.liberty import ClockCheck
from edgeaccess.period import Phases, ProbeDeck, RecordError, Search, SearchError, Verdict, judge

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
CORNER = "tt_025C_1v80"
VDD = 1.8
NS = 1e-9


# search

def converge(searches, truth):
    """Rounds against a made-up pass rule until the searches stop; returns the rounds and probes taken."""
    rounds = probes = 0
    while True:
        wanted = sorted({value for search in searches for value in search.probes()})
        if not wanted:
            return rounds, probes
        rounds += 1
        probes += len(wanted)
        for search in searches:
            for value in wanted:
                search.results[value] = truth(search.port, value)


@pytest.mark.parametrize("minimum", [850, 700, 1100, 1500, 300])
def test_search_ends_with_a_pass_and_a_fail_one_picosecond_apart(minimum):
    searches = [Search(0, "high", 723, 1123), Search(1, "high", 723, 1123)]
    rounds, _ = converge(searches, lambda port, value: value >= minimum + 7 * port)
    for search in searches:
        assert (search.failing(), search.passing()) == (minimum + 7 * search.port - 1, minimum + 7 * search.port)
    assert rounds <= 9


def test_search_takes_the_fail_above_a_pass():
    search = Search(0, "low", 2600, 3000)
    search.results = {2600: False, 2700: True, 2750: False, 2800: True, 3000: True}
    assert (search.failing(), search.passing()) == (2750, 2800)
    search.results = {2600: False, 2750: False, 2700: True, 2800: True, 3000: True}
    assert (search.failing(), search.passing()) == (2750, 2800)


def test_search_just_past_the_stop():
    search = Search(0, "low", 2600, 3000)
    search.results = {2700: False, 2702: True}
    assert not search.done() and search.probes() == [2701]
    search.results[2701] = True
    assert search.done() and search.probes() == []


def test_search_that_never_fails_is_named():
    search = Search(1, "high", 723, 1123)
    with pytest.raises(SearchError, match="port 1 high: passes at 50 ps"):
        converge([search], lambda port, value: True)


def test_search_that_never_passes_is_named():
    search = Search(0, "period", 3600, 3700)
    with pytest.raises(SearchError, match="port 0 period: the search never brackets, it fails"):
        converge([search], lambda port, value: False)


def test_phases_of_each_kind():
    assert period.phases_of("high", 912) == Phases(912e-12, period.RELAXED_LOW)
    assert period.phases_of("low", 2804) == Phases(period.RELAXED_HIGH, 2804e-12)


def test_ss_holds_the_other_phase_past_its_access():
    # ss access is 3.3 to 3.5 ns, past tt's relaxed low phase of 3 ns
    assert period.phases_of("high", 1259, process="ss") == Phases(1259 * 1e-12, 5e-9)
    assert period.phases_of("low", 3400, process="ss") == Phases(4e-9, 3400 * 1e-12)
    assert period.method("ss")["relaxed_low"] == 5e-9 and period.method("ff") == period.method("tt")
    # 3731 ps at a quarter high: 933 ps high, 2798 ps low
    found = period.phases_of("period", 3731, 0.25)
    assert found.high == pytest.approx(933e-12, rel=1e-6, abs=0)
    assert found.low == pytest.approx(2798e-12, rel=1e-6, abs=0)
    with pytest.raises(SearchError, match="share"):
        period.phases_of("period", 3731, 1.0)
    with pytest.raises(SearchError, match="no search of kind"):
        period.phases_of("width", 3731)


# stored words and the deck's expectations

def test_stored_words_put_opposite_data_on_the_measured_bit():
    setup = SimpleNamespace(views=SimpleNamespace(words=256, word_bits=32, mux=2))
    words = period.stored_words(setup)
    # words 2 and 10 sit in rows 1 and 5 of column select 0; the rest of each row is the checkerboard's 1
    assert words["A"] == [0] + [1] * 31
    assert words["B"] == [1] * 32


@pytest.fixture(scope="module")
def setup():
    return flow.Setup(MACRO, Corner.parse(CORNER))


def test_probe_deck_writes_the_inverse_of_a_and_reads_it_back(setup):
    deck = period.probe_deck(setup, Phases(0.9 * NS, 2.8 * NS))
    assert deck.expected[0][3] is None
    assert deck.expected[0][4] == [1] + [0] * 31 and deck.expected[1][4] == [1] + [0] * 31
    assert deck.expected[1][3] == [1] * 32 and deck.expected[0][2] == [0] + [1] * 31
    # web0 falls before the fourth rising edge and rises before the fifth
    rises = deck.phases.rises()
    web = re.search(r"^vweb0 web0 0 pwl\((.*)\)$", deck.text, re.MULTILINE).group(1).split()
    times = [float(value) for value in web[0::2]]
    assert rises[2] < times[1] < rises[3] < times[3] < rises[4]
    assert re.search(r"^vclk1 clk1 0 pwl\(", deck.text, re.MULTILINE)
    assert "vcsb0 csb0 0 pwl(0 0)" in deck.text


# judge

ACCESS = 2.07 * NS
RESET = 1.98 * NS
RAMP = 0.1 * NS


def step_wave(time, steps):
    """0 to 1.8 V levels through (time, level) steps, each a 100-ps ramp ending at its time."""
    levels = np.zeros_like(time)
    for moment, level in steps:
        share = np.clip((time - (moment - RAMP)) / RAMP, 0, 1)
        levels = levels + (level - levels) * share * (time >= moment - RAMP)
    return levels


def synthetic(phases, words, access=ACCESS, reset=RESET, sense_missing=(), flipped=None):
    """A run as the judge sees it: one port, `words` per cycle (None for a write)."""
    rises = phases.rises()
    time = np.arange(0, rises[-1] + 0.2 * NS, 1e-12)
    clock = []
    for rise in rises:
        clock += [(rise + RAMP / 2, VDD), (rise + phases.high + RAMP / 2, 0)]
    wave = {"time": time, "v(clk0)": step_wave(time, clock)}
    sense = []
    for cycle, word in enumerate(words):
        if word is not None and cycle not in sense_missing:
            fall = rises[cycle] + phases.high
            sense += [(fall + 1.0 * NS, VDD), (rises[cycle + 1] + 0.5 * NS, 0)]
    wave["v(xmacro.s_en0)"] = step_wave(time, sense)
    for bit in range(len(words[1])):
        steps = []
        for cycle, word in enumerate(words):
            value = None if word is None else word[bit]
            if (cycle, bit) == flipped:
                value = 1 - value
            if value:
                fall = rises[cycle] + phases.high
                steps += [(fall + access + RAMP / 2, VDD), (rises[cycle + 1] + reset + RAMP / 2, 0)]
        wave[f"v(dout0_{bit})"] = step_wave(time, steps)
    return wave


WORDS = [[0, 1, 1], [1, 1, 1], [0, 1, 1], None, [1, 0, 0]]
RELAXED = Phases(2.0 * NS, 3.0 * NS)


def deck_of(phases):
    return ProbeDeck("", phases, {0: WORDS}, 3)


def test_judge_passes_a_clean_run():
    verdict = judge(synthetic(RELAXED, WORDS), deck_of(RELAXED), 0, VDD, ACCESS, RESET)
    assert verdict.passes, verdict.misses
    assert verdict.access == pytest.approx(ACCESS, abs=2e-12)
    assert verdict.reset == pytest.approx(RESET, abs=2e-12)


@pytest.mark.parametrize("factor, passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_judge_access_just_inside_and_past_five_percent(factor, passes):
    verdict = judge(synthetic(RELAXED, WORDS, access=ACCESS * factor), deck_of(RELAXED), 0, VDD, ACCESS, RESET)
    assert verdict.passes == passes, verdict.misses
    if not passes:
        assert verdict.misses == (f"cycle 1: access {ACCESS * factor * 1e12:.1f} ps against "
                                  f"{ACCESS * 1e12:.1f} ps",)


def test_judge_reset_past_five_percent():
    verdict = judge(synthetic(RELAXED, WORDS, reset=RESET * 1.06), deck_of(RELAXED), 0, VDD, ACCESS, RESET)
    assert verdict.misses == (f"cycle 2: reset {verdict.reset * 1e12:.1f} ps against {RESET * 1e12:.1f} ps",)


def test_judge_names_a_sense_enable_that_does_not_fire():
    verdict = judge(synthetic(RELAXED, WORDS, sense_missing=(2,)), deck_of(RELAXED), 0, VDD, ACCESS, RESET)
    assert verdict.misses == ("cycle 2: s_en does not fire in the low phase",)


@pytest.mark.parametrize("flipped, bit", [((4, 0), "dout0[0] 0"), ((4, 2), "dout0[2] 1"), ((0, 1), "dout0[1] 0")])
def test_judge_names_a_wrong_bit(flipped, bit):
    verdict = judge(synthetic(RELAXED, WORDS, flipped=flipped), deck_of(RELAXED), 0, VDD, ACCESS, RESET)
    assert verdict.misses == (f"cycle {flipped[0]}: 1 bits wrong at the closing edge, first {bit}",)


def test_judge_low_phase_shorter_than_access_fails():
    # the low phase ends 20 ps before dout's half-supply crossing, where dout is at 30%
    short = Phases(2.0 * NS, ACCESS - 0.02 * NS)
    verdict = judge(synthetic(short, WORDS), deck_of(short), 0, VDD, ACCESS, RESET)
    assert not verdict.passes
    assert any("bits wrong" in miss for miss in verdict.misses)


def test_judge_fails_on_a_missing_vector():
    wave = synthetic(RELAXED, WORDS)
    del wave["v(dout0_2)"]
    with pytest.raises(measure.MeasureError, match=r"the run gave no v\(dout0_2\)"):
        judge(wave, deck_of(RELAXED), 0, VDD, ACCESS, RESET)


# record

PASSING = {"high": 1000, "low": 1010, "period": 3000}


def record(tmp_path, **changes):
    refs = {0: (2.07e-9, 1.98e-9), 1: (2.34e-9, 1.96e-9)}
    found = {"macro": MACRO, "corner": CORNER, "method": period.method("tt"), "share": 0.25,
             "references": {str(port): {"access": access, "reset": reset} for port, (access, reset) in refs.items()},
             "searches": [{"port": port, "kind": kind, "passing_ps": PASSING[kind] + 100 * port,
                           "failing_ps": PASSING[kind] + 100 * port - 1}
                          for port in (0, 1) for kind in period.KINDS],
             "runs": [["clock high 944ps low 3000ps #0", "0" * 64]]}
    found["probes"] = [{"kind": search["kind"], "value_ps": search[end], "verdicts": [
        {"port": search["port"], "misses": [] if end == "passing_ps" else ["cycle 1: access late"]}]}
        for search in found["searches"] for end in ("passing_ps", "failing_ps")]
    found.update(changes)
    path = tmp_path / "period.json"
    path.write_text(json.dumps(found))
    return path, refs


def test_record_reads_and_gives_the_clock_checks(tmp_path):
    path, refs = record(tmp_path)
    checks = period.clock_checks(period.check_record(path, MACRO, CORNER, refs))
    found = {(check.pin, check.timing_type): (check.rise, check.fall) for check in checks}
    assert found[("clk0", "min_pulse_width")] == pytest.approx((1.000, 1.010))
    assert found[("clk1", "min_pulse_width")] == pytest.approx((1.100, 1.110))
    assert found[("clk1", "minimum_period")] == pytest.approx((3.100, 3.100))


def test_record_missing_fails(tmp_path):
    with pytest.raises(RecordError, match="is missing; edgeaccess period writes it"):
        period.check_record(tmp_path / "period.json", MACRO, CORNER, {})


def test_record_garbled_fails(tmp_path):
    path = tmp_path / "period.json"
    path.write_text('{"macro": ')
    with pytest.raises(RecordError, match="is not JSON"):
        period.check_record(path, MACRO, CORNER, {})


def test_record_of_another_method_fails(tmp_path):
    path, refs = record(tmp_path, method={**period.method("tt"), "stop_ps": 2})
    with pytest.raises(RecordError, match="another stop_ps"):
        period.check_record(path, MACRO, CORNER, refs)


def test_record_judged_against_another_model_fails(tmp_path):
    path, refs = record(tmp_path)
    refs[1] = (2.35e-9, 1.96e-9)
    with pytest.raises(RecordError, match="port 1 was judged against access"):
        period.check_record(path, MACRO, CORNER, refs)


def test_record_with_ends_two_picoseconds_apart_fails(tmp_path):
    path, refs = record(tmp_path)
    found = json.loads(path.read_text())
    found["searches"][4]["failing_ps"] -= 1
    path.write_text(json.dumps(found))
    with pytest.raises(RecordError, match="port 1 low passes at 1110 ps and fails at 1108 ps"):
        period.check_record(path, MACRO, CORNER, refs)


def test_record_whose_search_no_probe_bears_out_fails(tmp_path):
    path, refs = record(tmp_path)
    found = json.loads(path.read_text())
    found["searches"][3]["passing_ps"] -= 100
    found["searches"][3]["failing_ps"] -= 100
    path.write_text(json.dumps(found))
    with pytest.raises(RecordError, match="port 1 high passes at 1000 ps, but no probe of the record passed there"):
        period.check_record(path, MACRO, CORNER, refs)


@pytest.mark.parametrize("end, verdict, message", [
    (0, ["cycle 1: access late"], "port 0 high passes at 1000 ps, but no probe of the record passed there"),
    (1, [], "port 0 high fails at 999 ps, but no probe of the record failed there"),
])
def test_record_whose_probe_says_otherwise_fails(tmp_path, end, verdict, message):
    path, refs = record(tmp_path)
    found = json.loads(path.read_text())
    found["probes"][end]["verdicts"][0]["misses"] = verdict
    path.write_text(json.dumps(found))
    with pytest.raises(RecordError, match=message):
        period.check_record(path, MACRO, CORNER, refs)


def test_record_without_a_search_fails(tmp_path):
    path, refs = record(tmp_path)
    found = json.loads(path.read_text())
    del found["searches"][2]
    path.write_text(json.dumps(found))
    with pytest.raises(RecordError, match="has no period search of port 0"):
        period.check_record(path, MACRO, CORNER, refs)


def short_record(tmp_path, widths_misses=None, high_ps=None):
    """A record whose clk1 period, 2100 ps, is shorter than its widths added (1100 + 1110 ps), with a widths probe
    unless `widths_misses` is None."""
    path, refs = record(tmp_path)
    found = json.loads(path.read_text())
    found["searches"][5].update(passing_ps=2100, failing_ps=2099)
    for probe in found["probes"]:
        if probe["kind"] == "period" and probe["verdicts"][0]["port"] == 1:
            probe["value_ps"] -= 1000
    if widths_misses is not None:
        found["probes"].append({"kind": period.WIDTHS, "value_ps": 2210, "high_ps": high_ps or 1100, "verdicts": [
            {"port": 0, "misses": []}, {"port": 1, "misses": widths_misses}]})
    path.write_text(json.dumps(found))
    return path, refs


def test_short_period_is_written_as_both_widths_that_a_probe_passed(tmp_path):
    path, refs = short_record(tmp_path, widths_misses=[])
    found = {(check.pin, check.timing_type): check.rise
             for check in period.clock_checks(period.check_record(path, MACRO, CORNER, refs))}
    assert found[("clk1", "minimum_period")] == pytest.approx(2.210)
    assert found[("clk0", "minimum_period")] == pytest.approx(3.000)


@pytest.mark.parametrize("widths_misses, high_ps", [(None, None), (["cycle 1: access late"], None), ([], 1101)])
def test_short_period_without_a_passing_widths_probe_fails(tmp_path, widths_misses, high_ps):
    path, refs = short_record(tmp_path, widths_misses, high_ps)
    with pytest.raises(RecordError, match=r"clk1's period passes at 2100 ps, shorter than its widths added "
                                          r"\(1100 \+ 1110 ps\), and no probe of the record passed"):
        period.check_record(path, MACRO, CORNER, refs)


@pytest.mark.parametrize("minimum, written", [(2209, 2210), (2211, 2211)])
def test_clock_checks_write_the_greater_of_the_period_and_both_widths(minimum, written):
    searches = [{"port": port, "kind": kind, "passing_ps": value}
                for port in (0, 1) for kind, value in (("high", 1100), ("low", 1110), ("period", minimum))]
    found = {(check.pin, check.timing_type): check.rise for check in period.clock_checks({"searches": searches})}
    assert found[("clk0", "minimum_period")] == found[("clk1", "minimum_period")] == pytest.approx(written * 1e-3)


def test_phases_of_a_widths_probe():
    assert period.phases_of(period.WIDTHS, 3292, high_ps=781) == Phases(781e-12, 2511e-12)
    for high in (None, 0, 3292):
        with pytest.raises(SearchError, match="needs its high phase"):
            period.phases_of(period.WIDTHS, 3292, high_ps=high)


def test_short_clocks_take_each_port_alone():
    def searches(periods):
        return [Search(port, kind, 0, 1) for port in (0, 1) for kind in period.KINDS], periods

    for periods, short in (((3290, 3292), {0: (781, 2511)}), ((3292, 3290), {1: (781, 2511)})):
        found, values = searches(periods)
        for search in found:
            passing = {"high": 781, "low": 2511, "period": values[search.port]}[search.kind]
            search.results = {passing - 1: False, passing: True}
        assert period.short_clocks(found) == short


class CountingSetup:
    """Stands in for flow.Setup in Probes.run: builds decks with the real one and counts what it simulates."""

    def __init__(self, real, misses):
        self.real, self.misses, self.simulated = real, misses, []
        self.corner, self.spinit, self.version = real.corner, real.spinit, real.version

    def __getattr__(self, name):
        return getattr(self.real, name)

    def measure(self, jobs, kind, read_class, read):
        self.simulated += [job.label for job in jobs]
        return [[[Verdict(port, 0.0, 0.0, None, None, tuple(self.misses)) for port in (0, 1)]] for _ in jobs]


def test_probes_take_an_earlier_run_whose_key_matches_and_run_the_rest(setup):
    phases = [Phases(781e-12, 2511e-12), Phases(800e-12, 2511e-12)]
    jobs = [period.probe_job(setup, each)[0] for each in phases]
    keys = [period.runs.point_records(job, setup.spinit, setup.version)[0]["key"] for job in jobs]
    names = [period.records.run_name(job, 0) for job in jobs]
    taken = {"verdicts": [{"port": 0, "misses": ["earlier"]}, {"port": 1, "misses": []}]}
    counting = CountingSetup(setup, misses=[])
    probes = period.Probes(counting, {}, {names[0]: (keys[0], taken), names[1]: ("0" * 64, taken)})
    entries = probes.run([("high", 781, phases[0]), ("high", 800, phases[1]), (period.WIDTHS, 3292, phases[0])])
    assert counting.simulated == [jobs[1].label]
    assert probes.kept == [[names[0], keys[0]]]
    assert entries[0]["verdicts"] == taken["verdicts"] and entries[2]["verdicts"] == taken["verdicts"]
    assert entries[2]["high_ps"] == 781 and entries[2]["run"] == names[0]
    assert entries[1]["verdicts"][0]["misses"] == []


def lengthened_record(tmp_path, **search):
    """short_record's clock failing at both widths, with a widths search that passes at 2250 ps."""
    path, refs = short_record(tmp_path, widths_misses=["cycle 1: 1 bits wrong at the closing edge"])
    found = json.loads(path.read_text())
    entry = {"port": 1, "kind": period.WIDTHS, "high_ps": 1100, "passing_ps": 2250, "failing_ps": 2249} | search
    found["searches"].append(entry)
    for value, misses in ((2250, []), (2249, ["cycle 1: access late"])):
        found["probes"].append({"kind": period.WIDTHS, "value_ps": value, "high_ps": 1100, "verdicts": [
            {"port": 0, "misses": []}, {"port": 1, "misses": misses}]})
    path.write_text(json.dumps(found))
    return path, refs


def test_clock_failing_at_both_widths_is_written_at_its_widths_search(tmp_path):
    path, refs = lengthened_record(tmp_path)
    found = {(check.pin, check.timing_type): (check.rise, check.fall)
             for check in period.clock_checks(period.check_record(path, MACRO, CORNER, refs))}
    assert found[("clk1", "minimum_period")] == pytest.approx((2.250, 2.250))
    assert found[("clk1", "min_pulse_width")] == pytest.approx((1.100, 1.110))


@pytest.mark.parametrize("search, message", [
    ({"high_ps": 1099}, "must hold the high phase at 1100 ps"),
    ({"passing_ps": 2209, "failing_ps": 2208}, "end at or above 2210 ps"),
    ({"failing_ps": 2248}, "a pass and a fail 1 ps apart"),
    ({"passing_ps": 2251, "failing_ps": 2250}, "passes at 2251 ps, but no probe of the record passed there"),
])
def test_widths_search_that_does_not_hold_fails(tmp_path, search, message):
    path, refs = lengthened_record(tmp_path, **search)
    with pytest.raises(RecordError, match=message):
        period.check_record(path, MACRO, CORNER, refs)


def test_widths_search_on_a_clock_whose_period_holds_its_widths_fails(tmp_path):
    path, refs = record(tmp_path)
    found = json.loads(path.read_text())
    found["searches"].append({"port": 0, "kind": period.WIDTHS, "high_ps": 1000, "passing_ps": 9999,
                              "failing_ps": 9998})
    path.write_text(json.dumps(found))
    with pytest.raises(RecordError, match="clk0's period holds its widths, so it has no widths search"):
        period.check_record(path, MACRO, CORNER, refs)


def test_two_searches_of_one_kind_for_one_port_fail(tmp_path):
    path, refs = lengthened_record(tmp_path)
    found = json.loads(path.read_text())
    found["searches"].append(dict(found["searches"][-1], passing_ps=2300, failing_ps=2299))
    path.write_text(json.dumps(found))
    with pytest.raises(RecordError, match="two searches of one kind for one port"):
        period.check_record(path, MACRO, CORNER, refs)


def test_widths_search_starts_above_its_failing_widths_without_widening():
    search = Search(1, period.WIDTHS, 5110, 5310, high_ps=1759)
    search.results[5110] = False
    assert search.probes() == [5177, 5243, 5310] and search.widened == 0
    search.results.update({5177: False, 5243: False, 5310: False})
    assert search.probes() and search.widened == 1 and search.high_end == 5710


class RuleSetup(CountingSetup):
    """Passes a probe for both ports when its clock holds `low_ps` of low phase or more."""

    def __init__(self, real, low_ps):
        super().__init__(real, misses=[])
        self.low_ps = low_ps

    def measure(self, jobs, kind, read_class, read):
        found = []
        for job in jobs:
            self.simulated.append(job.label)
            high, low = (int(value) for value in re.findall(r"(\d+)ps", job.label))
            misses = () if low >= self.low_ps else ("cycle 1: 1 bits wrong at the closing edge",)
            found.append([[Verdict(port, high * 1e-12, low * 1e-12, None, None, misses) for port in (0, 1)]])
        return found


@pytest.mark.parametrize("low_ps, written", [(3351, None), (3400, 1759 + 3400)])
def test_confirm_widths_lengthens_the_low_phase_only_where_both_widths_fail(setup, low_ps, written):
    probes = period.Probes(RuleSetup(setup, low_ps), {})
    entries, searches = period.confirm_widths(probes, {0: (1759, 3351)})
    if written is None:
        assert searches == [] and [entry["value_ps"] for entry in entries] == [5110]
    else:
        [search] = searches
        assert (search.failing(), search.passing(), search.high_ps) == (written - 1, written, 1759)


# seeds and references from the committed model

COMMITTED = "results/sky130_sram_1kbyte_1rw1r_32x256_8/tt_025C_1v80/model.json"


def test_seeds_take_the_slower_port():
    result = json.loads(open(COMMITTED).read())
    # port 0's bitline is back at half supply 868.1 ps after the rising edge and port 1's 922.7 ps; s_en rises
    # 2672.7 and 2799.6 ps after the falling edge
    assert period.seeds(result) == {"high": 923, "low": 2800}


def test_seeds_need_exactly_one_read_at_the_point():
    result = json.loads(open(COMMITTED).read())
    result["ports"]["1"]["path"] = [read for read in result["ports"]["1"]["path"]
                                    if read["history"] != "opposite" or abs(read["slew"] - 5e-12) > 1e-18]
    with pytest.raises(SearchError, match="port 1: the model holds 0 path reads"):
        period.seeds(result)


def test_references_are_the_calculator_at_the_probe_point():
    from edgeaccess import build

    result = json.loads(open(COMMITTED).read())
    refs = period.references(result)
    for port_model in model.port_models(result):
        assert refs[port_model.port] == (port_model.value("access", 5e-12, 6.89e-15),
                                         port_model.value("reset", 5e-12, 6.89e-15))
    # on the grid, so the path read at 5 ps and 6.89 fF itself, the worse of the two histories
    reads = [read for read in result["ports"]["0"]["path"]
             if abs(read["slew"] - 5e-12) < 1e-18 and abs(read["cload"] - 6.89e-15) < 1e-20]
    assert refs[0][0] == pytest.approx(max(read["access"] for read in reads), abs=1e-15)


# the committed record against a hand calculation

RECORD = "results/sky130_sram_1kbyte_1rw1r_32x256_8/tt_025C_1v80/period.json"


def committed_widths():
    record = json.loads(open(RECORD).read())
    return {(entry["port"], entry["kind"]): entry["passing_ps"] for entry in record["searches"]}


@pytest.mark.parametrize("port", [0, 1])
def test_committed_low_pulse_holds_the_sense_enable_and_no_more_than_the_rise(port):
    """The low phase must hold s_en's rise (the judge's first rule), and by access plus the 10-90% rise dout has
    settled, so a width outside that range is a factor or a swap, not a search result."""
    result = json.loads(open(COMMITTED).read())
    [read] = [read for read in result["ports"][str(port)]["path"]
              if abs(read["slew"] - 5e-12) < 1e-18 and abs(read["cload"] - 6.89e-15) < 1e-20
              and read["history"] == "opposite"]
    sense = (read["timeline"]["s_en"] - read["timeline"]["clk_fall"]) * 1e12
    settled = (read["access"] + read["rise_transition"]) * 1e12
    assert sense <= committed_widths()[(port, "low")] <= settled


@pytest.mark.parametrize("port", [0, 1])
def test_committed_high_pulse_holds_the_bitline_return(port):
    """The precharge ends with the high phase, so the selected bitline must be back past half supply by then; the
    search lands within 10% of that."""
    result = json.loads(open(COMMITTED).read())
    back = max((read["timeline"]["br_reset"] - read["timeline"]["clk_rise"]) * 1e12
               for entry in result["ports"].values() for read in entry["path"]
               if abs(read["slew"] - 5e-12) < 1e-18 and abs(read["cload"] - 6.89e-15) < 1e-20)
    assert back <= committed_widths()[(port, "high")] <= 1.1 * back


# the period against both pulses

def checks_of(period_ns, high_ns, low_ns, pin="clk1"):
    return [ClockCheck(pin, "min_pulse_width", high_ns, low_ns),
            ClockCheck(pin, "minimum_period", period_ns, period_ns)]


@pytest.mark.parametrize("period_ns, short", [(3.292, False), (3.291, True), (3.293, False)])
def test_period_just_below_both_pulses_is_named(period_ns, short):
    found = period.periods_below_pulses(checks_of(period_ns, 0.781, 2.511))
    assert found == ([("clk1", period_ns, 0.781, 2.511)] if short else [])


def test_periods_below_pulses_takes_each_clock_alone():
    checks = checks_of(3.286, 0.781, 2.389, "clk0") + checks_of(3.286, 0.781, 2.511, "clk1")
    assert period.periods_below_pulses(checks) == [("clk1", 3.286, 0.781, 2.511)]
    checks = checks_of(3.286, 0.781, 2.511, "clk0") + checks_of(3.286, 0.781, 2.389, "clk1")
    assert period.periods_below_pulses(checks) == [("clk0", 3.286, 0.781, 2.511)]


@pytest.mark.parametrize("kept, message", [("minimum_period", "clk1 has no min_pulse_width"),
                                           ("min_pulse_width", "clk1 has no minimum_period")])
def test_periods_below_pulses_needs_both_checks(kept, message):
    checks = [check for check in checks_of(3.292, 0.781, 2.511) if check.timing_type == kept]
    with pytest.raises(RecordError, match=message):
        period.periods_below_pulses(checks)


PENDING = Path(__file__).parent.parent / "signoff" / "pending"
PERIOD_RECORDS = sorted(Path("results").glob(f"{MACRO}/*/period.json"))


@pytest.mark.parametrize("source, port", [(source, port) for source in PERIOD_RECORDS for port in (0, 1)],
                         ids=lambda value: value.parent.name if isinstance(value, Path) else f"clk{value}")
def test_committed_period_is_at_least_both_pulses(source, port):
    """A clock whose minimum_period is shorter than its two pulses added must stand on the pending list by name
    with its figures, and one that holds must not."""
    corner = source.parent.name
    refs = period.references(json.loads(source.with_name("model.json").read_text()))
    checks = period.clock_checks(period.check_record(source, MACRO, corner, refs))
    short = {pin: figures for pin, *figures in period.periods_below_pulses(checks)}
    listed = [line for line in PENDING.read_text().splitlines()
              if line.startswith(f"plan:min-period:{corner}/clk{port} ")]
    if f"clk{port}" in short:
        minimum, high, low = short[f"clk{port}"]
        assert len(listed) == 1, f"clk{port} at {corner} is short of its pulses and not listed"
        for figure in (minimum, high, low, high + low):
            assert f"{figure:.3f} ns" in listed[0], figure
    else:
        assert not listed, f"the pending list holds clk{port} at {corner}, whose period holds both pulses"


def test_every_committed_period_record_is_judged():
    assert {source.parent.name for source in PERIOD_RECORDS} >= {"tt_025C_1v80", "ff_025C_1v80"}
