import collections
import math
import pathlib
import re
import subprocess

import pytest
from scipy.optimize import brentq

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
HEADER = ".param vdd=1.8\n.param vref=1.0\n.param vrail=3.3\n"
KT = 1.380649e-23 * 300.15

Run = collections.namedtuple("Run", "code figures log")


def standin(bench, **params):
    text = (CASES / f"{bench}_standin.spice").read_text().replace("$ROOT", str(ROOT))
    for name, value in params.items():
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.MULTILINE)
        assert count == 1, name
    return text


def deck(bench, circuit, params=""):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    if "@INCLUDES@" in text:
        text = text.replace("@INCLUDES@", HEADER + circuit)
    else:
        title, _, body = text.partition("\n")
        body = "\n".join(line for line in body.splitlines() if not line.startswith(".include $ROOT"))
        text = f"{title}\n{HEADER}{circuit}\n{body}\n"
    # a parameter defined twice takes its last value, so the run's own go at the end
    body, end, rest = text.rpartition("\n.end")
    assert end and not rest.strip()
    return f"{body}\n{params}.end\n"


def run(text, folder):
    # the kit's start-up setting for sky130 decks
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE):
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    return Run(result.returncode, figures, result.stdout + result.stderr)


def clean(result):
    return result.code == 0 and "Error" not in result.log


def failed(result, name):
    # a bench that fails exits non-zero or leaves the figure out
    return result.code != 0 or name not in result.figures


# overdrive

def overdrive_cycles(charge):
    # the rail filter of 100 Ohm and 100 pF delays the crossing by (1 + ln 2) * 10 ns
    return charge / 10e-3 / 1e-6 + 0.017


@pytest.mark.parametrize("offset_v, assert_charge, release_charge", [
    (0.4e-3, 13e-9, 8e-9),
    (-0.6e-3, 8e-9, 13e-9),
])
def test_overdrive_known_threshold_and_delays(tmp_path, offset_v, assert_charge, release_charge):
    circuit = standin("overdrive", offset_v=offset_v, assert_charge=assert_charge, release_charge=release_charge)
    result = run(deck("overdrive", circuit), tmp_path)
    assert clean(result)
    figures = result.figures
    # 11 decisions over 140 mV leave the threshold within 34 uV of rail
    assert figures["threshold_v"] == pytest.approx(2.97 * (1 + offset_v), abs=40e-6)
    assert figures["threshold_tap_mv"] == pytest.approx(1000 * (1 + offset_v), abs=0.015)
    assert figures["assert_cycles"] == pytest.approx(overdrive_cycles(assert_charge), abs=0.005)
    assert figures["release_cycles"] == pytest.approx(overdrive_cycles(release_charge), abs=0.005)


def test_overdrive_fails_when_comparator_never_flips(tmp_path):
    result = run(deck("overdrive", standin("overdrive", offset_v=0.5)), tmp_path)
    assert result.code != 0
    assert not result.figures


def test_overdrive_waits_for_late_bias_ok(tmp_path):
    # bias_ok after the old fixed start at 10 us, and decisions high until then
    circuit = standin("overdrive", bias_delay="14.3u", offset_v=-0.6e-3, assert_charge=8e-9, release_charge=13e-9)
    result = run(deck("overdrive", circuit), tmp_path)
    assert clean(result)
    assert result.figures["threshold_v"] == pytest.approx(2.97 * (1 - 0.6e-3), abs=40e-6)
    assert result.figures["assert_cycles"] == pytest.approx(overdrive_cycles(8e-9), abs=0.005)
    assert result.figures["release_cycles"] == pytest.approx(overdrive_cycles(13e-9), abs=0.005)


def test_overdrive_fails_without_bias_ok(tmp_path):
    result = run(deck("overdrive", standin("overdrive", bias_ok_level=0)), tmp_path)
    assert result.code != 0
    assert not result.figures


@pytest.mark.parametrize("params, missing", [
    ({"assert_charge": 1}, "assert_cycles"),
    ({"release_charge": 1}, "release_cycles"),
])
def test_overdrive_fails_when_uv_never_moves(tmp_path, params, missing):
    result = run(deck("overdrive", standin("overdrive", **params)), tmp_path)
    assert failed(result, missing)


# current

