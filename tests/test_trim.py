import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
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


# ladder figures

@pytest.mark.parametrize("steps, worst", [
    ([1.5, 1.56, 1.41, 1.5], -6.0),
    ([1.5, 1.41, 1.56, 1.5], -6.0),
    ([1.44, 1.59], 6.0),
    ([1.59, 1.44], 6.0),
    ([1.5, 1.5], 0.0),
])
def test_worst_step_error_keeps_its_sign(steps, worst):
    assert trim.worst_step_error_pct(steps) == pytest.approx(worst)


def test_worst_step_error_of_nothing_or_not_a_number_fails():
    with pytest.raises(trim.BenchError):
        trim.worst_step_error_pct([])
    with pytest.raises(trim.BenchError):
        trim.worst_step_error_pct([1.5, float("nan")])


def test_ladder_figures_known_answer():
    figures = trim.ladder_figures(*ideal_ladder())
    assert figures["ladder_step_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["ladder_step_min_mv"] == pytest.approx(1.5)
    assert figures["ladder_step_max_mv"] == pytest.approx(1.5)
    assert figures["ladder_code0_steps"] == pytest.approx(15.5)
    assert figures["ladder_code31_steps"] == pytest.approx(15.5)
    assert figures["ladder_span_steps"] == pytest.approx(15.5)


def test_ladder_figures_double_and_reversed():
    assert trim.ladder_figures(*ideal_ladder(step_mv=3.0))["ladder_step_error_pct"] == pytest.approx(100)
    taps, rails = ideal_ladder()
    figures = trim.ladder_figures(list(reversed(taps)), rails)
    assert figures["ladder_step_error_pct"] == pytest.approx(-200)
    assert figures["ladder_span_steps"] == pytest.approx(-15.5)


@pytest.mark.parametrize("centre_mv, short", [(0.6, "ladder_code0_steps"), (-0.6, "ladder_code31_steps")])
def test_ladder_span_is_the_shorter_side(centre_mv, short):
    # the centre moved up by 0.4 of a step leaves code 0 short, moved down code 31
    figures = trim.ladder_figures(*ideal_ladder(centre_mv=centre_mv))
    assert figures[short] == pytest.approx(15.1)
    assert figures["ladder_span_steps"] == pytest.approx(15.1)


def test_ladder_figures_short_or_not_a_number_fails():
    taps, rails = ideal_ladder()
    with pytest.raises(trim.BenchError):
        trim.ladder_figures(taps[:31], rails[:31])
    taps[0] = float("nan")
    with pytest.raises(trim.BenchError):
        trim.ladder_figures(taps, rails)


def test_ratio_shift_sign_and_scale():
    ratio = 1 / 2.970
    assert trim.ratio_shift_mv(ratio, ratio * 1.0015) == pytest.approx(1.5)
    assert trim.ratio_shift_mv(ratio * 1.0015, ratio) == pytest.approx(-1.5)


# decks on the whole-circuit stand-in

HEADER = ".param vdd=1.8\n.param vref=1.0\n.param vrail=3.3\n"


def standin(**params):
    text = (CASES / "veedaz_standin.spice").read_text()
    line = ".param trip_v=2.9713 step=0.0015 bias_at=4u found=19"
    assert line in text
    values = dict(trip_v="2.9713", step="0.0015", bias_at="4u", found="19") | params
    return HEADER + text.replace(line, ".param " + " ".join(f"{key}={value}" for key, value in values.items()))


def run(text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(text.replace("@RAIL_SOURCE@", "100"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    return result.returncode, result.stdout


def ladder_figures(log):
    names = [f"{kind}_{code}" for kind in ("tap", "rail") for code in range(32)]
    figures = trim.read_figures(log, names)
    return trim.ladder_figures([figures[f"tap_{code}"] for code in range(32)],
                               [figures[f"rail_{code}"] for code in range(32)])


@pytest.mark.parametrize("step, error_pct", [("0.0015", 0.0), ("0.003", 100.0)])
def test_ladder_deck_reads_known_steps(tmp_path, step, error_pct):
    code, log = run(trim.ladder_deck((trim.DECKS / "ladder.sp").read_text(), standin(step=step)), tmp_path, "ladder")
    assert code == 0
    figures = ladder_figures(log)
    # the stand-in's taps are read to seven digits, about 0.3 uV at the tap
    assert figures["ladder_step_error_pct"] == pytest.approx(error_pct, abs=0.1)
    assert figures["ladder_span_steps"] == pytest.approx(15.5 * float(step) / 0.0015, abs=0.01)


@pytest.mark.parametrize("bias_at", ["1.5u", "4u", "10.7u"])
def test_search_deck_waits_for_bias_ok(tmp_path, bias_at):
    text = trim.search_deck((trim.DECKS / "search.sp").read_text(), standin(bias_at=bias_at))
    code, log = run(text, tmp_path, "search")
    assert code == 0
    figures = trim.read_figures(log, ["code", "trim_done", "trim_error", "search_tap_ratio", "bias_ok_us",
                                      "search_rail_v"])
    assert figures["code"] == 19 and figures["trim_done"] == 1 and figures["trim_error"] == 0
    assert figures["bias_ok_us"] == pytest.approx(float(bias_at[:-1]), abs=0.02)
    assert figures["search_tap_ratio"] == pytest.approx((1 + 0.0015 * 3.5) / 2.970, rel=1e-5)
    assert figures["search_rail_v"] == pytest.approx(2.9678, abs=20e-6)


def test_search_deck_fails_without_bias_ok(tmp_path):
    text = trim.search_deck((trim.DECKS / "search.sp").read_text(), standin(bias_at="1"))
    code, log = run(text, tmp_path, "search")
    assert code != 0
    assert "bias_ok never rose" in log
    with pytest.raises(trim.BenchError):
        trim.read_figures(log, ["code"])
