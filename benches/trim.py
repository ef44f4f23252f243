"""Production trim at 27 C and 1.8 V on the corner's process, then the trip with the code held."""
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "trim"
LEVELS = ["spice/comparator.spice", "spice/ctrl.spice", "spice/veedaz_analog.spice", "spice/veedaz.spice"]

TRIP_V = 2.970
TRIM_RAIL_V = 2.9678
TRIM_TEMP = 27
TRIM_VDD = 1.8
STEP_MV = 1.500
STEP_TOLERANCE = 0.05
CODES = 32
END_STEPS = 15.5

LEVEL = ("0", "{vdd}")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def read_figures(text, names):
    """Figures printed as 'name = number'; every name must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} is not a number: {value!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing figures: " + ", ".join(missing))
    return found


def ladder_steps_mv(taps, rails):
    """Tap ratio step of each code, scaled to millivolts at the trip."""
    if len(taps) != CODES or len(rails) != CODES:
        raise BenchError(f"ladder needs {CODES} codes, got {len(taps)}")
    ratios = [tap / rail for tap, rail in zip(taps, rails)]
    return [1000 * TRIP_V * (upper - lower) for lower, upper in zip(ratios, ratios[1:])]


def ladder_span_steps(taps, rails):
    """Codes 0 and 31 in 0.15 % steps below and above the trip ratio."""
    if len(taps) != CODES or len(rails) != CODES:
        raise BenchError(f"ladder needs {CODES} codes, got {len(taps)}")
    centre = 1 / TRIP_V
    step = centre * STEP_MV / 1000
    return (centre - taps[0] / rails[0]) / step, (taps[-1] / rails[-1] - centre) / step


def span_faults(below, above):
    return [f"code {code} is {steps:.2f} steps from the trip ratio"
            for code, steps in ((0, below), (CODES - 1, above)) if not steps >= END_STEPS]


def ladder_faults(steps_mv):
    low = STEP_MV * (1 - STEP_TOLERANCE)
    high = STEP_MV * (1 + STEP_TOLERANCE)
    return [f"code {code} to {code + 1}: {step:.4f} mV"
            for code, step in enumerate(steps_mv) if not low <= step <= high]


def worst_step_error_pct(steps_mv):
    """Step furthest from 1.500 mV, as a signed percentage of it."""
    if not steps_mv:
        raise BenchError("no ladder step to judge")
    errors = [100 * (step / STEP_MV - 1) for step in steps_mv]
    if not all(math.isfinite(error) for error in errors):
        raise BenchError("a ladder step is not a number")
    return max(errors, key=abs)


def ladder_figures(taps, rails):
    """Figures of the ladder rows, from the tap and rail of every code."""
    steps = ladder_steps_mv(taps, rails)
    below, above = ladder_span_steps(taps, rails)
    if not (math.isfinite(below) and math.isfinite(above)):
        raise BenchError("the ladder's end codes are not numbers")
    return {
        "ladder_step_min_mv": min(steps),
        "ladder_step_max_mv": max(steps),
        "ladder_step_error_pct": worst_step_error_pct(steps),
        "ladder_code0_steps": below,
        "ladder_code31_steps": above,
        "ladder_span_steps": min(below, above),
    }


def ratio_shift_mv(ladder_ratio, search_ratio):
    """Tap ratio of the search run less the ladder's at the same code, in mV at the tap."""
    return 1000 * TRIP_V * (search_ratio - ladder_ratio)


def rail_source_ohm():
    """Rail source resistance, 100 Ohm unless a run sets rail_source."""
    text = os.environ.get("SIGNOFF_RAIL_SOURCE", "100")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"rail_source is not a number of ohms: {text!r}") from None
    if not value > 0:
        raise BenchError(f"rail_source must be above zero: {text!r}")
    return value


def threshold_error_mv(trip_v):
    return 1000 * (trip_v / TRIP_V - 1)


