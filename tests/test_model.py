import importlib.util
import json
import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from model import comparator, divider, mismatch, records, threshold  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

HEADER = ".param vdd=1.8\n.param vref=1.0\n.param vrail=3.3\n.option seed=1\n.temp 27\n"
IDEAL = divider.tap_ratios(*divider.ideal_divider())


# divider

def test_ideal_divider_steps_exactly_one_code():
    assert divider.code_steps(IDEAL) == pytest.approx(np.full(31, 0.0015), rel=1e-12)
    assert divider.code_steps_mv(IDEAL) == pytest.approx(np.full(31, 1.5), rel=1e-12)
    assert (IDEAL[15] + IDEAL[16]) / 2 == pytest.approx(1 / 2.970, rel=1e-12)


def test_tap_ratios_known_string():
    ratios = divider.tap_ratios(100.0, np.full(31, 2.0), 38.0)
    assert ratios[0] == pytest.approx(100 / 200)
    assert ratios[31] == pytest.approx(162 / 200)


def test_tap_ratios_need_31_segments():
    with pytest.raises(divider.DividerError):
        divider.tap_ratios(100.0, np.full(30, 2.0), 38.0)


def test_divider_string_walk():
    order = divider.string_groups(divider.divider_strips((CASES / "model_divider.spice").read_text()))
    assert [node for node, _ in order][:3] == ["b1", "t0", "t1"]
    assert order[-1][0] == "vrail" and len(order[-2][1]) == 2
    unit = sum(divider.strip_ohm(0.69, 69.2))
    segment = sum(divider.strip_ohm(0.69, 2.43))
    strips = [sum(divider.strip_ohm(width, length)) for _, group in order for width, length in group]
    bottom, segments, top = mismatch.sections(order, strips)
    assert bottom == pytest.approx(2 * unit)
    assert segments == pytest.approx(np.full(31, segment))
    assert top == pytest.approx(1.5 * unit)


def test_divider_strip_off_the_string_fails():
    text = (CASES / "model_divider.spice").read_text().replace(
        ".ends", "XRX t5 t9 vss sky130_fd_pr__res_high_po_0p69 L=2.43 mult=1 m=1\n.ends")
    with pytest.raises(divider.DividerError):
        divider.string_groups(divider.divider_strips(text))


def test_divider_unread_line_fails():
    text = (CASES / "model_divider.spice").read_text().replace("L=2.43", "W=2.43", 1)
    with pytest.raises(divider.DividerError):
        divider.divider_strips(text)


def test_divider_missing_fails():
    with pytest.raises(divider.DividerError):
        divider.divider_strips(".subckt tapmux a b\n.ends\n")


# comparator and threshold

def test_known_offset_moves_trip_by_offset_over_ratio():
    for offset_v in (0.7e-3, -1.3e-3):
        moved = threshold.trip_v(IDEAL[16], 1.0, offset_v) - threshold.trip_v(IDEAL[16], 1.0, 0.0)
        assert moved == pytest.approx(offset_v / IDEAL[16], rel=1e-9)


def test_tap_error_sign_and_scale():
    assert threshold.tap_error_mv(2.970 * 1.005) == pytest.approx(5.0)
    assert threshold.tap_error_mv(2.970 * 0.995) == pytest.approx(-5.0)
    assert threshold.tap_delta_mv(2.970 * 1.001, 2.970) == pytest.approx(1.0)
    assert threshold.tap_delta_mv(2.970, 2.970 * 1.001) == pytest.approx(-1.0)


@pytest.mark.parametrize("target", range(32))
def test_search_finds_highest_code_below_threshold(target):
    rail_v = threshold.TRIM_RAIL_V
    # threshold a third of a step above the target's tap
    level = IDEAL[target] * rail_v + 0.5e-3
    assert threshold.search_code(IDEAL, rail_v, level) == target


def test_search_end_stops():
    assert threshold.search_code(IDEAL, 2.9678, 0.5) == 0
    assert threshold.search_code(IDEAL, 2.9678, 1.5) == 31


