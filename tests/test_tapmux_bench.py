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