@pytest.mark.parametrize("bias_delay", ["5u", "16.5u"])
def test_current_known_resistors(tmp_path, bias_delay):
    result = run(deck("current", standin("current", bias_delay=bias_delay)), tmp_path)
    assert clean(result)
    # half of the 10 uA drawn while clk is high, on top of 1.8 V across 360 kOhm
    assert result.figures["ivdd_ua"] == pytest.approx(1.8 / 360e3 * 1e6 + 5.0, abs=0.002)
    assert result.figures["irail_ua"] == pytest.approx(3.3 / (1.1e6 + 100) * 1e6, abs=0.002)


@pytest.mark.parametrize("params", [{"bias_delay": "1"}, {"bias_ok_level": 0}])
def test_current_fails_when_bias_ok_never_rises(tmp_path, params):
    result = run(deck("current", standin("current", **params)), tmp_path)
    assert result.code != 0
    assert "ivdd_ua" not in result.figures and "irail_ua" not in result.figures


# function

@pytest.mark.parametrize("code_found", [15, 16])
def test_function_right_supervisor_has_no_errors(tmp_path, code_found):
    result = run(deck("function", standin("function", code_found=code_found)), tmp_path)
    assert clean(result)
    assert result.figures["errors"] == 0
    assert result.figures["code"] == code_found
    assert result.figures["bias_ok_us"] == pytest.approx(4.005, abs=0.002)


@pytest.mark.parametrize("params, check", [
    ({"dip_start": "3u", "dip_stop": "3.5u"}, "uv while bias_ok low"),
    ({"dip_start": "5.5u", "dip_stop": "5.8u"}, "uv while bias_ok low"),
    ({"code_found": 14}, "search code"),
    ({"code_found": 17}, "search code"),
    ({"done_search": 0}, "search flags"),
    ({"error_search": 1}, "search flags"),
    ({"dip_start": "20u", "dip_stop": "21u"}, "uv during search"),
    ({"trip_v": 2.95}, "uv across the trip"),
    ({"trip_v": 2.99}, "uv across the trip"),
    ({"stray_shift": 1}, "start without trim_en"),
    ({"dip_start": "52u", "dip_stop": "53u", "dip_level": 1.8}, "start without trim_en"),
    ({"code_end": 1}, "end stop"),
    ({"error_end": 0}, "end stop"),
])
def test_function_wrong_supervisor_counts_one_error(tmp_path, params, check):
    result = run(deck("function", standin("function", **params)), tmp_path)
    assert result.code == 0
    assert result.figures["errors"] == 1
    assert f"check {check}: fail" in result.log


def test_function_waits_for_late_bias_ok(tmp_path):
    # the stand-in follows a sequence that starts at the first clock edge after bias_ok
    result = run(deck("function", standin("function", bias_delay="12.5u")), tmp_path)
    assert clean(result)
    assert result.figures["errors"] == 0
    assert result.figures["bias_ok_us"] == pytest.approx(12.505, abs=0.002)


def test_function_fails_when_bias_ok_never_rises(tmp_path):
    result = run(deck("function", standin("function", bias_ok_level=0)), tmp_path)
    assert failed(result, "errors")


# noise

def band(ohm, farad, low, high):
    # share of kT/C between two frequencies, for a resistor across a capacitor
    corner = 1 / (2 * math.pi * ohm * farad)
    return 2 / math.pi * (math.atan(high / corner) - math.atan(low / corner))


NOISE_CASES = [
    {"gain": 40, "compare_c": 1e-12, "cp_c": 2e-12, "cm_c": 3e-12, "latch_c": 2e-15, "az_c": 2e-12},
    {"gain": 25, "compare_c": 0.5e-12, "cp_c": 3e-12, "cm_c": 1e-12, "latch_c": 4e-15, "az_c": 1e-12},
]


def noise_run(folder, params):
    # each resistor puts its node's corner near 1 MHz
    values = dict(params, compare_ohm=0.159e-6 / params["compare_c"], latch_ohm=0.159e-6 / params["latch_c"])
    return run(deck("noise", standin("noise", **values)), folder), values


def compare_uv(values):
    return 1e6 * math.sqrt(KT / values["compare_c"] * band(values["compare_ohm"], values["compare_c"], 1e3, 1e9))


def autozero_uv(values):
    held = sum(KT / values[c] * band(100e3, values[c], 1e3, 10e9) for c in ("cp_c", "cm_c"))
    return 1e6 * math.sqrt(held)