def test_search_rows_side_by_side():
    levels = np.array([IDEAL[5] * 2.9678 + 0.5e-3, IDEAL[26] * 2.9678 + 0.5e-3])
    codes = threshold.search_code(np.stack([IDEAL, IDEAL]), 2.9678, levels)
    assert list(codes) == [5, 26]


def test_search_noise_needs_a_generator():
    with pytest.raises(comparator.ComparatorError):
        threshold.search_code(IDEAL, 2.9678, 1.0, noise_v=1e-4)


def test_error_after_trim_known_answer():
    code, error = threshold.error_after_trim_mv(IDEAL, 1.0, IDEAL, 1.0)
    assert code == 15
    assert error == pytest.approx(1000 * (1 / (1 - 0.5 * 0.0015) - 1), rel=1e-9)


def test_kt_over_c_of_both_capacitors():
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 / 2e-12)
    assert comparator.kt_over_c_v(2e-12, 27) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(64.37e-6, abs=0.01e-6)


def test_noise_sum_with_known_kt_over_c():
    floor = comparator.kt_over_c_v(2e-12, 27)
    held = math.sqrt(floor**2 + 30e-6**2)
    assert comparator.preamp_held_v(held, 2e-12, 27) == pytest.approx(30e-6, rel=1e-9)
    total = comparator.input_noise_v(held, 40e-6, 3e-3, 37.5)
    assert total == pytest.approx(math.sqrt(floor**2 + 30e-6**2 + 40e-6**2 + 80e-6**2), rel=1e-9)


def test_held_noise_below_kt_over_c_fails():
    with pytest.raises(comparator.ComparatorError):
        comparator.preamp_held_v(0.9 * comparator.kt_over_c_v(2e-12, 27), 2e-12, 27)


@pytest.mark.parametrize("gain", [0.0, 1.0, float("nan")])
def test_noise_without_gain_fails(gain):
    with pytest.raises(comparator.ComparatorError):
        comparator.input_noise_v(80e-6, 75e-6, 3e-3, gain)


# bench parsing and pick

def noise_figures(text):
    return bench.trim.read_figures(text, bench.NOISE_FIGURES)


def test_noise_log_read():
    figures = noise_figures((CASES / "model_noise.log").read_text())
    assert figures["gain_tap"] == pytest.approx(36.3254)
    terms = bench.noise_terms(figures, 85)
    assert terms["latch_uv"] == pytest.approx(2967.15 / 36.3254, rel=1e-6)
    assert terms["input_noise_uv"] == pytest.approx(155.6, abs=0.1)


@pytest.mark.parametrize("change", [
    ("gain_tap = 3.6325400000e+01", "gain_tap = 3.63x54e+01"),
    ("compare_uv = 8.7064700000e+01\n", ""),
    ("latch_input_uv = 2.9671500000e+03", "latch_input_uv = 2.9671500000e+03\nlatch_input_uv = 1"),
])
def test_garbled_or_missing_noise_figure_fails(change):
    text = (CASES / "model_noise.log").read_text().replace(*change)
    with pytest.raises(bench.BenchError):
        noise_figures(text)


def test_held_noise_below_floor_fails_the_bench():
    figures = noise_figures((CASES / "model_noise.log").read_text())
    figures["autozero_uv"] = 50.0
    with pytest.raises(bench.BenchError):
        bench.noise_terms(figures, 85)


def test_trip_log_read():
    text = (CASES / "model_trip.log").read_text()
    figures = bench.trim.read_figures(text, ["bias_high", "trip_15", "trip_16"])
    assert figures["trip_15"] == pytest.approx(2.9722994844)
    with pytest.raises(bench.BenchError):
        bench.trim.read_figures(text, ["bias_high", "trip_15", "trip_16", "trip_3"])


def ratio_figures(ratios):
    figures = {f"ratio_{code}": ratio for code, ratio in enumerate(ratios)}
    figures.update({f"lines_{code}": float(code) for code in range(32)})
    return figures


def test_ratio_table_read():
    assert bench.ratio_table(ratio_figures(IDEAL)) == pytest.approx(list(IDEAL))


def test_ratio_table_wrong_code_lines_fail():
    figures = ratio_figures(IDEAL)
    figures["lines_9"] = 1.0
    with pytest.raises(bench.BenchError):
        bench.ratio_table(figures)


