import pytest

from test_benches import deck, run, standin


def switch_run(tmp_path, **params):
    return run(deck("switch", standin("switch", **params)), tmp_path)


def test_closed_resistance_is_the_one_across(tmp_path):
    result = switch_run(tmp_path, r_across="10k")
    assert result.code == 0, result.log
    assert float(result.figures["ron_max_kohm"]) == pytest.approx(10, rel=1e-3)
    assert float(result.figures["fb_ron_max_kohm"]) == pytest.approx(10, rel=1e-3)


def test_leak_to_ground_is_worst_at_the_high_plate(tmp_path):
    # 1.35 V at the high plate against 0.7 V at the low one, over 10 GOhm
    result = switch_run(tmp_path, r_across="1e15", r_ground="10g")
    assert result.code == 0, result.log
    assert float(result.figures["fb_ioff_pa"]) == pytest.approx(135, rel=1e-3)


def test_leak_to_supply_is_worst_at_the_low_plate(tmp_path):
    # 1.1 V across at the low plate against 0.45 V at the high one
    result = switch_run(tmp_path, r_across="1e15", r_supply="10g")
    assert result.code == 0, result.log
    assert float(result.figures["fb_ioff_pa"]) == pytest.approx(110, rel=1e-3)


def test_missing_feedback_switch_fails(tmp_path):
    circuit = standin("switch").split(".subckt fbswitch")[0]
    result = run(deck("switch", circuit), tmp_path)
    assert result.code != 0
    assert "fb_ioff_pa" not in result.figures
