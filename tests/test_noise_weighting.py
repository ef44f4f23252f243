import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402
import trim  # noqa: E402


def write_raw(path, vectors, count=None, cut=0):
    names = list(vectors)
    length = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names) if count is None else count}", f"No. Points: {length}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data[:len(data) - cut])
    return path


FREQUENCY = np.linspace(0, 10e6, 20001)


def spectra(first=3e-6, second=1e-6):
    flat = np.ones_like(FREQUENCY)
    return {
        "frequency": FREQUENCY,
        "onoise.m.xcomp1.x2.msky130_fd_pr__nfet_01v8_lvt": first * flat,
        "onoise.m.xcomp1.x2.msky130_fd_pr__nfet_01v8_lvt.1overf": first * flat,
        "onoise.m.xcomp1.x2.msky130_fd_pr__nfet_01v8_lvt.id": 0 * flat,
        "onoise_r.xdiv1.xrb5.x0.rbody": second * flat,
        "onoise_r.xdiv1.xrb5.x0.rbody_1overf": 0 * flat,
        "onoise_r.xdiv1.xrb5.x0.rbody_thermal": second * flat,
        "onoise_spectrum": math.hypot(first, second) * flat,
    }


def test_raw_file_read_back(tmp_path):
    vectors = spectra()
    read = noise.read_raw(write_raw(tmp_path / "a.raw", vectors))
    assert set(read) == set(vectors)
    assert np.array_equal(read["frequency"], FREQUENCY)
    assert read["onoise_r.xdiv1.xrb5.x0.rbody"][7] == 1e-6


def test_weight_peaks_at_half_the_hold_rate_and_nulls_at_the_rate():
    rate = 1 / noise.HOLD_S
    weight = noise.autozero_weight(np.array([0.0, rate / 2, rate, rate / 4]))
    assert weight == pytest.approx([0, 4, 0, 2], abs=1e-9)


def test_flat_flicker_weighted_as_computed_by_hand():
    vectors = spectra()
    terms, _ = noise.autozero_terms(vectors, gain=10)
    span = FREQUENCY[-1]
    hold = noise.HOLD_S
    weighted = 2 * span - math.sin(2 * math.pi * span * hold) / (math.pi * hold)
    assert terms["flicker_uv"] == pytest.approx(1e6 * 3e-6 * math.sqrt(span) / 10, rel=1e-6)
    assert terms["flicker_weighted_uv"] == pytest.approx(1e6 * 3e-6 * math.sqrt(weighted) / 10, rel=1e-3)


def test_low_frequency_flicker_suppressed():
    vectors = spectra()
    low = np.where(FREQUENCY < 10e3, 3e-6, 0.0)
    vectors["onoise.m.xcomp1.x2.msky130_fd_pr__nfet_01v8_lvt.1overf"] = low
    terms, _ = noise.autozero_terms(vectors, gain=1)
    assert terms["flicker_weighted_uv"] < 0.05 * terms["flicker_uv"]


@pytest.mark.parametrize("first, second", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_devices_ranked_largest_first(first, second):
    _, ranked = noise.autozero_terms(spectra(first, second), gain=1)
    assert len(ranked) == 2
    assert ranked[0][0] > ranked[1][0]
    larger = "onoise.m.xcomp1.x2" if first > second else "onoise_r.xdiv1.xrb5"
    assert ranked[0][2].startswith(larger)


def test_parts_and_totals_kept_apart():
    devices, flicker = noise.contributions(spectra())
    assert sorted(devices) == ["onoise.m.xcomp1.x2.msky130_fd_pr__nfet_01v8_lvt",
                               "onoise_r.xdiv1.xrb5.x0.rbody"]
    assert sorted(flicker) == ["onoise.m.xcomp1.x2.msky130_fd_pr__nfet_01v8_lvt.1overf",
                               "onoise_r.xdiv1.xrb5.x0.rbody_1overf"]


@pytest.mark.parametrize("count, cut, marker", [(9, 0, True), (None, 8, True), (None, 0, False)])
def test_garbled_raw_file_fails(tmp_path, count, cut, marker):
    path = write_raw(tmp_path / "b.raw", spectra(), count=count, cut=cut)
    if not marker:
        path.write_bytes(path.read_bytes().replace(b"Binary:\n", b"Values:\n"))
    with pytest.raises(trim.BenchError):
        noise.read_raw(path)


def test_missing_contributions_or_gain_fail():
    with pytest.raises(trim.BenchError):
        noise.autozero_terms({"frequency": FREQUENCY, "onoise_spectrum": FREQUENCY * 0}, gain=1)
    with pytest.raises(trim.BenchError):
        noise.autozero_terms(spectra(), gain=0)
    vectors = spectra()
    del vectors["frequency"]
    with pytest.raises(trim.BenchError):
        noise.autozero_terms(vectors, gain=1)