def test_ratio_table_out_of_range_fails():
    figures = ratio_figures(IDEAL)
    figures["ratio_4"] = 1.2
    with pytest.raises(bench.BenchError):
        bench.ratio_table(figures)


@pytest.mark.parametrize("deltas, worst", [
    ([0.2, -0.5, 0.3], -0.5),
    ([0.3, -0.5, 0.2], -0.5),
    ([-0.5, 0.3, 0.2], -0.5),
    ([0.6, -0.4], 0.6),
    ([-0.4, 0.6], 0.6),
    ([-0.1, -0.3], -0.3),
    ([-0.3, -0.1], -0.3),
])
def test_worst_delta_keeps_its_sign(deltas, worst):
    assert bench.worst_delta(deltas) == worst


def test_worst_delta_of_nothing_fails():
    with pytest.raises(bench.BenchError):
        bench.worst_delta([])


def test_trip_codes():
    assert bench.trip_codes(16) == [16, 15]
    assert bench.trip_codes(15) == [15, 16]
    assert bench.trip_codes(3) == [3, 15, 16]


def test_deck_placeholder_left_fails():
    with pytest.raises(bench.BenchError):
        bench.deck_text("trip", HEADER)


# decks on stand-ins

def tap_standin():
    bottom, segments, top = divider.ideal_divider()
    taps = " ".join(f"t{code}" for code in range(32))
    lines = [f".subckt divider vrail vss {taps}", f"rbottom vss t0 {bottom}"]
    lines += [f"rsegment{code} t{code} t{code + 1} {value}" for code, value in enumerate(segments)]
    lines += [f"rtop t31 vrail {top}", ".ends", f".subckt tapmux {taps} c0 c1 c2 c3 c4 vtap vdd vss"]
    lines.append("bcode code vss v = " + " + ".join(f"{1 << bit} * (v(c{bit}) > v(vdd) / 2)" for bit in range(5)))
    lines += [f"bpass{code} t{code} vtap i = 1m * (v(t{code}) - v(vtap)) * (abs(v(code) - {code}) < 0.5)"
              for code in range(32)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def standins(offset_v):
    comparator_text = (CASES / "comparator_standin.spice").read_text()
    comparator_text = comparator_text.replace(".param offset_v=0.7m", f".param offset_v={offset_v}")
    return HEADER + tap_standin() + comparator_text


def run_deck(text, folder):
    deck = folder / "deck.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    return result.returncode, dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))


def test_divider_deck_gives_ideal_ratios(tmp_path):
    code, figures = run_deck(bench.deck_text("divider", standins(0.7e-3)), tmp_path)
    assert code == 0
    ratios = bench.ratio_table({name: float(value) for name, value in figures.items()})
    assert ratios == pytest.approx(list(IDEAL), rel=1e-7)


@pytest.mark.parametrize("offset_v", [0.7e-3, -1.3e-3])
def test_offset_deck_finds_known_offset(tmp_path, offset_v):
    code, figures = run_deck(bench.deck_text("offset", standins(offset_v)), tmp_path)
    assert code == 0
    assert figures["bias_high"] == "1"
    # 7 decisions over 8 mV leave the offset within 31 uV
    assert float(figures["offset_mv"]) == pytest.approx(1000 * offset_v, abs=0.032)


def test_offset_deck_fails_outside_its_window(tmp_path):
    code, figures = run_deck(bench.deck_text("offset", standins(6e-3)), tmp_path)
    assert code != 0
    assert "offset_mv" not in figures


def analog_standins(offset_v, bias_at="0"):
    text = (CASES / "model_analog_standin.spice").read_text()
    line = ".param offset_v=0.7m bias_at=0"
    assert line in text
    text = text.replace(line, f".param offset_v={offset_v} bias_at={bias_at}")
    return bench.analog_top(HEADER + tap_standin() + text)


# the stand-in divider draws 3.67 uA, which the 100 Ohm rail source drops
SEARCH_RAIL = "2.968170"


# bias_ok high at the operating point, rising at once, or rising late
BIAS_TIMES = ["-1u", "0", "10.7u"]


@pytest.mark.parametrize("offset_v", [0.7e-3, -4e-3, 2.5e-3])
@pytest.mark.parametrize("bias_at", BIAS_TIMES)
def test_search_deck_matches_the_model(tmp_path, offset_v, bias_at):
    text = bench.deck_text("search", analog_standins(offset_v, bias_at), rail=SEARCH_RAIL)
    code, figures = run_deck(text, tmp_path)
    assert code == 0
    expected = threshold.search_code(IDEAL, 2.9678, 1.0 + offset_v)
    assert int(figures["code"]) == expected
    assert expected == {0.7e-3: 16, -4e-3: 13, 2.5e-3: 17}[offset_v]
    assert float(figures["bias_ok_us"]) == pytest.approx(max(0.0, float(bias_at.rstrip("u"))), abs=0.02)


def test_search_deck_fails_without_bias_ok(tmp_path):
    text = bench.deck_text("search", analog_standins(0.7e-3, "1"), rail=SEARCH_RAIL)
    code, figures = run_deck(text, tmp_path)
    assert code != 0
    assert "code" not in figures


@pytest.mark.parametrize("codes", [[16, 15], [3, 15, 16]])
@pytest.mark.parametrize("bias_at", BIAS_TIMES)
def test_trip_deck_finds_known_trips(tmp_path, codes, bias_at):
    offset_v = 0.7e-3
    text = bench.deck_text("trip", analog_standins(offset_v, bias_at), codes=" ".join(map(str, codes)))
    code, figures = run_deck(text, tmp_path)
    assert code == 0
    for held in codes:
        measured = float(figures[f"trip_{held}"])
        expected = float(threshold.trip_v(IDEAL[held], 1.0, offset_v))
        # 8 decisions over 12 mV at the tap leave each trip within 24 uV there,
        # while a trip read at the rail source would sit 0.12 mV (tap) high
        assert threshold.tap_delta_mv(measured, expected) == pytest.approx(0, abs=0.024)


def test_trip_deck_fails_outside_its_window(tmp_path):
    text = bench.deck_text("trip", analog_standins(8e-3), codes="16 15")
    code, figures = run_deck(text, tmp_path)
    assert code != 0
    assert "trip_15" not in figures


def test_trip_deck_fails_without_bias_ok(tmp_path):
    text = bench.deck_text("trip", analog_standins(0.7e-3, "1"), codes="16 15")
    code, figures = run_deck(text, tmp_path)
    assert code != 0
    assert "trip_16" not in figures


@pytest.mark.parametrize("value", [-1.0, float("nan")])
def test_bias_time_not_a_time_fails(value):
    with pytest.raises(bench.BenchError):
        bench.bias_ok_us("search", {"bias_ok_us": value})
    assert bench.bias_ok_us("search", {"bias_ok_us": 10.7}) == 10.7


# records

def test_kit_constant_read_once():
    text = "+ sw_mm_sky130_fd_pr__res_high_po = 2.060e-02 ;  poly\n+ sw_mm_other = 1\n"
    assert mismatch.kit_constant(text, mismatch.BODY_CONSTANT) == pytest.approx(0.0206)
    with pytest.raises(mismatch.MismatchError):
        mismatch.kit_constant(text + text, mismatch.BODY_CONSTANT)
    with pytest.raises(mismatch.MismatchError):
        mismatch.kit_constant("", mismatch.BODY_CONSTANT)


def test_ratio_draws_scale_with_the_constants():
    order = divider.string_groups(divider.divider_strips((CASES / "model_divider.spice").read_text()))
    still = mismatch.ratio_draws(order, 0.0, 0.0, 10, np.random.default_rng(1))
    assert np.all(still == 0)
    small = mismatch.ratio_draws(order, 0.01, 0.0, 4000, np.random.default_rng(1))
    large = mismatch.ratio_draws(order, 0.02, 0.0, 4000, np.random.default_rng(1))
    assert np.std(large[:, 16]) / np.std(small[:, 16]) == pytest.approx(2, rel=0.02)


def test_seeded_deck_turns_mismatch_on():
    deck = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n"
    assert records.seeded_deck(deck, 7) == "* tt\n.param MC_MM_SWITCH=1\n.option seed=7 reltol=1e-4\n"
    with pytest.raises(records.RecordError):
        records.seeded_deck(".option seed=1\n", 7)


def test_ramp_and_toggles_without_noise():
    tap = records.ramp_mv(0.1)
    assert tap.size == 40001 and tap[0] == 2.0 and tap[-1] == -2.0
    uv = records.uv_on_ramp(tap, 0.0, None)
    assert records.toggles(uv) == 1
    assert not uv[0] and uv[-1]
    assert records.chatter_band_mv(tap, uv) == 0


def test_toggles_and_band_known_answer():
    tap = np.linspace(1.0, -1.0, 21)
    uv = tap < 0
    uv[[8, 13]] = ~uv[[8, 13]]
    assert records.toggles(uv) == 5
    assert records.chatter_band_mv(tap, uv, margin=0.1) == pytest.approx(0.6)
    with pytest.raises(records.RecordError):
        records.chatter_band_mv(tap, np.zeros(21, dtype=bool))


@pytest.mark.parametrize("flipped", [1, 19])
def test_band_near_the_ramp_ends_fails(flipped):
    tap = np.linspace(1.0, -1.0, 21)
    uv = tap < 0
    uv[flipped] = ~uv[flipped]
    with pytest.raises(records.RecordError):
        records.chatter_band_mv(tap, uv, margin=0.1)


def test_noisy_ramp_toggles_near_their_expectation():
    tap = records.ramp_mv(0.1)
    uv = records.uv_on_ramp(tap, 145e-6, np.random.default_rng(1))
    expected = records.expected_toggles(tap, 145e-6)
    # about 1.13 noise sigmas over the step a decision
    assert expected == pytest.approx(2 / math.sqrt(math.pi) * 0.145 / 1e-4, rel=0.01)
    assert records.toggles(uv) == pytest.approx(expected, rel=0.1)


def parameters_case():
    return {"ratios": list(IDEAL), "trim_ratios": list(IDEAL), "offset_mv": 0.0, "trim_offset_mv": 0.0,
            "vref_v": 1.0, "noise_terms": {"input_noise_uv": 145.0}, "transistor_code": 15}


def test_yield_draws_without_mismatch_or_noise():
    changes = np.zeros((3, 32))
    codes, errors = records.yield_draws(parameters_case(), changes, 0.0, 0.0, np.random.default_rng(1))
    assert list(codes) == [15, 15, 15]
    assert errors == pytest.approx(np.full(3, 1000 * (1 / (1 - 0.5 * 0.0015) - 1)))


def test_load_run_needs_every_file(tmp_path):
    (tmp_path / "parameters.json").write_text(json.dumps(parameters_case()))
    with pytest.raises(records.RecordError):
        records.load_run(tmp_path)
    for name in ("header.spice", "cells.spice", "offset.sp"):
        (tmp_path / name).write_text("* stand-in\n")
    assert records.load_run(tmp_path)["transistor_code"] == 15
    (tmp_path / "parameters.json").write_text("{\"ratios\": [0.3")
    with pytest.raises(records.RecordError):
        records.load_run(tmp_path)


def test_trim_range_known_answer():
    # 15.5 steps of 0.15 % either side of the trip ratio
    assert records.trim_range_pct(IDEAL) == pytest.approx((2.325, 2.325), rel=1e-9)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_trim_range_takes_the_least_of_each_side(order):
    low_start = IDEAL + 0.0002 / 2.970
    short_top = IDEAL - 0.0003 / 2.970
    rows = np.stack([[low_start, short_top][index] for index in order])
    below, above = records.trim_range_pct(rows)
    assert below == pytest.approx(2.325 - 0.02)
    assert above == pytest.approx(2.325 - 0.03)


def test_trim_range_reversed_ladder_is_negative():
    below, above = records.trim_range_pct(IDEAL[::-1])
    assert below < 0 and above < 0


@pytest.mark.parametrize("ratios", [IDEAL[:31], np.where(np.arange(32) == 31, np.nan, IDEAL), []])
def test_trim_range_short_or_garbled_fails(ratios):
    with pytest.raises(records.RecordError):
        records.trim_range_pct(ratios)
