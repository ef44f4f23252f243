import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import opencore  # noqa: E402

CORE = (ROOT / "tests" / "cases" / "opencore_core.spice").read_text()


def device(text, name):
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1
    return lines[0]


def test_first_definition_read_with_continuations():
    ports, body = opencore.core_subckt(CORE)
    assert ports == ["vdd", "vss", "tap", "ref", "outp", "outm"]
    assert len(body) == 10
    assert device("\n".join(body), "X2")[-2:] == ["w=2.5", "l=1"]


def test_cut_gates_move_to_new_ports_and_leave_replicas():
    ports, body = opencore.core_subckt(CORE)
    text, moved = opencore.open_gates(ports, body, "core_open", {"cm": "cgate"}, expose=("tail",))
    assert moved == {"cm": 2}
    assert text.splitlines()[0].split() == [".subckt", "core_open", "vdd", "vss", "tap", "ref",
                                            "outp", "outm", "cm", "tail", "cgate"]
    assert device(text, "X4")[1:5] == ["outp", "cgate", "vdd", "vdd"]
    assert device(text, "X5")[1:5] == ["outm", "cgate", "vdd", "vdd"]
    assert device(text, "X4_load")[1:5] == ["copy_outp", "cm", "copy_vdd", "vdd"]
    assert device(text, "ecopy_outp") == ["ecopy_outp", "copy_outp", "vss", "outp", "vss", "1"]
    assert len([line for line in text.splitlines() if line.startswith("ecopy_vdd")]) == 1
    # devices on other gates and the resistors stay as they were
    assert device(text, "X1")[1:5] == ["outm", "inp", "tail", "vss"]
    assert device(text, "X6")[1:4] == ["cm", "outp", "vss"]


def test_both_inputs_cut_apart():
    ports, body = opencore.core_subckt(CORE)
    text, moved = opencore.open_gates(ports, body, "core_open", {"inp": "ginp", "inm": "ginm"})
    assert moved == {"inp": 1, "inm": 1}
    assert device(text, "X1")[2] == "ginp"
    assert device(text, "X2")[2] == "ginm"
    assert device(text, "X1_load")[2] == "inp"
    assert device(text, "X2_load")[2] == "inm"


@pytest.mark.parametrize("cuts, expose", [
    ({"nowhere": "gnew"}, ()),
    ({"vdd": "gnew"}, ()),
    ({"cm": "outp"}, ()),
    ({"cm": "cgate"}, ("nowhere",)),
    ({"cm": "cgate"}, ("outp",)),
])
def test_wrong_cut_fails(cuts, expose):
    ports, body = opencore.core_subckt(CORE)
    with pytest.raises(opencore.CoreError):
        opencore.open_gates(ports, body, "core_open", cuts, expose)


@pytest.mark.parametrize("text", [
    "",
    ".subckt latch a b\nX1 a b a b sky130_fd_pr__nfet_01v8\n.ends\n",
    ".subckt comparator vdd vss\nX1 vdd vss vss vss sky130_fd_pr__nfet_01v8\n",
    ".subckt comparator vdd vss\n.subckt inner a\n.ends\n.ends\n",
])
def test_missing_or_garbled_core_fails(text):
    with pytest.raises(opencore.CoreError):
        opencore.core_subckt(text)
