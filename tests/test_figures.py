import json

import pytest

from edgeaccess import cli, figures

MODEL = {"corner": "tt_025C_1v80", "ports": {"0": {"access": 1.8507904741332331e-09, "kept": True,
                                                  "loads": [1.7225e-15, 6.89e-15]}}, "runs": 260}
REPORT = """# Fit errors, sky130_sram_1kbyte_1rw1r_32x256_8 at tt_025C_1v80

| sense | a 16.67 ps·V^0.5, b 0.0973 V, c 56.96 ps | 0.132 to 0.568 V | 5.12% | 0 |
| load, access | per interval (ps): 278.6h-276.9 | 1.72 to 27.56 fF |
"""


def files(tmp_path, committed, built):
    suffix = ".json" if isinstance(committed, dict) else ".md"
    paths = []
    for name, content in (("committed", committed), ("built", built)):
        path = tmp_path / f"{name}{suffix}"
        path.write_text(json.dumps(content, indent=1) if isinstance(content, dict) else content)
        paths.append(path)
    return paths


def moved(factor):
    model = json.loads(json.dumps(MODEL))
    model["ports"]["0"]["access"] *= 1 + factor
    return model


def test_same_files_agree(tmp_path):
    assert figures.compare(*files(tmp_path, MODEL, MODEL)) == []
    assert figures.compare(*files(tmp_path, REPORT, REPORT)) == []


@pytest.mark.parametrize("factor", [5e-7, -5e-7])
def test_number_within_the_bound_agrees(tmp_path, factor):
    assert figures.compare(*files(tmp_path, MODEL, moved(factor))) == []


@pytest.mark.parametrize("factor", [2e-6, -2e-6])
def test_number_past_the_bound_differs(tmp_path, factor):
    [problem] = figures.compare(*files(tmp_path, MODEL, moved(factor)))
    assert problem.startswith(".ports.0.access:")


def test_bound_in_both_orders():
    assert figures.close(1.0, 1.0 + 9e-7) and figures.close(1.0 + 9e-7, 1.0)
    assert not figures.close(1.0, 1.0 + 1.1e-6) and not figures.close(1.0 + 1.1e-6, 1.0)


def test_text_number_just_past_the_bound(tmp_path):
    assert figures.compare(*files(tmp_path, REPORT, REPORT.replace("56.96 ps", "56.96005 ps"))) == []
    [problem] = figures.compare(*files(tmp_path, REPORT, REPORT.replace("56.96 ps", "56.9602 ps")))
    assert "56.96 became 56.9602" in problem


@pytest.mark.parametrize("edit", [
    lambda model: model.update(corner="ss_025C_1v80"),
    lambda model: model["ports"]["0"].update(kept=False),
    lambda model: model["ports"]["0"].update(access_ps=1.0),
    lambda model: model["ports"]["0"].pop("kept"),
    lambda model: model["ports"]["0"]["loads"].append(1e-15),
    lambda model: model.update(runs="260"),
])
def test_changed_key_or_string_differs(tmp_path, edit):
    model = json.loads(json.dumps(MODEL))
    edit(model)
    assert figures.compare(*files(tmp_path, MODEL, model))
    assert figures.compare(*files(tmp_path, model, MODEL))


@pytest.mark.parametrize("old, new", [("tt_025C_1v80", "tt_025C_1v70"), ("0.132 to", "0.132 up to"),
                                      ("5.12% | 0 |", "5.12% | 0 |\n")])
def test_changed_text_differs(tmp_path, old, new):
    assert figures.compare(*files(tmp_path, REPORT, REPORT.replace(old, new)))


def test_missing_file_fails(tmp_path):
    committed, _ = files(tmp_path, MODEL, MODEL)
    with pytest.raises(figures.FiguresError, match="missing"):
        figures.compare(committed, tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    committed, built = files(tmp_path, MODEL, MODEL)
    built.write_text(built.read_text()[:-20])
    with pytest.raises(figures.FiguresError, match="not JSON"):
        figures.compare(committed, built)
    built.write_bytes(b"\xff\xfe garbage")
    with pytest.raises(figures.FiguresError, match="not UTF-8"):
        figures.compare(committed, built)


def test_command_exit_codes(tmp_path, capsys):
    committed, built = files(tmp_path, MODEL, moved(5e-7))
    assert cli.main(["figures", str(committed), str(built)]) == 0
    built.write_text(json.dumps(moved(2e-6)))
    assert cli.main(["figures", str(committed), str(built)]) == 1
    assert ".ports.0.access" in capsys.readouterr().out
    assert cli.main(["figures", str(committed), str(tmp_path / "absent.json")]) == 1
