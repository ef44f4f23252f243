"""Error and noise model against the transistors at one corner."""
import json
import os
import pathlib
import re
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))
import noise as noise_bench  # noqa: E402
import trim  # noqa: E402
from model import comparator, divider, threshold  # noqa: E402

DECKS = ROOT / "benches" / "model"
ANALOG_TOP = "spice/veedaz_analog.spice"
RAIL_SOURCE_OHM = 100
RAIL_LOAD_A = 3.7e-6
CODES = divider.CODES
CHECKED_CODES = [15, 16]
NOISE_FIGURES = ["gain_tap", "capacitance_pf", "compare_uv", "autozero_uv", "latch_input_uv"]

BenchError = trim.BenchError


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise BenchError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text!r}") from None


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(name, text, workdir, names, cpu):
    before = children_cpu_s()
    figures = trim.run_deck(name, text, workdir, names)
    cpu[name] = children_cpu_s() - before
    return figures


def deck_text(name, includes, **fields):
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key.upper()}@", value)
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)) - {"@INCLUDES@"})
    if left:
        raise BenchError(f"{name}: placeholders left: {', '.join(left)}")
    return text.replace("@INCLUDES@", includes)


def ratio_table(figures):
    """Tap ratios of codes 0 to 31, each with its code lines read back."""
    ratios = []
    for code in range(CODES):
        if int(round(figures[f"lines_{code}"])) != code:
            raise BenchError(f"code {code} reached the mux as {figures[f'lines_{code}']}")
        ratio = figures[f"ratio_{code}"]
        if not 0 < ratio < 1:
            raise BenchError(f"ratio of code {code} is {ratio}")
        ratios.append(ratio)
    return ratios


def divider_run(name, includes, workdir, cpu):
    names = [f"ratio_{code}" for code in range(CODES)] + [f"lines_{code}" for code in range(CODES)]
    return ratio_table(run_deck(name, deck_text("divider", includes), workdir, names, cpu))


def offset_run(name, includes, workdir, cpu):
    figures = run_deck(name, deck_text("offset", includes), workdir, ["bias_high", "offset_mv"], cpu)
    if figures["bias_high"] != 1:
        raise BenchError(f"{name}: bias_ok is low after the operating point")
    return figures["offset_mv"]


def analog_top(includes):
    """A block deck's includes with the analog top above the blocks."""
    return "\n".join([includes, (ROOT / ANALOG_TOP).read_text()])


def bias_ok_us(name, figures):
    value = figures["bias_ok_us"]
    if not value >= 0:
        raise BenchError(f"{name}: bias_ok rose at {value} us")
    return value


def search_run(includes, workdir, cpu):
    rail = threshold.TRIM_RAIL_V + RAIL_SOURCE_OHM * RAIL_LOAD_A
    text = deck_text("search", analog_top(includes), rail=f"{rail:.6f}")
    figures = run_deck("search", text, workdir, ["bias_ok_us", "code", "highs", "lows"], cpu)
    code = int(round(figures["code"]))
    if figures["highs"] + figures["lows"] != len(threshold.TRIALS) or not 0 <= code < CODES:
        raise BenchError(f"the transistor search did not take {len(threshold.TRIALS)} decisions")
    return code, bias_ok_us("search", figures)


def trip_codes(found):
    return [found] + [code for code in CHECKED_CODES if code != found]


def trip_run(includes, workdir, codes, cpu):
    text = deck_text("trip", analog_top(includes), codes=" ".join(str(code) for code in codes))
    figures = run_deck("trip", text, workdir, ["bias_ok_us"] + [f"trip_{code}" for code in codes], cpu)
    return {code: figures[f"trip_{code}"] for code in codes}, bias_ok_us("trip", figures)


def worst_delta(deltas):
    """Delta of largest magnitude, with its sign."""
    if not deltas:
        raise BenchError("no delta to judge")
    return max(deltas, key=abs)