def latch_input_uv(values):
    # referred to the latch's differential input
    return 1e6 * math.sqrt(KT / values["latch_c"] * band(values["latch_ohm"], values["latch_c"], 1e3, 500e6))


@pytest.mark.parametrize("params", NOISE_CASES)
def test_noise_known_compare_and_autozero_terms(tmp_path, params):
    result, values = noise_run(tmp_path, params)
    assert clean(result)
    figures = result.figures
    assert figures["gain_tap"] == pytest.approx(params["gain"], rel=1e-4)
    assert figures["capacitance_pf"] == pytest.approx(1e12 * params["az_c"], rel=1e-4)
    assert figures["compare_uv"] == pytest.approx(compare_uv(values), rel=0.005)
    assert figures["autozero_uv"] == pytest.approx(autozero_uv(values), rel=0.005)


@pytest.mark.parametrize("params", NOISE_CASES)
def test_noise_known_latch_term_and_total(tmp_path, params):
    result, values = noise_run(tmp_path, params)
    assert clean(result)
    figures = result.figures
    latch_uv = latch_input_uv(values) / params["gain"]
    assert figures["latch_input_uv"] == pytest.approx(latch_input_uv(values), rel=0.005)
    assert figures["latch_uv"] == pytest.approx(latch_uv, rel=0.005)
    total = math.sqrt(compare_uv(values) ** 2 + autozero_uv(values) ** 2 + latch_uv ** 2)
    assert figures["input_noise_uv"] == pytest.approx(total, rel=0.005)


def test_noise_fails_without_gain(tmp_path):
    result = run(deck("noise", standin("noise", gain=0.5)), tmp_path)
    assert result.code != 0
    assert "input_noise_uv" not in result.figures


def test_noise_fails_without_capacitor_node(tmp_path):
    circuit = standin("noise").replace("rp gp bp", "rp top bp").replace("cp gp bp", "cp top bp")
    result = run(deck("noise", circuit), tmp_path)
    assert failed(result, "input_noise_uv")


# stability

def two_pole_loop(gain, pole1, pole2):
    def excess(frequency):
        return gain / math.sqrt((1 + (frequency / pole1) ** 2) * (1 + (frequency / pole2) ** 2)) - 1

    unity = brentq(excess, pole1, 1e12)
    margin = 180 - math.degrees(math.atan(unity / pole1)) - math.degrees(math.atan(unity / pole2))
    return unity, margin


DIFFERENTIAL_LOOP = {"diff_gain": 1000, "diff_pole1": 10e3, "diff_pole2": 20e6}
COMMON_MODE_LOOP = {"cm_gain": 300, "cm_pole1": 100e3, "cm_pole2": 25e6}


@pytest.mark.parametrize("params", [
    {**DIFFERENTIAL_LOOP, **COMMON_MODE_LOOP},
    {"diff_gain": 300, "diff_pole1": 100e3, "diff_pole2": 25e6, "cm_gain": 1000, "cm_pole1": 10e3, "cm_pole2": 20e6},
])
def test_stability_known_phase_margins(tmp_path, params):
    result = run(deck("stability", standin("stability", **params)), tmp_path)
    assert clean(result)
    figures = result.figures
    autozero_unity, autozero_margin = two_pole_loop(params["diff_gain"], params["diff_pole1"], params["diff_pole2"])
    cmfb_unity, cmfb_margin = two_pole_loop(params["cm_gain"], params["cm_pole1"], params["cm_pole2"])
    assert figures["autozero_pm_deg"] == pytest.approx(autozero_margin, abs=0.1)
    assert figures["autozero_ugf_mhz"] == pytest.approx(autozero_unity / 1e6, rel=0.002)
    assert figures["autozero_dc_gain_db"] == pytest.approx(20 * math.log10(params["diff_gain"]), abs=0.1)
    assert figures["cmfb_pm_deg"] == pytest.approx(cmfb_margin, abs=0.1)
    assert figures["cmfb_ugf_mhz"] == pytest.approx(cmfb_unity / 1e6, rel=0.002)
    assert figures["cmfb_dc_gain_db"] == pytest.approx(20 * math.log10(params["cm_gain"]), abs=0.1)


