import inspect
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from edgeaccess import benches, cli, records, registry

ROOT = Path(__file__).resolve().parents[1]

SHAPE = {"run_record": ["setup"], "load_record": ["path", "setup", "result"], "record_jobs": ["setup", "record"],
         "liberty_part": ["record", "setup", "result"], "report_section": ["result"], "bench": ["setup"]}


@pytest.mark.parametrize("arc", registry.RECORD_ARCS, ids=lambda arc: arc.NAME)
def test_every_record_arc_has_one_shape(arc):
    for name, parameters in SHAPE.items():
        assert list(inspect.signature(getattr(arc, name)).parameters) == parameters, (arc.NAME, name)
    assert isinstance(arc.EVERY_RUN, bool) and arc.RECORD.endswith(".json") and arc.HELP


def test_one_registry_line_gives_the_command_the_bench_and_the_signoff_entry():
    config = tomllib.loads((ROOT / "signoff" / "edgeaccess.toml").read_text())
    configured = {bench["name"] for bench in config["bench"]}
    for arc in registry.RECORD_ARCS:
        assert cli.parse([arc.NAME]).command == arc.NAME
        assert benches.BENCHES[arc.NAME] is arc.bench
        assert arc.NAME in configured
    assert len({arc.RECORD for arc in registry.RECORD_ARCS}) == len(registry.RECORD_ARCS)


def test_every_command_bench_and_model_key_is_taken():
    parser = cli.command_parser()
    [commands] = [action.choices for action in parser._subparsers._group_actions]
    built_in = set(benches.BENCHES) - set(registry.BY_NAME)
    assert set(commands) - set(registry.BY_NAME) <= registry.TAKEN
    assert built_in <= registry.TAKEN and set(records.RESULT_KEYS) <= registry.TAKEN


def jobs(*names):
    return [SimpleNamespace(label=name, points=[{"key": f"{name}-key", "deck": name}]) for name in names]


@pytest.fixture
def rebuilt(monkeypatch):
    monkeypatch.setattr(records.runs, "point_records", lambda job, spinit, version: job.points)
    return SimpleNamespace(spinit="", version="")


def test_stale_keys_name_a_changed_a_missing_and_with_every_run_an_extra_run(rebuilt):
    committed = [["a #0", "a-key"], ["b #0", "old"], ["x #0", "x-key"]]
    lines = records.stale_keys(rebuilt, jobs("a", "b", "c"), committed, "period.json", every_run=False)
    assert lines == ["period.json: run 'b #0' is stale: its key differs from the one the current code and kit give "
                     "(the record keeps keys only)", "period.json: run 'c #0' is not in the record"]
    lines = records.stale_keys(rebuilt, jobs("a", "b", "c"), committed, "period.json", every_run=True)
    assert lines[-1] == "period.json: run 'x #0' is no longer asked for" and len(lines) == 3


def test_stale_keys_of_a_current_record_are_none(rebuilt):
    assert records.stale_keys(rebuilt, jobs("a", "b"), [["b #0", "b-key"], ["a #0", "a-key"]], "r.json", True) == []


def test_stale_keys_with_no_job_fail(rebuilt):
    with pytest.raises(records.RecordError, match="builds none of its runs again"):
        records.stale_keys(rebuilt, [], [["a #0", "a-key"]], "r.json", every_run=True)


def test_a_bench_refuses_a_record_with_a_stale_key(rebuilt):
    with pytest.raises(records.BenchError, match="1 runs are stale or missing, the first: r.json: run 'a #0' is "
                                                 "stale.*; run edgeaccess period again"):
        records.require_fresh_keys(rebuilt, jobs("a"), {"runs": [["a #0", "old"]]}, "r.json", True, "period")


@pytest.mark.parametrize("order", [[["a #0", "a-key"], ["a #0", "old"]], [["a #0", "old"], ["a #0", "a-key"]]])
def test_stale_keys_name_a_run_that_stands_twice_in_either_order(rebuilt, order):
    lines = records.stale_keys(rebuilt, jobs("a"), order, "r.json", every_run=False)
    assert lines[0] == "r.json: run 'a #0' stands 2 times in the record"


@pytest.mark.parametrize("name", ["fresh", "sense", "runs", "max_capacitance", "period"])
def test_an_arc_may_not_take_a_name_that_is_taken(name):
    arcs = [*registry.RECORD_ARCS, SimpleNamespace(NAME=name, RECORD="new.json")]
    with pytest.raises(ValueError, match=f"record arcs named {name}"):
        registry.check_names(arcs)


def test_two_arcs_may_not_share_a_record_file():
    arcs = [*registry.RECORD_ARCS, SimpleNamespace(NAME="retention", RECORD="period.json")]
    with pytest.raises(ValueError, match="the same record file"):
        registry.check_names(arcs)


def test_pin_attributes_of_two_parts_merge_by_pin():
    attributes = {"dout0": {"max_capacitance": 0.0}}
    records.merge_pin_attributes(attributes, {"dout0": {"capacitance": 0.002}, "din0": {"capacitance": 0.004}},
                                 "capacitance")
    assert attributes == {"dout0": {"max_capacitance": 0.0, "capacitance": 0.002}, "din0": {"capacitance": 0.004}}


@pytest.mark.parametrize("first, second", [("capacitance", "retention"), ("retention", "capacitance")])
def test_an_attribute_that_two_parts_write_fails_in_either_order(first, second):
    attributes = {}
    records.merge_pin_attributes(attributes, {"din0": {"capacitance": 0.004}}, first)
    with pytest.raises(records.ResultError, match=f"{second} writes capacitance of din0"):
        records.merge_pin_attributes(attributes, {"din0": {"capacitance": 0.005}}, second)


def test_a_figure_not_measured_on_a_macro_fails_by_name():
    from edgeaccess import kit

    second = kit.MACROS["sky130_sram_2kbyte_1rw1r_32x512_8"]
    with pytest.raises(kit.KitError, match="reference_bit is not measured on this macro yet, so kit.MACROS gives none"):
        second.measured("reference_bit")
    assert kit.MACROS[kit.DEFAULT_MACRO].measured("reference_bit") == 21


def test_a_figure_not_measured_at_a_process_fails_by_name():
    from edgeaccess import kit

    first = kit.MACROS[kit.DEFAULT_MACRO]
    assert first.measured("early_offsets", "tt") == ({0: 1.51e-9, 1: 1.74e-9},)
    with pytest.raises(kit.KitError, match="early_offsets is not measured at process sf on this macro yet"):
        first.measured("early_offsets", "sf")


def test_every_variable_of_the_signoff_configuration_is_one_of_its_vars():
    import re

    from edgeaccess import folders

    text = (ROOT / "signoff" / "edgeaccess.toml").read_text()
    config = tomllib.loads(text)
    names = set(config["vars"]) | {"PDK_ROOT", "FLOW_HOME"}
    used = {braced or bare for braced, bare in re.findall(r"\$\{(\w+)\}|\$(\w+)", text)}
    assert used and used <= names, used - names

    def expand(value):
        return re.sub(r"\$\{(\w+)\}|\$(\w+)", lambda match: config["vars"][match[1] or match[2]], value)

    for corner in config["corner"]:
        [lib] = corner["lib"]
        macro = config["vars"]["macro"]
        assert expand(lib) == str(folders.out_folder(macro, corner["name"]) / folders.library_name(macro, corner["name"]))
