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


def offset_deck(offset_v):
    deck = (ROOT / "benches" / "offset.sp").read_text()
    lines = [line for line in deck.splitlines() if not line.startswith(".include $ROOT")]
    standin = (CASES / "comparator_standin.spice").read_text()
    standin = standin.replace(".param offset_v=0.7m", f".param offset_v={offset_v}")
    return "\n".join([lines[0], HEADER, standin] + lines[1:]) + "\n"


def trip_deck(trip_v, source_ohm=100):
    deck = (ROOT / "benches" / "trim" / "trip.sp").read_text()
    standin = (CASES / "veedaz_standin.spice").read_text().replace("trip_v=2.9713", f"trip_v={trip_v}")
    return (deck.replace("@INCLUDES@", HEADER + standin).replace("@TRIM_IN@", "0 0 0 0 high")
            .replace("@RAIL_SOURCE@", str(source_ohm)))


@pytest.mark.parametrize("offset_v", [0.7e-3, -1.3e-3])
def test_offset_search_finds_known_offset(tmp_path, offset_v):
    code, figures = run(offset_deck(offset_v), tmp_path)
    assert code == 0
    assert float(figures["offset_mv"]) == pytest.approx(1000 * offset_v, abs=0.01)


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
