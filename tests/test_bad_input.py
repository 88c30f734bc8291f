import json
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from edgeaccess import (benches, build, capacitance, cli, flow, folders, full_read, kit, period, records, report,
                        sense_stage, sequential)
from edgeaccess.header import Corner, HeaderError, LibertyError, read_header
from edgeaccess.liberty import read_library

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
CORNER = "tt_025C_1v80"
SAMPLE = ROOT / "results" / MACRO / CORNER
KIT = Path(os.environ["PDK_ROOT"]) / "sky130A"


def edgeaccess(*arguments, env=None, cwd=None):
    return subprocess.run([sys.executable, "-m", "edgeaccess", *arguments], capture_output=True, text=True,
                          env=env, cwd=cwd, timeout=120)


def one_line(result):
    lines = result.stderr.strip().splitlines()
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert len(lines) == 1, result.stderr
    return lines[0]


def no_simulation(*arguments, **keywords):
    raise AssertionError("a simulation was set up")


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A PDK_ROOT whose files link to the real kit, for one file at a time to be replaced."""
    root = tmp_path / "pdk"
    macros = root / "sky130A" / "libs.ref" / "sky130_sram_macros"
    real = KIT / "libs.ref" / "sky130_sram_macros"
    links = {
        macros / "spice" / f"{MACRO}.spice": real / "spice" / f"{MACRO}.spice",
        macros / "lib" / f"{MACRO}_TT_1p8V_25C.lib": real / "lib" / f"{MACRO}_TT_1p8V_25C.lib",
        macros / "lef" / f"{MACRO}.lef": real / "lef" / f"{MACRO}.lef",
        root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib": KIT / "libs.ref" / "sky130_fd_sc_hd" / "lib",
        root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice":
            KIT / "libs.tech" / "combined" / "sky130.lib.spice",
        root / "sky130A" / "libs.tech" / "ngspice" / "spinit": KIT / "libs.tech" / "ngspice" / "spinit",
    }
    for link, target in links.items():
        link.parent.mkdir(parents=True, exist_ok=True)
        link.symlink_to(target)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return SimpleNamespace(root=root, liberty=macros / "lib" / f"{MACRO}_TT_1p8V_25C.lib",
                           lef=macros / "lef" / f"{MACRO}.lef")


# benches that compare nothing

def test_laws_bench_on_a_model_without_ports_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = folders.out_folder(MACRO, CORNER)
    folder.mkdir(parents=True)
    shutil.copyfile(CASES / "model_no_ports.json", folder / "model.json")
    setup = SimpleNamespace(macro=MACRO, corner=Corner.parse(CORNER))
    monkeypatch.setattr(sense_stage, "sense_points", no_simulation)
    with pytest.raises(records.ResultError, match="model.json: the model lacks macro"):
        benches.laws(setup)


def test_model_with_no_ports_fails():
    result = json.loads((SAMPLE / "model.json").read_text())
    result["ports"] = {}
    with pytest.raises(records.ResultError, match="holds ports none"):
        records.check_result(result, MACRO, CORNER, "model.json")
    result["ports"] = {"0": {}}
    with pytest.raises(records.ResultError, match="holds ports 0, not 0, 1"):
        records.check_result(result, MACRO, CORNER, "model.json")


@pytest.mark.parametrize("emptied", ["sense_held", "load_checks", "path"])
def test_model_with_an_empty_list_fails(emptied):
    result = json.loads((SAMPLE / "model.json").read_text())
    result["ports"]["1"][emptied] = []
    with pytest.raises(records.ResultError, match=f"port 1 has no {emptied}"):
        records.check_result(result, MACRO, CORNER, "model.json")


def test_committed_model_is_complete():
    records.load_result(SAMPLE / "model.json", MACRO, CORNER)


def test_law_counts_need_both_kinds_on_every_port():
    rows = [{"port": "0", "law": "sense"}, {"port": "0", "law": "load access"}, {"port": "1", "law": "sense"}]
    with pytest.raises(benches.BenchError, match="port 1: no load"):
        benches.check_counts(rows, ["0", "1"])
    benches.check_counts(rows + [{"port": "1", "law": "load reset"}], ["0", "1"])


# build inputs, checked before the first run

@pytest.mark.parametrize("corner, cause", [
    ("tt_025C_9v99", "supply 9.99 V lies outside the kit's corners, 1.28 to 1.95 V"),
    ("tt_025C_1v96", "supply 1.96 V"),
    ("tt_025C_1v27", "supply 1.27 V"),
    ("tt_101C_1v80", "temperature 101 C lies outside the kit's corners, -40 to 100 C"),
    ("tt_n41C_1v80", "temperature -41 C"),
    ("tt_25C_1v80", "not written the kit way"),
    ("xx_025C_1v80", "not a corner name"),
])
def test_build_refuses_a_corner_before_any_run(corner, cause, monkeypatch, capsys):
    monkeypatch.setattr(flow, "Setup", no_simulation)
    assert cli.main(["build", "--corner", corner]) == 1
    assert cause in capsys.readouterr().err


@pytest.mark.parametrize("corner", ["tt_025C_1v95", "ss_n40C_1v28", "ff_100C_1v80"])
def test_corners_at_the_kit_limits_are_in_range(corner):
    kit.check_corner(Corner.parse(corner), kit.shipped_corners())


# Inside the range, a corner also needs the kit's macro Liberty at its PVT, whose tables are its reference
@pytest.mark.parametrize("corner", ["tt_025C_1v95", "ss_n40C_1v28", "ff_100C_1v80"])
def test_build_refuses_a_corner_with_no_kit_reference_before_any_run(corner, monkeypatch, capsys):
    monkeypatch.setattr(flow, "Setup", no_simulation)
    assert cli.main(["build", "--corner", corner]) == 1
    assert "the kit ships no Liberty of sram_1rw1r_32_256_8_sky130 at" in capsys.readouterr().err


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_025C_1v80", "ff_025C_1v80", "tt_100C_1v80"])
def test_corners_with_a_kit_reference_pass(corner):
    assert folders.check_inputs(MACRO, corner).name == corner


def test_garbled_shipped_header_fails_before_any_run(fake_kit, monkeypatch, capsys):
    fake_kit.liberty.unlink()
    shutil.copyfile(CASES / "garbled_header.lib", fake_kit.liberty)
    monkeypatch.setattr(flow, "Setup", no_simulation)
    assert cli.main(["build"]) == 1
    message = capsys.readouterr().err
    assert str(fake_kit.liberty) in message and "header does not parse" in message


def test_missing_lef_fails_before_any_run(fake_kit, monkeypatch, capsys):
    fake_kit.lef.unlink()
    monkeypatch.setattr(flow, "Setup", no_simulation)
    assert cli.main(["build"]) == 1
    assert f"{fake_kit.lef} is missing" in capsys.readouterr().err


def test_fake_kit_passes_whole(fake_kit):
    assert folders.check_inputs(MACRO, CORNER).name == CORNER


def test_kit_without_corner_libraries_fails(fake_kit):
    (fake_kit.root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib").unlink()
    with pytest.raises(kit.KitError, match="holds no sky130_fd_sc_hd"):
        folders.check_inputs(MACRO, CORNER)


# the committed sample

@pytest.fixture
def workspace(tmp_path, monkeypatch):
    """A project folder with the committed sample under results/ and an empty build folder."""
    monkeypatch.chdir(tmp_path)
    target = tmp_path / "results" / MACRO / CORNER
    shutil.copytree(SAMPLE, target)
    source = tmp_path / folders.out_folder(MACRO, CORNER)
    source.mkdir(parents=True)
    return SimpleNamespace(target=target, source=source, before=snapshot(target))


def snapshot(folder):
    return {path.name: path.read_bytes() for path in sorted(folder.iterdir())}


def test_sample_of_garbage_without_model_leaves_the_sample(workspace):
    shutil.copyfile(CASES / "garbage.lib", workspace.source / folders.library_name(MACRO, CORNER))
    shutil.copyfile(CASES / "garbage_errors.md", workspace.source / "errors.md")
    with pytest.raises(LibertyError, match=folders.library_name(MACRO, CORNER)):
        build.sample(MACRO, CORNER)
    assert snapshot(workspace.target) == workspace.before


def test_sample_of_a_model_without_ports_leaves_the_sample(workspace):
    name = folders.library_name(MACRO, CORNER)
    shutil.copyfile(SAMPLE / name, workspace.source / name)
    shutil.copyfile(SAMPLE / "errors.md", workspace.source / "errors.md")
    shutil.copyfile(CASES / "model_no_ports.json", workspace.source / "model.json")
    assert cli.main(["sample"]) == 1
    assert snapshot(workspace.target) == workspace.before


def test_sample_without_errors_report_leaves_the_sample(workspace):
    name = folders.library_name(MACRO, CORNER)
    shutil.copyfile(SAMPLE / name, workspace.source / name)
    shutil.copyfile(SAMPLE / "model.json", workspace.source / "model.json")
    with pytest.raises(LibertyError, match="errors.md"):
        build.sample(MACRO, CORNER)
    assert snapshot(workspace.target) == workspace.before


BUILT = (folders.library_name(MACRO, CORNER), "errors.md", "model.json", report.HISTOGRAM_CSV, report.HISTOGRAM_PNG)


def test_sample_without_histograms_leaves_the_sample(workspace):
    for name in BUILT[:3]:
        shutil.copyfile(SAMPLE / name, workspace.source / name)
    with pytest.raises(ValueError, match="histograms.csv: No such file"):
        build.sample(MACRO, CORNER)
    assert snapshot(workspace.target) == workspace.before


def test_sample_replaces_the_folder_whole(workspace):
    for name in BUILT:
        shutil.copyfile(SAMPLE / name, workspace.source / name)
    (workspace.target / "stale.txt").write_text("left from an earlier sample\n")
    build.sample(MACRO, CORNER)
    assert snapshot(workspace.target) == {name: data for name, data in workspace.before.items()}
    assert sorted(path.name for path in workspace.target.parent.iterdir()) == [CORNER]


def test_sample_keeps_the_whole_macro_record_unless_the_build_made_one(workspace):
    for name in BUILT:
        shutil.copyfile(SAMPLE / name, workspace.source / name)
    build.sample(MACRO, CORNER)
    assert (workspace.target / full_read.RECORD).read_bytes() == (SAMPLE / full_read.RECORD).read_bytes()
    record = json.loads((SAMPLE / full_read.RECORD).read_text())
    record["generator"] += " again"
    (workspace.source / full_read.RECORD).write_text(json.dumps(record))
    # model.json keeps the record's digest, so the build folder is refit after a new record, as `sample` asks
    build.refit(MACRO, CORNER, workspace.source, workspace.source / "model.json")
    build.sample(MACRO, CORNER)
    assert json.loads((workspace.target / full_read.RECORD).read_text())["generator"].endswith(" again")


# harmful cases of a probe of bad inputs (2026-12-20): each must fail with one line naming its cause

def built_copy(workspace):
    """The build folder as a build or refit leaves it: the committed sample's files."""
    for path in SAMPLE.iterdir():
        shutil.copyfile(path, workspace.source / path.name)


