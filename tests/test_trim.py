import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402


def ideal_ladder(step_mv=1.500, order=None, centre_mv=0.0):
    rail = 2.970
    codes = order or list(range(32))
    taps = [(1.0 + (centre_mv + (code - 15.5) * step_mv) / 1000) / 2.970 * rail for code in codes]
    return taps, [rail] * 32


def test_read_figures_known_answer():
    log = "noise\ncode = 16\ntrip_v = 2.9701\nother = 1\n"
    assert trim.read_figures(log, ["code", "trip_v"]) == {"code": 16.0, "trip_v": 2.9701}


def test_read_figures_missing_fails():
    with pytest.raises(trim.BenchError):
        trim.read_figures("code = 16\n", ["code", "trip_v"])


def test_read_figures_garbled_fails():
    with pytest.raises(trim.BenchError):
        trim.read_figures("code = 1b6\n", ["code"])


def test_read_figures_twice_fails():
    with pytest.raises(trim.BenchError):
        trim.read_figures("code = 16\ncode = 15\n", ["code"])


def test_threshold_error_sign_and_scale():
    assert trim.threshold_error_mv(2.970) == pytest.approx(0.0)
    assert trim.threshold_error_mv(2.970 * 1.005) == pytest.approx(5.0)
    assert trim.threshold_error_mv(2.970 * 0.995) == pytest.approx(-5.0)


def test_ladder_known_step():
    steps = trim.ladder_steps_mv(*ideal_ladder())
    assert len(steps) == 31
    assert all(step == pytest.approx(1.500, rel=1e-9) for step in steps)
    assert trim.ladder_faults(steps) == []


def test_ladder_double_step_fails():
    steps = trim.ladder_steps_mv(*ideal_ladder(step_mv=2 * 1.500))
    assert len(trim.ladder_faults(steps)) == 31


def test_ladder_half_step_fails():
    steps = trim.ladder_steps_mv(*ideal_ladder(step_mv=1.500 / 2))
    assert len(trim.ladder_faults(steps)) == 31


def test_ladder_reversed_fails():
    taps, rails = ideal_ladder()
    steps = trim.ladder_steps_mv(list(reversed(taps)), rails)
    assert len(trim.ladder_faults(steps)) == 31


def test_ladder_swapped_bits_fail():
    # bits 0 and 3 swapped between the logic and the mux
    def swap(code):
        bit0, bit3 = code & 1, (code >> 3) & 1
        return (code & ~0b1001) | (bit0 << 3) | bit3

    taps, rails = ideal_ladder(order=[swap(code) for code in range(32)])
    assert trim.ladder_faults(trim.ladder_steps_mv(taps, rails))


def test_ladder_one_bad_step_found_in_either_place():
    for bad in (3, 27):
        taps, rails = ideal_ladder()
        taps[bad] += 0.0008 / 2.970 * 2.970
        faults = trim.ladder_faults(trim.ladder_steps_mv(taps, rails))
        assert any(f"code {bad - 1} to {bad}:" in fault for fault in faults)
        assert any(f"code {bad} to {bad + 1}:" in fault for fault in faults)


def test_ladder_short_fails():
    taps, rails = ideal_ladder()
    with pytest.raises(trim.BenchError):
        trim.ladder_steps_mv(taps[:31], rails[:31])


def test_trim_header_moves_conditions():
    header = "* ss_cold\n.temp -40\n.param vdd=1.7\n.param vrail=3.3\n"
    moved = trim.trim_header(header)
    assert ".temp 27\n" in moved and ".param vdd=1.8\n" in moved and ".param vrail=3.3" in moved


def test_trim_header_without_temp_fails():
    with pytest.raises(trim.BenchError):
        trim.trim_header(".param vdd=1.7\n")


def test_ladder_old_step_fails_the_span():
    # 1.485 mV steps pass the 5 % window but leave codes 0 and 31 short of 15.5 steps
    taps, rails = ideal_ladder(step_mv=1.485)
    assert trim.ladder_faults(trim.ladder_steps_mv(taps, rails)) == []
    below, above = trim.ladder_span_steps(taps, rails)
    assert below == pytest.approx(15.5 * 1.485 / 1.5)
    assert len(trim.span_faults(below, above)) == 2


def test_ladder_span_known_answer():
    below, above = trim.ladder_span_steps(*ideal_ladder(step_mv=1.52))
    assert below == pytest.approx(15.5 * 1.52 / 1.5)
    assert above == pytest.approx(15.5 * 1.52 / 1.5)
    assert trim.span_faults(below, above) == []


def test_ladder_off_centre_fails_on_the_short_side_only():
    for centre_mv, short_code in ((0.3, 31), (-0.3, 0)):
        below, above = trim.ladder_span_steps(*ideal_ladder(step_mv=1.515, centre_mv=-centre_mv))
        faults = trim.span_faults(below, above)
        assert len(faults) == 1 and faults[0].startswith(f"code {short_code} ")


def test_ladder_span_reversed_fails():
    taps, rails = ideal_ladder(step_mv=1.52)
    below, above = trim.ladder_span_steps(list(reversed(taps)), rails)
    assert below < 0 and above < 0
    assert len(trim.span_faults(below, above)) == 2


def test_ladder_span_short_fails():
    taps, rails = ideal_ladder()
    with pytest.raises(trim.BenchError):
        trim.ladder_span_steps(taps[:31], rails[:31])


def test_ladder_span_not_a_number_fails():
    assert len(trim.span_faults(float("nan"), 16.0)) == 1


def test_rail_source_default_and_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RAIL_SOURCE", raising=False)
    assert trim.rail_source_ohm() == 100
    monkeypatch.setenv("SIGNOFF_RAIL_SOURCE", "1000")
    assert trim.rail_source_ohm() == 1000


def test_rail_source_garbled_fails(monkeypatch):
    for text in ("1k", "", "-5", "0"):
        monkeypatch.setenv("SIGNOFF_RAIL_SOURCE", text)
        with pytest.raises(trim.BenchError):
            trim.rail_source_ohm()