@pytest.mark.parametrize("params, missing", [
    ({"diff_gain": 0.5}, "autozero_pm_deg"),
    ({"cm_gain": 0.5}, "cmfb_pm_deg"),
])
def test_stability_fails_when_loop_never_reaches_unity(tmp_path, params, missing):
    result = run(deck("stability", standin("stability", **params)), tmp_path)
    assert failed(result, missing)


@pytest.mark.parametrize("params, missing", [
    ({"diff_gain": -1000}, "autozero_pm_deg"),
    ({"cm_gain": -300}, "cmfb_pm_deg"),
])
def test_stability_fails_with_positive_feedback(tmp_path, params, missing):
    result = run(deck("stability", standin("stability", **params)), tmp_path)
    assert failed(result, missing)


# settling

def plate_error_mv(rail, tau, time=500e-9, kick=0.2e-3):
    # the plate settles toward the tap pulled down by the kick, is read 1 ns before the clock
    # edge and is compared with the tap's unloaded ratio times the rail
    step = 0.336958 * rail - 1.0
    return 1000 * abs(-kick - (step - kick) * math.exp(-(time - 1e-9) / tau))


@pytest.mark.parametrize("rise_tau, fall_tau, tight", [
    (100e-9, 70e-9, 0),
    (60e-9, 110e-9, 1),
])
def test_settling_known_time_constants(tmp_path, rise_tau, fall_tau, tight):
    circuit = standin("settling", rise_tau=rise_tau, fall_tau=fall_tau)
    result = run(deck("settling", circuit, f".param tight={tight}\n"), tmp_path)
    assert clean(result)
    # worst of the taps 100 mV above and below vref
    expected = max(plate_error_mv(3.2645, rise_tau), plate_error_mv(2.6709, fall_tau))
    assert result.figures["error_mv"] == pytest.approx(expected, rel=0.005)
    if tight:
        assert result.figures["error_tight_mv"] == pytest.approx(expected, rel=0.005)
        assert result.figures["tolerance_shift_mv"] < 0.002
    else:
        assert "error_tight_mv" not in result.figures


def test_settling_duty_lengthens_the_compare_phase(tmp_path):
    result = run(deck("settling", standin("settling"), ".param duty=0.45\n"), tmp_path)
    assert clean(result)
    assert result.figures["error_mv"] == pytest.approx(plate_error_mv(3.2645, 100e-9, 550e-9), rel=0.005)


def test_settling_waits_for_late_bias_ok(tmp_path):
    # the stand-in's tap is kicked 20 times harder until bias_ok rises, after the fifth clock edge
    result = run(deck("settling", standin("settling", bias_delay="5.3u")), tmp_path)
    assert clean(result)
    expected = max(plate_error_mv(3.2645, 100e-9), plate_error_mv(2.6709, 70e-9))
    assert result.figures["error_mv"] == pytest.approx(expected, rel=0.005)


def test_settling_fails_when_bias_ok_never_rises(tmp_path):
    result = run(deck("settling", standin("settling", bias_ok_level=0)), tmp_path)
    assert result.code != 0
    assert "error_mv" not in result.figures


def test_settling_fails_when_clock_never_crosses(tmp_path):
    result = run(deck("settling", standin("settling", clock_load=10)), tmp_path)
    assert result.code != 0
    assert "error_mv" not in result.figures


def test_settling_fails_without_bottom_plate(tmp_path):
    circuit = standin("settling").replace(" bp ", " plate ")
    result = run(deck("settling", circuit), tmp_path)
    assert result.code != 0
    assert "error_mv" not in result.figures


# startup

SETTLED_US = 3 + 0.5 * math.log(20) - 1.8


@pytest.mark.parametrize("dip_start, dip_stop, expected_us", [
    (0, 0, SETTLED_US),
    ("3.4u", "3.6u", SETTLED_US),
    ("8u", "8.2u", 8.2 - 1.8),
])
def test_startup_known_delay(tmp_path, dip_start, dip_stop, expected_us):
    result = run(deck("startup", standin("startup", dip_start=dip_start, dip_stop=dip_stop)), tmp_path)
    assert clean(result)
    figures = result.figures
    # the last sample outside the band is up to one 10 ns step early
    assert expected_us - 0.011 < figures["settle_us"] <= expected_us + 0.001
    assert figures["ibias_ua"] == pytest.approx(1.0, abs=1e-4)
    assert figures["ibias_total_ua"] == pytest.approx(2.0, abs=1e-4)