def trim_header(header):
    """The corner's header moved to the trim conditions."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {TRIM_TEMP}", header)
    text, supplies = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={TRIM_VDD}", text)
    if temps != 1 or supplies != 1:
        raise BenchError("header has no single .temp and .param vdd line to move to trim conditions")
    return text


def signoff_inputs():
    """The corner's header, the cells' netlist and the run folder that signoff hands a command bench."""
    return (pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
            pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")))


def includes(header, netlist):
    parts = [header, netlist]
    for level in LEVELS:
        parts.append((ROOT / level).read_text().replace("$ROOT", str(ROOT)))
    return "\n".join(parts)


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(name, text, workdir, names):
    deck = workdir / f"{name}.sp"
    deck.write_text(text.replace("@RAIL_SOURCE@", f"{rail_source_ohm()}"))
    before = children_cpu_s()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                            capture_output=True, text=True)
    spent = children_cpu_s() - before
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}")
    for line in log.splitlines():
        if re.match(r"^\s*Error", line) or "simulation(s) aborted" in line:
            raise BenchError(f"{name}: {line.strip()}")
    print(f"{name} cpu time: {spent:.1f} s")
    return read_figures(log, names)


def ladder_deck(body, corner_includes):
    hold = 0.5
    start = 1
    sources = []
    for bit in range(5):
        points = ["0 0"]
        level = 0
        for code in range(CODES):
            value = (code >> bit) & 1
            if value != level:
                edge = (start + code * hold) - 0.05
                points.append(f"{edge:.3f}u {LEVEL[level]}")
                points.append(f"{edge + 0.002:.3f}u {LEVEL[value]}")
                level = value
        sources.append(f"vin{bit} in{bit}_src 0 pwl({' '.join(points)})")
        sources.append(f"rin{bit} in{bit}_src trim_in{bit} 1k")
    measures = []
    for code in range(CODES):
        at = start + code * hold + hold - 0.1
        measures.append(f"meas tran tap_{code} find v(xdut.xanalog.vtap) at={at}u")
        measures.append(f"meas tran rail_{code} find v(vrail) at={at}u")
    tend = start + CODES * hold
    return (body.replace("@INCLUDES@", corner_includes)
            .replace("@CODES@", "\n".join(sources))
            .replace("@MEASURES@", "\n".join(measures))
            .replace("@TEND@", f"{tend}u"))


def search_deck(body, trim_includes):
    return (body.replace("@INCLUDES@", trim_includes)
            .replace("@RAIL@", f"{TRIM_RAIL_V + rail_source_ohm() * 3.7e-6:.6f}"))


def trip_deck(body, corner_includes, code):
    bits = " ".join("high" if (code >> bit) & 1 else "0" for bit in range(5))
    return body.replace("@INCLUDES@", corner_includes).replace("@TRIM_IN@", bits)


def main():
    header, netlist, workdir = signoff_inputs()
    corner = includes(header, netlist)
    trim_conditions = includes(trim_header(header), netlist)

    # every code through the logic in reset and the mux
    names = [f"tap_{code}" for code in range(CODES)] + [f"rail_{code}" for code in range(CODES)]
    ladder = run_deck("ladder", ladder_deck((DECKS / "ladder.sp").read_text(), corner), workdir, names)
    taps = [ladder[f"tap_{code}"] for code in range(CODES)]
    rails = [ladder[f"rail_{code}"] for code in range(CODES)]
    for name, value in ladder_figures(taps, rails).items():
        print(f"{name} = {value:.4f}")
    for fault in ladder_faults(ladder_steps_mv(taps, rails)):
        print(f"ladder step out of range, {fault}")
    for fault in span_faults(*ladder_span_steps(taps, rails)):
        print(f"ladder too short, {fault}")

    # search at the trim conditions
    search = run_deck("search", search_deck((DECKS / "search.sp").read_text(), trim_conditions), workdir,
                      ["code", "trim_done", "trim_error", "search_rail_v", "search_tap_ratio", "bias_ok_us"])
    code = int(round(search["code"]))
    print(f"code = {code}")
    print(f"trim_done = {search['trim_done']:.0f}")
    print(f"trim_error = {search['trim_error']:.0f}")
    print(f"search_rail_v = {search['search_rail_v']:.6f}")
    print(f"bias_ok_us = {search['bias_ok_us']:.3f}")
    if search["trim_done"] != 1:
        raise BenchError("the search did not finish")
    if not 0 <= code < CODES:
        raise BenchError(f"the search ended on code {search['code']}")

    # the same part in both runs: its ratio at the code found
    shift = ratio_shift_mv(taps[code] / rails[code], search["search_tap_ratio"])
    print(f"search_ratio_shift_mv = {shift:.4f}")

    # trip at the corner with the code held
    trip = run_deck("trip", trip_deck((DECKS / "trip.sp").read_text(), corner, code), workdir,
                    ["trip_v", "uv_below", "uv_above", "bias_ok_us"])
    print(f"trip_bias_ok_us = {trip['bias_ok_us']:.3f}")
    print(f"trip_v = {trip['trip_v']:.6f}")
    print(f"uv_below = {trip['uv_below']:.0f}")
    print(f"uv_above = {trip['uv_above']:.0f}")
    if trip["uv_below"] != 1 or trip["uv_above"] != 0:
        raise BenchError("uv does not follow the rail across the trip")
    print(f"threshold_error_mv = {threshold_error_mv(trip['trip_v']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