def edit_json(path, change):
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


def garble_model(model):
    for entry in model["ports"].values():
        for key in ("path", "sense_fitted", "sense_held", "load_checks"):
            entry[key] = ["garbage"]
    for run in model["runs"]:
        run["reads"] = ["garbage"]


def refuses(capsys, *arguments, cause):
    assert cli.main(list(arguments)) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1 and "Traceback" not in error
    assert cause in error, error
    return error


def test_sample_of_a_garbled_model_leaves_the_sample(workspace, capsys):
    built_copy(workspace)
    edit_json(workspace.source / "model.json", garble_model)
    (workspace.source / "errors.md").write_text("lorem ipsum\n")
    refuses(capsys, "sample", cause="model.json: port 0 path[0] is \"garbage\", not an object")
    assert snapshot(workspace.target) == workspace.before


@pytest.mark.parametrize("name, content, cause", [
    (full_read.RECORD, b'{"garbage": tru', "fullread.json is not JSON"),
    (sequential.RECORD, b"\xff\xfe{}", "constraints.json is not JSON"),
])
def test_sample_of_a_garbled_record_leaves_the_sample(workspace, capsys, name, content, cause):
    built_copy(workspace)
    (workspace.source / name).write_bytes(content)
    refuses(capsys, "sample", cause=cause)
    assert snapshot(workspace.target) == workspace.before


