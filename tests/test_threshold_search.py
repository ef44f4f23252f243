import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
HEADER = ".param vdd=1.8\n.param vref=1.0\n.param vrail=3.3\n"


def run(deck_text, folder):
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, figures


def tap_standins(ratio):
    # tap 16 at ratio of the rail, the other taps idle, and a mux that passes tap 16
    taps = " ".join(f"t{code}" for code in range(32))
    lines = [f".subckt divider vrail vss {taps}",
             f"rtop vrail t16 {808e3 * (1 - ratio)}", f"rbottom t16 vss {808e3 * ratio}"]
    lines += [f"ridle{code} t{code} t16 1k" for code in range(32) if code != 16]
    lines += [".ends", f".subckt tapmux {taps} c0 c1 c2 c3 c4 vtap vdd vss", "rpass t16 vtap 10k", ".ends"]
    return "\n".join(lines) + "\n"


def offset_deck(offset_v, ratio=1 / 2.97, bench="offset", **params):
    # block stand-ins, of which the Thevenin deck uses bias, phase generator and comparator
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    lines = [line.replace("$ROOT", str(ROOT)) for line in deck.splitlines()
             if not line.startswith(".include $ROOT/spice")]
    standin = (CASES / "comparator_standin.spice").read_text()
    standin = standin.replace(".param offset_v=0.7m", f".param offset_v={offset_v}")
    for name, value in params.items():
        standin, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", standin, flags=re.MULTILINE)
        assert count == 1, name
    top = f".include {ROOT}/spice/veedaz_analog.spice"
    return "\n".join([lines[0], HEADER, tap_standins(ratio), standin, top] + lines[1:]) + "\n"


def trip_deck(trip_v, source_ohm=100, bias_at="4u"):
    deck = (ROOT / "benches" / "trim" / "trip.sp").read_text()
    standin = (CASES / "veedaz_standin.spice").read_text()
    standin = standin.replace("trip_v=2.9713", f"trip_v={trip_v}").replace("bias_at=4u", f"bias_at={bias_at}")
    return (deck.replace("@INCLUDES@", HEADER + standin).replace("@TRIM_IN@", "0 0 0 0 high")
            .replace("@RAIL_SOURCE@", str(source_ohm)))


@pytest.mark.parametrize("offset_v", [0.7e-3, -1.3e-3])
@pytest.mark.parametrize("ratio", [1 / 2.97, 1 / 3.05])
def test_offset_search_finds_known_offset(tmp_path, offset_v, ratio):
    # the offset is read at the tap, so the divider's ratio must not enter
    code, figures = run(offset_deck(offset_v, ratio), tmp_path)
    assert code == 0
    # 8 decisions over 8 mV leave the offset within 16 uV
    assert float(figures["offset_mv"]) == pytest.approx(1000 * offset_v, abs=0.02)


@pytest.mark.parametrize("offset_v", [0.7e-3, -1.3e-3])
@pytest.mark.parametrize("ratio", [1 / 2.97, 1 / 3.05])
def test_offset_search_on_the_analog_top(tmp_path, offset_v, ratio):
    # the divider and mux stand-ins feed the comparator through the analog top
    code, figures = run(offset_deck(offset_v, ratio, bench="offset_top"), tmp_path)
    assert code == 0
    assert float(figures["offset_mv"]) == pytest.approx(1000 * offset_v, abs=0.02)


def test_offset_search_fails_on_a_tap_ratio_out_of_range(tmp_path):
    code, figures = run(offset_deck(0.7e-3, 0.5, bench="offset_top"), tmp_path)
    assert code != 0
    assert "offset_mv" not in figures


def test_offset_search_waits_for_late_bias_ok(tmp_path):
    # the stand-in decides high until bias_ok rises, 5.3 us in
    code, figures = run(offset_deck(-1.3e-3, bias_delay="5.3u"), tmp_path)
    assert code == 0
    assert float(figures["offset_mv"]) == pytest.approx(-1.3, abs=0.02)


def test_offset_search_fails_when_bias_ok_never_rises(tmp_path):
    code, figures = run(offset_deck(0.7e-3, bias_ok_level=0), tmp_path)
    assert code != 0
    assert "offset_mv" not in figures


def test_offset_search_fails_when_comparator_never_flips(tmp_path):
    code, figures = run(offset_deck(0.1), tmp_path)
    assert code != 0
    assert "offset_mv" not in figures


@pytest.mark.parametrize("trip_v", [2.9713, 2.9302])
@pytest.mark.parametrize("source_ohm", [100, 1000])
def test_trip_search_finds_known_trip(tmp_path, trip_v, source_ohm):
    # the stand-in loads the rail like the divider, so a 1 kOhm source drops 3.7 mV
    code, figures = run(trip_deck(trip_v, source_ohm), tmp_path)
    assert code == 0
    # 11 decisions over 140 mV leave the trip within 34 uV of rail
    assert float(figures["trip_v"]) == pytest.approx(trip_v, abs=40e-6)
    assert figures["uv_below"] == "1" and figures["uv_above"] == "0"


def test_trip_search_fails_outside_its_range(tmp_path):
    code, figures = run(trip_deck(3.2), tmp_path)
    assert code != 0
    assert "trip_v" not in figures


@pytest.mark.parametrize("bias_at", ["1.5u", "10.7u"])
def test_trip_search_waits_for_bias_ok(tmp_path, bias_at):
    # the stand-in's decision reads high until bias_ok rises
    code, figures = run(trip_deck(2.9302, bias_at=bias_at), tmp_path)
    assert code == 0
    assert float(figures["trip_v"]) == pytest.approx(2.9302, abs=40e-6)
    assert float(figures["bias_ok_us"]) == pytest.approx(float(bias_at[:-1]), abs=0.02)


def test_trip_search_fails_without_bias_ok(tmp_path):
    code, figures = run(trip_deck(2.9713, bias_at="1"), tmp_path)
    assert code != 0
    assert "trip_v" not in figures
