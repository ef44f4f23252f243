"""Input-referred noise estimate, with the latch term taken from the drawn latch."""
import math
import pathlib
import re
import sys

import numpy as np

import opencore
import trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURES = ["gain_tap", "capacitance_pf", "compare_uv", "autozero_uv", "latch_input_uv", "latch_uv",
           "input_noise_uv"]

# phi1e opens when the phase generator's timing stage ends autozero, 130 to 360 ns
# after the rising clk edge, and the latch fires on the next rising edge; the
# longest hold, at the fast corner, is taken
HOLD_S = 0.9e-6
LISTED = 8


def latch_core(netlist):
    ports, body = opencore.core_subckt(netlist)
    text, _ = opencore.open_gates(ports, body, "comparator_latch", {"op": "latch_inp", "om": "latch_inm"},
                                  expose=("xlat_outp", "xlat_outm", "xlat_xm", "xlat_xp"))
    return text


def read_raw(path):
    """Real vectors of one plot in ngspice's binary raw format."""
    data = pathlib.Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise trim.BenchError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace")
    variables = re.search(r"^No\. Variables:\s*(\d+)\s*$", header, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", header, re.MULTILINE)
    if not variables or not points or "Flags: real" not in header:
        raise trim.BenchError(f"{path} has no real plot header")
    count, length = int(variables.group(1)), int(points.group(1))
    listing = re.split(r"^Variables:\s*$", header, maxsplit=1, flags=re.MULTILINE)
    rows = listing[1].strip("\n").splitlines() if len(listing) == 2 else []
    names = []
    for index, row in enumerate(rows):
        words = row.split()
        if len(words) < 3 or words[0] != str(index):
            raise trim.BenchError(f"{path}: variable line {index} reads {row!r}")
        names.append(words[1])
    if len(names) != count:
        raise trim.BenchError(f"{path} lists {len(names)} of {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * length:
        raise trim.BenchError(f"{path} holds {len(body)} bytes for {count} x {length} values")
    values = np.frombuffer(body, dtype="<f8").reshape(length, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def autozero_weight(frequency, hold_s=HOLD_S):
    """Power transfer of sampling at autozero and again hold_s later."""
    return 4 * np.sin(math.pi * frequency * hold_s) ** 2


def integrated(frequency, density, weight=None):
    power = density ** 2 if weight is None else density ** 2 * weight
    return math.sqrt(np.trapezoid(power, frequency))


def contributions(vectors):
    """Device totals and flicker parts; a vector whose name extends another is a part of it."""
    names = set(vectors)
    devices, flicker = [], []
    for name in vectors:
        if not name.startswith(("onoise.", "onoise_")) or name in ("onoise_spectrum", "onoise_total"):
            continue
        parent = re.sub(r"[._][^._]+$", "", name)
        if parent not in names:
            devices.append(name)
        elif name.endswith("1overf"):
            flicker.append(name)
    if not devices or not flicker:
        raise trim.BenchError("the noise plot holds no device contributions")
    return devices, flicker


def autozero_terms(vectors, gain):
    """Flicker at the tap with and without the autozero weighting, and the largest devices."""
    frequency = vectors.get("frequency")
    if frequency is None:
        raise trim.BenchError("the noise plot has no frequency")
    if not gain > 0:
        raise trim.BenchError(f"gain must be above zero, not {gain}")
    weight = autozero_weight(frequency)
    devices, flicker = contributions(vectors)
    flicker_density = np.sqrt(sum(vectors[name] ** 2 for name in flicker))
    terms = {
        "flicker_uv": 1e6 * integrated(frequency, flicker_density) / gain,
        "flicker_weighted_uv": 1e6 * integrated(frequency, flicker_density, weight) / gain,
    }
    ranked = sorted(((1e6 * integrated(frequency, vectors[name]) / gain,
                      1e6 * integrated(frequency, vectors[name], weight) / gain, name)
                     for name in devices), reverse=True)
    return terms, ranked[:LISTED]


def simulate(header, netlist, workdir):
    """The noise deck at one corner, its figures, and the autozero terms from its device spectra."""
    deck = (ROOT / "benches" / "noise.sp").read_text()
    deck = deck.replace("@INCLUDES@", "\n".join([header, netlist, latch_core(netlist)]))
    figures = trim.run_deck("noise", deck, workdir, FIGURES)
    raw = workdir / "compare_noise.raw"
    vectors = read_raw(raw)
    terms, ranked = autozero_terms(vectors, figures["gain_tap"])
    np.savetxt(workdir / "compare_spectrum.txt",
               np.column_stack([vectors["frequency"], vectors["onoise_spectrum"] / figures["gain_tap"]]))
    raw.unlink()
    return figures, terms, ranked


def main():
    header, netlist, workdir = trim.signoff_inputs()
    figures, terms, ranked = simulate(header, netlist, workdir)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.5g}")
    for name, value in terms.items():
        print(f"{name} = {value:.5g}")
    print(f"largest compare-phase contributions at the tap, plain and weighted by 4 sin^2(pi f {HOLD_S:g} s):")
    for plain, weighted, name in ranked:
        print(f"  {plain:9.2f} uV {weighted:9.2f} uV  {name}")


if __name__ == "__main__":
    try:
        main()
    except (trim.BenchError, opencore.CoreError, KeyError, OSError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