def test_sample_of_a_report_that_a_refit_would_not_write_leaves_the_sample(workspace, capsys):
    # a refit that failed leaves the report of an earlier one, edited since
    built_copy(workspace)
    with open(workspace.source / "errors.md", "a") as report:
        report.write("a line that no refit writes\n")
    refuses(capsys, "sample", cause="errors.md is not what a refit from the build folder's runs writes")
    assert snapshot(workspace.target) == workspace.before


def last_hex_changed(name):
    def change(record):
        run = record["runs"][-1]
        if isinstance(run, dict):
            run["key"] = run["key"][:-1] + ("0" if run["key"][-1] != "0" else "1")
        else:
            run[1] = run[1][:-1] + ("0" if run[1][-1] != "0" else "1")
    return change


@pytest.mark.parametrize("name", [sequential.RECORD, capacitance.RECORD, period.RECORD,
                                  full_read.RECORD])
def test_refit_refuses_a_stale_key_in_a_separate_record(workspace, capsys, name):
    record = json.loads((workspace.target / name).read_text())
    if name == sequential.RECORD:
        # the last relaxed run, whose deck a refit builds again
        index = max(number for number, (run, _) in enumerate(record["runs"]) if " relaxed #" in run)
        record["runs"].append(record["runs"].pop(index))
        (workspace.target / name).write_text(json.dumps(record))
    edit_json(workspace.target / name, last_hex_changed(name))
    last = json.loads((workspace.target / name).read_text())["runs"][-1]
    run_name = last["run"] if isinstance(last, dict) else last[0]
    error = refuses(capsys, "refit", cause=f"run '{run_name}' is stale")
    assert "changed" in error or "key" in error
    assert "its  changed" not in error


