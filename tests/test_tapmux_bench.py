import pytest

from test_benches import deck, run, standin


@pytest.mark.parametrize("values, worst", [
    ({"r_low": "20k", "r_middle": "10k", "r_high": "5k"}, 20),
    ({"r_low": "5k", "r_middle": "10k", "r_high": "40k"}, 40),
    ({"r_low": "5k", "r_middle": "30k", "r_high": "5k"}, 30),
])
def test_worst_path_is_picked(tmp_path, values, worst):
    result = run(deck("tapmux", standin("tapmux", **values)), tmp_path)
    assert result.code == 0, result.log
    assert result.figures["mux_ron_max_kohm"] == pytest.approx(worst, rel=1e-3)


def test_missing_mux_fails(tmp_path):
    result = run(deck("tapmux", "* no mux\n"), tmp_path)
    assert result.code != 0
    assert "mux_ron_max_kohm" not in result.figures


# code to tap selection

def test_ideal_mux_selects_every_tap(tmp_path):
    result = run(deck("tapmux_select", standin("tapmux_select")), tmp_path)
    assert result.code == 0, result.log
    assert result.figures["select_errors"] == 0


@pytest.mark.parametrize("swap", [{"code_a": 10, "code_b": 9}, {"code_a": 22, "code_c": 9}])
def test_swapped_taps_count_two_errors(tmp_path, swap):
    result = run(deck("tapmux_select", standin("tapmux_select", **swap)), tmp_path)
    assert result.code == 0, result.log
    assert result.figures["select_errors"] == 2


@pytest.mark.parametrize("offset, errors", [("0.07m", 0), ("0.13m", 32), ("-0.13m", 32)])
def test_tolerance_is_a_tenth_of_a_millivolt(tmp_path, offset, errors):
    result = run(deck("tapmux_select", standin("tapmux_select", offset=offset)), tmp_path)
    assert result.code == 0, result.log
    assert result.figures["select_errors"] == errors


def test_missing_vtap_fails(tmp_path):
    # no switch and no source left on vtap, so the node is gone from the sweep
    text = standin("tapmux_select")
    circuit = "\n".join(line for line in text.splitlines() if not line.startswith(("s", "voffset")))
    result = run(deck("tapmux_select", circuit), tmp_path)
    assert result.code != 0
    assert "select_errors" not in result.figures


def test_unread_tap_fails(tmp_path):
    text = deck("tapmux_select", standin("tapmux_select")).replace(" v(t7) ", " ")
    result = run(text, tmp_path)
    assert result.code != 0
    assert "select_errors" not in result.figures


def test_missing_mux_fails_selection(tmp_path):
    result = run(deck("tapmux_select", "* no mux\n"), tmp_path)
    assert result.code != 0
    assert "select_errors" not in result.figures


# capacitance

@pytest.mark.parametrize("vtap_c, tap_c, vtap_ff, taps_ff", [
    ("40f", "1f", 40, 32),
    ("80f", "1f", 80, 32),
    ("40f", "2f", 40, 64),
])
def test_known_capacitors_are_read(tmp_path, vtap_c, tap_c, vtap_ff, taps_ff):
    result = run(deck("tapmux_cap", standin("tapmux_cap", c_vtap=vtap_c, c_tap=tap_c)), tmp_path)
    assert result.code == 0, result.log
    assert result.figures["vtap_ff"] == pytest.approx(vtap_ff, rel=0.02)
    assert result.figures["taps_ff"] == pytest.approx(taps_ff, rel=0.02)


def test_missing_vtap_fails_capacitance(tmp_path):
    # no switch and no capacitor left on vtap, so only the test current reaches it
    text = standin("tapmux_cap")
    circuit = "\n".join(line for line in text.splitlines() if not line.startswith(("s", "cvtap")))
    result = run(deck("tapmux_cap", circuit), tmp_path)
    assert result.code != 0
    assert "vtap_ff" not in result.figures and "taps_ff" not in result.figures


def test_missing_mux_fails_capacitance(tmp_path):
    result = run(deck("tapmux_cap", "* no mux\n"), tmp_path)
    assert result.code != 0
    assert "vtap_ff" not in result.figures


def test_tap_without_capacitance_fails(tmp_path):
    result = run(deck("tapmux_cap", standin("tapmux_cap", c_tap=0)), tmp_path)
    assert result.code != 0
    assert "taps_ff" not in result.figures