def noise_terms(figures, temp_c):
    held_v = figures["autozero_uv"] * 1e-6
    capacitance_f = figures["capacitance_pf"] * 1e-12
    try:
        terms = {
            "kt_c_uv": 1e6 * comparator.kt_over_c_v(capacitance_f, temp_c),
            "preamp_held_uv": 1e6 * comparator.preamp_held_v(held_v, capacitance_f, temp_c),
            "latch_uv": 1e6 * comparator.latch_referred_v(figures["latch_input_uv"] * 1e-6, figures["gain_tap"]),
            "input_noise_uv": 1e6 * comparator.input_noise_v(held_v, figures["compare_uv"] * 1e-6,
                                                             figures["latch_input_uv"] * 1e-6,
                                                             figures["gain_tap"]),
        }
    except comparator.ComparatorError as error:
        raise BenchError(str(error)) from None
    return terms


def main():
    header, netlist, workdir = trim.signoff_inputs()
    vref_v = environment_number("SIGNOFF_VREF")
    temp_c = environment_number("SIGNOFF_TEMP")
    cpu = {}

    corner = "\n".join([header, netlist])
    trim_header = trim.trim_header(header)
    at_trim = "\n".join([trim_header, netlist])
    same = trim_header == header

    # block simulations at the corner and, where they differ, at the trim conditions
    ratios = divider_run("divider", corner, workdir, cpu)
    trim_ratios = ratios if same else divider_run("divider_trim", at_trim, workdir, cpu)
    offset_mv = offset_run("offset", corner, workdir, cpu)
    trim_offset_mv = offset_mv if same else offset_run("offset_trim", at_trim, workdir, cpu)
    before = children_cpu_s()
    noise, _, _ = noise_bench.simulate(header, netlist, workdir)
    cpu["noise"] = children_cpu_s() - before
    terms = noise_terms(noise, temp_c)

    # transistor search at the trim conditions, then the trips at the corner
    found, search_bias_us = search_run(at_trim, workdir, cpu)
    codes = trip_codes(found)
    trips, trip_bias_us = trip_run(corner, workdir, codes, cpu)
    print(f"bias_ok rose at {search_bias_us:.3f} us in the search and at {trip_bias_us:.3f} us in the trip deck")

    # the model beside them
    offset_v = offset_mv / 1000
    model_code = threshold.search_code(trim_ratios, threshold.TRIM_RAIL_V,
                                       comparator.threshold_v(vref_v, trim_offset_mv / 1000))
    steps = divider.code_steps_mv(ratios)
    print(f"offset_mv = {offset_mv:.4f}")
    print(f"trim_offset_mv = {trim_offset_mv:.4f}")
    print(f"step_15_16_mv = {steps[15]:.4f}")
    print(f"gain_tap = {noise['gain_tap']:.3f}")
    print(f"capacitance_pf = {noise['capacitance_pf']:.4f}")
    print(f"held_uv = {noise['autozero_uv']:.2f}")
    print(f"compare_uv = {noise['compare_uv']:.2f}")
    for name, value in terms.items():
        print(f"{name} = {value:.2f}")
    print(f"transistor_code = {found}")
    print(f"model_code = {model_code}")
    deltas = []
    model_trips = {}
    for code in codes:
        model_trips[code] = float(threshold.trip_v(ratios[code], vref_v, offset_v))
        delta = float(threshold.tap_delta_mv(model_trips[code], trips[code]))
        deltas.append(delta)
        print(f"code {code}: model {model_trips[code]:.6f} V, transistors {trips[code]:.6f} V")
        print(f"delta_{code}_mv = {delta:.4f}")
    print(f"threshold_delta_mv = {worst_delta(deltas):.4f}")

    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temp_c": temp_c,
        "vref_v": vref_v,
        "ratios": ratios,
        "trim_ratios": trim_ratios,
        "offset_mv": offset_mv,
        "trim_offset_mv": trim_offset_mv,
        "noise": noise,
        "noise_terms": terms,
        "transistor_code": found,
        "model_code": model_code,
        "transistor_trips_v": {str(code): value for code, value in trips.items()},
        "model_trips_v": {str(code): value for code, value in model_trips.items()},
        "cpu_s": cpu,
    }
    (workdir / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    print(f"model bench cpu time: {sum(cpu.values()):.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