def test_keys_names_a_stale_run_of_a_separate_record(workspace, capsys):
    edit_json(workspace.target / full_read.RECORD, last_hex_changed(full_read.RECORD))
    assert cli.main(["keys"]) == 1
    out = capsys.readouterr().out
    assert "fullread.json: run '" in out and "is stale: its key does not match its own parts" in out
    assert "1 stale" in out


@pytest.mark.parametrize("change, cause", [
    (lambda record: record.update(runs=[]), "constraints.json: runs is empty"),
    (lambda record: [entry.update(buses={}, **({"path_buses": {}} if "path" in entry else {}))
                     for entry in record["cases"]], "buses does not give the worst bit of each bus"),
    (lambda record: record.update(cases="cases"), "constraints.json: cases is \"cases\", not a list"),
    (lambda record: [entry.update(slice={}, **({"path": {}} if "path" in entry else {}))
                     for entry in record["cases"]], ".slice holds no bit"),
])
def test_refit_refuses_a_constraint_record_without_figures(workspace, capsys, change, cause):
    edit_json(workspace.target / sequential.RECORD, change)
    refuses(capsys, "refit", cause=cause)


def test_refit_refuses_period_searches_of_the_wrong_type(workspace, capsys):
    edit_json(workspace.target / period.RECORD, lambda record: record.update(searches="searches"))
    refuses(capsys, "refit", cause="period.json: searches is \"searches\", not a list")


def test_fullread_bench_refuses_runs_of_the_wrong_type(workspace):
    edit_json(workspace.target / full_read.RECORD, lambda record: record.update(runs="runs"))
    with pytest.raises(full_read.FullReadError, match="fullread.json: runs is \"runs\", not a list"):
        full_read.bench(SimpleNamespace(macro=MACRO, corner=SimpleNamespace(name=CORNER)))


def test_an_empty_libngspice_fails_in_one_line(tmp_path):
    from edgeaccess import ngspice

    empty = tmp_path / "libngspice.so"
    empty.write_bytes(b"")
    with pytest.raises(ngspice.NgspiceError) as caught:
        ngspice.version(str(empty))
    assert len(str(caught.value).splitlines()) == 1 and "file too short" in str(caught.value)


def test_sample_of_a_bogus_corner_creates_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["sample", "--corner", "xx_bogus"]) == 1
    assert "xx_bogus" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


# signals and workers

def descendants(pid):
    found, queue = [], [pid]
    while queue:
        parent = queue.pop()
        for task in Path(f"/proc/{parent}/task").glob("*"):
            try:
                children = [int(child) for child in (task / "children").read_text().split()]
            except OSError:
                continue
            found += children
            queue += children
    return found


def alive(pid):
    try:
        status = Path(f"/proc/{pid}/status").read_text()
    except OSError:
        return False
    return "\nState:\tZ" not in status


