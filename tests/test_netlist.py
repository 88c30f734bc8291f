import pytest

from edgeaccess import netlist
from edgeaccess.netlist import NetlistError

GOOD = """* two cells
.SUBCKT inner a b vdd gnd
X1 a b gnd gnd sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 m=1
.ENDS inner
.subckt outer in out vdd gnd
Xone in mid vdd gnd inner
Xtwo mid
+ out vdd gnd inner
.ends
"""


def test_reads_both_cases_and_continuations():
    parsed = netlist.parse(GOOD)
    assert parsed["OUTER"].ports == ["in", "out", "vdd", "gnd"]
    assert parsed["outer"].instance("Xtwo").nodes == ["mid", "out", "vdd", "gnd"]
    assert parsed["inner"].instances[0].params == {"w": "0.65", "l": "0.15", "m": "1"}
    assert parsed.closure("outer") == ["inner", "outer"]
    assert parsed.devices("outer") == {"sky130_fd_pr__nfet_01v8": 2}


@pytest.mark.parametrize("text, where", [
    (GOOD.replace("Xtwo mid", "Ztwo mid"), ":7"),
    (GOOD.replace(".ends\n", ""), ":5"),
    (GOOD.replace(".ENDS inner", ""), ":5"),
    ("+ dangling\n", ":1"),
    (GOOD.replace("W=0.65", "W=0.65 =junk"), ":3"),
])
def test_garbled_netlist_names_the_line(text, where):
    with pytest.raises(NetlistError, match=where):
        netlist.parse(text, "case.sp")


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        netlist.read(tmp_path / "absent.spice")


def test_empty_netlist_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        netlist.parse("* nothing\n")
