import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import divider  # noqa: E402
import trim  # noqa: E402


def standin(doubled=None, total_ohm=808e3):
    """Ideal ladder with 1.500 mV steps about the trip at 2.970 V; one step may be doubled."""
    step = total_ohm * 0.0015 / 2.970
    bottom = total_ohm * (1 - 15.5 * 0.0015) / 2.970
    top = total_ohm - bottom - 31 * step
    nodes = " ".join(f"t{code}" for code in range(32))
    lines = [f".subckt divider vrail vss {nodes}", f"rbottom vss t0 {bottom:.6f}"]
    for code in range(31):
        value = 2 * step if code == doubled else step
        lines.append(f"rstep{code} t{code} t{code + 1} {value:.6f}")
    lines += [f"rtop t31 vrail {top:.6f}", ".ends"]
    return "\n".join(lines)


def log_of(taps):
    return "".join(f"tap_{code} = {value}\n" for code, value in enumerate(taps))


def test_deck_holds_every_tap():
    text = divider.deck("* header", "* cells")
    ports = " ".join(f"t{code}" for code in range(32))
    assert f"xdut vrail 0 {ports} divider" in text
    for code in range(32):
        assert f"let tap_{code} = v(t{code})" in text
    assert "vrail vrail 0 3.3" in text and "set num_threads=1" in text


def test_read_taps_in_order():
    taps = [1.0 + code / 1000 for code in range(32)]
    assert divider.read_taps(log_of(taps)) == pytest.approx(taps)


@pytest.mark.parametrize("log", [
    log_of([1.0] * 31),
    log_of([1.0] * 32).replace("tap_7 = 1.0", "tap_7 = 1.O"),
    log_of([1.0] * 32).replace("tap_12 = 1.0", "tap_12 = nan"),
    log_of([1.0] * 32).replace("tap_31 = 1.0", "tap_31 = 4.2"),
])
def test_missing_or_garbled_tap_fails(log):
    with pytest.raises(trim.BenchError):
        divider.read_taps(log)


def test_known_ladder(tmp_path):
    figures = divider.measure("", standin(), tmp_path)
    assert figures["ladder_step_error_pct"] == pytest.approx(0, abs=0.01)
    assert figures["ladder_step_min_mv"] == pytest.approx(1.5, abs=1e-4)
    assert figures["ladder_code0_steps"] == pytest.approx(15.5, abs=0.01)
    assert figures["ladder_code31_steps"] == pytest.approx(15.5, abs=0.01)


@pytest.mark.parametrize("doubled", [4, 27])
def test_doubled_step(tmp_path, doubled):
    figures = divider.measure("", standin(doubled=doubled), tmp_path)
    assert figures["ladder_step_error_pct"] == pytest.approx(100, abs=0.5)
    assert figures["ladder_step_max_mv"] == pytest.approx(3.0, abs=0.01)


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(trim.BenchError):
        divider.measure("", standin().replace("rtop t31 vrail", "rtop t31 vrail_open"), tmp_path)