@pytest.mark.ngspice
@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT, signal.SIGKILL])
def test_signal_to_a_build_ends_every_worker(number, tmp_path):
    # A shell without job control starts a background job with SIGINT ignored, and Python then installs no
    # handler for it, so the build gets SIGINT's default back as it would in a terminal.
    process = subprocess.Popen([sys.executable, "-m", "edgeaccess", "build", "--cores", "1"], cwd=tmp_path,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        for _ in range(600):
            workers = [pid for pid in descendants(process.pid)
                       if b"spawn_main" in Path(f"/proc/{pid}/cmdline").read_bytes()]
            if workers or process.poll() is not None:
                break
            time.sleep(0.1)
        assert workers, "no worker was started"
        children = descendants(process.pid)
        process.send_signal(number)
        process.wait(timeout=30)
        for _ in range(100):
            if not any(alive(pid) for pid in children):
                break
            time.sleep(0.1)
        assert not any(alive(pid) for pid in children)
        if number != signal.SIGKILL:
            assert f"stopped by {signal.Signals(number).name}" in process.stderr.read()
    finally:
        process.kill()
        process.wait()


@pytest.mark.ngspice
def test_script_without_main_guard_names_the_cause(tmp_path):
    result = subprocess.run([sys.executable, str(CASES / "unguarded_run.py"), str(tmp_path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "finished" not in result.stdout
    last = result.stderr.strip().splitlines()[-1]
    assert "died with exit code 1" in last and "if __name__ == '__main__'" in last


# the command line's one line

def test_unknown_macro_lists_the_known_ones():
    line = one_line(edgeaccess("build", "--macro", "nokit"))
    assert "unknown macro nokit" in line
    assert all(name in line for name in kit.MACROS)


def test_malformed_corner():
    assert "'tt-25-1.8' is not a corner name" in one_line(edgeaccess("build", "--corner", "tt-25-1.8"))


@pytest.mark.parametrize("value", [None, "", " "])
def test_pdk_root_unset_or_empty(value):
    env = {name: text for name, text in os.environ.items() if name != "PDK_ROOT"}
    if value is not None:
        env["PDK_ROOT"] = value
    assert "PDK_ROOT is not set" in one_line(edgeaccess("build", env=env))


def test_pdk_root_without_the_kit(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    assert f"PDK_ROOT is {tmp_path}, which holds no sky130A" in one_line(edgeaccess("build", env=env))


def signoff_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=1.8\n")
    return {"SIGNOFF_NETLIST": str(KIT / "libs.ref" / "sky130_sram_macros" / "spice" / f"{MACRO}.spice"),
            "SIGNOFF_HEADER": str(header), "SIGNOFF_CORNER": CORNER, "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25",
            "SIGNOFF_DIR": str(tmp_path)}


@pytest.mark.parametrize("name", ["NETLIST", "HEADER", "CORNER", "VDD", "TEMP", "DIR"])
def test_missing_signoff_variable(name, tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(signoff_environment(tmp_path))
    del env[f"SIGNOFF_{name}"]
    assert f"$SIGNOFF_{name} is not set" in one_line(edgeaccess("bench", "laws", env=env))


# errors that name their file or variable

def test_non_utf8_liberty_names_the_file():
    path = CASES / "latin1_comment.lib"
    with pytest.raises(HeaderError, match=f"{path}: line 1: byte 0xb5 is not UTF-8"):
        read_header(path)
    with pytest.raises(LibertyError, match=f"{path}: line 1"):
        read_library(path)


def test_signoff_header_pointing_nowhere_names_the_variable(tmp_path):
    missing = tmp_path / "nowhere.spice"
    with pytest.raises(benches.BenchError, match=f"SIGNOFF_HEADER: {missing}: the model header does not exist"):
        benches.signed_off_header(str(missing), 1.8)


def test_signoff_netlist_pointing_nowhere_names_the_variable(tmp_path, monkeypatch):
    for name, value in signoff_environment(tmp_path).items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "nowhere.spice"))
    with pytest.raises(benches.BenchError, match="SIGNOFF_NETLIST: .*nowhere.spice: no such netlist"):
        benches.setup_from_signoff(MACRO, 1)


def test_model_that_is_not_json_names_the_file():
    path = CASES / "model_not_json.json"
    with pytest.raises(records.ResultError, match=f"{path}: not JSON"):
        records.load_result(path, MACRO, CORNER)


def test_model_of_another_corner_fails():
    with pytest.raises(records.ResultError, match="not .* at tt_100C_1v80"):
        records.load_result(SAMPLE / "model.json", MACRO, "tt_100C_1v80")