@pytest.mark.parametrize("ok_delay", [4e-6, 6e-6])
def test_startup_bias_ok_time_and_current(tmp_path, ok_delay):
    result = run(deck("startup", standin("startup", ok_delay=ok_delay)), tmp_path)
    assert clean(result)
    # bias_ok crosses half of vdd 10 ns into its ramp, vdd reaches 90 % at 1.8 us
    crossing = ok_delay + 10e-9
    assert result.figures["ok_us"] == pytest.approx((crossing - 1.8e-6) * 1e6, abs=0.002)
    # current averaged over the 100 ns before bias_ok
    start = crossing - 100e-9
    average = 1 - 0.5e-6 / 100e-9 * (math.exp(-(start - 3e-6) / 0.5e-6) - math.exp(-(crossing - 3e-6) / 0.5e-6))
    assert result.figures["ok_current_pct"] == pytest.approx(100 * average, abs=0.05)


def test_startup_final_drift(tmp_path):
    # a 20 % dip over the last 20 ns of the run
    result = run(deck("startup", standin("startup", dip_start="19.98u", dip_stop="21u")), tmp_path)
    assert clean(result)
    # the dip's edge is interpolated over one 10 ns step, up to 0.2 % of the late half
    assert result.figures["final_drift_pct"] == pytest.approx(100 * (0.996 - 1) / 0.998, abs=0.1)
    assert result.figures["ibias_ua"] == pytest.approx(0.998, abs=1e-3)


@pytest.mark.parametrize("dip_start, dip_stop", [("19.5u", "21u"), ("17u", "18.5u")])
def test_startup_fails_while_current_moves(tmp_path, dip_start, dip_stop):
    result = run(deck("startup", standin("startup", dip_start=dip_start, dip_stop=dip_stop)), tmp_path)
    assert result.code != 0
    assert "settle_us" not in result.figures


@pytest.mark.parametrize("params", [{"current": 0}, {"current": "-1u"}, {"ok_delay": 1}])
def test_startup_fails_without_start(tmp_path, params):
    result = run(deck("startup", standin("startup", **params)), tmp_path)
    assert result.code != 0
    assert "settle_us" not in result.figures


# powerup

@pytest.mark.parametrize("uv_drop, dip_drop, expected_v", [
    (0.3, 0.3, 0.9 - 0.3 - 0.3),
    (0.45, 0.05, 0.8 - 0.45),
])
def test_powerup_known_margin(tmp_path, uv_drop, dip_drop, expected_v):
    # the smallest margin is either at 1.6 V or during a dip at full supply
    circuit = standin("powerup", uv_drop=uv_drop, dip_start="10u", dip_stop="11u", dip_drop=dip_drop)
    result = run(deck("powerup", circuit), tmp_path)
    assert clean(result)
    figures = result.figures
    assert figures["errors"] == 0
    # the first sample past 1.6 V may be 18 mV of vdd further up
    assert expected_v - 1e-4 <= figures["uv_margin_v"] < expected_v + 0.01
    assert figures["bias_ok_after_1v6_us"] == pytest.approx(3.01 - 1.6 / 1.8, abs=0.002)


@pytest.mark.parametrize("params, check", [
    ({"dip_start": "10u", "dip_stop": "10.05u", "dip_drop": 1}, "uv held below the trip"),
    ({"trip_v": 2.8}, "dec low once biased"),
])
def test_powerup_wrong_supervisor_counts_one_error(tmp_path, params, check):
    result = run(deck("powerup", standin("powerup", **params)), tmp_path)
    assert result.code == 0
    assert result.figures["errors"] == 1
    assert f"check {check}: fail" in result.log


def test_powerup_waits_for_late_bias_ok(tmp_path):
    # bias_ok after the 26 us run that a fixed end would have read dec in
    result = run(deck("powerup", standin("powerup", bias_delay="30u")), tmp_path)
    assert clean(result)
    assert result.figures["errors"] == 0
    assert result.figures["bias_ok_after_1v6_us"] == pytest.approx(30.01 - 1.6 / 1.8, abs=0.002)


def test_powerup_fails_when_bias_ok_never_rises(tmp_path):
    result = run(deck("powerup", standin("powerup", bias_delay=1)), tmp_path)
    assert failed(result, "errors")
